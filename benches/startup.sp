aroquad front end start-up from a 10 us supply ramp, every node at zero
* ================================================================================================
* startup.sp -- pixel, bias and amplifier settling after power-up
* ================================================================================================
* settle_us: from the end of the ramp until COL, PD, VBN, VBP, VREF, VT, AOUT and the summing node
* stay within 1 % of the supply of their values at 2 ms. MUTE is held high, as in the channel's
* power-up; the bias current ramps with the supply.
.include ../spice/bias.sp
.include ../spice/pixel.sp
.include ../spice/hda.sp

* supply ramp and bias current (a source with a parallel resistance, into the pin)
VDD   VDD   0     PWL(0 0 10u {vdd})
IB    VDD   IBIAS PWL(0 0 10u 1u)
RB    VDD   IBIAS 100meg
XBIAS IBIAS VBN   VBP   VREF  VT    VDD   0     bias

* controls through kit cells, inputs tied to the supply: enable, select, MUTE and the bank high
RHI   VDD   HI_IN 1k
XHI   HI_IN 0     0     VDD   VDD   HI    sky130_fd_sc_hd__buf_2
RMU   VDD   MU_IN 1k
XMU   MU_IN 0     0     VDD   VDD   MUTE  sky130_fd_sc_hd__buf_2

* Photodiode: kit n-well diode, 20 nA with a parallel resistance. The light rises with the
* supply, as the bias current does. With 20 nA from zero supply the photodiode forward-biases to
* -0.29 V while the log element is off, and the kit junction's series resistance (900e-12 Ohm over
* its area, 3e-12 Ohm here) leaves PD unresolved: the transient stalled at ss, 0 C, 1.98 V.
XPD   0     PD    sky130_fd_pr__model__parasitic__diode_pd2nw area=343 perim=74
IPH   PD    0     PWL(0 0 10u 20n)
RPH   PD    0     1g
XPIX  PD    COL   HI    HI    0     VBP   VDD   0     pixel

* column wire estimate: 64 rows
CCOL  COL   0     0.4p
XAMP  COL   AOUT  VREF  MUTE  VBN   VDD   0     hda

* bank load: stands for the tracking demodulator until the channel exists
XTRK  AOUT  HI    SAMP  0     sky130_fd_pr__nfet_01v8 W=1    L=0.15 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58
XCS   SAMP  BOT   sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XBOT  BOT   HI    0     0     sky130_fd_pr__nfet_01v8 W=1    L=0.15 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58
XCT   SAMP  TX    sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XTXR  TX    HI    0     0     sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

.control
set num_threads=1
save VDD COL PD VBN VBP VREF VT AOUT xamp.x1.sumn
tran 0.1u 2m 0 1u uic
* last time each node is more than 1 % of the supply from its final value
let tol  = 0.01 * v(VDD)[length(time) - 1]
let last = 0
foreach node COL PD VBN VBP VREF VT AOUT xamp.x1.sumn
  let dev  = abs(v($node) - v($node)[length(time) - 1])
  let away = vecmax(time * (dev gt tol))
  if away > last
    let last = away
  end
end
let settle_us = (last - 10u) * 1e6
if settle_us < 0
  let settle_us = 0
end
print settle_us
* final values, for the record
let n = length(time) - 1
let vref_v = v(VREF)[n]
let vt_v   = v(VT)[n]
let col_v  = v(COL)[n]
let aout_v = v(AOUT)[n]
print vref_v vt_v col_v aout_v
.endc
.end
