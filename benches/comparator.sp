aroquad comparator: offset, hysteresis, step independence, decision time, kickback, idle current
* ------------------------------------------------------------------------------------------------
* comparator.sp -- comparator through cmp_mux on 2.1 pF integrators
* ------------------------------------------------------------------------------------------------
* Circuit in comparator_ramp.sp: integrators at 0.5 V, CMPEN high from 0.6 us, a strobe every
* 400 ns from 1 us. Four transients of one sample:
*   1, 2  integrators floating at +5 mV, then -5 mV (beyond any sample's offset), OUT held
*         opposite: decision time (CLK to OUT settled), the differential share at connection and
*         the step that one strobe leaves on the integrators; supply current with CLK low.
*   3, 4  integrators driven through 1 kOhm by a differential ramp, -3 .. +3 .. -3 mV over 400
*         strobes (0.03 mV a strobe), at a maximum time step of 1 ns and then 0.25 ns: the trip
*         points up and down give the offset and the hysteresis, and the two runs must agree. The
*         strobe that flips OUT sees less than one ramp step: the worst strobe's decision time.
.include ../spice/cmp_mux.sp
.include ../spice/comparator.sp
.include comparator_ramp.sp

.control
set num_threads=1
save v0 v180 clk out sp_src sn_src i(vddc) vdd

* run 1: +5 mV, OUT from low
alterparam d0=5m
alterparam d1=5m
reset
tran 1n 8u
let half = v(vdd)[0] / 2
let high = 0.9 * v(vdd)[0]
let low  = 0.1 * v(vdd)[0]
let vdi  = v(v0) - v(v180)
let vcm  = (v(v0) + v(v180)) / 2
meas tran td_rise trig v(clk) val=$&half rise=1 targ v(out) val=$&high rise=1
meas tran vdp_a   find vdi at=0.59u
meas tran vd0_a   find vdi at=0.99u
meas tran vd1_a   find vdi at=1.19u
meas tran vd2_a   find vdi at=1.39u
meas tran cm0_a   find vcm at=0.99u
meas tran cm1_a   find vcm at=1.19u
meas tran idle_a  avg i(vddc) from=6u to=8u
let kick_end   = abs(vd1_a - vd0_a)
let kick_reset = abs(vd2_a - vd0_a)
let kick       = kick_end gt kick_reset ? kick_end : kick_reset
set kick_a  = $&kick
set kr_a    = $&kick_reset
let share   = abs(vd0_a - vdp_a)
set share_a = $&share
let cmk     = cm1_a - cm0_a
set cmk_a   = $&cmk
set td_a    = $&td_rise
set idle_a  = $&idle_a

* run 2: -5 mV, OUT from high
alterparam d0=-5m
alterparam d1=-5m
alterparam ic_q=1
reset
tran 1n 8u
let half = v(vdd)[0] / 2
let low  = 0.1 * v(vdd)[0]
let vdi  = v(v0) - v(v180)
meas tran td_fall trig v(clk) val=$&half rise=1 targ v(out) val=$&low fall=1
meas tran vdp_b   find vdi at=0.59u
meas tran vd0_b   find vdi at=0.99u
meas tran vd1_b   find vdi at=1.19u
meas tran vd2_b   find vdi at=1.39u
meas tran idle_b  avg i(vddc) from=6u to=8u
let kick_end   = abs(vd1_b - vd0_b)
let kick_reset = abs(vd2_b - vd0_b)
let kick       = kick_end gt kick_reset ? kick_end : kick_reset
set kick_b  = $&kick
set kr_b    = $&kick_reset
let share   = abs(vd0_b - vdp_b)
set share_b = $&share
set td_b    = $&td_fall
set idle_b  = $&idle_b

* runs 3, 4: ramp through 1 kOhm, maximum step 1 ns then 0.25 ns
alterparam d0=-3m
alterparam d1=3m
alterparam rsrc=1k
alterparam ic_q=0
alterparam np=405
* The trip lies between the strobe that flipped OUT and the one before; each strobe is taken at
* its CLK edge (strobe k at 1 us + k tper).
reset
tran 1n 163u 0 1n
let half = v(vdd)[0] / 2
let vds  = v(sp_src) - v(sn_src)
let tper = 400e-9
meas tran t_up   when v(out)=$&half rise=1 td=1u
meas tran t_down when v(out)=$&half fall=1 td=81u
let t_clk_up   = 1e-6 + floor((t_up - 1e-6) / tper) * tper
let t_clk_down = 1e-6 + floor((t_down - 1e-6) / tper) * tper
meas tran vd_up   find vds at=$&t_clk_up
meas tran vd_down find vds at=$&t_clk_down
set up_coarse   = $&vd_up
set down_coarse = $&vd_down

reset
tran 1n 163u 0 0.25n
let half = v(vdd)[0] / 2
let high = 0.9 * v(vdd)[0]
let low  = 0.1 * v(vdd)[0]
let vds  = v(sp_src) - v(sn_src)
let tper = 400e-9
meas tran t_up   when v(out)=$&half rise=1 td=1u
meas tran t_down when v(out)=$&half fall=1 td=81u
meas tran t_up_set   when v(out)=$&high rise=1 td=1u
meas tran t_down_set when v(out)=$&low fall=1 td=81u
let t_clk_up   = 1e-6 + floor((t_up - 1e-6) / tper) * tper
let t_clk_down = 1e-6 + floor((t_down - 1e-6) / tper) * tper
meas tran vd_up   find vds at=$&t_clk_up
meas tran vd_down find vds at=$&t_clk_down
let td_trip_up   = t_up_set - t_clk_up
let td_trip_down = t_down_set - t_clk_down
set up_fine   = $&vd_up
set down_fine = $&vd_down
set tdt_up    = $&td_trip_up
set tdt_down  = $&td_trip_down

* figures, rounded to 1 uV (the ramp resolves 30 uV)
let rstep               = 6e-3 / 200
let trip_up_mv          = floor(($up_fine - rstep / 2) * 1e6 + 0.5) / 1e3
let trip_down_mv        = floor(($down_fine + rstep / 2) * 1e6 + 0.5) / 1e3
let trip_up_coarse_mv   = floor(($up_coarse - rstep / 2) * 1e6 + 0.5) / 1e3
let trip_down_coarse_mv = floor(($down_coarse + rstep / 2) * 1e6 + 0.5) / 1e3
let ramp_step_mv        = rstep * 1e3
let shift_up            = abs(trip_up_mv - trip_up_coarse_mv)
let shift_down          = abs(trip_down_mv - trip_down_coarse_mv)
let step_shift_mv       = shift_up gt shift_down ? shift_up : shift_down
* offset: the input difference at the middle of the two trip points, signed for its sigma
let offset_mv           = (trip_up_mv + trip_down_mv) / 2
let offset_abs_mv       = abs(offset_mv)
let hysteresis_mv       = abs(trip_up_mv - trip_down_mv)
* decision time: CLK to OUT within 10 % of its end, at 5 mV (delay_1mv_ns, the name kept) and at
* the trip strobes
let delay_1mv_ns        = ($td_a gt $td_b ? $td_a : $td_b) * 1e9
let delay_trip_ns       = ($tdt_up gt $tdt_down ? $tdt_up : $tdt_down) * 1e9
let delay_ns            = delay_1mv_ns gt delay_trip_ns ? delay_1mv_ns : delay_trip_ns
* kickback at +-5 mV on the floating integrators: kickback_mv is the differential step that one
* strobe leaves on them after its reset (what the next strobe and the next share see);
* kick_strobe_mv the largest step while CLK is high, which the reset takes back (the pair's gate
* charge with its channel on, ~30 % of the input, so a loss of gain seen by the decision itself,
* not an offset); the share at connection; the common mode while CLK is high
let kick_strobe_mv      = ($kick_a gt $kick_b ? $kick_a : $kick_b) * 1e3
let kickback_mv         = ($kr_a gt $kr_b ? $kr_a : $kr_b) * 1e3
let connect_share_mv    = ($share_a gt $share_b ? $share_a : $share_b) * 1e3
let cm_kick_mv          = abs($cmk_a) * 1e3
let idle_na             = (abs($idle_a) gt abs($idle_b) ? abs($idle_a) : abs($idle_b)) * 1e9
print trip_up_mv trip_down_mv trip_up_coarse_mv trip_down_coarse_mv ramp_step_mv
print offset_mv offset_abs_mv hysteresis_mv step_shift_mv
print delay_ns delay_1mv_ns delay_trip_ns
print kickback_mv kick_strobe_mv connect_share_mv cm_kick_mv idle_na
.endc
.end
