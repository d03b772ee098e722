# ================================================================================================
# test_runs.py -- ngspice runs of the command benches
# ================================================================================================
import pytest

from aroquad import runs

DIVIDER = """divider
V1 a 0 1.8
R1 a b 3k
R2 b 0 1k
.control
op
let vb = v(b)
print vb
.endc
.end
"""


def test_run_returns_a_known_answer(tmp_path):
    assert runs.run(DIVIDER, tmp_path, ["vb"])["vb"] == pytest.approx(0.45, rel=1e-9)


def test_run_fails_on_a_value_it_never_printed(tmp_path):
    with pytest.raises(runs.RunError):
        runs.run(DIVIDER, tmp_path, ["vb", "vc"])


def test_run_fails_on_an_ngspice_error(tmp_path):
    with pytest.raises(runs.RunError):
        runs.run(DIVIDER.replace("R2 b 0 1k", "X2 b 0 nosuchcell"), tmp_path, ["vb"])


def test_run_fails_on_a_measure_that_found_nothing(tmp_path):
    deck = DIVIDER.replace("op\n", "tran 1n 10n\nmeas tran cross when v(b)=5\n").replace("print vb", "print cross")
    with pytest.raises(runs.RunError):
        runs.run(deck, tmp_path, ["cross"])


def test_environment_refuses_a_start_outside_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(runs.RunError):
        runs.environment()


# ------------------------------------------------------------------------------------------------
# Slots
# ------------------------------------------------------------------------------------------------
import threading  # noqa: E402
import time  # noqa: E402


def hold_in_threads(directory, weights, count, hold, running=lambda: 0):
    """Start one thread per weight, each holding a slot for hold seconds; return the order in which
    they got their slots and the most that held one at once."""
    order, lock = [], threading.Lock()
    state = {"now": 0, "most": 0}

    def one(weight):
        with runs.slot(weight, directory, count, running):
            with lock:
                order.append(weight)
                state["now"] += 1
                state["most"] = max(state["most"], state["now"])
            time.sleep(hold)
            with lock:
                state["now"] -= 1

    threads = [threading.Thread(target=one, args=(weight,)) for weight in weights]
    for thread in threads:
        thread.start()
        time.sleep(0.02)
    for thread in threads:
        thread.join(timeout=30)
    return order, state["most"]


def test_slots_hold_at_most_their_count(tmp_path, monkeypatch):
    monkeypatch.setattr(runs, "POLL", 0.01)
    order, most = hold_in_threads(tmp_path, [0.0] * 8, 3, 0.15)
    assert len(order) == 8
    assert most == 3


def test_slots_go_to_the_heaviest_waiting_run_first(tmp_path, monkeypatch):
    monkeypatch.setattr(runs, "POLL", 0.01)
    for weights in ([1.0, 5.0, 3.0], [3.0, 1.0, 5.0]):
        with runs.slot(100.0, tmp_path, 1, lambda: 0):
            got = []
            thread = threading.Thread(target=lambda: got.extend(hold_in_threads(tmp_path, weights, 1, 0.01)[0]))
            thread.start()
            time.sleep(0.3)
        thread.join(timeout=30)
        assert got == [5.0, 3.0, 1.0]


def test_slots_wait_while_other_ngspice_processes_fill_the_cores(tmp_path, monkeypatch):
    monkeypatch.setattr(runs, "POLL", 0.01)
    polls = []

    def running():
        polls.append(1)
        return 4 if len(polls) < 20 else 3

    with runs.slot(0.0, tmp_path, 4, running):
        assert len(polls) >= 20


def test_a_left_over_ticket_does_not_block(tmp_path, monkeypatch):
    monkeypatch.setattr(runs, "POLL", 0.01)
    (tmp_path / f"ticket_{1e9:.6e}_1_1_1").write_text("")
    with runs.slot(0.0, tmp_path, 1, lambda: 0):
        pass
    assert not list(tmp_path.glob("ticket_*"))


def test_a_garbled_ticket_that_is_held_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(runs, "POLL", 0.01)
    with open(tmp_path / "ticket_heavy_soon", "w") as held:
        __import__("fcntl").flock(held, __import__("fcntl").LOCK_EX)
        with pytest.raises(runs.RunError):
            with runs.slot(0.0, tmp_path, 1, lambda: 0):
                pass


def test_ngspice_processes_counts_a_running_ngspice(tmp_path):
    before = runs.ngspice_processes()
    deck = tmp_path / "wait.sp"
    deck.write_text("wait\nV1 a 0 PULSE(0 1 0 1n 1n 1n 2n)\nR1 a 0 1k\n.control\ntran 1p 20u\n.endc\n.end\n")
    process = __import__("subprocess").Popen(["ngspice", "-b", str(deck)], stdout=-3, stderr=-3)
    try:
        time.sleep(1.0)
        assert runs.ngspice_processes() >= before + 1
    finally:
        process.kill()
        process.wait()
