* ------------------------------------------------------------------------------------------------
* comparator_ramp.sp -- comparator through cmp_mux on 2.1 pF integrators
* ------------------------------------------------------------------------------------------------
* Shared by benches/comparator.sp and benches/calib.py. Parameters: vcm, d0 and d1 (difference at
* the start and at the ramp's turn), rsrc (1 kOhm driven, 1 TOhm floating), ic_q (SR latch
* start, 0 or 1), np (strobes), tramp, tper, t0.

.param vcm=0.5 d0=1m d1=1m rsrc=1e12 ic_q=0 np=4 tramp=80u tper=400n t0={1u-tper/2}
* Default reltol (1e-3) left a 0.3 mV differential step after a strobe at ff_hot that vanished at
* 1e-4: charge error of the pair's ~1.5 pC channel, not the circuit.
.options reltol=1e-4

* supplies: the comparator's own, for its current
Vdd     vdd     0       {vdd}
Vddc    vddc    0       {vdd}
* VREF from the bias block: output resistance and filter capacitor (estimates)
Vref    vref_s  0       0.49
Rref    vref_s  vref    10k
Cref    vref    0       2p

* input: common mode plus and minus half the difference
Vcm     cm      0       {vcm}
* The ramp starts half a strobe early, so that no strobe sees exactly zero.
Vdp     sp_src  cm      PWL(0 {d0/2} {t0} {d0/2} {t0+tramp} {d1/2} {t0+2*tramp} {d0/2})
Vdn     cm      sn_src  PWL(0 {d0/2} {t0} {d0/2} {t0+tramp} {d1/2} {t0+2*tramp} {d0/2})
* Source resistance: 1 kOhm while driven; 1 TOhm leaves the integrators floating.
Rsp     sp_src  v0      {rsrc}
Rsn     sn_src  v180    {rsrc}
Rq1     cm      v90     1e12
Rq2     cm      v270    1e12
* integrators: 2.1 pF MIM each, the I pair selected
XC0     v0   0 sky130_fd_pr__cap_mim_m3_1 w=32.25 l=32.25
XC1     v90  0 sky130_fd_pr__cap_mim_m3_1 w=32.25 l=32.25
XC2     v180 0 sky130_fd_pr__cap_mim_m3_1 w=32.25 l=32.25
XC3     v270 0 sky130_fd_pr__cap_mim_m3_1 w=32.25 l=32.25
* Wire estimate, mux to comparator: 10 fF each.
Cwp     inp  0 10f
Cwn     inn  0 10f

* CMPEN: high from 0.6 us, 0.4 us before the first strobe, through 1 kOhm and a kit buffer
Ven     en_src  0       PULSE(0 {vdd} 0.6u 2n 2n 1 2 1)
Ren     en_src  en_a    1k
Xenb    en_a 0 0 vdd vdd cmpen                                     sky130_fd_sc_hd__buf_2
* strobe: 200 ns high every tper from 1 us, through 1 kOhm and a kit buffer
Vclk    clk_src 0       PULSE(0 {vdd} 1u 2n 2n 200n {tper} {np})
Rclk    clk_src clk_a   1k
Xclkb   clk_a 0 0 vdd vdd clk                                      sky130_fd_sc_hd__buf_2

* mux, comparator and its load
Xmux    0 cmpen v0 v90 v180 v270 vref inp inn vdd 0                cmp_mux
Xcmp    inp inn clk out vddc 0                                     comparator
Xload   out 0 0 vdd vdd out_b                                      sky130_fd_sc_hd__inv_1
* Wire estimate to the logic: 20 fF.
Cout    out 0 20f

* Held decision: the SR latch starts in a defined state.
.ic v(xcmp.q)={ic_q*vdd} v(xcmp.qb)={vdd-ic_q*vdd}
* Integrators start at their sources: through 1 TOhm the mux's off-leakage alone set them (0.27 V).
.ic v(v0)={vcm+d0/2} v(v180)={vcm-d0/2} v(v90)={vcm} v(v270)={vcm}
