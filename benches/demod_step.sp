aroquad demodulator: integrator step, track switch resistance and leakage
* ----------------------------------------------------------------------------------------------------
* demod_step.sp -- one demodulator: step, on-resistance, leakage
* ----------------------------------------------------------------------------------------------------
* One demodulator, as drawn and extracted under signoff/demod.toml (the schematic with --schematic).
* P1 tracks in slot 0, P1E falls 10 ns before it, P2 shares in slot 2 (2.5 us slots, 10 us period),
* each from a source through 1 kOhm and a kit buffer.
* Runs (.control): two two-period runs from two held start values on OUT give the one-period map
* V' = s V + b, its step 1 - s and its steady state; a DC sweep with every phase high gives the track
* switch's resistance; two operating points with OUT held at VREF and P2 low give the off-leakage into
* OUT.

* Run parameters: DC level of the phases (P2's: phdc * p2dc), OUT start value and its hold, IN level, probe
* current, hold resistance
.param phdc=0 p2dc=1 vic=0.3 hold=1 vaout=0.5 iprobe=0 rhold=1e16
.param vref=0.5

* Supply
VDD      vdd    0      {vdd}

* Phases: source, 1 kOhm, kit buffer
VP1      p1s    0      PULSE({vdd*phdc} {vdd} 0.2u 1n 1n 2.499u 10u)
RP1      p1s    p1a    1k
XBP1     p1a    0      0      vdd    vdd    p1     sky130_fd_sc_hd__buf_2
VP1E     p1es   0      PULSE({vdd*phdc} {vdd} 0.2u 1n 1n 2.489u 10u)
RP1E     p1es   p1ea   1k
XBP1E    p1ea   0      0      vdd    vdd    p1e    sky130_fd_sc_hd__buf_2
VP2      p2s    0      PULSE({vdd*phdc*p2dc} {vdd} 5.2u 1n 1n 2.499u 10u)
RP2      p2s    p2a    1k
XBP2     p2a    0      0      vdd    vdd    p2     sky130_fd_sc_hd__buf_2

* IN: the amplifier's closed-loop output, ~2 kOhm, and its ~1 pF load capacitor (estimates)
VAOUT    aouts  0      {vaout}
RAOUT    aouts  aout   2k
CAOUT    aout   0      1p

* Device under test; TX carries one side of the trim array, 65 units of 1 x 1 um MIM (172 fF)
XD       aout   out    p1     p1e    p2     tx     0      demod
XCTX     tx     0      sky130_fd_pr__cap_mim_m3_1 w=9.12 l=9.12
* Readout wire on the integrator (estimate)
CW       out    0      10f

* Instruments: a probe current into OUT (Ron sweep) and a hold source through {rhold}
IPR      0      out    {iprobe}
VH       h      0      {vref}
RH       h      out    {rhold}

* OUT's start: a bench hold, open from 0.15 us. An .ic under the kit's 'ngbehavior=hsa' need not
* take (0.65 V began at 0.427 V at ss_cold in the model bench's bank runs).
.model start_hold sw vt=0.5 vh=0.2 ron=1 roff=1e15
VSTART   vstart 0      {vic}
VHOLD    hold   0      PWL(0 {hold} 0.15u {hold} 0.152u 0)
SSTART   vstart out    hold   0      start_hold
* gmin would add ~0.5 pA per junction at 0.5 V: far below the leakage being measured
.options gmin=1e-15 abstol=1e-15 vntol=1e-7 reltol=1e-4

.control
set num_threads=1
set noaskquit
save v(vdd) v(aout) v(p1) v(p1e) v(p2) v(out) v(xd.s) i(vh)
setplot new
set store = $curplot

* Two-period map: OUT before the first share and after the second, from two start values 0.4 V
* apart, so that ngspice's charge error (~0.1 mV a share) leaves the step good to ~0.2 %
alterparam vic=0.3
reset
tran 1n 18.95u
meas tran v1 find v(out) at=2.65u
meas tran v2 find v(out) at=18.95u
set a1 = "$&v1"
set a2 = "$&v2"
alterparam vic=0.7
reset
tran 1n 18.95u
meas tran v1 find v(out) at=2.65u
meas tran v2 find v(out) at=18.95u
set b1 = "$&v1"
set b2 = "$&v2"
setplot $store
let a1 = $a1
let a2 = $a2
let b1 = $b1
let b2 = $b2
let s2 = (b2 - a2) / (b1 - a1)
let s = sqrt(s2)
let vstar = (a2 - s2 * a1) / (1 - s2)
alterparam vic=0.5
* the start hold stays open in the DC sweep and the operating points
alterparam hold=0

* Track switch: every phase high at DC, 1 uA from OUT through the share and track switches into IN;
* Ron = (V(S) - V(IN)) / 1 uA over IN = VREF +- 0.2 V
alterparam phdc=1
alterparam iprobe=1u
reset
dc vaout 0.3 0.7 0.02
let rmax = vecmax((v(xd.s) - v(aout)) / 1u) / 1000
set rmax = "$&rmax"
setplot $store
let ron_kohm = $rmax
alterparam phdc=0
alterparam iprobe=0

* Leakage: P1 and P1E high, P2 low at DC, OUT held at VREF through 1 MOhm (1 uV a pA), IN at
* VREF + 0.2 V and VREF - 0.2 V; the current into OUT at the operating point. A transient's averages
* mix in the current that S's drift after the sampling instant couples into OUT, which a period
* returns, and a hold of a few Ohm leaves the current below double precision.
alterparam phdc=1
alterparam p2dc=0
alterparam rhold=1meg
alterparam vaout=0.7
reset
op
let lk = abs(i(vh))
set leak = "$&lk"
alterparam vaout=0.3
reset
op
let lk = max(abs(i(vh)), $leak)
set leak = "$&lk"
setplot $store
let leak_pa = $leak * 1e12

* Figures
let step_pct = (1 - s) * 100
let pedestal_mv = abs(vstar - 0.5) * 1000
let start_apart_v = b1 - a1
print step_pct pedestal_mv ron_kohm leak_pa start_apart_v
.endc
.end
