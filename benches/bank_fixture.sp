* ================================================================================================
* bank_fixture.sp -- bench slots and integrator start holds for bank maps
* ================================================================================================
* Included by the decks that take one-period maps of the bank in the channel's own circuit. The
* slots stand in for the logic; the starts are bench switches, open before each integrator's first
* reading, because at ss_cold the operating point can fail and the transient one drops an .ic.

* ------------------------------------------------------------------------------------------------
* One-hot slots into the non-overlap stage
* ------------------------------------------------------------------------------------------------
* 2.5 us slots from 0.2 us, 10 us period, through 1 kOhm and a kit buffer
.subckt bank_slots P1_0 P1_1 P1_2 P1_3 P1E_0 P1E_1 P1E_2 P1E_3 P2_0 P2_1 P2_2 P2_3 VDD VSS
VPH0     phs0   VSS    PULSE(0 {vdd} 0.2u 1n 1n 2.499u 10u)
RPH0     phs0   pha0   1k
XBPH0    pha0   VSS    VSS    VDD    VDD    ph0    sky130_fd_sc_hd__buf_2
VPH1     phs1   VSS    PULSE(0 {vdd} 2.7u 1n 1n 2.499u 10u)
RPH1     phs1   pha1   1k
XBPH1    pha1   VSS    VSS    VDD    VDD    ph1    sky130_fd_sc_hd__buf_2
VPH2     phs2   VSS    PULSE(0 {vdd} 5.2u 1n 1n 2.499u 10u)
RPH2     phs2   pha2   1k
XBPH2    pha2   VSS    VSS    VDD    VDD    ph2    sky130_fd_sc_hd__buf_2
VPH3     phs3   VSS    PULSE(0 {vdd} 7.7u 1n 1n 2.499u 10u)
RPH3     phs3   pha3   1k
XBPH3    pha3   VSS    VSS    VDD    VDD    ph3    sky130_fd_sc_hd__buf_2
Cph0     ph0    VSS    10f
Cph1     ph1    VSS    10f
Cph2     ph2    VSS    10f
Cph3     ph3    VSS    10f
XNO      ph0 ph1 ph2 ph3 P1_0 P1_1 P1_2 P1_3 P1E_0 P1E_1 P1E_2 P1E_3 P2_0 P2_1 P2_2 P2_3 VDD VSS nonoverlap
.ends bank_slots

* ------------------------------------------------------------------------------------------------
* Integrator starts
* ------------------------------------------------------------------------------------------------
* Each integrator is held at vic until 0.65 us before its first reading (2.65, 5.15, 7.65 and
* 10.15 us: before its first share).
.model bank_hold sw vt=0.5 vh=0.2 ron=1 roff=1e15
.subckt bank_starts OUT0 OUT1 OUT2 OUT3 VSS params: vic=0.5
VHOLD    hold   VSS    {vic}
VHC0     hc0    VSS    PWL(0 1 2.0u 1 2.002u 0)
SHC0     hold   OUT0   hc0    VSS    bank_hold
VHC1     hc1    VSS    PWL(0 1 4.5u 1 4.502u 0)
SHC1     hold   OUT1   hc1    VSS    bank_hold
VHC2     hc2    VSS    PWL(0 1 7.0u 1 7.002u 0)
SHC2     hold   OUT2   hc2    VSS    bank_hold
VHC3     hc3    VSS    PWL(0 1 9.5u 1 9.502u 0)
SHC3     hold   OUT3   hc3    VSS    bank_hold
.ends bank_starts
