* ================================================================================================
* channel_analog.sp -- aroquad channel without its clock path and logic
* ================================================================================================
* ------------------------------------------------------------------------------------------------
* Analog part: everything but the clock path and the logic
* ------------------------------------------------------------------------------------------------
.subckt channel_analog PD IBIAS MUTE SELQ CMPEN CMPCLK HALF
+ TI5 TI4 TI3 TI2 TI1 TI0 TQ5 TQ4 TQ3 TQ2 TQ1 TQ0
+ P1_0 P1_1 P1_2 P1_3 P1E_0 P1E_1 P1E_2 P1E_3 P2_0 P2_1 P2_2 P2_3 V0 V90 V180 V270 CMPOUT VDD VSS

* bias and pixel
Xbias   IBIAS vbn vbp vref vt VDD VSS                              bias
Xpixel  PD col VDD VDD VSS vbp VDD VSS                             pixel

* amplifier
Xhda    col aout vref MUTE vbn VDD VSS                             hda

* demodulators at 0, 90, 180 and 270 degrees
Xd0     aout v0   P1_0 P1E_0 P2_0 tx0 VSS                          demod
Xd90    aout v90  P1_1 P1E_1 P2_1 tx1 VSS                          demod
Xd180   aout v180 P1_2 P1E_2 P2_2 tx2 VSS                          demod
Xd270   aout v270 P1_3 P1E_3 P2_3 tx3 VSS                          demod

* trim of the I and Q pairs
XtrimI  TI5 TI4 TI3 TI2 TI1 TI0 HALF P1_0 P2_0 P1_2 P2_2 tx0 tx2 vt VDD VSS trim_dac
XtrimQ  TQ5 TQ4 TQ3 TQ2 TQ1 TQ0 HALF P1_1 P2_1 P1_3 P2_3 tx1 tx3 vt VDD VSS trim_dac

* comparator and its mux
Xmux    SELQ CMPEN v0 v90 v180 v270 vref inp inn VDD VSS           cmp_mux
Xcmp    inp inn CMPCLK CMPOUT VDD VSS                              comparator
* ------------------------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------------------------
* Floor plan of the estimate, 60 um wide: the amplifier and bias at the top; the four demodulators
* (57 x 38 um each) stacked in the order 0, 90, 270, 180, so that each pair sits symmetric about
* the stack's middle; the two trim arrays beside the stack's middle; the non-overlap stage at the
* middle of the stack's side; mux and comparator below the stack, the logic below them. Routed
* signal wire on metal 2 or 3 at minimum width with neighbours: 0.2 fF per um.
* column and pixel bias: 64 rows of 25 um, 1.6 mm
Ccol    col   VSS 0.4p
Cvbp    vbp   VSS 0.32p
* amplifier output along the stack to the four track switches: 180 um
Caout   aout  VSS 36f
* integrating nodes to the mux, each routed to the farthest one's 120 um
Cv0     v0    VSS 24f
Cv90    v90   VSS 24f
Cv180   v180  VSS 24f
Cv270   v270  VSS 24f
* mux to comparator: 30 um each
Cinp    inp   VSS 6f
Cinn    inn   VSS 6f
* trim coupling nodes: the outer pair (I) 60 um to its array, the inner pair (Q) 30 um
Ctx0    tx0   VSS 12f
Ctx2    tx2   VSS 12f
Ctx1    tx1   VSS 6f
Ctx3    tx3   VSS 6f
* phase lines from the stack's middle: outer pair 60 um to its demodulator and 20 um on to the
* trim latch, inner pair 20 um and 20 um
Cp1_0   P1_0  VSS 16f
Cp1_2   P1_2  VSS 16f
Cp1_1   P1_1  VSS 8f
Cp1_3   P1_3  VSS 8f
Cp1e_0  P1E_0 VSS 12f
Cp1e_2  P1E_2 VSS 12f
Cp1e_1  P1E_1 VSS 4f
Cp1e_3  P1E_3 VSS 4f
Cp2_0   P2_0  VSS 16f
Cp2_2   P2_2  VSS 16f
Cp2_1   P2_1  VSS 8f
Cp2_3   P2_3  VSS 8f
* VT along both trim arrays: 150 um
Cvt     vt    VSS 30f
* VREF from the bias to the amplifier and down the stack to the mux: 250 um
Cvref   vref  VSS 50f
* amplifier bias: 40 um
Cvbn    vbn   VSS 8f
.ends channel_analog

