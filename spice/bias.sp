* ================================================================================================
* bias.sp -- reference mirrors, common mode VREF and trim swing VT = VDD / 2
* ================================================================================================
.subckt bias IBIAS VBN VBP VREF VT VDD VSS
X1 IBIAS VBN VBP VREF VT VT VDD VSS bias_core
.ends bias

* VT follower's loop held open at its inverting gate (VTFB): benches put a loop probe between VT and VTFB.
.subckt bias_core IBIAS VBN VBP VREF VT VTFB VDD VSS
* reference diode: 1 uA per device of this size, L = 4 um for mirror accuracy
XN0  IBIAS IBIAS VSS  VSS  sky130_fd_pr__nfet_01v8 W=2    L=4    nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58
* gate filter: keeps the reference's noise off the mirrors
XR0  IBIAS VDD   VBN  VSS  sky130_fd_pr__nfet_01v8 W=0.5  L=20   nf=1 ad=0.145  as=0.145  pd=1.58   ps=1.58
XC0  VBN   VSS   sky130_fd_pr__cap_mim_m3_1 w=20 l=20
* pfet reference for the pixel loads
XN1  VBP   VBN   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2    L=4    nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58
XP1  VBP   VBP   VDD  VDD  sky130_fd_pr__pfet_01v8 W=4    L=4    nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58
* common mode: diode at 1 uA
XP2  RAW   VBP   VDD  VDD  sky130_fd_pr__pfet_01v8 W=4    L=4    nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58
XN2  RAW   RAW   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt W=4 L=2  nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58
XR2  RAW   VDD   VREF VSS  sky130_fd_pr__nfet_01v8 W=0.5  L=20   nf=1 ad=0.145  as=0.145  pd=1.58   ps=1.58
XC2  VREF  VSS   sky130_fd_pr__cap_mim_m3_1 w=20 l=20
* Trim swing VT = VDD / 2. The trim step is VT times the coupling unit (1 x 1 um) over Cs (5 x 5 um),
* and that ratio moves with the MIM edge: -13 % at cap low (ff_hot, 1.98 V), +13 % at cap high
* (ss_cold, 1.62 V). A VT that scales with the supply holds the step within -4 % / +1 % of tt at the
* three corners (trim_reach bench); a flat VT would leave the edge's whole 1.29 spread on the step.
* It does not offset a cap corner at the other supply (cap high at 1.98 V, cap low at 1.62 V).
* Divider: two equal low-threshold pfet diodes, each in its own n-well tied to its source, carry one
* current at one Vgs, so the tap sits at VDD / 2 at any process and temperature; L = 20 holds it to
* ~0.1 uA (0.02 uA at ss_cold, 0.2 uA at ff_hot); W L = 8.4 um2 keeps the tap's mismatch ~1 mV (estimate).
XD1  VTH   VTH   VDD  VDD  sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XD2  VSS   VSS   VTH  VTH  sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* Follower: the trim drivers draw ~30 fC from VT on each share, which the divider can't supply.
* Tail: W = 1 against XP1's 4, 0.43 uA at tt (narrow channel); gm 3.4 uS on XC3 sets ~0.7 MHz,
* so a share's 30 to 55 mV dip settles within ~1.5 us of its 2.5 us.
XP3  TAIL  VBP   VDD  VDD  sky130_fd_pr__pfet_01v8 W=1    L=4    nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58
* Input pair: low threshold, well on the common source, for headroom under the tail at 1.62 V;
* W L = 8 um2 each for ~2 mV of offset sigma (estimate).
XI1  MIR   VTH   TAIL TAIL sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XI2  VT    VTFB  TAIL TAIL sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Mirror load: L = 4 for output resistance and matching; sinks up to the tail current
XL1  MIR   MIR   VSS  VSS  sky130_fd_pr__nfet_01v8 W=1    L=4    nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58
XL2  VT    MIR   VSS  VSS  sky130_fd_pr__nfet_01v8 W=1    L=4    nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58
* Hold capacitor: takes the toggles' charge (30 to 55 mV dip at 32 units) and is the follower's dominant pole
XC3  VT    VSS   sky130_fd_pr__cap_mim_m3_1 w=20 l=20
.ends bias_core
