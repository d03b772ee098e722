aroquad VT follower loop gain, phase margin and share dip, loaded by both trim DACs
* ================================================================================================
* vt_loop.sp -- VT follower stability and recovery
* ================================================================================================
* The follower's loop is opened at its inverting gate (bias_core VT | VTFB, the cell bias ties
* them) by a Middlebrook probe: a series voltage and a shunt current, one .ac run each, combined as
* T = (Tv Ti - 1) / (Tv + Ti + 2). Two static states: tracking (every latch cleared, drivers low)
* and sharing (every latch set, each unit driven from VT). A transient from the non-overlap stage
* then gives the dip at each share and its recovery.
.include ../spice/bias.sp
.include ../spice/demod.sp
.include ../spice/trim_dac.sp

* supply and bias current (a source with a parallel resistance, into the pin)
VDD   VDD   0     {vdd}
IB    VDD   IBIAS 1u
RB    VDD   IBIAS 100meg
XBIAS IBIAS VBN   VBP   VREF  VT    VTFB  VDD   0     bias_core

* loop probe: series voltage VT -> VTFB, shunt current into VTFB
VX    VT    VTFB  dc 0 ac 0
IX    0     VTFB  dc 0 ac 0

* amplifier output stand-in: VREF through the OTA's closed-loop output resistance (~10 kOhm)
RAO   VREF  AOUT  10k

* phase lines through kit cells: for .ac the DC levels (tracking: P1 high, P2 low; see .control),
* in the transient the channel's order from 10 us on: P1_k in slot k, P2_k in slot k+2, 50 ns dead times
VP1_0 P1S_0 0     dc {vdd} PULSE(0 {vdd} 10.05u 2n 2n 2.396u 10u)
VP2_0 P2S_0 0     dc 0 PULSE(0 {vdd} 15.05u 2n 2n 2.396u 10u)
VP1_1 P1S_1 0     dc {vdd} PULSE(0 {vdd} 12.55u 2n 2n 2.396u 10u)
VP2_1 P2S_1 0     dc 0 PULSE(0 {vdd} 17.55u 2n 2n 2.396u 10u)
VP1_2 P1S_2 0     dc {vdd} PULSE(0 {vdd} 15.05u 2n 2n 2.396u 10u)
VP2_2 P2S_2 0     dc 0 PULSE(0 {vdd} 10.05u 2n 2n 2.396u 10u)
VP1_3 P1S_3 0     dc {vdd} PULSE(0 {vdd} 17.55u 2n 2n 2.396u 10u)
VP2_3 P2S_3 0     dc 0 PULSE(0 {vdd} 12.55u 2n 2n 2.396u 10u)
XP1_0 P1S_0 0     0     VDD   VDD   P1_0  sky130_fd_sc_hd__buf_2
XP2_0 P2S_0 0     0     VDD   VDD   P2_0  sky130_fd_sc_hd__buf_2
XP1_1 P1S_1 0     0     VDD   VDD   P1_1  sky130_fd_sc_hd__buf_2
XP2_1 P2S_1 0     0     VDD   VDD   P2_1  sky130_fd_sc_hd__buf_2
XP1_2 P1S_2 0     0     VDD   VDD   P1_2  sky130_fd_sc_hd__buf_2
XP2_2 P2S_2 0     0     VDD   VDD   P2_2  sky130_fd_sc_hd__buf_2
XP1_3 P1S_3 0     0     VDD   VDD   P1_3  sky130_fd_sc_hd__buf_2
XP2_3 P2S_3 0     0     VDD   VDD   P2_3  sky130_fd_sc_hd__buf_2
* bottom-plate phase with the track phase
XPE_0 P1S_0 0     0     VDD   VDD   P1E_0 sky130_fd_sc_hd__buf_2
XPE_1 P1S_1 0     0     VDD   VDD   P1E_1 sky130_fd_sc_hd__buf_2
XPE_2 P1S_2 0     0     VDD   VDD   P1E_2 sky130_fd_sc_hd__buf_2
XPE_3 P1S_3 0     0     VDD   VDD   P1E_3 sky130_fd_sc_hd__buf_2

* demodulators and trim: I at code 63, Q at code 0, so that the shares of 0 and 270 toggle 63 and
* 65 units, the largest charges that VT gives
XD0   AOUT  V0    P1_0  P1E_0 P2_0  TX0   0     demod
XD90  AOUT  V90   P1_1  P1E_1 P2_1  TX1   0     demod
XD180 AOUT  V180  P1_2  P1E_2 P2_2  TX2   0     demod
XD270 AOUT  V270  P1_3  P1E_3 P2_3  TX3   0     demod
XTI   HI    HI    HI    HI    HI    HI    LO    P1_0 P2_0 P1_2 P2_2 TX0 TX2 VT VDD 0 trim_dac
XTQ   LO    LO    LO    LO    LO    LO    LO    P1_1 P2_1 P1_3 P2_3 TX1 TX3 VT VDD 0 trim_dac
RHI   VDD   HI_IN 1k
XHI   HI_IN 0     0     VDD   VDD   HI    sky130_fd_sc_hd__buf_2
VLO   LO_IN 0     0
XLO   LO_IN 0     0     VDD   VDD   LO    sky130_fd_sc_hd__buf_2

* wire estimate: VT runs ~150 um along the two trim arrays, 0.15 fF/um of metal 2
CVT   VTFB  0     22f

.control
set num_threads=1
save VT VTFB vx#branch
* tracking, every latch cleared: voltage injection (ac1), current injection (ac2)
alter VX acmag = 1
ac dec 40 1k 1g
alter VX acmag = 0
alter IX acmag = 1
ac dec 40 1k 1g
let tv   = -ac1.v(VT) / ac1.v(VTFB)
let ti   = -i(VX) / (1 + i(VX))
let loop = (tv * ti - 1) / (tv + ti + 2)
let loop_db  = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac fct_hz when loop_db = 0 fall = 1
meas ac ph_t   find loop_deg when loop_db = 0 fall = 1
let pm_track_deg = 180 + ph_t
let dc_gain_db   = loop_db[0]
print pm_track_deg dc_gain_db
set pm_track = $&pm_track_deg
set fc_track = $&fct_hz

* sharing: P1 low, P2_0 high sets the latch of side 0, whose 63 units then hang on VT (ac3, ac4)
let vsup = @VDD[dc]
set vsup = $&vsup
alter VP1_0 dc = 0
alter VP1_1 dc = 0
alter VP1_2 dc = 0
alter VP1_3 dc = 0
alter VP2_0 dc = $vsup
alter IX acmag = 0
alter VX acmag = 1
ac dec 40 1k 1g
alter VX acmag = 0
alter IX acmag = 1
ac dec 40 1k 1g
let tv   = -ac3.v(VT) / ac3.v(VTFB)
let ti   = -i(VX) / (1 + i(VX))
let loop = (tv * ti - 1) / (tv + ti + 2)
let loop_db  = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac fcs_hz when loop_db = 0 fall = 1
meas ac ph_s   find loop_deg when loop_db = 0 fall = 1
let pm_share_deg = 180 + ph_s
print pm_share_deg

let pm_deg = $pm_track
if pm_share_deg < pm_deg
  let pm_deg = pm_share_deg
end
let crossover_khz = $fc_track / 1000
if fcs_hz > $fc_track
  let crossover_khz = fcs_hz / 1000
end
print pm_deg crossover_khz

* share dip and recovery at the two large shares (P2_0: 63 units, P2_3: 65 units): VT just before
* the share, its lowest point in it, and the time from its start until VT is back within 1 mV
alter IX acmag = 0
alter VP1_0 dc = $vsup
alter VP2_0 dc = 0
save VT
tran 2n 50u
let dip_mv = 0
let recover_ns = 0
foreach k 0 3
  let start = 40u + ((($k + 2) % 4) * 2.5u) + 50n
  meas tran vpre find v(VT) at=$&start
  let stop = start + 2.3u
  meas tran vmin min v(VT) from=$&start to=$&stop
  let dip = 1000 * (vpre - vmin)
  if dip > dip_mv
    let dip_mv = dip
  end
  let level = vpre - 1m
  meas tran tback when v(VT)=$&level rise=last from=$&start to=$&stop
  let back = (tback - start) * 1e9
  if back > recover_ns
    let recover_ns = back
  end
end
print dip_mv recover_ns
.endc
.end
