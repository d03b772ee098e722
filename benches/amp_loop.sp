aroquad amplifier loop gain and phase margin, normal and muted
* ================================================================================================
* amp_loop.sp -- amplifier loop gain by double injection, MUTE open and closed
* ================================================================================================
* The loop is opened at the OTA output (hda_core DRIVE | OUT, the cell hda ties them) by a
* Middlebrook probe: a series voltage and a shunt current, one .ac run each, combined as
* T = (Tv Ti - 1) / (Tv + Ti + 2). Pixel driving at 20 nA, column wire and bank load as in amp_ac.
.include ../spice/bias.sp
.include ../spice/pixel.sp
.include ../spice/hda.sp

* supply and bias current (a source with a parallel resistance, into the pin)
VDD   VDD   0     {vdd}
IB    VDD   IBIAS 1u
RB    VDD   IBIAS 100meg
XBIAS IBIAS VBN   VBP   VREF  VT    VDD   0     bias

* controls through kit cells: enable, select and the bank's switches high, the select's
* complement low; MUTE from MSRC
RHI   VDD   HI_IN 1k
XHI   HI_IN 0     0     VDD   VDD   HI    sky130_fd_sc_hd__buf_2
VMU   MSRC  0     0
RMU   MSRC  MU_IN 1k
XMU   MU_IN 0     0     VDD   VDD   MUTE  sky130_fd_sc_hd__buf_2
VLO   LO_IN0 0    0
RLO   LO_IN0 LO_IN 1k
XLOS  LO_IN 0     0     VDD   VDD   LO    sky130_fd_sc_hd__buf_2

* photodiode and pixel
XPD   0     PD    sky130_fd_pr__model__parasitic__diode_pd2nw area=343 perim=74
IPH   PD    0     20n
RPH   PD    0     1g
XPIX  PD    COL   HI    HI    LO    VBP   VDD   0     pixel

* column wire estimate: 64 rows
CCOL  COL   0     0.4p
XAMP  COL   AOUT  DRIVE VREF  MUTE  VBN   VDD   0     hda_core

* loop probe: series voltage DRIVE -> AOUT, shunt current into AOUT
VX    DRIVE AOUT  dc 0 ac 0
IX    0     AOUT  dc 0 ac 0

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
save DRIVE AOUT vx#branch
* output branch balance at the operating point: the OTA's output pfet and cascode nfet less what
* the pseudo-resistor, the reset switch and the deep n-well junction take from OUT
op
let i_out = @m.xamp.x2.xm8.msky130_fd_pr__pfet_01v8[id] - @m.xamp.x2.xm9.msky130_fd_pr__nfet_01v8[id]
let i_fb  = @m.xamp.xpr2.msky130_fd_pr__pfet_01v8[id] - @m.xamp.xrs.msky130_fd_pr__nfet_01v8[id]
let i_dnw = -@d.xamp.xdnw.dsky130_fd_pr__model__parasitic__diode_ps2dn[id]
let out_imbalance_na = abs(i_out - i_fb - i_dnw) * 1e9
print out_imbalance_na
* normal operation: voltage injection (ac1), current injection (ac2)
alter VX acmag = 1
ac dec 40 1k 1g
alter VX acmag = 0
alter IX acmag = 1
ac dec 40 1k 1g
let tv   = -ac1.v(DRIVE) / ac1.v(AOUT)
let ti   = -i(VX) / (1 + i(VX))
let loop = (tv * ti - 1) / (tv + ti + 2)
let loop_db  = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac fc_hz when loop_db = 0 fall = 1
meas ac ph_c  find loop_deg when loop_db = 0 fall = 1
let pm_deg        = 180 + ph_c
let crossover_khz = fc_hz / 1000
print pm_deg crossover_khz
* MUTE closed: the same two runs (ac3, ac4)
let vsup = @VDD[dc]
alter VMU dc = $&vsup
alter IX acmag = 0
alter VX acmag = 1
ac dec 40 1k 1g
alter VX acmag = 0
alter IX acmag = 1
ac dec 40 1k 1g
let tv   = -ac3.v(DRIVE) / ac3.v(AOUT)
let ti   = -i(VX) / (1 + i(VX))
let loop = (tv * ti - 1) / (tv + ti + 2)
let loop_db  = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac fcm_hz when loop_db = 0 fall = 1
meas ac ph_m   find loop_deg when loop_db = 0 fall = 1
let pm_mute_deg        = 180 + ph_m
let crossover_mute_khz = fcm_hz / 1000
print pm_mute_deg crossover_mute_khz
.endc
.end
