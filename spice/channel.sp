* ================================================================================================
* channel.sp -- aroquad column channel, top level
* ================================================================================================
* Benches include this file, channel_analog.sp and the leaf blocks; signoff supplies the blocks' netlists.

* ------------------------------------------------------------------------------------------------
* Logic in co-simulation
* ------------------------------------------------------------------------------------------------
* Icarus runs the phase counter. Bridges have explicit edges and every output drives a kit cell,
* so the analog blocks see real edges. The deck binds the built logic: it defines the d_cosim model
* channel_logic with the path of build/rtl/aroquad_cosim.vvp as its run folder reaches it.
* One threshold at vdd/2: a band between in_low and in_high would give Icarus 0 -> x -> 1 edges.
.model channel_to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n
.model channel_from_logic dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n

* ------------------------------------------------------------------------------------------------
* Whole channel
* ------------------------------------------------------------------------------------------------
.subckt channel PD CLK_IN RST_N IBIAS MUTE SELQ CMPEN CMPCLK HALF
+ TI5 TI4 TI3 TI2 TI1 TI0 TQ5 TQ4 TQ3 TQ2 TQ1 TQ0 CMPOUT VDD VSS

* clock into the logic
Xclk    CLK_IN clk VDD VSS                                         clkbuf
* Wire estimate from the clock buffer to the logic.
Cclk    clk VSS 0.1p
* Phase bus from the logic's cells to the non-overlap stage: 50 um at 0.2 fF per um.
Cph0    ph0 VSS 10f
Cph1    ph1 VSS 10f
Cph2    ph2 VSS 10f
Cph3    ph3 VSS 10f
Ain     [RST_N clk] [rst_d clk_d]                                  channel_to_logic
Alogic  [rst_d clk_d] [ph3_d ph2_d ph1_d ph0_d] null               channel_logic
Aout    [ph3_d ph2_d ph1_d ph0_d] [ph3_b ph2_b ph1_b ph0_b]        channel_from_logic
Xph0    ph0_b VSS VSS VDD VDD ph0                                  sky130_fd_sc_hd__buf_2
Xph1    ph1_b VSS VSS VDD VDD ph1                                  sky130_fd_sc_hd__buf_2
Xph2    ph2_b VSS VSS VDD VDD ph2                                  sky130_fd_sc_hd__buf_2
Xph3    ph3_b VSS VSS VDD VDD ph3                                  sky130_fd_sc_hd__buf_2

* phases
Xnov    ph0 ph1 ph2 ph3 p1_0 p1_1 p1_2 p1_3 p1e_0 p1e_1 p1e_2 p1e_3 p2_0 p2_1 p2_2 p2_3 VDD VSS nonoverlap

Xana    PD IBIAS MUTE SELQ CMPEN CMPCLK HALF
+       TI5 TI4 TI3 TI2 TI1 TI0 TQ5 TQ4 TQ3 TQ2 TQ1 TQ0
+       p1_0 p1_1 p1_2 p1_3 p1e_0 p1e_1 p1e_2 p1e_3 p2_0 p2_1 p2_2 p2_3 v0 v90 v180 v270 CMPOUT VDD VSS channel_analog
.ends channel
