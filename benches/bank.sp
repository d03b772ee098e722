aroquad demodulator bank: switches, trim steps, phases
* ----------------------------------------------------------------------------------------------------
* bank.sp -- demodulator bank: switches, trim, phases
* ----------------------------------------------------------------------------------------------------
* Four demodulators, two trim DACs, the non-overlap stage and the comparator mux, loaded as in the
* channel. One-hot slots PH0..PH3 (2.5 us, 10 us period) from PULSE sources through kit buffers;
* AOUT from a source through the amplifier's output resistance and load capacitor.
* Runs (.control): a preset check; a DC sweep of the track switches; for codes 32, 31, 0, 63 and
* 32 with HALF, two one-period runs from two .ic values on the integrators give each integrator's
* affine map V' = s V + b and its steady state V* = b / (1 - s); two runs with the integrators
* held through 1 kOhm at VREF give the off-leakage into each integrating node (AOUT at VREF +- 0.2 V).
.include ../spice/nonoverlap.sp
.include ../spice/demod.sp
.include ../spice/trim_dac.sp
.include ../spice/cmp_mux.sp

* Run parameters: trim code bits and HALF, preset slot, DC level of the slots, integrator start
* value, AOUT level, probe current, hold resistance (open: 1e16 Ohm)
.param b5=1 b4=0 b3=0 b2=0 b1=0 b0=0 half=0
.param pre=0 phdc=0 vic=0.47 vaout=0.5 iprobe=0 rhold=1e16
.param vref=0.5 vt=0.75

* Supply
VDD      vdd    0      {vdd}

* One-hot slots: source, 1 kOhm, kit buffer. pre = 1 adds the preset slot (all high) in front.
VPH0     phx0   0      PULSE({vdd*phdc} {vdd} {0.2u+pre*2.5u} 1n 1n 2.499u 10u)
VPR0     phs0   phx0   PULSE(0 {vdd*pre} 0.2u 1n 1n 2.499u 100u)
RPH0     phs0   pha0   1k
XBPH0    pha0   0      0      vdd    vdd    ph0   sky130_fd_sc_hd__buf_2
VPH1     phx1   0      PULSE({vdd*phdc} {vdd} {2.7u+pre*2.5u} 1n 1n 2.499u 10u)
VPR1     phs1   phx1   PULSE(0 {vdd*pre} 0.2u 1n 1n 2.499u 100u)
RPH1     phs1   pha1   1k
XBPH1    pha1   0      0      vdd    vdd    ph1   sky130_fd_sc_hd__buf_2
VPH2     phx2   0      PULSE({vdd*phdc} {vdd} {5.2u+pre*2.5u} 1n 1n 2.499u 10u)
VPR2     phs2   phx2   PULSE(0 {vdd*pre} 0.2u 1n 1n 2.499u 100u)
RPH2     phs2   pha2   1k
XBPH2    pha2   0      0      vdd    vdd    ph2   sky130_fd_sc_hd__buf_2
VPH3     phx3   0      PULSE({vdd*phdc} {vdd} {7.7u+pre*2.5u} 1n 1n 2.499u 10u)
VPR3     phs3   phx3   PULSE(0 {vdd*pre} 0.2u 1n 1n 2.499u 100u)
RPH3     phs3   pha3   1k
XBPH3    pha3   0      0      vdd    vdd    ph3   sky130_fd_sc_hd__buf_2

* Trim code (both pairs) and HALF: source, 1 kOhm, kit buffer
VB5      b5s    0      {vdd*b5}
RB5      b5s    b5a    1k
XBB5     b5a    0      0      vdd    vdd    t5     sky130_fd_sc_hd__buf_2
VB4      b4s    0      {vdd*b4}
RB4      b4s    b4a    1k
XBB4     b4a    0      0      vdd    vdd    t4     sky130_fd_sc_hd__buf_2
VB3      b3s    0      {vdd*b3}
RB3      b3s    b3a    1k
XBB3     b3a    0      0      vdd    vdd    t3     sky130_fd_sc_hd__buf_2
VB2      b2s    0      {vdd*b2}
RB2      b2s    b2a    1k
XBB2     b2a    0      0      vdd    vdd    t2     sky130_fd_sc_hd__buf_2
VB1      b1s    0      {vdd*b1}
RB1      b1s    b1a    1k
XBB1     b1a    0      0      vdd    vdd    t1     sky130_fd_sc_hd__buf_2
VB0      b0s    0      {vdd*b0}
RB0      b0s    b0a    1k
XBB0     b0a    0      0      vdd    vdd    t0     sky130_fd_sc_hd__buf_2
VHALF    halfs  0      {vdd*half}
RHALF    halfs  halfa  1k
XBHALF   halfa  0      0      vdd    vdd    half   sky130_fd_sc_hd__buf_2

* Comparator mux controls: CMPEN low (normal operation), SELQ low
VCMPEN   cmpens 0      0
RCMPEN   cmpens cmpena 1k
XBCMPEN  cmpena 0      0      vdd    vdd    cmpen  sky130_fd_sc_hd__buf_2
VSELQ    selqs  0      0
RSELQ    selqs  selqa  1k
XBSELQ   selqa  0      0      vdd    vdd    selq   sky130_fd_sc_hd__buf_2

* AOUT: the amplifier's closed-loop output, ~2 kOhm, and its ~1 pF load capacitor (estimates)
VAOUT    aouts  0      {vaout}
RAOUT    aouts  aout   2k
CAOUT    aout   0      1p
* VREF from the bias block: its output resistance and filter capacitor (estimates)
VVREF    vrefs  0      {vref}
RVREF    vrefs  vref   10k
CVREF    vref   0      2p
* VT from the bias block: an unbuffered reference, ~10 kOhm (estimate), no decoupling
VVT      vts    0      {vt}
RVT      vts    vt     10k

* Non-overlap stage
XNO      ph0 ph1 ph2 ph3 p1_0 p1_1 p1_2 p1_3 p1e_0 p1e_1 p1e_2 p1e_3 p2_0 p2_1 p2_2 p2_3 vdd 0 nonoverlap
* Demodulators 0, 90, 180, 270 deg
XD0      aout   out0   p1_0   p1e_0  p2_0   tx0    0      demod
XD1      aout   out1   p1_1   p1e_1  p2_1   tx1    0      demod
XD2      aout   out2   p1_2   p1e_2  p2_2   tx2    0      demod
XD3      aout   out3   p1_3   p1e_3  p2_3   tx3    0      demod
* Trim DACs: I (A = 0 deg, B = 180 deg) and Q (A = 90 deg, B = 270 deg)
XTI      t5 t4 t3 t2 t1 t0 half p1_0 p2_0 p1_2 p2_2 tx0 tx2 vt vdd 0 trim_dac
XTQ      t5 t4 t3 t2 t1 t0 half p1_1 p2_1 p1_3 p2_3 tx1 tx3 vt vdd 0 trim_dac
* Comparator mux
XMUX     selq cmpen out0 out1 out2 out3 vref inp inn vdd 0 cmp_mux
* Comparator input pair (W L ~90 um2 a side), estimate; readout wire on each integrator, estimate
CINP     inp    0      0.3p
CINN     inn    0      0.3p
CW0      out0   0      10f
CW1      out1   0      10f
CW2      out2   0      10f
CW3      out3   0      10f

* Instruments: a probe current into each integrator (Ron sweep) and a hold source through {rhold}
IPR0     0      out0   {iprobe}
VH0      h0     0      {vref}
RH0      h0     out0   {rhold}
IPR1     0      out1   {iprobe}
VH1      h1     0      {vref}
RH1      h1     out1   {rhold}
IPR2     0      out2   {iprobe}
VH2      h2     0      {vref}
RH2      h2     out2   {rhold}
IPR3     0      out3   {iprobe}
VH3      h3     0      {vref}
RH3      h3     out3   {rhold}

* Start values: integrators, and the trim latches cleared
.ic v(out0)={vic} v(out1)={vic} v(out2)={vic} v(out3)={vic}
.ic v(xti.xla.q)=0 v(xti.xlb.q)=0 v(xtq.xla.q)=0 v(xtq.xlb.q)=0
.ic v(xti.xla.qn)={vdd} v(xti.xlb.qn)={vdd} v(xtq.xla.qn)={vdd} v(xtq.xlb.qn)={vdd}
* gmin would add ~0.5 pA per junction at 0.5 V: far below the leakage being measured
.options gmin=1e-15 abstol=1e-15 vntol=1e-7 reltol=1e-4

.control
set num_threads=1
set noaskquit
save v(vdd) v(aout) v(p1_0) v(p1e_0) v(p2_0) v(out0) v(xd0.s) i(vh0) v(p1_1) v(p1e_1) v(p2_1) v(out1) v(xd1.s) i(vh1) v(p1_2) v(p1e_2) v(p2_2) v(out2) v(xd2.s) i(vh2) v(p1_3) v(p1e_3) v(p2_3) v(out3) v(xd3.s) i(vh3)
setplot new
set store = $curplot

* Preset slot: every phase output high
alterparam pre=1
reset
tran 1n 3.2u
meas tran vdd_v find v(vdd) at=1u
meas tran m0 find v(p1_0) at=2.2u
meas tran m1 find v(p1_1) at=2.2u
meas tran m2 find v(p1_2) at=2.2u
meas tran m3 find v(p1_3) at=2.2u
meas tran m4 find v(p1e_0) at=2.2u
meas tran m5 find v(p1e_1) at=2.2u
meas tran m6 find v(p1e_2) at=2.2u
meas tran m7 find v(p1e_3) at=2.2u
meas tran m8 find v(p2_0) at=2.2u
meas tran m9 find v(p2_1) at=2.2u
meas tran m10 find v(p2_2) at=2.2u
meas tran m11 find v(p2_3) at=2.2u
compose pm values m0 m1 m2 m3 m4 m5 m6 m7 m8 m9 m10 m11
let pmin = vecmin(pm)
setplot $store
let vdd_v = tran1.vdd_v
let preset_min_v = tran1.pmin
alterparam pre=0

* Track switches: all slots high at DC (preset), 1 uA from each integrator through its share and
* track switches into AOUT; Ron = (V(S) - V(AOUT)) / 1 uA over AOUT = VREF +- 0.2 V
alterparam phdc=1
alterparam iprobe=1u
reset
dc vaout 0.3 0.7 0.02
let r0 = vecmax((v(xd0.s) - v(aout)) / 1u)
let r1 = vecmax((v(xd1.s) - v(aout)) / 1u)
let r2 = vecmax((v(xd2.s) - v(aout)) / 1u)
let r3 = vecmax((v(xd3.s) - v(aout)) / 1u)
let rmax = max(max(r0, r1), max(r2, r3))
setplot $store
let ron_kohm = dc1.rmax / 1000
alterparam phdc=0
alterparam iprobe=0

* Code 32: two one-period runs
alterparam b5=1
alterparam b4=0
alterparam b3=0
alterparam b2=0
alterparam b1=0
alterparam b0=0
alterparam half=0
alterparam vic=0.47
reset
tran 1n 16.55u
meas tran v1_0 find v(out0) at=2.65u
meas tran v2_0 find v(out0) at=8.95u
meas tran v1_1 find v(out1) at=5.15u
meas tran v2_1 find v(out1) at=11.45u
meas tran v1_2 find v(out2) at=7.65u
meas tran v2_2 find v(out2) at=13.95u
meas tran v1_3 find v(out3) at=10.15u
meas tran v2_3 find v(out3) at=16.45u
* Phases: sampling instants, dead times at 10 % of VDD, P1E lead (P1E at 10 %, P1 at 90 %)
meas tran vd find v(vdd) at=1u
let vhalf = 0.5 * vd
let vlow = 0.1 * vd
let vhigh = 0.9 * vd
meas tran ts0 when v(p1e_0)=$&vhalf fall=1
meas tran ts1 when v(p1e_1)=$&vhalf fall=1
meas tran ts2 when v(p1e_2)=$&vhalf fall=1
meas tran ts3 when v(p1e_3)=$&vhalf fall=1
let skew_i = abs(ts2 - ts0 - 5u)
let skew_q = abs(ts3 - ts1 - 5u)
meas tran tf0 when v(p1_0)=$&vlow fall=1
meas tran tr0 when v(p1_0)=$&vlow rise=2
meas tran te0 when v(p1e_0)=$&vlow fall=1
meas tran th0 when v(p1_0)=$&vhigh fall=1
meas tran tf1 when v(p1_1)=$&vlow fall=1
meas tran tr1 when v(p1_1)=$&vlow rise=1
meas tran te1 when v(p1e_1)=$&vlow fall=1
meas tran th1 when v(p1_1)=$&vhigh fall=1
meas tran tf2 when v(p1_2)=$&vlow fall=1
meas tran tr2 when v(p1_2)=$&vlow rise=1
meas tran te2 when v(p1e_2)=$&vlow fall=1
meas tran th2 when v(p1_2)=$&vhigh fall=1
meas tran tf3 when v(p1_3)=$&vlow fall=1
meas tran tr3 when v(p1_3)=$&vlow rise=1
meas tran te3 when v(p1e_3)=$&vlow fall=1
meas tran th3 when v(p1_3)=$&vhigh fall=1
let d01 = tr1 - tf0
let d12 = tr2 - tf1
let d23 = tr3 - tf2
let d30 = tr0 - tf3
* Share against track of one demodulator (node S)
meas tran s0r when v(p2_0)=$&vlow rise=1
meas tran s1r when v(p2_1)=$&vlow rise=1
let d0s = s0r - tf0
let d1s = s1r - tf1
let dead = min(min(min(d01, d12), min(d23, d30)), min(d0s, d1s))
let l0 = th0 - te0
let l1 = th1 - te1
let l2 = th2 - te2
let l3 = th3 - te3
let lead = min(min(l0, l1), min(l2, l3))
setplot $store
let skew_ns = max(tran2.skew_i, tran2.skew_q) * 1e9
let dead_ns = tran2.dead * 1e9
let p1e_lead_ns = tran2.lead * 1e9
setplot $store
let c32a1_0 = tran2.v1_0
let c32a2_0 = tran2.v2_0
let c32a1_1 = tran2.v1_1
let c32a2_1 = tran2.v2_1
let c32a1_2 = tran2.v1_2
let c32a2_2 = tran2.v2_2
let c32a1_3 = tran2.v1_3
let c32a2_3 = tran2.v2_3
alterparam vic=0.53
reset
tran 1n 16.55u
meas tran v1_0 find v(out0) at=2.65u
meas tran v2_0 find v(out0) at=8.95u
meas tran v1_1 find v(out1) at=5.15u
meas tran v2_1 find v(out1) at=11.45u
meas tran v1_2 find v(out2) at=7.65u
meas tran v2_2 find v(out2) at=13.95u
meas tran v1_3 find v(out3) at=10.15u
meas tran v2_3 find v(out3) at=16.45u
setplot $store
let c32b1_0 = tran3.v1_0
let c32b2_0 = tran3.v2_0
let c32b1_1 = tran3.v1_1
let c32b2_1 = tran3.v2_1
let c32b1_2 = tran3.v1_2
let c32b2_2 = tran3.v2_2
let c32b1_3 = tran3.v1_3
let c32b2_3 = tran3.v2_3
* Affine maps and steady states
let c32s_0 = (c32b2_0 - c32a2_0) / (c32b1_0 - c32a1_0)
let c32v_0 = (c32a2_0 - c32s_0 * c32a1_0) / (1 - c32s_0)
let c32s_1 = (c32b2_1 - c32a2_1) / (c32b1_1 - c32a1_1)
let c32v_1 = (c32a2_1 - c32s_1 * c32a1_1) / (1 - c32s_1)
let c32s_2 = (c32b2_2 - c32a2_2) / (c32b1_2 - c32a1_2)
let c32v_2 = (c32a2_2 - c32s_2 * c32a1_2) / (1 - c32s_2)
let c32s_3 = (c32b2_3 - c32a2_3) / (c32b1_3 - c32a1_3)
let c32v_3 = (c32a2_3 - c32s_3 * c32a1_3) / (1 - c32s_3)
let c32i = c32v_0 - c32v_2
let c32q = c32v_1 - c32v_3

* Code 31: two one-period runs
alterparam b5=0
alterparam b4=1
alterparam b3=1
alterparam b2=1
alterparam b1=1
alterparam b0=1
alterparam half=0
alterparam vic=0.47
reset
tran 1n 16.55u
meas tran v1_0 find v(out0) at=2.65u
meas tran v2_0 find v(out0) at=8.95u
meas tran v1_1 find v(out1) at=5.15u
meas tran v2_1 find v(out1) at=11.45u
meas tran v1_2 find v(out2) at=7.65u
meas tran v2_2 find v(out2) at=13.95u
meas tran v1_3 find v(out3) at=10.15u
meas tran v2_3 find v(out3) at=16.45u
setplot $store
let c31a1_0 = tran4.v1_0
let c31a2_0 = tran4.v2_0
let c31a1_1 = tran4.v1_1
let c31a2_1 = tran4.v2_1
let c31a1_2 = tran4.v1_2
let c31a2_2 = tran4.v2_2
let c31a1_3 = tran4.v1_3
let c31a2_3 = tran4.v2_3
alterparam vic=0.53
reset
tran 1n 16.55u
meas tran v1_0 find v(out0) at=2.65u
meas tran v2_0 find v(out0) at=8.95u
meas tran v1_1 find v(out1) at=5.15u
meas tran v2_1 find v(out1) at=11.45u
meas tran v1_2 find v(out2) at=7.65u
meas tran v2_2 find v(out2) at=13.95u
meas tran v1_3 find v(out3) at=10.15u
meas tran v2_3 find v(out3) at=16.45u
setplot $store
let c31b1_0 = tran5.v1_0
let c31b2_0 = tran5.v2_0
let c31b1_1 = tran5.v1_1
let c31b2_1 = tran5.v2_1
let c31b1_2 = tran5.v1_2
let c31b2_2 = tran5.v2_2
let c31b1_3 = tran5.v1_3
let c31b2_3 = tran5.v2_3
* Affine maps and steady states
let c31s_0 = (c31b2_0 - c31a2_0) / (c31b1_0 - c31a1_0)
let c31v_0 = (c31a2_0 - c31s_0 * c31a1_0) / (1 - c31s_0)
let c31s_1 = (c31b2_1 - c31a2_1) / (c31b1_1 - c31a1_1)
let c31v_1 = (c31a2_1 - c31s_1 * c31a1_1) / (1 - c31s_1)
let c31s_2 = (c31b2_2 - c31a2_2) / (c31b1_2 - c31a1_2)
let c31v_2 = (c31a2_2 - c31s_2 * c31a1_2) / (1 - c31s_2)
let c31s_3 = (c31b2_3 - c31a2_3) / (c31b1_3 - c31a1_3)
let c31v_3 = (c31a2_3 - c31s_3 * c31a1_3) / (1 - c31s_3)
let c31i = c31v_0 - c31v_2
let c31q = c31v_1 - c31v_3

* Code 0: two one-period runs
alterparam b5=0
alterparam b4=0
alterparam b3=0
alterparam b2=0
alterparam b1=0
alterparam b0=0
alterparam half=0
alterparam vic=0.47
reset
tran 1n 16.55u
meas tran v1_0 find v(out0) at=2.65u
meas tran v2_0 find v(out0) at=8.95u
meas tran v1_1 find v(out1) at=5.15u
meas tran v2_1 find v(out1) at=11.45u
meas tran v1_2 find v(out2) at=7.65u
meas tran v2_2 find v(out2) at=13.95u
meas tran v1_3 find v(out3) at=10.15u
meas tran v2_3 find v(out3) at=16.45u
setplot $store
let c0a1_0 = tran6.v1_0
let c0a2_0 = tran6.v2_0
let c0a1_1 = tran6.v1_1
let c0a2_1 = tran6.v2_1
let c0a1_2 = tran6.v1_2
let c0a2_2 = tran6.v2_2
let c0a1_3 = tran6.v1_3
let c0a2_3 = tran6.v2_3
alterparam vic=0.53
reset
tran 1n 16.55u
meas tran v1_0 find v(out0) at=2.65u
meas tran v2_0 find v(out0) at=8.95u
meas tran v1_1 find v(out1) at=5.15u
meas tran v2_1 find v(out1) at=11.45u
meas tran v1_2 find v(out2) at=7.65u
meas tran v2_2 find v(out2) at=13.95u
meas tran v1_3 find v(out3) at=10.15u
meas tran v2_3 find v(out3) at=16.45u
setplot $store
let c0b1_0 = tran7.v1_0
let c0b2_0 = tran7.v2_0
let c0b1_1 = tran7.v1_1
let c0b2_1 = tran7.v2_1
let c0b1_2 = tran7.v1_2
let c0b2_2 = tran7.v2_2
let c0b1_3 = tran7.v1_3
let c0b2_3 = tran7.v2_3
* Affine maps and steady states
let c0s_0 = (c0b2_0 - c0a2_0) / (c0b1_0 - c0a1_0)
let c0v_0 = (c0a2_0 - c0s_0 * c0a1_0) / (1 - c0s_0)
let c0s_1 = (c0b2_1 - c0a2_1) / (c0b1_1 - c0a1_1)
let c0v_1 = (c0a2_1 - c0s_1 * c0a1_1) / (1 - c0s_1)
let c0s_2 = (c0b2_2 - c0a2_2) / (c0b1_2 - c0a1_2)
let c0v_2 = (c0a2_2 - c0s_2 * c0a1_2) / (1 - c0s_2)
let c0s_3 = (c0b2_3 - c0a2_3) / (c0b1_3 - c0a1_3)
let c0v_3 = (c0a2_3 - c0s_3 * c0a1_3) / (1 - c0s_3)
let c0i = c0v_0 - c0v_2
let c0q = c0v_1 - c0v_3

* Code 63: two one-period runs
alterparam b5=1
alterparam b4=1
alterparam b3=1
alterparam b2=1
alterparam b1=1
alterparam b0=1
alterparam half=0
alterparam vic=0.47
reset
tran 1n 16.55u
meas tran v1_0 find v(out0) at=2.65u
meas tran v2_0 find v(out0) at=8.95u
meas tran v1_1 find v(out1) at=5.15u
meas tran v2_1 find v(out1) at=11.45u
meas tran v1_2 find v(out2) at=7.65u
meas tran v2_2 find v(out2) at=13.95u
meas tran v1_3 find v(out3) at=10.15u
meas tran v2_3 find v(out3) at=16.45u
setplot $store
let c63a1_0 = tran8.v1_0
let c63a2_0 = tran8.v2_0
let c63a1_1 = tran8.v1_1
let c63a2_1 = tran8.v2_1
let c63a1_2 = tran8.v1_2
let c63a2_2 = tran8.v2_2
let c63a1_3 = tran8.v1_3
let c63a2_3 = tran8.v2_3
alterparam vic=0.53
reset
tran 1n 16.55u
meas tran v1_0 find v(out0) at=2.65u
meas tran v2_0 find v(out0) at=8.95u
meas tran v1_1 find v(out1) at=5.15u
meas tran v2_1 find v(out1) at=11.45u
meas tran v1_2 find v(out2) at=7.65u
meas tran v2_2 find v(out2) at=13.95u
meas tran v1_3 find v(out3) at=10.15u
meas tran v2_3 find v(out3) at=16.45u
setplot $store
let c63b1_0 = tran9.v1_0
let c63b2_0 = tran9.v2_0
let c63b1_1 = tran9.v1_1
let c63b2_1 = tran9.v2_1
let c63b1_2 = tran9.v1_2
let c63b2_2 = tran9.v2_2
let c63b1_3 = tran9.v1_3
let c63b2_3 = tran9.v2_3
* Affine maps and steady states
let c63s_0 = (c63b2_0 - c63a2_0) / (c63b1_0 - c63a1_0)
let c63v_0 = (c63a2_0 - c63s_0 * c63a1_0) / (1 - c63s_0)
let c63s_1 = (c63b2_1 - c63a2_1) / (c63b1_1 - c63a1_1)
let c63v_1 = (c63a2_1 - c63s_1 * c63a1_1) / (1 - c63s_1)
let c63s_2 = (c63b2_2 - c63a2_2) / (c63b1_2 - c63a1_2)
let c63v_2 = (c63a2_2 - c63s_2 * c63a1_2) / (1 - c63s_2)
let c63s_3 = (c63b2_3 - c63a2_3) / (c63b1_3 - c63a1_3)
let c63v_3 = (c63a2_3 - c63s_3 * c63a1_3) / (1 - c63s_3)
let c63i = c63v_0 - c63v_2
let c63q = c63v_1 - c63v_3

* Code 32 with HALF: two one-period runs
alterparam b5=1
alterparam b4=0
alterparam b3=0
alterparam b2=0
alterparam b1=0
alterparam b0=0
alterparam half=1
alterparam vic=0.47
reset
tran 1n 16.55u
meas tran v1_0 find v(out0) at=2.65u
meas tran v2_0 find v(out0) at=8.95u
meas tran v1_1 find v(out1) at=5.15u
meas tran v2_1 find v(out1) at=11.45u
meas tran v1_2 find v(out2) at=7.65u
meas tran v2_2 find v(out2) at=13.95u
meas tran v1_3 find v(out3) at=10.15u
meas tran v2_3 find v(out3) at=16.45u
setplot $store
let h32a1_0 = tran10.v1_0
let h32a2_0 = tran10.v2_0
let h32a1_1 = tran10.v1_1
let h32a2_1 = tran10.v2_1
let h32a1_2 = tran10.v1_2
let h32a2_2 = tran10.v2_2
let h32a1_3 = tran10.v1_3
let h32a2_3 = tran10.v2_3
alterparam vic=0.53
reset
tran 1n 16.55u
meas tran v1_0 find v(out0) at=2.65u
meas tran v2_0 find v(out0) at=8.95u
meas tran v1_1 find v(out1) at=5.15u
meas tran v2_1 find v(out1) at=11.45u
meas tran v1_2 find v(out2) at=7.65u
meas tran v2_2 find v(out2) at=13.95u
meas tran v1_3 find v(out3) at=10.15u
meas tran v2_3 find v(out3) at=16.45u
setplot $store
let h32b1_0 = tran11.v1_0
let h32b2_0 = tran11.v2_0
let h32b1_1 = tran11.v1_1
let h32b2_1 = tran11.v2_1
let h32b1_2 = tran11.v1_2
let h32b2_2 = tran11.v2_2
let h32b1_3 = tran11.v1_3
let h32b2_3 = tran11.v2_3
* Affine maps and steady states
let h32s_0 = (h32b2_0 - h32a2_0) / (h32b1_0 - h32a1_0)
let h32v_0 = (h32a2_0 - h32s_0 * h32a1_0) / (1 - h32s_0)
let h32s_1 = (h32b2_1 - h32a2_1) / (h32b1_1 - h32a1_1)
let h32v_1 = (h32a2_1 - h32s_1 * h32a1_1) / (1 - h32s_1)
let h32s_2 = (h32b2_2 - h32a2_2) / (h32b1_2 - h32a1_2)
let h32v_2 = (h32a2_2 - h32s_2 * h32a1_2) / (1 - h32s_2)
let h32s_3 = (h32b2_3 - h32a2_3) / (h32b1_3 - h32a1_3)
let h32v_3 = (h32a2_3 - h32s_3 * h32a1_3) / (1 - h32s_3)
let h32i = h32v_0 - h32v_2
let h32q = h32v_1 - h32v_3

* Leakage: integrators held at VREF through 1 kOhm, AOUT at VREF + 0.2 V and VREF - 0.2 V;
* mean current in each slot of the second period, 0.5 us after its start to 0.1 us before its end
alterparam b5=1
alterparam b4=0
alterparam b3=0
alterparam b2=0
alterparam b1=0
alterparam b0=0
alterparam half=0
alterparam rhold=1k
let leak = 0
alterparam vaout=0.7
reset
tran 1n 20.2u
meas tran i00 avg i(vh0) from=10.7u to=12.6u
meas tran i01 avg i(vh0) from=13.2u to=15.1u
meas tran i02 avg i(vh0) from=15.7u to=17.6u
meas tran i03 avg i(vh0) from=18.2u to=20.1u
meas tran i10 avg i(vh1) from=10.7u to=12.6u
meas tran i11 avg i(vh1) from=13.2u to=15.1u
meas tran i12 avg i(vh1) from=15.7u to=17.6u
meas tran i13 avg i(vh1) from=18.2u to=20.1u
meas tran i20 avg i(vh2) from=10.7u to=12.6u
meas tran i21 avg i(vh2) from=13.2u to=15.1u
meas tran i22 avg i(vh2) from=15.7u to=17.6u
meas tran i23 avg i(vh2) from=18.2u to=20.1u
meas tran i30 avg i(vh3) from=10.7u to=12.6u
meas tran i31 avg i(vh3) from=13.2u to=15.1u
meas tran i32 avg i(vh3) from=15.7u to=17.6u
meas tran i33 avg i(vh3) from=18.2u to=20.1u
compose ik values i00 i01 i02 i03 i10 i11 i12 i13 i20 i21 i22 i23 i30 i31 i32 i33
let lk = vecmax(abs(ik))
setplot $store
let leak = max(leak, tran12.lk)
alterparam vaout=0.3
reset
tran 1n 20.2u
meas tran i00 avg i(vh0) from=10.7u to=12.6u
meas tran i01 avg i(vh0) from=13.2u to=15.1u
meas tran i02 avg i(vh0) from=15.7u to=17.6u
meas tran i03 avg i(vh0) from=18.2u to=20.1u
meas tran i10 avg i(vh1) from=10.7u to=12.6u
meas tran i11 avg i(vh1) from=13.2u to=15.1u
meas tran i12 avg i(vh1) from=15.7u to=17.6u
meas tran i13 avg i(vh1) from=18.2u to=20.1u
meas tran i20 avg i(vh2) from=10.7u to=12.6u
meas tran i21 avg i(vh2) from=13.2u to=15.1u
meas tran i22 avg i(vh2) from=15.7u to=17.6u
meas tran i23 avg i(vh2) from=18.2u to=20.1u
meas tran i30 avg i(vh3) from=10.7u to=12.6u
meas tran i31 avg i(vh3) from=13.2u to=15.1u
meas tran i32 avg i(vh3) from=15.7u to=17.6u
meas tran i33 avg i(vh3) from=18.2u to=20.1u
compose ik values i00 i01 i02 i03 i10 i11 i12 i13 i20 i21 i22 i23 i30 i31 i32 i33
let lk = vecmax(abs(ik))
setplot $store
let leak = max(leak, tran13.lk)
let leak_pa = leak * 1e12

* Figures
let offset32_mv = max(abs(c32i), abs(c32q)) * 1000
let cm_shift_mv = abs((c32v_0 + c32v_1 + c32v_2 + c32v_3) / 4 - 0.5) * 1000
let tau_periods = 1 / (1 - c32s_0)
let step_i = (c63i - c0i) / 63
let step_q = (c63q - c0q) / 63
let trim_step_mv = max(max(step_i, step_q), max(abs(c32i - c31i), abs(c32q - c31q))) * 1000
let trim_step_min_mv = min(min(step_i, step_q), min(abs(c32i - c31i), abs(c32q - c31q))) * 1000
let trim_span_mv = min(min(abs(c0i - c32i), abs(c63i - c32i)), min(abs(c0q - c32q), abs(c63q - c32q))) * 1000
let half_shift_mv = (h32i - c32i) * 1000
let half_shift_lsb = (h32i - c32i) / step_i
let half_shift_q_lsb = (h32q - c32q) / step_q
print vdd_v preset_min_v ron_kohm leak_pa skew_ns dead_ns p1e_lead_ns
print offset32_mv cm_shift_mv tau_periods trim_step_mv trim_step_min_mv trim_span_mv
print half_shift_mv half_shift_lsb half_shift_q_lsb
.endc
.end
