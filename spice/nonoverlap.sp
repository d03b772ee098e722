* ----------------------------------------------------------------------------------------------------
* nonoverlap.sp -- interlocked track, sampling and share phases
* ----------------------------------------------------------------------------------------------------
* Path k (slot PH_k) gives P1E_k, P1_k and P2_k+2. A phase rises only after every phase that shares
* a node with it has been low for one delay cell (its delayed copy is a gate input):
*   P1E_k is a latch set in slot k once P1_k+1, P1_k+2, P1_k+3 (AOUT) and P2_k (S, B, trim latch)
*   are low; it falls with PH_k, two gates after the slot edge (the sampling instant).
*   P1_k = P1E_k or its delayed copy: rises with P1E_k, falls one delay cell after it.
*   P2_k is a latch set in slot k+2 once P1_k (hence P1E_k) and the previous share P2_k-1 are low:
*   each share's trim drivers charge from VT only after the last share has ended.
* The latches hold what is set, so a partner that rises later can't cut a phase short. PREB, low in
* the preset slot only (all PH high), sets every latch: all twelve phases high, and the three of
* slot 0 held through the release.

* Delay cells: starved inverter into a MIM, then a long-channel squaring inverter; Y follows A.
* The slow edge is the pfet's (A falling): it sets the lead and the dead time and tracks the process.
* Lead: P1_k falls after P1E_k
.subckt nonoverlap_lead A Y VDD VSS
* W/L = 0.42/4: a few uA into the MIM; ~28 fF of gate on the phase line
XM1    X     A     VDD   VDD  sky130_fd_pr__pfet_01v8       W=0.42  L=4     nf=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XM2    X     A     VSS   VSS  sky130_fd_pr__nfet_01v8       W=0.42  L=4     nf=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
* Delay capacitor: ~53 fF sets >= 12 ns at ff, 1.98 V, 0 C
XC1    X     VSS   sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* Squaring inverter: L = 1 um limits the crossover current while X ramps
XM3    Y     X     VDD   VDD  sky130_fd_pr__pfet_01v8       W=0.84  L=1     nf=1 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
XM4    Y     X     VSS   VSS  sky130_fd_pr__nfet_01v8       W=0.42  L=1     nf=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
.ends nonoverlap_lead

* Dead: a partner rises after this phase falls
.subckt nonoverlap_dead A Y VDD VSS
* W/L = 0.42/4: as the lead cell
XM1    X     A     VDD   VDD  sky130_fd_pr__pfet_01v8       W=0.42  L=4     nf=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XM2    X     A     VSS   VSS  sky130_fd_pr__nfet_01v8       W=0.42  L=4     nf=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
* Delay capacitor: ~100 fF sets ~20 ns at ff, 1.98 V, 0 C
XC1    X     VSS   sky130_fd_pr__cap_mim_m3_1 w=7 l=7
* Squaring inverter: as the lead cell
XM3    Y     X     VDD   VDD  sky130_fd_pr__pfet_01v8       W=0.84  L=1     nf=1 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
XM4    Y     X     VSS   VSS  sky130_fd_pr__nfet_01v8       W=0.42  L=1     nf=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
.ends nonoverlap_dead

* Set of P1E: S = not (PREB and any of D1..D4)
* Minimum PREB devices: PREB moves only at reset and release. W = 0.84 for four pfets in series;
* S rises one delay cell after a partner's fall, so its slow edge is harmless.
.subckt nonoverlap_set4 PREB D1 D2 D3 D4 S VDD VSS
XM1    S     PREB  VDD   VDD  sky130_fd_pr__pfet_01v8       W=0.42  L=0.15  nf=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XM2    S     D1    U1    VDD  sky130_fd_pr__pfet_01v8       W=0.84  L=0.15  nf=1 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
XM3    U1    D2    U2    VDD  sky130_fd_pr__pfet_01v8       W=0.84  L=0.15  nf=1 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
XM4    U2    D3    U3    VDD  sky130_fd_pr__pfet_01v8       W=0.84  L=0.15  nf=1 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
XM5    U3    D4    VDD   VDD  sky130_fd_pr__pfet_01v8       W=0.84  L=0.15  nf=1 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
XM6    S     PREB  M     VSS  sky130_fd_pr__nfet_01v8       W=0.42  L=0.15  nf=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XM7    M     D1    VSS   VSS  sky130_fd_pr__nfet_01v8       W=0.42  L=0.15  nf=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XM8    M     D2    VSS   VSS  sky130_fd_pr__nfet_01v8       W=0.42  L=0.15  nf=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XM9    M     D3    VSS   VSS  sky130_fd_pr__nfet_01v8       W=0.42  L=0.15  nf=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XM10   M     D4    VSS   VSS  sky130_fd_pr__nfet_01v8       W=0.42  L=0.15  nf=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
.ends nonoverlap_set4

* Set of P2: S = not (PREB and (D1 or D2)); sized as the set of P1E
.subckt nonoverlap_set2 PREB D1 D2 S VDD VSS
XM1    S     PREB  VDD   VDD  sky130_fd_pr__pfet_01v8       W=0.42  L=0.15  nf=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XM2    S     D1    U     VDD  sky130_fd_pr__pfet_01v8       W=0.84  L=0.15  nf=1 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
XM3    U     D2    VDD   VDD  sky130_fd_pr__pfet_01v8       W=0.84  L=0.15  nf=1 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
XM4    S     PREB  M     VSS  sky130_fd_pr__nfet_01v8       W=0.42  L=0.15  nf=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XM5    M     D1    VSS   VSS  sky130_fd_pr__nfet_01v8       W=0.42  L=0.15  nf=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XM6    M     D2    VSS   VSS  sky130_fd_pr__nfet_01v8       W=0.42  L=0.15  nf=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
.ends nonoverlap_set2

* Phase latch: Y = PH and (S or Y), OAI21 then a switch-gate driver; Y falls two gates after PH
.subckt nonoverlap_latch PH S Y VDD VSS
* OAI21: PH in series with S or Y; W = 0.84 for the series pairs
XM1    N     PH    VDD   VDD  sky130_fd_pr__pfet_01v8       W=0.84  L=0.15  nf=1 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
XM2    N     S     U     VDD  sky130_fd_pr__pfet_01v8       W=0.84  L=0.15  nf=1 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
XM3    U     Y     VDD   VDD  sky130_fd_pr__pfet_01v8       W=0.84  L=0.15  nf=1 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
XM4    N     PH    M     VSS  sky130_fd_pr__nfet_01v8       W=0.84  L=0.15  nf=1 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
XM5    M     S     VSS   VSS  sky130_fd_pr__nfet_01v8       W=0.84  L=0.15  nf=1 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
XM6    M     Y     VSS   VSS  sky130_fd_pr__nfet_01v8       W=0.84  L=0.15  nf=1 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
* Driver: ~80 fF of line, switch gates and delay cell in under 1 ns
XM7    Y     N     VDD   VDD  sky130_fd_pr__pfet_01v8       W=2     L=0.15  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58
XM8    Y     N     VSS   VSS  sky130_fd_pr__nfet_01v8       W=1     L=0.15  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58
.ends nonoverlap_latch

* OR gate with a switch-gate driver: NOR2 then inverter
.subckt nonoverlap_or A B Y VDD VSS
* NOR2: series pfets at 4x the nfets' width
XM1    U     A     VDD   VDD  sky130_fd_pr__pfet_01v8       W=1.68  L=0.15  nf=1 ad=0.4872 as=0.4872 pd=3.94   ps=3.94
XM2    N     B     U     VDD  sky130_fd_pr__pfet_01v8       W=1.68  L=0.15  nf=1 ad=0.4872 as=0.4872 pd=3.94   ps=3.94
XM3    N     A     VSS   VSS  sky130_fd_pr__nfet_01v8       W=0.42  L=0.15  nf=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XM4    N     B     VSS   VSS  sky130_fd_pr__nfet_01v8       W=0.42  L=0.15  nf=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
* Driver: as the latch's
XM5    Y     N     VDD   VDD  sky130_fd_pr__pfet_01v8       W=2     L=0.15  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58
XM6    Y     N     VSS   VSS  sky130_fd_pr__nfet_01v8       W=1     L=0.15  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58
.ends nonoverlap_or

* Preset detect: PREB = not all four PH; one-hot slots never give four highs, so no glitch
* Minimum devices: PREB drives only the set gates.
.subckt nonoverlap_nand4 A B C D Y VDD VSS
XM1    Y     A     VDD   VDD  sky130_fd_pr__pfet_01v8       W=0.42  L=0.15  nf=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XM2    Y     B     VDD   VDD  sky130_fd_pr__pfet_01v8       W=0.42  L=0.15  nf=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XM3    Y     C     VDD   VDD  sky130_fd_pr__pfet_01v8       W=0.42  L=0.15  nf=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XM4    Y     D     VDD   VDD  sky130_fd_pr__pfet_01v8       W=0.42  L=0.15  nf=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XM5    Y     A     M1    VSS  sky130_fd_pr__nfet_01v8       W=0.84  L=0.15  nf=1 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
XM6    M1    B     M2    VSS  sky130_fd_pr__nfet_01v8       W=0.84  L=0.15  nf=1 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
XM7    M2    C     M3    VSS  sky130_fd_pr__nfet_01v8       W=0.84  L=0.15  nf=1 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
XM8    M3    D     VSS   VSS  sky130_fd_pr__nfet_01v8       W=0.84  L=0.15  nf=1 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
.ends nonoverlap_nand4

.subckt nonoverlap PH0 PH1 PH2 PH3 P1_0 P1_1 P1_2 P1_3 P1E_0 P1E_1 P1E_2 P1E_3 P2_0 P2_1 P2_2 P2_3 VDD VSS
* Preset slot
XPRE   PH0   PH1   PH2   PH3   preb  VDD   VSS   nonoverlap_nand4
* Delayed copies of P1, P2 (interlock) and P1E (P1's late fall)
XDT0   P1_0  d1_0  VDD   VSS   nonoverlap_dead
XDT1   P1_1  d1_1  VDD   VSS   nonoverlap_dead
XDT2   P1_2  d1_2  VDD   VSS   nonoverlap_dead
XDT3   P1_3  d1_3  VDD   VSS   nonoverlap_dead
XDS0   P2_0  d2_0  VDD   VSS   nonoverlap_dead
XDS1   P2_1  d2_1  VDD   VSS   nonoverlap_dead
XDS2   P2_2  d2_2  VDD   VSS   nonoverlap_dead
XDS3   P2_3  d2_3  VDD   VSS   nonoverlap_dead
XDE0   P1E_0 de_0  VDD   VSS   nonoverlap_lead
XDE1   P1E_1 de_1  VDD   VSS   nonoverlap_lead
XDE2   P1E_2 de_2  VDD   VSS   nonoverlap_lead
XDE3   P1E_3 de_3  VDD   VSS   nonoverlap_lead
* Path 0: slot 0 gives P1E_0, P1_0 and P2_2
XS0E   preb  d1_1  d1_2  d1_3  d2_0  s1_0  VDD   VSS   nonoverlap_set4
XL0E   PH0   s1_0  P1E_0 VDD   VSS   nonoverlap_latch
XG0T   P1E_0 de_0  P1_0  VDD   VSS   nonoverlap_or
XS0S   preb  d1_2  d2_1  s2_2  VDD   VSS   nonoverlap_set2
XL0S   PH0   s2_2  P2_2  VDD   VSS   nonoverlap_latch
* Path 1: slot 1 gives P1E_1, P1_1 and P2_3
XS1E   preb  d1_2  d1_3  d1_0  d2_1  s1_1  VDD   VSS   nonoverlap_set4
XL1E   PH1   s1_1  P1E_1 VDD   VSS   nonoverlap_latch
XG1T   P1E_1 de_1  P1_1  VDD   VSS   nonoverlap_or
XS1S   preb  d1_3  d2_2  s2_3  VDD   VSS   nonoverlap_set2
XL1S   PH1   s2_3  P2_3  VDD   VSS   nonoverlap_latch
* Path 2: slot 2 gives P1E_2, P1_2 and P2_0
XS2E   preb  d1_3  d1_0  d1_1  d2_2  s1_2  VDD   VSS   nonoverlap_set4
XL2E   PH2   s1_2  P1E_2 VDD   VSS   nonoverlap_latch
XG2T   P1E_2 de_2  P1_2  VDD   VSS   nonoverlap_or
XS2S   preb  d1_0  d2_3  s2_0  VDD   VSS   nonoverlap_set2
XL2S   PH2   s2_0  P2_0  VDD   VSS   nonoverlap_latch
* Path 3: slot 3 gives P1E_3, P1_3 and P2_1
XS3E   preb  d1_0  d1_1  d1_2  d2_3  s1_3  VDD   VSS   nonoverlap_set4
XL3E   PH3   s1_3  P1E_3 VDD   VSS   nonoverlap_latch
XG3T   P1E_3 de_3  P1_3  VDD   VSS   nonoverlap_or
XS3S   preb  d1_1  d2_0  s2_1  VDD   VSS   nonoverlap_set2
XL3S   PH3   s2_1  P2_1  VDD   VSS   nonoverlap_latch
.ends nonoverlap
