# ================================================================================================
# curves.py -- front-end response for the datasheet
# ================================================================================================
"""Command bench: the .ac of pixel and amplifier, V(AOUT) per unit photocurrent, from 1 kHz to
10 MHz at the corner that signoff hands it, written to ac.csv in the run folder for doc/plot_ac.py.
It prints the gain per % of modulation at 1f and the upper -3 dB frequency."""

import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import channel  # noqa: E402
from aroquad import frontend, measure, runs  # noqa: E402


def ac_sweep_deck(env):
    """The channel bench's .ac reference, swept in decades."""
    return f"""aroquad front-end response
{channel.ac_circuit(env)}
.control
set num_threads=1
ac dec 20 1k 10meg
let gain = mag(v(xana.aout))
let phase = 180 / pi * cph(v(xana.aout))
wrdata ac.csv gain phase
meas ac g1 find gain at={channel.FMOD}
meas ac gmax max gain
.endc
.end
"""


def upper_corner_hz(rows, peak):
    """First frequency above the peak where the gain falls below peak / sqrt(2)."""
    top = max(range(len(rows)), key=lambda k: rows[k][1])
    for frequency, gain, _ in rows[top:]:
        if gain < peak / math.sqrt(2):
            return frequency
    raise measure.MeasureError("the gain does not fall 3 dB below its peak in the sweep")


def main():
    env = runs.environment()
    folder = Path(env["SIGNOFF_DIR"]) / "ac"
    values = runs.run(ac_sweep_deck(env), folder, ["g1", "gmax"])
    rows = frontend.read_sweep(folder / "ac.csv")
    print(f"gain_mv_per_pct = {1e3 * values['g1'] * channel.IPH * 0.01:.4f}")
    print(f"upper_3db_khz = {upper_corner_hz(rows, values['gmax']) / 1e3:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (runs.RunError, measure.MeasureError) as error:
        print(f"curves bench failed: {error}", file=sys.stderr)
        sys.exit(1)
