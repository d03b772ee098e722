* ================================================================================================
* pixel.sp -- logarithmic pixel with a feedback gain pair
* ================================================================================================
.subckt pixel PD COL EN SEL SELB VBP VDD VSS
X1 PD PD COL EN SEL SELB VBP VDD VSS pixel_core
.ends pixel

* Loop held open at the gain transistor's gate (GATE): benches put a loop probe between PD and GATE.
.subckt pixel_core PD GATE COL EN SEL SELB VBP VDD VSS
* log element: weak inversion at 20 nA, gate on the feedback node
XQ1  VDD  FB   PD   VSS  sky130_fd_pr__nfet_01v8_lvt W=1    L=1    nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58
* gain pair: ~0.15 uA, weak inversion for gm
XQ2  FB   GATE SRC  VSS  sky130_fd_pr__nfet_01v8_lvt W=4 L=1  nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58
XQ4  SRC  EN   VSS  VSS  sky130_fd_pr__nfet_01v8 W=1    L=0.15 nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58
* load: L = 4 um for output resistance
XQ3  FB   VBP  VDD  VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=8    nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42
* select onto the column: transmission gate, as FB sits 0.6 to 1.02 V over light and corner
* nfet: on where FB is low (dim light, fast corner)
XQ5  FB   SEL  COL  VSS  sky130_fd_pr__nfet_01v8_lvt W=1    L=0.15 nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58
* pfet: on where the nfet is not (ss, 0 C, FB near 1 V); W = 2 um keeps <= 20 kOhm
XQ6  FB   SELB COL  VDD  sky130_fd_pr__pfet_01v8_lvt W=2    L=0.35 nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58
.ends pixel_core
