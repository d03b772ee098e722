# ================================================================================================
# test_sar_cases.py -- the logic bench's case file: sar.Search's codes, and the bench reading it
# ================================================================================================
import shutil
import subprocess
from pathlib import Path

import pytest

from aroquad import sar, sar_cases

ROOT = Path(__file__).resolve().parent.parent
F, T = False, True


# ------------------------------------------------------------------------------------------------
# one search
# ------------------------------------------------------------------------------------------------

def test_trip_at_37_by_hand():
    # 'A above B' at every trial above 37: 32 kept, 48 and 40 cleared, 36 kept, 38 cleared, 37 kept
    code, trials, votes = sar_cases.run(sar_cases.trip(37))
    assert code == 37
    assert trials == [32, 48, 40, 36, 38, 37]
    assert votes == [[F] * 3, [T] * 3, [T] * 3, [F] * 3, [T] * 3, [F] * 3]


def test_case_line_by_hand():
    # Q trips above 26: 32 cleared, 16 and 24 kept, 28 cleared, 26 kept, 27 cleared
    line = sar_cases.line(*sar_cases.case(sar_cases.trip(37), sar_cases.trip(26)))
    assert line == "I 37 32 48 40 36 38 37 000 111 111 000 111 000 Q 26 32 16 24 28 26 27 111 000 000 111 000 111"


def test_trip_is_a_pair_with_half_rounding_to_the_nearest_code():
    # HALF takes half a step off V_A - V_B: a pair whose null lies at n reads 'above' at trial c when
    # c - n - 1/2 > 0, so every null in [36.5, 37.5) trips above 37, and the search gives 37.
    for null in (36.5, 36.9, 37.0, 37.49):
        with_half = [c - null - 0.5 > 0 for c in range(64)]
        assert with_half == [sar_cases.trip(37)(c)[0] for c in range(64)]
    # a null at 37.6 trips above 38 with HALF (nearest, 38); without HALF above 37 (one code low)
    assert sar_cases.run(lambda c: [c - 37.6 - 0.5 > 0] * 3)[0] == 38
    assert sar_cases.run(lambda c: [c - 37.6 > 0] * 3)[0] == 37


@pytest.mark.parametrize("position", range(sar.VOTES))
def test_one_dissenting_strobe_is_outvoted(position):
    code, trials, votes = sar_cases.run(sar_cases.trip(37, position))
    assert code == 37 and trials == [32, 48, 40, 36, 38, 37]
    for above, group in zip([F, T, T, F, T, F], votes):
        assert group[position] is (not above)
        assert [vote for n, vote in enumerate(group) if n != position] == [above, above]


def test_two_dissenting_strobes_carry_the_bit():
    # the first decision (trial 32) read 'above' by two strobes of three: bit 5 cleared, the code
    # below 32 (the Search follows its majority)
    decide = sar_cases.trip(37)
    code, _, _ = sar_cases.run(lambda c: [T, T, F] if c == 32 else decide(c))
    assert code == 31


@pytest.mark.parametrize("decide", [lambda c: [T, F], lambda c: [1, 0, 1], lambda c: [], lambda c: [T] * 5])
def test_garbled_decisions_fail(decide):
    with pytest.raises(sar.SearchError):
        sar_cases.run(decide)


@pytest.mark.parametrize("code, dissent", [(64, None), (-1, None), (37.0, None), (37, 3), (37, -1)])
def test_a_trip_or_dissent_off_the_range_fails(code, dissent):
    with pytest.raises(sar.SearchError):
        sar_cases.trip(code, dissent)


# ------------------------------------------------------------------------------------------------
# the case set
# ------------------------------------------------------------------------------------------------

def test_cases_reach_every_code_in_both_orders():
    found = sar_cases.cases()
    pairs = [(i[0], q[0]) for i, q in found]
    assert len(found) == 64 * (len(sar_cases.MASKS) + sar.VOTES)
    assert {i for i, _ in pairs} == {q for _, q in pairs} == set(range(64))
    assert all(i != q for i, q in pairs)
    assert all((q, i) in pairs for i, q in pairs)
    assert any(i > q for i, q in pairs) and any(i < q for i, q in pairs)
    # the Search lands on the trip code in every case: trips, then dissents on mask 63
    trips = [(c, c ^ m) for m in sar_cases.MASKS for c in range(64)]
    trips += [(c, c ^ sar_cases.DISSENT_MASK) for _ in range(sar.VOTES) for c in range(64)]
    assert pairs == trips


def test_cases_hold_lone_dissents_in_both_senses_at_every_strobe():
    senses = set()
    for pair in sar_cases.cases():
        for _, _, strobes in pair:
            for votes in strobes:
                if 0 < sum(votes) < 3:
                    lone = sum(votes) == 1
                    senses.add((votes.index(lone), lone))
    assert senses == {(p, s) for p in range(3) for s in (F, T)}


def test_cover_refuses_a_short_set():
    found = sar_cases.cases()
    with pytest.raises(sar_cases.CaseError, match="never chooses code 37"):
        sar_cases.check_cover([c for c in found if c[0][0] != 37 and c[1][0] != 37])
    with pytest.raises(sar_cases.CaseError, match="other order"):
        sar_cases.check_cover([c for c in found if (c[0][0], c[1][0]) != (5, 4)])
    with pytest.raises(sar_cases.CaseError, match="dissent"):
        sar_cases.check_cover(found[: 64 * len(sar_cases.MASKS)])


def test_file_holds_header_cases_and_end(tmp_path):
    out = tmp_path / "cases.txt"
    assert sar_cases.main([str(out)]) == 0
    lines = [line for line in out.read_text().splitlines() if not line.startswith("#")]
    assert lines[0] == "cases 448" and lines[-1] == "end 448" and len(lines) == 450
    assert lines[1 + 37] == "I 37 32 48 40 36 38 37 000 111 111 000 111 000 Q 26 32 16 24 28 26 27 111 000 000 111 000 111"


def test_no_file_into_a_missing_folder(tmp_path):
    out = tmp_path / "missing" / "cases.txt"
    assert sar_cases.main([str(out)]) == 1
    assert not out.exists() and not out.parent.exists()


# ------------------------------------------------------------------------------------------------
# the Icarus bench on the file (tests/logic/tb_sar_cases.sv against rtl/cal_sequencer.sv)
# ------------------------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    # no iverilog is a failure, not a skip: the logic bench can't run without it
    assert shutil.which("iverilog") and shutil.which("vvp"), "iverilog and vvp are needed"
    work = tmp_path_factory.mktemp("tb_sar_cases")
    binary = work / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), "-s", "tb_sar_cases",
                    str(ROOT / "tests/logic/tb_sar_cases.sv"), str(ROOT / "rtl/cal_sequencer.sv")],
                   check=True, capture_output=True, text=True)
    good = work / "cases.txt"
    assert sar_cases.main([str(good)]) == 0

    def run(text=None, name="edited.txt", path=None, plusarg=True):
        """failures and log of the bench on the generated file, on text written into name, or on path"""
        if path is None:
            path = good
            if text is not None:
                path = work / name
                path.write_text(text)
        args = ["vvp", "-n", str(binary)] + ([f"+cases={path}"] if plusarg else [])
        log = subprocess.run(args, check=True, capture_output=True, text=True).stdout
        counts = [line for line in log.splitlines() if line.startswith("failures = ")]
        assert len(counts) == 1, log
        return int(counts[0].split()[2]), log

    run.good = good.read_text()
    return run


def test_bench_passes_the_sequencer_on_the_generated_cases(bench):
    failures, log = bench()
    assert failures == 0
    assert "cases: 448 runs, 0 cases failed" in log


def test_bench_fails_without_a_file(bench, tmp_path):
    failures, log = bench(path=tmp_path / "absent.txt")
    assert failures > 0 and "missing or unreadable" in log
    failures, log = bench(plusarg=False)
    assert failures > 0 and "no case file named" in log
    failures, log = bench(text="", name="empty.txt")
    assert failures > 0 and "no header" in log


@pytest.mark.parametrize("edit", [
    lambda t: t.replace(" 111 111 111 111 111 111 Q 63", " 1x1 111 111 111 111 111 Q 63", 1),    # unknown vote
    lambda t: t.replace(" 111 111 111 111 111 111 Q 63", " 1111 111 111 111 111 111 Q 63", 1),   # four strobes
    lambda t: t.replace("\nI 0 ", "\nI 64 ", 1),                                                  # code off range
    lambda t: t.replace("cases 448", "cases 447", 1),                                            # header count
    lambda t: t.replace("end 448\n", ""),                                                        # no end line
    lambda t: "\n".join(t.splitlines()[:100]) + "\n",                                            # truncated
    lambda t: t.replace(" Q 63 ", " q 63 ", 1),                                                  # garbled word
    lambda t: t.replace("\nI 0 32 16 8 4 2 1 111 111 111 111 111 111 Q 63 32 48 56 60 62 63 000 000 000 000 000 000\n",
                        "\nI 0 32 16 8 4 2 1 111 111 111 111 111 111 Q 63 32 48 56 60 62 63 000 000 000 000 000 000 7\n"),
])
def test_bench_fails_on_a_garbled_file(bench, edit):
    text = edit(bench.good)
    assert text != bench.good
    assert bench(text=text)[0] > 0


def test_bench_reports_a_code_that_differs(bench):
    # the file's Q code of the first case one off: the sequencer's 63 against the file's 62
    text = bench.good.replace("\nI 0 32 16 8 4 2 1 111 111 111 111 111 111 Q 63 ", "\nI 0 32 16 8 4 2 1 111 111 111 111 111 111 Q 62 ", 1)
    failures, log = bench(text=text)
    assert failures > 0 and "codes I 0 Q 63, sar.py I 0 Q 62" in log


def test_bench_reports_a_trial_that_differs(bench):
    # the first case's second Q decision read 'above' by all three strobes: the file's trials stay
    # those of 'not above', so the sequencer's third Q trial (40) differs from the file's (56)
    text = bench.good.replace("Q 63 32 48 56 60 62 63 000 000 000", "Q 63 32 48 56 60 62 63 000 111 000", 1)
    failures, log = bench(text=text)
    assert failures > 0 and "connection 9 tries Q code 40, sar.py 56" in log
