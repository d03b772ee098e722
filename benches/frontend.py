# ================================================================================================
# frontend.py -- front-end bandwidth over light, select resistance, kick recovery
# ================================================================================================
"""Command bench of the channel's analog part: pixel and amplifier with the bank on AOUT.

Run 1, .ac at 2, 20 and 200 nA (demodulator 0 tracking, the others holding): the upper -3 dB
frequency of V(AOUT)/Iph, the 1f response per % of modulation, the select's on-resistance and the
log element's gate overdrive (Vgs - Vth, negative in weak inversion) at each light's operating
point, the response per % at 10 kHz (mid-band, for the log slope alone), and the OTA's output branch balance.

Run 2, transient at 20 nA: demodulator 0 shares in slot 2 and tracks in slot 0 of a 10 us period,
its phases from pulse sources through 1 kOhm and kit buffers with the non-overlap stage's offsets
(P1E rises 12 ns and P1 32 ns into the slot; P1E falls at the slot's end, P1 12 ns later). Its
integrator starts 100 mV above VREF, as after a 2f swing, so its sampling capacitor kicks AOUT at
each track start; the figure is the part of the kick left at the sampling instant (P1E falls).
"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

sys.path.insert(0, str(ROOT / "benches"))

import channel  # noqa: E402
from aroquad import frontend, measure, runs  # noqa: E402

FMOD = 100e3                                 # 1f
FMID = 10e3                                  # mid-band, below the front end's poles
LIGHTS = (("2n", 2e-9), ("20n", 20e-9), ("200n", 200e-9))
SLOT = 2.5e-6
PERIOD = 4 * SLOT
KICK_START = 0.1                             # integrator above VREF at the start, V
STOP = 17.6e-6                               # two track phases: slots 0 of periods 1 and 2
RELTOL = 1e-5                                # the residual is ~0.1 % of ~30 mV


def circuit(env, iph, phases, nets=("p1_0", "p1e_0", "p2_0")):
    """The channel's analog part (spice/channel_analog.sp, its wire loads included) at iph, code 32,
    MUTE open; phases holds the lines that drive demodulator 0's P1, P1E and P2, the others hold."""
    code = "hi lo lo lo lo lo"
    return f"""{channel.common(env)}
{runs.channel_analog_include()}

* photocurrent, AC 1 A. 100 GOhm takes 4 pA at PD, 0.2 % of the dimmest light.
IPH   pd    0     dc {iph} ac 1
RPH   pd    0     100g

{phases}
Xana  pd ibias lo lo lo lo lo {code} {code}
+     {nets[0]} lo lo lo {nets[1]} lo lo lo {nets[2]} lo lo lo v0 v90 v180 v270 cmpout vdd 0 channel_analog
Ccmp  cmpout 0 5f

.options reltol={RELTOL}
"""


def ac_deck(env):
    lines = [circuit(env, LIGHTS[1][1], "* demodulator 0 tracking", ("hi", "hi", "lo")), ".control",
             "set num_threads=1"]
    for name, iph in LIGHTS:
        lines += [
            f"alter IPH dc = {iph}",
            "op",
            f"let gdsn_{name} = @m.xana.xpixel.x1.xq5.msky130_fd_pr__nfet_01v8_lvt[gds]",
            f"let gdsp_{name} = @m.xana.xpixel.x1.xq6.msky130_fd_pr__pfet_01v8_lvt[gds]",
            f"let q1ov_{name} = (@m.xana.xpixel.x1.xq1.msky130_fd_pr__nfet_01v8_lvt[vgs]"
            f" - @m.xana.xpixel.x1.xq1.msky130_fd_pr__nfet_01v8_lvt[vth]) * 1e3",
            f"let i8_{name} = @m.xana.xhda.x1.x2.xm8.msky130_fd_pr__pfet_01v8[id]",
            f"let i9_{name} = @m.xana.xhda.x1.x2.xm9.msky130_fd_pr__nfet_01v8[id]",
            f"let ipr_{name} = @m.xana.xhda.x1.xpr2.msky130_fd_pr__pfet_01v8[id]",
            f"let irs_{name} = @m.xana.xhda.x1.xrs.msky130_fd_pr__nfet_01v8[id]",
            f"let idn_{name} = @d.xana.xhda.x1.xdnw.dsky130_fd_pr__model__parasitic__diode_ps2dn[id]",
            f"let vref_{name} = v(xana.vref)",
            f"print gdsn_{name} gdsp_{name} q1ov_{name} i8_{name} i9_{name} ipr_{name} irs_{name} idn_{name} vref_{name}",
            "ac dec 40 1k 10meg",
            "let g = mag(v(xana.aout))",
            "let ph = 180 / pi * cph(v(xana.aout))",
            f"wrdata ac_{name}.csv g ph",
        ]
    lines += [".endc", ".end", ""]
    return "aroquad front end over light\n" + "\n".join(lines)


def pulse(name, node, delay, width):
    """A phase from a pulse source through 1 kOhm and a kit buffer, period PERIOD, 2 ns edges."""
    return (f"V{name}  {node}_src 0 PULSE(0 {{vdd}} {delay} 2n 2n {width} {PERIOD})\n"
            f"R{name}  {node}_src {node}_in 1k\n"
            f"X{name}  {node}_in 0 0 vdd vdd {node} sky130_fd_sc_hd__buf_2")


def kick_deck(env, vref):
    phases = "\n".join([
        "* demodulator 0: share in slot 2 (0 to 2.5 us), track in slot 0 (5 to 7.5 us)",
        pulse("P2", "p2_0", 32e-9, SLOT - 20e-9 - 4e-9),
        pulse("P1E", "p1e_0", SLOT * 2 + 12e-9, SLOT - 12e-9 - 4e-9),
        pulse("P1", "p1_0", SLOT * 2 + 32e-9, SLOT - 20e-9 - 4e-9),
    ])
    half = float(env["SIGNOFF_VDD"]) / 2
    return f"""aroquad front end kick recovery
{circuit(env, LIGHTS[1][1], phases)}
.ic v(v0) = {vref + KICK_START:.6f}

.control
set num_threads=1
save xana.aout p1e_0 v0
tran 2n {STOP:.6g} 0 2n
meas tran t_start1  when v(p1e_0) = {half} rise = 1
meas tran t_sample1 when v(p1e_0) = {half} fall = 1
meas tran t_start2  when v(p1e_0) = {half} rise = 2
meas tran t_sample2 when v(p1e_0) = {half} fall = 2
wrdata kick.csv v(xana.aout)
.endc
.end
"""


def main():
    env = runs.environment()
    folder = Path(env["SIGNOFF_DIR"])
    names = []
    for name, _ in LIGHTS:
        names += [f"{q}_{name}" for q in ("gdsn", "gdsp", "q1ov", "i8", "i9", "ipr", "irs", "idn", "vref")]
    op = runs.run(ac_deck(env), folder / "ac", names)
    rons, imbalances = [], []
    for name, iph in LIGHTS:
        rows = frontend.read_sweep(folder / "ac" / f"ac_{name}.csv")
        ron = frontend.on_resistance_kohm(op[f"gdsn_{name}"], op[f"gdsp_{name}"])
        imbalance = frontend.imbalance_na(op[f"i8_{name}"], op[f"i9_{name}"], op[f"ipr_{name}"],
                                          op[f"irs_{name}"], op[f"idn_{name}"])
        rons.append(ron)
        imbalances.append(imbalance)
        print(f"upper_3db_khz_{name} = {frontend.upper_3db_hz(rows) / 1e3:.2f}")
        print(f"resp_mv_per_pct_{name} = {frontend.response_mv_per_pct(frontend.gain_at(rows, FMOD), iph):.4f}")
        print(f"resp_mid_mv_per_pct_{name} = {frontend.response_mv_per_pct(frontend.gain_at(rows, FMID), iph):.4f}")
        print(f"select_ron_kohm_{name} = {ron:.3f}")
        print(f"q1_overdrive_mv_{name} = {op[f'q1ov_{name}']:.1f}")
    print(f"select_ron_kohm = {measure.largest_magnitude(rons):.3f}")
    print(f"out_imbalance_na = {measure.largest_magnitude(imbalances):.4g}")

    times = runs.run(kick_deck(env, op["vref_20n"]), folder / "kick",
                     ["t_start1", "t_sample1", "t_start2", "t_sample2"])
    t, columns = frontend.read_wave(folder / "kick" / "kick.csv", 1)
    aout = [row[0] for row in columns]
    for k in (1, 2):
        size, left = frontend.kick(t, aout, times[f"t_start{k}"], times[f"t_sample{k}"])
        print(f"kick_mv_{k} = {1e3 * size:.3f}")
        print(f"kick_left_pct_{k} = {100 * left:.4f}")
        print(f"track_us_{k} = {1e6 * frontend.track_length(times[f't_start{k}'], times[f't_sample{k}']):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (runs.RunError, measure.MeasureError) as error:
        print(f"frontend bench failed: {error}", file=sys.stderr)
        sys.exit(1)
