* ------------------------------------------------------------------------------------------------
* comparator.sp -- pfet-input StrongARM comparator with SR latch
* ------------------------------------------------------------------------------------------------
.subckt comparator INP INN CLK OUT VDD VSS

* clock inverse: tail switch
XMN0  clkb CLK  VSS  VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP0  clkb CLK  VDD  VDD sky130_fd_pr__pfet_01v8_hvt W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* Resets release ~30 ns after CLK rises (25 ns at ff_hot, 45 ns at ss_cold) and close ~5 ns after
* it falls. The tail closes first, so the reset devices, not the drains, supply the channel charge
* of the 270 um2 pair, which would pull the drains far below ground and start with the wrong sign.
* DLY: CLK delayed, rising late (long nfet into 0.2 pF) and falling ~5 ns late (weak pfet).
XMD1  dly1 CLK  VSS  VSS sky130_fd_pr__nfet_01v8 W=0.42 L=8    nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD2  dly1 CLK  VDD  VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5  nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XCD   dly1 VSS  sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XMD3  dly  dly1 VSS  VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD4  dly  dly1 VDD  VDD sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* RST: high while CLK is low and until DLY rises
XMD5  rst  dly  VSS  VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMD6  rst  dly  VDD  VDD sky130_fd_pr__pfet_01v8_hvt W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* tail switch: W/L 4 at L 0.5, off-leakage fA at ff_hot (W=8 L=0.15 leaked through XMT2)
XMT   tail clkb VDD  VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Tail reset while CLK is low: a floating tail decayed over microseconds, so each strobe
* started from another channel charge and left ~15 % of the input as a step after its reset.
XMT2  tail clkb VSS  VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Input pair: pfet for the 0.5 V common mode; W L = 270 um2 each, offset sigma ~0.47 mV at the
* kit's pfet mismatch (~5.5 mV um a device) by Pelgrom; 10 samples gave 0.70 mV (doc/failures.rst).
* W/L = 120 for current at ss_cold, where Vsg ~ |Vt|.
XMP1  dp   INP  tail VDD sky130_fd_pr__pfet_01v8 W=180 L=1.5 nf=1 ad=52.2 as=52.2 pd=360.58 ps=360.58
XMP2  dn   INN  tail VDD sky130_fd_pr__pfet_01v8 W=180 L=1.5 nf=1 ad=52.2 as=52.2 pd=360.58 ps=360.58
* Cross-coupled pfets on the pair's drains: standard Vt, so the drains integrate ~0.9 V (lvt: 0.45 V)
* before the latch conducts, twice the pair's gain over the latch; still below the pair's
* saturation edge (Vg + |Vt| ~1.5 V). W/L 32 for regeneration at ss_cold; 8 um2, as its offset
* reaches the input divided by ~15 (the nfets' by over 200).
XMP3  lp   ln   dp   VDD sky130_fd_pr__pfet_01v8 W=16 L=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMP4  ln   lp   dn   VDD sky130_fd_pr__pfet_01v8 W=16 L=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* Cross-coupled nfets: W/L 8 holds the outputs' common level during regeneration at ~0.6 V, far
* below the first inverters' threshold (W=2 L=2 let both outputs sit at 1.1 V and set both).
XMN3  lp   ln   VSS  VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN4  ln   lp   VSS  VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Output load: 50 fF MIM a side keeps regeneration slower than the benches' 1 ns step (the
* double-tail's lesson, where a faster latch reversed decisions up to 1.6 mV from the trip).
XCL1  lp   VSS  sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCL2  ln   VSS  sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
* resets to VSS: drains hold within ~30 mV of ground against the pair at ff_hot
XMR1  dp   rst  VSS  VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR2  dn   rst  VSS  VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR3  lp   rst  VSS  VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMR4  ln   rst  VSS  VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Latch buffers: two equal inverters a side, so that the first, which conducts near the latch's
* trip, sees one load whatever state the SR latch holds. First inverter skewed high (nfet L=1):
* only the winning output crosses it. Logic pfets hvt: the L=0.15 pfets leaked ~25 nA/um at ff_hot.
XMN13 sb   ln   VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP13 sb   ln   VDD VDD sky130_fd_pr__pfet_01v8_hvt W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMN14 rb   lp   VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP14 rb   lp   VDD VDD sky130_fd_pr__pfet_01v8_hvt W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMN17 s    sb   VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP17 s    sb   VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN18 r    rb   VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP18 r    rb   VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* SR latch of two NOR2, q = NOR(r, qb), qb = NOR(s, q); s and r low between strobes
XMN9  q    r    VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN10 q    qb   VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP9  x7   r    VDD VDD sky130_fd_pr__pfet_01v8_hvt W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMP10 q    qb   x7  VDD sky130_fd_pr__pfet_01v8_hvt W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMN11 qb   s    VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN12 qb   q    VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP11 x8   s    VDD VDD sky130_fd_pr__pfet_01v8_hvt W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMP12 qb   q    x8  VDD sky130_fd_pr__pfet_01v8_hvt W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* output driver on qb; dummy inverter on q for equal loads
XMN15 OUT  qb   VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP15 OUT  qb   VDD VDD sky130_fd_pr__pfet_01v8_hvt W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMN16 qd   q    VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP16 qd   q    VDD VDD sky130_fd_pr__pfet_01v8_hvt W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
.ends comparator
