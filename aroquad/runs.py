# ================================================================================================
# runs.py -- ngspice runs of a command bench
# ================================================================================================
"""One ngspice process a run, one thread each, in a folder of its own. A run that ngspice reports
as failed, or that prints none of the values asked for, raises."""

import os
import re
import subprocess
from pathlib import Path

from .measure import MeasureError, read_values

FAILURE = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                     r"Timestep too small|no such command|Unable to open|^Undefined parameter|Too (few|many) parameters", re.M)


ROOT = Path(__file__).resolve().parent.parent


class RunError(RuntimeError):
    """An ngspice run that failed or printed too little."""


def environment():
    """The corner and files that signoff hands a command bench."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise RunError(f"not started by signoff: {', '.join(missing)} unset")
    return {name: os.environ[name] for name in names}


def run(deck_text, folder, names):
    """Write the deck into folder, run ngspice there and return the values named. No clock limit here:
    a run's length is set by its stop time, and signoff bounds the bench as a whole."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "run.sp"
    log = folder / "run.log"
    deck.write_text(deck_text)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                          text=True, errors="replace")
    log.write_text(done.stdout)
    failed = FAILURE.search(done.stdout)
    if done.returncode != 0 or failed:
        reason = failed[0].strip() if failed else f"exit code {done.returncode}"
        raise RunError(f"ngspice failed ({reason}); see {log}")
    try:
        return read_values(done.stdout, names)
    except MeasureError as error:
        raise RunError(f"{error}; see {log}") from None


# ------------------------------------------------------------------------------------------------
# The whole channel with its co-simulated logic
# ------------------------------------------------------------------------------------------------

def channel_analog_include():
    """The include line of the channel's analog part."""
    return f'.include "{ROOT / "spice/channel_analog.sp"}"'


def channel_text():
    """The channel's analog part and top, spice/channel.sp, with the co-simulated logic linked into the
    run folder."""
    top = (ROOT / "spice/channel.sp").read_text().replace("$ROOT/build/rtl/aroquad_cosim.vvp", "./logic.vvp")
    return f"{channel_analog_include()}\n{top}"


def link_logic(folder):
    built = ROOT / "build/rtl/aroquad_cosim.vvp"
    if not built.exists():
        raise RunError(f"{built} is missing: run 'make rtl' first")
    place = Path(folder) / "logic.vvp"
    place.unlink(missing_ok=True)
    place.symlink_to(built)
