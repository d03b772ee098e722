# ================================================================================================
# runs.py -- ngspice runs of a command bench
# ================================================================================================
"""One ngspice process a run, one thread each, in a folder of its own. A run that ngspice reports
as failed, or that prints none of the values asked for, raises. Every run waits for a slot: at most
as many ngspice processes at once as there are cores, the longest waiting run first."""

import contextlib
import fcntl
import os
import re
import subprocess
import threading
import time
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


# ------------------------------------------------------------------------------------------------
# Slots
# ------------------------------------------------------------------------------------------------
# Each ngspice process takes a core and ~0.5 GB; more processes than cores cost ~2x their CPU and can
# run the machine out of memory. Every run of every bench of one clone takes a slot in build/slots.
# A waiting run holds a ticket named by its weight (simulated time) and arrival; the heaviest ticket
# takes the next free slot, and only while fewer ngspice processes run on the machine than there are
# slots, so decks that signoff starts itself count too. A ticket or slot is held by a file lock, which
# the kernel drops when its process ends: a bench killed by its time limit leaves nothing held.
SLOT_DIR = ROOT / "build/slots"
POLL = 0.5


def ngspice_processes():
    """ngspice processes running on the machine."""
    count = 0
    for entry in Path("/proc").iterdir():
        if entry.name.isdigit():
            try:
                count += (entry / "comm").read_text().strip() == "ngspice"
            except OSError:
                pass
    return count


def _ticket_key(path):
    try:
        weight, arrival = path.name.split("_")[1:3]
        return -float(weight), int(arrival)
    except ValueError:
        raise RunError(f"unreadable ticket {path} in the slot folder") from None


def _live_tickets(directory):
    """Tickets whose holder is still waiting; a ticket whose lock is free is left over and goes."""
    live = []
    for path in directory.glob("ticket_*"):
        try:
            with open(path, "a") as handle:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            path.unlink(missing_ok=True)
        except BlockingIOError:
            live.append(path)
        except OSError:
            pass
    return sorted(live, key=_ticket_key)


@contextlib.contextmanager
def slot(weight=0.0, directory=None, count=None, running=ngspice_processes):
    """Hold one of count slots (the cores this process may use by default) for the block's duration."""
    directory = Path(directory or SLOT_DIR)
    directory.mkdir(parents=True, exist_ok=True)
    # the cores this process may run on (a CPU set or container limit gives fewer than the machine)
    count = count or len(os.sched_getaffinity(0)) or 1
    ticket = directory / f"ticket_{weight:.6e}_{time.time_ns()}_{os.getpid()}_{threading.get_ident()}"
    # made and locked under the queue's lock, so that no other run takes it for a left-over
    with open(directory / "queue.lock", "w") as queue:
        fcntl.flock(queue, fcntl.LOCK_EX)
        waiting = open(ticket, "w")
        fcntl.flock(waiting, fcntl.LOCK_EX)
    held = None
    try:
        while held is None:
            with open(directory / "queue.lock", "w") as queue:
                fcntl.flock(queue, fcntl.LOCK_EX)
                tickets = _live_tickets(directory)
                if tickets and tickets[0] == ticket and running() < count:
                    for number in range(count):
                        handle = open(directory / f"slot_{number}", "w")
                        try:
                            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
                        except BlockingIOError:
                            handle.close()
                            continue
                        held = handle
                        break
                if held is not None:
                    ticket.unlink(missing_ok=True)
            if held is None:
                time.sleep(POLL)
    finally:
        waiting.close()
        ticket.unlink(missing_ok=True)
    try:
        yield
    finally:
        held.close()


# ------------------------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------------------------

def run(deck_text, folder, names, weight=0.0):
    """Write the deck into folder, run ngspice there in a slot and return the values named. weight
    orders the queue (the run's simulated time; the longest first). No clock limit here: a run's
    length is set by its stop time, and signoff bounds the bench as a whole."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "run.sp"
    log = folder / "run.log"
    deck.write_text(deck_text)
    with slot(weight):
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT, text=True, errors="replace")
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
    """The channel's analog part and top, spice/channel.sp, included, and its logic bound to the build
    that link_logic puts into the run folder."""
    return (f"{channel_analog_include()}\n"
            f'.include "{ROOT / "spice/channel.sp"}"\n'
            '.model channel_logic d_cosim simulation="ivlng" sim_args=["./logic.vvp"]')


def link_logic(folder):
    built = ROOT / "build/rtl/aroquad_cosim.vvp"
    if not built.exists():
        raise RunError(f"{built} is missing: run 'make rtl' first")
    place = Path(folder) / "logic.vvp"
    place.unlink(missing_ok=True)
    place.symlink_to(built)
