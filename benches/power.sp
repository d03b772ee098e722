aroquad channel power in normal operation
* ================================================================================================
* power.sp -- channel supply power from a transient, bias current included
* ================================================================================================
.include ../spice/bias.sp
.include ../spice/pixel.sp
.include ../spice/hda.sp
.include ../spice/clkbuf.sp
.include ../spice/nonoverlap.sp
.include ../spice/demod.sp
.include ../spice/trim_dac.sp
.include ../spice/cmp_mux.sp
.include ../spice/comparator.sp
.include ../spice/channel_analog.sp
.include ../spice/channel.sp
* the channel's logic, built by make rtl
.model channel_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/aroquad_cosim.vvp"]

* supplies and bias current: IBIAS is drawn from VDD, so VDD's current holds it
VDD     vdd 0 {vdd}
IBIAS   vdd ibias 1u
RBIAS   vdd ibias 100meg

* photodiode with 20 nA of light, 1 % at 1f and 10 % at 2f
XPD     0 pd sky130_fd_pr__model__parasitic__diode_pd2nw area=343 perim=74
BPH     pd 0 I = 20n * (1 + 0.01 * sin(2 * pi * 100k * time) - 0.1 * cos(4 * pi * 100k * time))

* static controls through kit cells, trim code 32
Vlo     lo_in 0 0
Xlo     lo_in 0 0 vdd vdd lo sky130_fd_sc_hd__buf_2
Xhi     vdd   0 0 vdd vdd hi sky130_fd_sc_hd__buf_2

* bench clock through 1 kOhm with 2 ns edges
VCLK    clk_src 0 PULSE(0 {vdd} 1u 2n 2n 1.248u 2.5u)
RCLK    clk_src clk_in 1k

* reset and mute released after 20 us
VRST    rst_src  0 PWL(0 0 19.75u 0 19.752u {vdd})
XRST    rst_src  0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_2
VMUTE   mute_src 0 PWL(0 {vdd} 19.75u {vdd} 19.752u 0)
XMUTE   mute_src 0 0 vdd vdd mute sky130_fd_sc_hd__buf_2

Xch     pd clk_in rst_n ibias mute lo lo lo lo hi lo lo lo lo lo hi lo lo lo lo lo cmpout vdd 0 channel
Ccmp    cmpout 0 5f

.control
set num_threads=1
save i(VDD) vdd
tran 20n 81u
* Two whole modulation periods, well after release.
let supply_w = -i(VDD) * v(vdd)
meas tran power_w avg supply_w from=61u to=81u
let power_uw = power_w * 1e6
print power_uw
.endc
.end
