aroquad amplifier gain at 100 kHz, driven by the pixel at 20 nA and loaded by the bank
* ================================================================================================
* amp_ac.sp -- amplifier gain, phase and bandwidth, pixel driving
* ================================================================================================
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

* photodiode: kit n-well diode, 20 nA with a parallel resistance; AC 1 A on the photocurrent
XPD   0     PD    sky130_fd_pr__model__parasitic__diode_pd2nw area=343 perim=74
IPH   PD    0     dc 20n ac 1
RPH   PD    0     1g
XPIX  PD    COL   HI    HI    LO    VBP   VDD   0     pixel

* column wire estimate: 64 rows
CCOL  COL   0     0.4p
XAMP  COL   AOUT  VREF  MUTE  VBN   VDD   0     hda

* bank load: stands for the tracking demodulator until the channel exists (track switch, Cs of one
* 5 x 5 um MIM unit with its bottom plate switched to VSS, the trim array's 1 x 1 um series unit)
XTRK  AOUT  HI    SAMP  0     sky130_fd_pr__nfet_01v8 W=1    L=0.15 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58
XCS   SAMP  BOT   sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XBOT  BOT   HI    0     0     sky130_fd_pr__nfet_01v8 W=1    L=0.15 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58
XCT   SAMP  TX    sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XTXR  TX    HI    0     0     sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* reltol 1e-5: at 1e-3 the device currents of the operating point are only good to ~0.6 nA
.options reltol=1e-5

.control
set num_threads=1
save AOUT COL
* output branch balance at the operating point: the OTA's output pfet and cascode nfet less what
* the pseudo-resistor, the reset switch and the deep n-well junction take from OUT
op
let i_out = @m.xamp.x1.x2.xm8.msky130_fd_pr__pfet_01v8[id] - @m.xamp.x1.x2.xm9.msky130_fd_pr__nfet_01v8[id]
let i_fb  = @m.xamp.x1.xpr2.msky130_fd_pr__pfet_01v8[id] - @m.xamp.x1.xrs.msky130_fd_pr__nfet_01v8[id]
let i_dnw = -@d.xamp.x1.xdnw.dsky130_fd_pr__model__parasitic__diode_ps2dn[id]
let out_imbalance_na = abs(i_out - i_fb - i_dnw) * 1e9
print out_imbalance_na
ac dec 40 100 100meg
* gain from the column to AOUT, and phase of AOUT per unit photocurrent
meas ac aout_db find vdb(AOUT) at=100k
meas ac col_db  find vdb(COL)  at=100k
meas ac aout_ph find vp(AOUT)  at=100k
let amp_db = vdb(AOUT) - vdb(COL)
meas ac mid_db  find amp_db at=10k
let gain_db      = aout_db - col_db
let ac_phase_deg = aout_ph * 180 / pi
* -3 dB point of the closed loop, from its 10 kHz value
let edge_db      = mid_db - 3
meas ac bw_hz when amp_db=edge_db fall=last
let bw_khz       = bw_hz / 1000
print gain_db ac_phase_deg bw_khz
.endc
.end
