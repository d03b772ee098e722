aroquad phases: dead time between phases that share a node
* ------------------------------------------------------------------------------------------------
* phases.sp -- non-overlap stage from the logic into the bank
* ------------------------------------------------------------------------------------------------
* The bench clock (400 kHz, 1 kOhm, 2 ns edges) passes clkbuf into the Icarus phase counter; its
* slots leave through dac bridges and kit buffers into the non-overlap stage, whose twelve phases
* drive the four demodulators and both trim DACs as in the channel. Reset is released mid-slot:
* the preset slot runs from 3.5 to 6 us, slot 0 starts at 6 us, and three periods follow.
.include ../spice/clkbuf.sp
.include ../spice/nonoverlap.sp
.include ../spice/demod.sp
.include ../spice/trim_dac.sp

* supplies: the stage on its own source for its current
Vdd     vdd     0       {vdd}
Vnov    vddn    0       {vdd}

* bench clock: rises at 1 us + k 2.5 us
Vclk    clk_src 0       PULSE(0 {vdd} 1u 2n 2n 1.248u 2.5u)
Rclk    clk_src clk_in  1k

* reset: released at 2.25 us, mid-slot, through a kit buffer
Vrst    rst_src 0       PWL(0 0 2.25u 0 2.252u {vdd})
Rrst    rst_src rst_a   1k
Xrst    rst_a 0 0 vdd vdd rst_n                                    sky130_fd_sc_hd__buf_2

* clock buffer; wire estimate to the logic as in the channel
Xclk    clk_in clk vdd 0                                           clkbuf
Cclk    clk     0       0.1p

* logic in co-simulation
* One threshold at vdd/2: an unknown band would give Icarus two rising edges (0 -> x -> 1).
.model cosim_in    adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n
.model cosim_logic d_cosim    simulation="ivlng" sim_args=["$ROOT/build/rtl/aroquad_cosim.vvp"]
.model cosim_out   dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n
Ain     [rst_n clk]             [rst_d clk_d]                      cosim_in
Alogic  [rst_d clk_d]           [ph3_d ph2_d ph1_d ph0_d] null     cosim_logic
Aout    [ph3_d ph2_d ph1_d ph0_d] [ph3_b ph2_b ph1_b ph0_b]        cosim_out
Xph0    ph0_b 0 0 vdd vdd ph0                                      sky130_fd_sc_hd__buf_2
Xph1    ph1_b 0 0 vdd vdd ph1                                      sky130_fd_sc_hd__buf_2
Xph2    ph2_b 0 0 vdd vdd ph2                                      sky130_fd_sc_hd__buf_2
Xph3    ph3_b 0 0 vdd vdd ph3                                      sky130_fd_sc_hd__buf_2
* Slot wires: the stage sits by the logic, ~100 um at 0.2 fF/um.
Cph0    ph0     0       20f
Cph1    ph1     0       20f
Cph2    ph2     0       20f
Cph3    ph3     0       20f

* non-overlap stage
Xnov    ph0 ph1 ph2 ph3 p1_0 p1_1 p1_2 p1_3 p1e_0 p1e_1 p1e_2 p1e_3 p2_0 p2_1 p2_2 p2_3 vddn 0 nonoverlap

* Phase wires: each line runs the bank's length to its demodulator and trim DAC (four cells at
* ~40 um pitch and two trim arrays, ~250 um) at 0.15 fF/um for minimum-width metal 2: ~40 fF.
Cw1_0   p1_0    0       40f
Cw1_1   p1_1    0       40f
Cw1_2   p1_2    0       40f
Cw1_3   p1_3    0       40f
Cwe_0   p1e_0   0       40f
Cwe_1   p1e_1   0       40f
Cwe_2   p1e_2   0       40f
Cwe_3   p1e_3   0       40f
Cw2_0   p2_0    0       40f
Cw2_1   p2_1    0       40f
Cw2_2   p2_2    0       40f
Cw2_3   p2_3    0       40f

* AOUT: the amplifier's closed-loop output (~2 kOhm) at its common mode, and its wire
Vaout   aout_src 0      0.49
Raout   aout_src aout   2k
Caout   aout    0       50f
* VT: VDD / 2 from the bias block's follower (~2 kOhm, estimate)
Vvt     vt_src  0       {vdd/2}
Rvt     vt_src  vt      2k

* static controls through kit cells: trim code 32 on both pairs, HALF low
Vlo     lo_in   0       0
Xlo     lo_in 0 0 vdd vdd lo                                       sky130_fd_sc_hd__buf_2
Xhi     vdd   0 0 vdd vdd hi                                       sky130_fd_sc_hd__buf_2

* the bank's gates: demodulators and trim DACs as in the channel
Xd0     aout v0   p1_0 p1e_0 p2_0 tx0 0                            demod
Xd90    aout v90  p1_1 p1e_1 p2_1 tx1 0                            demod
Xd180   aout v180 p1_2 p1e_2 p2_2 tx2 0                            demod
Xd270   aout v270 p1_3 p1e_3 p2_3 tx3 0                            demod
XtrimI  hi lo lo lo lo lo lo p1_0 p2_0 p1_2 p2_2 tx0 tx2 vt vdd 0  trim_dac
XtrimQ  hi lo lo lo lo lo lo p1_1 p2_1 p1_3 p2_3 tx1 tx3 vt vdd 0  trim_dac

.control
set num_threads=1
save vdd clk_in i(Vnov) p1_0 p1_1 p1_2 p1_3 p1e_0 p1e_1 p1e_2 p1e_3 p2_0 p2_1 p2_2 p2_3
tran 2n 41.5u
let vdd0  = v(vdd)[0]
let half  = vdd0 / 2
* Dead time is taken conservatively: from the falling phase crossing 0.1 VDD (its switch nearly
* off) to the rising phase crossing 0.1 VDD (its switch starting to turn on).
let th    = vdd0 / 10
let th9   = vdd0 * 0.9
let slot  = 2.5e-6
let slot0 = 6e-6

* preset slot: every phase high in its middle
let preset_low = 0
foreach ph p1_0 p1_1 p1_2 p1_3 p1e_0 p1e_1 p1e_2 p1e_3 p2_0 p2_1 p2_2 p2_3
  meas tran vmid find v($ph) at=4.75e-6
  if vmid < th9
    let preset_low = preset_low + 1
  end
end
* release into slot 0: the three phases of slot 0 stay high through it
let release_dips = 0
foreach ph p1_0 p1e_0 p2_2
  meas tran vlow min v($ph) from=5.7e-6 to=6.5e-6
  if vlow < th9
    let release_dips = release_dips + 1
  end
end

* Pairs that share a node. Path p (slot p) gives P1E_p, P1_p and P2_q, q = p + 2:
*   track   P1_p against P1_p+1, P1_p+3, P1_p+2    (AOUT)
*   share   P1_p against P2_p, P2_q against P1_q   (node S; the trim latch takes the same two lines)
*   bottom  P1E_p against P2_p, P2_q against P1E_q (node B)
*   vt      P2_q against P2_q+1, P2_q+3, P2_q+2    (VT, through the trim latches' drivers)
* At each slot edge m (0: the release, 1..12: three periods) the phases of the slot that ends
* fall; each is held against its partners' next rise. After the release a partner that rose in
* the last half slot before the fall gives a negative gap; one high since earlier gives -1.25 us.
let big        = 1
let gap_track  = big
let gap_share  = big
let gap_bottom = big
let gap_vt     = big
let lead       = big
let ts         = vector(13)
let tcs        = vector(13)
let m = 0
while m < 13
  let tw = slot0 - 0.2e-6 + m * slot
  meas tran tc when v(clk_in)=$&half rise=1 td=$&tw
  let tcs[m] = tc
  let wf = tc - 0.2e-6
  let wr = tc - slot / 2
  if m = 0
    let jfirst = 1
    let jlast  = 3
  else
    let jfirst = (m - 1) % 4
    let jlast  = jfirst
  end
  let p = jfirst
  while p <= jlast
    let q  = (p + 2) % 4
    let n1 = (p + 1) % 4
    let n3 = (p + 3) % 4
    set sp = "$&p"
    set sq = "$&q"
    set s1 = "$&n1"
    set s3 = "$&n3"
    set alist = ( p1_$sp p1_$sp p1_$sp p1_$sp p1e_$sp p2_$sq p2_$sq p2_$sq p2_$sq p2_$sq )
    set blist = ( p1_$s1 p1_$s3 p1_$sq p2_$sp p2_$sp p1_$sq p1e_$sq p2_$s3 p2_$s1 p2_$sp )
    set klist = ( 1 1 1 2 3 2 3 4 4 4 )
    let i = 1
    while i <= 10
      set si = "$&i"
      set a = $alist[$si]
      set b = $blist[$si]
      let kind = $klist[$si]
      meas tran taf when v($a)=$&th fall=1 td=$&wf
      if m = 0
        meas tran tbr when v($b)=$&th rise=1 td=$&taf
        let gap = tbr - taf
      else
        meas tran tbr when v($b)=$&th rise=1 td=$&wr
        meas tran vb find v($b) at=$&taf
        let gap = tbr - taf
        if (vb > th) & (tbr > taf)
          let gap = -slot / 2
        end
      end
      if (kind = 1) & (gap < gap_track)
        let gap_track = gap
      end
      if (kind = 2) & (gap < gap_share)
        let gap_share = gap
      end
      if (kind = 3) & (gap < gap_bottom)
        let gap_bottom = gap
      end
      if (kind = 4) & (gap < gap_vt)
        let gap_vt = gap
      end
      let i = i + 1
    end
    * sampling instant (P1E_p at VDD / 2), and P1E_p off (0.1 VDD) before P1_p leaves 0.9 VDD
    if m > 0
      meas tran tsm when v(p1e_$sp)=$&half fall=1 td=$&wf
      let ts[m] = tsm
      meas tran te when v(p1e_$sp)=$&th fall=1 td=$&wf
      meas tran t1 when v(p1_$sp)=$&th9 fall=1 td=$&wf
      if t1 - te < lead
        let lead = t1 - te
      end
    end
    let p = p + 1
  end
  let m = m + 1
end

* pair skew: each sampling instant against the one two slots later, less half a period
let skew = 0
let sdel = 0
let m = 1
while m < 13
  let sdel = sdel + (ts[m] - tcs[m]) / 12
  if m < 11
    let d = abs(ts[m + 2] - ts[m] - 2 * slot)
    if d > skew
      let skew = d
    end
  end
  let m = m + 1
end

* stage supply current over two whole periods after the preset slot
meas tran inov avg i(Vnov) from=16e-6 to=36e-6

let gap_track_ns    = gap_track * 1e9
let gap_share_ns    = gap_share * 1e9
let gap_latch_ns    = gap_share * 1e9
let gap_bottom_ns   = gap_bottom * 1e9
let gap_vt_ns       = gap_vt * 1e9
let gap_ns          = gap_track_ns
if gap_share_ns < gap_ns
  let gap_ns = gap_share_ns
end
if gap_bottom_ns < gap_ns
  let gap_ns = gap_bottom_ns
end
if gap_vt_ns < gap_ns
  let gap_ns = gap_vt_ns
end
let p1e_lead_ns     = lead * 1e9
let skew_ns         = skew * 1e9
let sample_delay_ns = sdel * 1e9
let inov_ua         = abs(inov) * 1e6
print gap_ns gap_track_ns gap_share_ns gap_latch_ns gap_bottom_ns gap_vt_ns p1e_lead_ns skew_ns
print sample_delay_ns inov_ua preset_low release_dips
.endc
.end
