# ================================================================================================
# test_crossings.py -- record of the crossing-corner runs
# ================================================================================================
import pytest

from aroquad import crossings

WHERE = "ss_cold temp=70.0 vdd=1.62"
COMMAND = ("$ signoff sim signoff/x.toml amp_ac comparator --corner ss_cold --at temp=70 --at vdd=1.62 "
           "-j 2 --out build/crossings/hot/aroquad")


def log(gain="29.262", status="met on the schematic", where=WHERE, offset="0.015", end=True, command=COMMAND):
    lines = [
        command,
        f"amp_ac {where}: mid_db=29.483, gain_db={gain}, bw_khz=430.85",
        f"comparator {where}: td_rise=8.4e-08, offset_mv={offset}, hysteresis_mv=0.03, delay_ns=84.239, "
        f"kickback_mv=0.16172, idle_na=2.3981",
        f"row amp_gain, {status}: {gain} dB (at least 27, at most 34) at {where}",
        f"row amp_pm, met on the schematic: 107.8198 deg (at least 55) at {where}",
    ]
    if end:
        lines += ["Not a sign-off. Schematic of bias; runs in build/crossings/hot/aroquad/spec", "exit 0"]
    return "\n".join(lines) + "\n"


DEMOD = """$ signoff sim signoff/y.toml demod_step --corner ss_cold --at temp=70 --at vdd=1.62 -j 2 --out o
demod_step ss_cold temp=70.0 vdd=1.62: ron_kohm=1.9677, step_pct=2.8389
row ron, met: 1.96772 kOhm (at most 20) at ss_cold temp=70.0 vdd=1.62
row step, measured: 2.838922 % (no limit) at ss_cold temp=70.0 vdd=1.62
Not a sign-off. Extracted netlists; runs in o/spec
exit 0
"""


def write(folder, name, part, text):
    path = folder / f"{name}.{part}.log"
    path.write_text(text)
    return path


# ------------------------------------------------------------------------------------------------
# One log
# ------------------------------------------------------------------------------------------------

def test_a_log_gives_each_row_as_printed(tmp_path):
    run = crossings.read_log(write(tmp_path, "hot", "aroquad", log()), "hot", "aroquad")
    assert run.where == WHERE and run.corner == "ss_cold" and run.exit_code == 0
    gain = run.rows["amp_gain"]
    assert (gain.value, gain.unit, gain.limits, gain.status) == ("29.262", "dB", "at least 27, at most 34", "met on the schematic")
    assert gain.cell() == "29.262 dB, met on the schematic"
    assert run.figures["comparator"]["offset_mv"] == "0.015"
    assert run.figures["comparator"]["hysteresis_mv"] == "0.03"


def test_a_missed_row_and_a_row_not_measured_are_misses(tmp_path):
    text = log(gain="26.5", status="missed on the schematic")
    text = text.replace(f"row amp_pm, met on the schematic: 107.8198 deg (at least 55) at {WHERE}",
                        "row amp_pm, not measured: 1 of 1 runs failed: ngspice stopped")
    run = crossings.read_log(write(tmp_path, "hot", "aroquad", text), "hot", "aroquad")
    found = crossings.misses({"aroquad": [run]})
    assert [(crossing, row.name) for crossing, row in found] == [("hot", "amp_gain"), ("hot", "amp_pm")]
    assert run.rows["amp_pm"].cell() == "not measured: 1 of 1 runs failed: ngspice stopped"


def test_a_missing_log_fails(tmp_path):
    with pytest.raises(crossings.CollectError):
        crossings.read_log(tmp_path / "hot.aroquad.log", "hot", "aroquad")


def test_a_log_cut_short_fails(tmp_path):
    with pytest.raises(crossings.CollectError):
        crossings.read_log(write(tmp_path, "hot", "aroquad", log(end=False)), "hot", "aroquad")


def test_a_log_without_its_command_fails(tmp_path):
    with pytest.raises(crossings.CollectError):
        crossings.read_log(write(tmp_path, "hot", "aroquad", log(command="signoff sim")), "hot", "aroquad")


def test_a_garbled_row_fails(tmp_path):
    text = log().replace("row amp_gain, met on the schematic: 29.262 dB", "row amp_gain, met on the schematic: about 29 dB")
    with pytest.raises(crossings.CollectError):
        crossings.read_log(write(tmp_path, "hot", "aroquad", text), "hot", "aroquad")


def test_a_row_at_another_point_fails(tmp_path):
    text = log().replace(f"(at least 55) at {WHERE}", "(at least 55) at ss_cold temp=0.0 vdd=1.62")
    with pytest.raises(crossings.CollectError):
        crossings.read_log(write(tmp_path, "hot", "aroquad", text), "hot", "aroquad")


def test_a_figure_not_printed_is_marked(tmp_path):
    text = log().replace("offset_mv=0.015, ", "")
    run = crossings.read_log(write(tmp_path, "hot", "aroquad", text), "hot", "aroquad")
    assert run.figures["comparator"]["offset_mv"] == crossings.NOT_PRINTED
    assert crossings.missing_figures({"aroquad": [run]}) == [("hot", "comparator", "offset_mv")]


# ------------------------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------------------------

def project(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "base.toml").write_text('[[corner]]\nname = "ss_cold"\nprocess = "ss"\nres = "high"\ncap = "high"\n')
    (tmp_path / "signoff" / "x.toml").write_text('include = "signoff/base.toml"\n')
    (tmp_path / "signoff" / "y.toml").write_text('include = ["signoff/base.toml"]\n')
    logs = tmp_path / "logs"
    logs.mkdir()
    return logs


def test_the_record_keeps_each_crossing_in_its_column(tmp_path):
    logs = project(tmp_path)
    write(logs, "first", "aroquad", log(gain="28.1"))
    write(logs, "second", "aroquad", log(gain="33.9"))
    write(logs, "first", "demod", DEMOD)
    write(logs, "second", "demod", DEMOD)
    runs = crossings.read_all(logs, ["second", "first"])
    target = tmp_path / "crossings.rst"
    crossings.write_rst(runs, target, tmp_path, "2026-12-22", "abc1234", "12.5")
    text = target.read_text()
    assert text.index("33.9 dB, met on the schematic") < text.index("28.1 dB, met on the schematic")
    assert "     - ss\n     - high, high\n     - 1.62\n     - 70.0" in text
    assert "commit abc1234" in text and "12.5 CPU-min" in text
    assert "1.96772 kOhm, met" in text
    assert "Every row was met at every crossing." in text


def test_rows_that_differ_between_crossings_fail(tmp_path):
    logs = project(tmp_path)
    write(logs, "first", "aroquad", log())
    write(logs, "second", "aroquad", log().replace(f"row amp_pm, met on the schematic: 107.8198 deg (at least 55) at {WHERE}\n", ""))
    write(logs, "first", "demod", DEMOD)
    write(logs, "second", "demod", DEMOD)
    with pytest.raises(crossings.CollectError):
        crossings.read_all(logs, ["first", "second"])
