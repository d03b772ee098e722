aroquad pixel loop gain and phase margin at 20 nA, column and amplifier loading
* ================================================================================================
* pixel_loop.sp -- pixel feedback loop gain by double injection
* ================================================================================================
* The loop is opened at the gain transistor's gate (pixel_core PD | GATE, the cell pixel ties
* them) by a Middlebrook probe: a series voltage and a shunt current, one .ac run each, combined as
* T = (Tv Ti - 1) / (Tv + Ti + 2). COL carries the column wire and the amplifier's input.
.include ../spice/bias.sp
.include ../spice/pixel.sp
.include ../spice/hda.sp

* supply and bias current (a source with a parallel resistance, into the pin)
VDD   VDD   0     {vdd}
IB    VDD   IBIAS 1u
RB    VDD   IBIAS 100meg
XBIAS IBIAS VBN   VBP   VREF  VT    VDD   0     bias

* controls through kit cells: enable, select and the bank's switches high; MUTE and the
* select's complement low
RHI   VDD   HI_IN 1k
XHI   HI_IN 0     0     VDD   VDD   HI    sky130_fd_sc_hd__buf_2
VLO   LO_IN0 0    0
RLO   LO_IN0 LO_IN 1k
XLO   LO_IN 0     0     VDD   VDD   MUTE  sky130_fd_sc_hd__buf_2
XLOS  LO_IN 0     0     VDD   VDD   LO    sky130_fd_sc_hd__buf_2

* photodiode: kit n-well diode, 20 nA with a parallel resistance
XPD   0     PD    sky130_fd_pr__model__parasitic__diode_pd2nw area=343 perim=74
IPH   PD    0     20n
RPH   PD    0     1g
XPIX  PD    GATE  COL   HI    HI    LO    VBP   VDD   0     pixel_core

* loop probe: series voltage PD -> GATE, shunt current into GATE
VX    PD    GATE  dc 0 ac 0
IX    0     GATE  dc 0 ac 0

* column wire estimate: 64 rows; the amplifier's input
CCOL  COL   0     0.4p
XAMP  COL   AOUT  VREF  MUTE  VBN   VDD   0     hda

* bank load: stands for the tracking demodulator until the channel exists
XTRK  AOUT  HI    SAMP  0     sky130_fd_pr__nfet_01v8 W=1    L=0.15 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58
XCS   SAMP  BOT   sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XBOT  BOT   HI    0     0     sky130_fd_pr__nfet_01v8 W=1    L=0.15 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58
XCT   SAMP  TX    sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XTXR  TX    HI    0     0     sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* reltol 1e-5: at 1e-3 the device currents of the operating point are only good to ~0.6 nA
.options reltol=1e-5

.control
set num_threads=1
save PD GATE vx#branch
* output branch balance at the operating point: the OTA's output pfet and cascode nfet less what
* the pseudo-resistor, the reset switch and the deep n-well junction take from OUT
op
let i_out = @m.xamp.x1.x2.xm8.msky130_fd_pr__pfet_01v8[id] - @m.xamp.x1.x2.xm9.msky130_fd_pr__nfet_01v8[id]
let i_fb  = @m.xamp.x1.xpr2.msky130_fd_pr__pfet_01v8[id] - @m.xamp.x1.xrs.msky130_fd_pr__nfet_01v8[id]
let i_dnw = -@d.xamp.x1.xdnw.dsky130_fd_pr__model__parasitic__diode_ps2dn[id]
let out_imbalance_na = abs(i_out - i_fb - i_dnw) * 1e9
print out_imbalance_na
* voltage injection (ac1), current injection (ac2)
alter VX acmag = 1
ac dec 40 100 1g
alter VX acmag = 0
alter IX acmag = 1
ac dec 40 100 1g
let tv   = -ac1.v(PD) / ac1.v(GATE)
let ti   = -i(VX) / (1 + i(VX))
let loop = (tv * ti - 1) / (tv + ti + 2)
let loop_db  = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac fc_hz when loop_db = 0 fall = 1
meas ac ph_c  find loop_deg when loop_db = 0 fall = 1
meas ac dc_db find loop_db at = 1k
let pm_deg        = 180 + ph_c
let crossover_khz = fc_hz / 1000
print pm_deg crossover_khz
.endc
.end
