# ================================================================================================
# test_trim_reach.py -- the trim bench's step and span (--reach-only) from synthetic maps
# ================================================================================================
import importlib.util
import math
from pathlib import Path

import pytest

from aroquad import sar

SPEC = importlib.util.spec_from_file_location("trim_bench", Path(__file__).resolve().parent.parent / "benches/trim.py")
trim = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(trim)

def maps_at(code, steps, offsets=(0.0, 0.0), centre=0.5):
    """Four integrators whose pair differences are (code - 32) step + offset, split evenly on A and B."""
    steady = [centre] * 4
    for (a, b), step, offset in zip(trim.PAIRS.values(), steps, offsets):
        difference = (code - 32) * step + offset
        steady[a] += difference / 2
        steady[b] -= difference / 2
    return [sar.Map(0.5, 0.5 * value) for value in steady]


def by_integrator(codes, steps, offsets=(0.0, 0.0)):
    """The bench's form of the maps: {integrator: {code: Map}}."""
    maps = {code: maps_at(code, steps, offsets) for code in codes}
    return {k: {code: maps[code][k] for code in codes} for k in range(4)}


def figures(text):
    values = {}
    for line in text.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


@pytest.mark.parametrize("steps", [(1.0e-3, 1.2e-3), (1.2e-3, 1.0e-3)])
def test_reach_prints_the_larger_step_and_the_smaller_span(steps, capsys):
    trim.print_reach(by_integrator((0, 32, 63), steps))
    values = figures(capsys.readouterr().out)
    assert values["trim_step_mv"] == pytest.approx(1.2, abs=1e-4)
    # the smaller pair's top side: 31 steps of 1 mV
    assert values["trim_span_mv"] == pytest.approx(31.0, abs=1e-3)


def test_reach_measures_the_span_from_code_32_not_from_zero(capsys):
    # an offset of 5 mV at every code moves neither step nor span
    steps = (1.0e-3, 1.0e-3)
    trim.print_reach(by_integrator((0, 32, 63), steps, offsets=(5e-3, -5e-3)))
    values = figures(capsys.readouterr().out)
    assert values["trim_step_mv"] == pytest.approx(1.0, abs=1e-4)
    assert values["trim_span_mv"] == pytest.approx(31.0, abs=1e-3)


def test_reach_shows_a_trim_that_moves_the_wrong_way(capsys):
    steps = (-1.0e-3, 1.0e-3)
    trim.print_reach(by_integrator((0, 32, 63), steps))
    values = figures(capsys.readouterr().out)
    assert values["trim_span_mv"] < 0


def test_reach_fails_without_the_top_code():
    steps = (1.0e-3, 1.0e-3)
    with pytest.raises(sar.SearchError):
        trim.print_reach(by_integrator((0, 32), steps))


def test_reach_fails_on_a_garbled_map():
    steps = (1.0e-3, 1.0e-3)
    maps = by_integrator((0, 32, 63), steps)
    maps[0][63] = sar.Map(0.5, math.nan)
    with pytest.raises(sar.SearchError):
        trim.print_reach(maps)
