aroquad phase counter in co-simulation behind the clock buffer
* ------------------------------------------------------------------------------------------------
* cosim_counter.sp -- phase counter through d_cosim, slot and period
* ------------------------------------------------------------------------------------------------
* The bench clock (400 kHz, 1 kOhm, 2 ns edges) passes clkbuf into the Icarus counter; the phases
* leave through dac bridges into kit buffers at transistor level. Prints the preset slot, a phase
* slot and the period of PH0 (us), and the count of mid-slot samples that are not one-hot.
.include ../spice/clkbuf.sp

* supply
Vdd     vdd     0       {vdd}

* bench clock: rises at 1 us + k 2.5 us
Vclk    clk_src 0       PULSE(0 {vdd} 1u 2n 2n 1.248u 2.5u)
Rclk    clk_src clk_in  1k

* reset: released at 6.1 us, through a kit buffer
Vrst    rst_src 0       PWL(0 0 6.1u 0 6.102u {vdd})
Rrst    rst_src rst_a   1k
Xrst    rst_a 0 0 vdd vdd rst_n                                    sky130_fd_sc_hd__buf_2

* clock buffer, loaded by the root of the logic's clock tree
Xclk    clk_in clk vdd 0                                           clkbuf
Xroot   clk 0 0 vdd vdd clk_tree                                   sky130_fd_sc_hd__clkbuf_16
* Wire estimates: 0.1 pF from clkbuf to the logic, 0.3 pF of clock net after the root.
Cclk    clk      0      0.1p
Ctree   clk_tree 0      0.3p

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

* phase loads: a gate of the next stage and a wire estimate of 20 fF each
Xl0     ph0 0 0 vdd vdd l0                                         sky130_fd_sc_hd__inv_1
Xl1     ph1 0 0 vdd vdd l1                                         sky130_fd_sc_hd__inv_1
Xl2     ph2 0 0 vdd vdd l2                                         sky130_fd_sc_hd__inv_1
Xl3     ph3 0 0 vdd vdd l3                                         sky130_fd_sc_hd__inv_1
Cw0     ph0 0 20f
Cw1     ph1 0 20f
Cw2     ph2 0 20f
Cw3     ph3 0 20f

* probe: how many phases are high
Bhigh   high 0 V = (v(ph0) > {vdd/2}) + (v(ph1) > {vdd/2}) + (v(ph2) > {vdd/2}) + (v(ph3) > {vdd/2})

.control
set num_threads=1
save vdd clk ph0 ph1 high
tran 2n 53u
let half = v(vdd)[0] / 2
* preset slot: from the first clk edge after the release to the fall of PH1
meas tran t_edge  when v(clk)=$&half rise=1 td=6.2u
meas tran t_ph1   when v(ph1)=$&half fall=1
* PH0 after the preset slot: high one slot, then again one period later
meas tran t_rise1 when v(ph0)=$&half rise=1 td=$&t_ph1
meas tran t_fall1 when v(ph0)=$&half fall=1 td=$&t_rise1
meas tran t_rise2 when v(ph0)=$&half rise=1 td=$&t_fall1
let preset_us = (t_ph1 - t_edge) * 1e6
let slot_us   = (t_fall1 - t_rise1) * 1e6
let period_us = (t_rise2 - t_rise1) * 1e6
* one-hot: the middle of each of 16 slots after the preset slot
let onehot_errors = 0
let k = 0
while k < 16
  let t_mid = t_edge + (k + 1.5) * 2.5e-6
  meas tran n_high find v(high) at=$&t_mid
  if abs(n_high - 1) > 0.5
    let onehot_errors = onehot_errors + 1
  end
  let k = k + 1
end
print preset_us slot_us period_us onehot_errors
.endc
.end
