* ================================================================================================
* hda.sp -- hysteretic differentiating amplifier: capacitive-feedback OTA, gain 32
* ================================================================================================
.subckt hda IN OUT VREF MUTE VBN VDD VSS
X1 IN OUT OUT VREF MUTE VBN VDD VSS hda_core
.ends hda

* Loop held open at the OTA output (DRIVE): benches put a loop probe between DRIVE and OUT.
.subckt hda_core IN OUT DRIVE VREF MUTE VBN VDD VSS
* input capacitor: 32 units of Cf, 16 fF each
XCI1   SUMN  IN    sky130_fd_pr__cap_mim_m3_1 w=2.68 l=2.68
XCI2   SUMN  IN    sky130_fd_pr__cap_mim_m3_1 w=2.68 l=2.68
XCI3   SUMN  IN    sky130_fd_pr__cap_mim_m3_1 w=2.68 l=2.68
XCI4   SUMN  IN    sky130_fd_pr__cap_mim_m3_1 w=2.68 l=2.68
XCI5   SUMN  IN    sky130_fd_pr__cap_mim_m3_1 w=2.68 l=2.68
XCI6   SUMN  IN    sky130_fd_pr__cap_mim_m3_1 w=2.68 l=2.68
XCI7   SUMN  IN    sky130_fd_pr__cap_mim_m3_1 w=2.68 l=2.68
XCI8   SUMN  IN    sky130_fd_pr__cap_mim_m3_1 w=2.68 l=2.68
XCI9   SUMN  IN    sky130_fd_pr__cap_mim_m3_1 w=2.68 l=2.68
XCI10  SUMN  IN    sky130_fd_pr__cap_mim_m3_1 w=2.68 l=2.68
XCI11  SUMN  IN    sky130_fd_pr__cap_mim_m3_1 w=2.68 l=2.68
XCI12  SUMN  IN    sky130_fd_pr__cap_mim_m3_1 w=2.68 l=2.68
XCI13  SUMN  IN    sky130_fd_pr__cap_mim_m3_1 w=2.68 l=2.68
XCI14  SUMN  IN    sky130_fd_pr__cap_mim_m3_1 w=2.68 l=2.68
XCI15  SUMN  IN    sky130_fd_pr__cap_mim_m3_1 w=2.68 l=2.68
XCI16  SUMN  IN    sky130_fd_pr__cap_mim_m3_1 w=2.68 l=2.68
XCI17  SUMN  IN    sky130_fd_pr__cap_mim_m3_1 w=2.68 l=2.68
XCI18  SUMN  IN    sky130_fd_pr__cap_mim_m3_1 w=2.68 l=2.68
XCI19  SUMN  IN    sky130_fd_pr__cap_mim_m3_1 w=2.68 l=2.68
XCI20  SUMN  IN    sky130_fd_pr__cap_mim_m3_1 w=2.68 l=2.68
XCI21  SUMN  IN    sky130_fd_pr__cap_mim_m3_1 w=2.68 l=2.68
XCI22  SUMN  IN    sky130_fd_pr__cap_mim_m3_1 w=2.68 l=2.68
XCI23  SUMN  IN    sky130_fd_pr__cap_mim_m3_1 w=2.68 l=2.68
XCI24  SUMN  IN    sky130_fd_pr__cap_mim_m3_1 w=2.68 l=2.68
XCI25  SUMN  IN    sky130_fd_pr__cap_mim_m3_1 w=2.68 l=2.68
XCI26  SUMN  IN    sky130_fd_pr__cap_mim_m3_1 w=2.68 l=2.68
XCI27  SUMN  IN    sky130_fd_pr__cap_mim_m3_1 w=2.68 l=2.68
XCI28  SUMN  IN    sky130_fd_pr__cap_mim_m3_1 w=2.68 l=2.68
XCI29  SUMN  IN    sky130_fd_pr__cap_mim_m3_1 w=2.68 l=2.68
XCI30  SUMN  IN    sky130_fd_pr__cap_mim_m3_1 w=2.68 l=2.68
XCI31  SUMN  IN    sky130_fd_pr__cap_mim_m3_1 w=2.68 l=2.68
XCI32  SUMN  IN    sky130_fd_pr__cap_mim_m3_1 w=2.68 l=2.68
* feedback capacitor: one unit
XCF     SUMN  OUT   sky130_fd_pr__cap_mim_m3_1 w=2.68 l=2.68
* pseudo-resistor: back-to-back diode pfets. Both wells on OUT, so that every junction on the
* summing node faces OUT: leakage then holds SUMN = OUT instead of pulling AOUT off VREF.
XPR1 MID   MID   SUMN OUT  sky130_fd_pr__pfet_01v8 W=0.42 L=1    nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42
XPR2 MID   MID   OUT  OUT  sky130_fd_pr__pfet_01v8 W=0.42 L=1    nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42
* reset switch: ~2 kOhm at the low common mode, for the unity-gain margin. In deep n-well, its
* p-well on OUT, for the same reason; no body effect.
XRS  SUMN  MUTE  OUT  OUT  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42
* Its deep n-well (5 x 5 um with the n-well ring) is tied to OUT too, which shorts the p-well to
* deep n-well junction. With the deep n-well on VDD, that junction's kit model (pw2dn: series
* resistance 9e-10 Ohm per um2, 1e10 S for this well) sits on OUT; in double precision OUT's own
* conductances vanish beside it, the operating point keeps a KCL gap of 0.3 uA at the OTA output
* and the gain reads 5.6 dB low. Deep n-well to substrate, its series resistance on VSS:
XDNW VSS   OUT   sky130_fd_pr__model__parasitic__diode_ps2dn area=25 perim=20
* Load capacitor: with the bank, the deep n-well and AOUT's wire (~150 fF in all) it sets the
* closed-loop bandwidth, 426 to 486 kHz at 20 nA with the channel's loads (frontend bench)
XCL     OUT   VSS   sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X2 SUMN VREF DRIVE VBN VDD VSS hda_ota
.ends hda_core

* Symmetrical OTA, pfet input pair, cascoded nfet output; INN inverting.
.subckt hda_ota INN INP OUT VBN VDD VSS
* tail bias: 1 uA reference, mirrored x4
XB1  PB    VBN   VSS  VSS  sky130_fd_pr__nfet_01v8   W=2    L=4   nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58  
XB2  PB    PB    VDD  VDD  sky130_fd_pr__pfet_01v8   W=4    L=4   nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58  
XT   TAIL  PB    VDD  VDD  sky130_fd_pr__pfet_01v8   W=16   L=4   nf=1 ad=4.64   as=4.64   pd=32.58  ps=32.58 
* cascode bias: 1 uA into a narrow diode, ~0.9 V
XB3  NC    PB    VDD  VDD  sky130_fd_pr__pfet_01v8   W=4    L=4   nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58  
XB4  NC    NC    VSS  VSS  sky130_fd_pr__nfet_01v8   W=0.42 L=6   nf=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42  
* input pair: weak inversion for gm per uA, low threshold for headroom at VREF
XM1  D1    INN   TAIL VDD  sky130_fd_pr__pfet_01v8_lvt W=20   L=1   nf=1 ad=5.8    as=5.8    pd=40.58  ps=40.58 
XM2  D2    INP   TAIL VDD  sky130_fd_pr__pfet_01v8_lvt W=20   L=1   nf=1 ad=5.8    as=5.8    pd=40.58  ps=40.58 
* nfet loads: W/L = 0.5 keeps their gm below the pair's; short for the mirror poles
XM3  D1    D1    VSS  VSS  sky130_fd_pr__nfet_01v8   W=1    L=2   nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58  
XM4  D2    D2    VSS  VSS  sky130_fd_pr__nfet_01v8   W=1    L=2   nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58  
* output branches, mirror ratio 1; the cascode gives the loop gain that sets the gain accuracy
XM5  NS    D2    VSS  VSS  sky130_fd_pr__nfet_01v8   W=1    L=2   nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58  
XM9  OUT   NC    NS   VSS  sky130_fd_pr__nfet_01v8   W=2    L=0.5 nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58  
XM6  D3    D1    VSS  VSS  sky130_fd_pr__nfet_01v8   W=1    L=2   nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58  
XM7  D3    D3    VDD  VDD  sky130_fd_pr__pfet_01v8   W=2    L=2   nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58  
XM8  OUT   D3    VDD  VDD  sky130_fd_pr__pfet_01v8   W=2    L=2   nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58  
.ends hda_ota
