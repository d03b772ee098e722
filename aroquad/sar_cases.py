# ================================================================================================
# sar_cases.py -- decision sequences and the codes that sar.Search chooses, for the logic bench
# ================================================================================================
"""Writes the case file of tests/logic/tb_sar_cases.sv: comparator decision sequences for the I and
the Q search, and the trials and codes that sar.Search (the search of the transistor trim bench)
takes for them. The Icarus bench feeds the same decisions to rtl/cal_sequencer.sv, strobe by strobe,
and counts every case whose codes or trials differ.

Cases:
  - trip: a comparator that reads 'A above B' at every trial code above a trip code, for every
    I trip code 0 .. 63, each with a Q trip code I ^ mask for the masks in MASKS. Each mask pairs
    codes without a fixed point, so every code is reached by both pairs and every unequal (I, Q)
    also comes as (Q, I): I above Q and Q above I.
  - dissent p: the trips of mask 63, with strobe p (0, 1 or 2) of every bit reading the other way
    from the other two; over the trip codes each bit meets both senses (a dissent 'above' against
    'not above', and the reverse) at every position, so the majority sees all eight inputs.
The trip comparator is the comparator of a pair with HALF applied (D(c) - 1/2 step against zero):
'above' at every trial above 37 is a pair whose null lies in [36.5, 37.5). The codes written are the
Search's, never the trip codes.

Format, one case a line after a header (lines starting with '#' are comments):
    cases N
    I <code> <6 trials> <6 groups of 3 votes> Q <code> <6 trials> <6 groups of 3 votes>
    ...
    end N
Trials in the order the search sets them (bit 5 first); a group holds one bit's three strobes,
the first strobe on the left, 1 for 'A above B'. Numbers are decimal, single spaces, no padding.

    python3 -m aroquad.sar_cases OUT
"""

import argparse
import os
import sys

from aroquad import sar

MASKS = (63, 1, 21, 42)       # Q trip = I trip ^ mask: complement, neighbour, alternating bits
DISSENT_MASK = 63
FORMAT = "aroquad sar cases 1"


class CaseError(ValueError):
    """A case set that does not cover what the bench needs."""


def trip(code, dissent=None):
    """Decisions of a comparator that reads 'A above B' at every trial above code: trial -> votes.
    dissent: the strobe (0 .. VOTES - 1) that reads the other way at every bit."""
    if not isinstance(code, int) or not 0 <= code < 1 << sar.BITS:
        raise sar.SearchError(f"trip code {code} outside 0 .. {(1 << sar.BITS) - 1}")
    if dissent is not None and (not isinstance(dissent, int) or not 0 <= dissent < sar.VOTES):
        raise sar.SearchError(f"no strobe {dissent} of {sar.VOTES} to dissent")

    def votes(trial):
        above = trial > code
        strobes = [above] * sar.VOTES
        if dissent is not None:
            strobes[dissent] = not above
        return strobes

    return votes


def run(decide):
    """One pair's search: decide(trial) -> the strobes' decisions 'A above B' at that trial.
    Returns (code, trials, votes) as sar.Search takes them."""
    pair, trials, strobes = sar.Search(), [], []
    while not pair.done:
        trial = pair.trial
        votes = list(decide(trial))
        if len(votes) != sar.VOTES:
            raise sar.SearchError(f"{len(votes)} decisions at trial {trial}, not {sar.VOTES}")
        pair.decide(votes)
        trials.append(trial)
        strobes.append(votes)
    return pair.code, trials, strobes


def case(decide_i, decide_q):
    """The I search, then the Q search: (I, Q), each (code, trials, votes)."""
    return run(decide_i), run(decide_q)


def cases():
    """Every case of the bench, trips first."""
    found = []
    for mask in MASKS:
        for code in range(1 << sar.BITS):
            found.append(case(trip(code), trip(code ^ mask)))
    for dissent in range(sar.VOTES):
        for code in range(1 << sar.BITS):
            found.append(case(trip(code, dissent), trip(code ^ DISSENT_MASK, dissent)))
    check_cover(found)
    return found


def check_cover(found):
    """Every code chosen by each pair; every unequal (I, Q) also as (Q, I); one strobe dissenting at
    each position in both senses. Raises CaseError."""
    top = 1 << sar.BITS
    pairs = {(i[0], q[0]) for i, q in found}
    for name, codes in (("I", {i for i, _ in pairs}), ("Q", {q for _, q in pairs})):
        missing = sorted(set(range(top)) - codes)
        if missing:
            raise CaseError(f"the {name} search never chooses code {', '.join(map(str, missing))}")
    unequal = sorted((i, q) for i, q in pairs if i != q and (q, i) not in pairs)
    if unequal:
        raise CaseError(f"(I, Q) = {unequal[0]} never comes in the other order")
    if not any(i != q for i, q in pairs):
        raise CaseError("no case with unequal codes")
    senses = set()
    for pair in found:
        for _, _, strobes in pair:
            for votes in strobes:
                if 0 < sum(votes) < sar.VOTES:
                    lone = not sar.majority(votes)
                    senses.add((votes.index(lone), lone))
    missing = sorted({(p, s) for p in range(sar.VOTES) for s in (False, True)} - senses)
    if missing:
        raise CaseError(f"no dissent at strobe {missing[0][0]} reading {'above' if missing[0][1] else 'not above'}")


def line(pair_i, pair_q):
    """One case as a line of the file."""
    words = []
    for name, (code, trials, strobes) in (("I", pair_i), ("Q", pair_q)):
        words += [name, str(code)] + [str(trial) for trial in trials]
        words += ["".join("1" if vote else "0" for vote in votes) for votes in strobes]
    return " ".join(words)


def write(path, found):
    """The case file; written whole or not at all."""
    text = [f"# {FORMAT}: written by aroquad/sar_cases.py from aroquad/sar.py (Search); read by",
            "# tests/logic/tb_sar_cases.sv. One case a line: pair, code, trials from bit 5 down, then a group",
            "# of three strobes a bit (first strobe on the left, 1 = A above B).",
            f"cases {len(found)}"]
    text += [line(*pair) for pair in found]
    text.append(f"end {len(found)}")
    scratch = f"{path}.partial"
    with open(scratch, "w", encoding="ascii") as out:
        out.write("\n".join(text) + "\n")
    os.replace(scratch, path)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("out", help="case file to write")
    args = parser.parse_args(argv)
    try:
        found = cases()
        write(args.out, found)
    except (sar.SearchError, CaseError, OSError) as error:
        print(f"sar_cases: {error}", file=sys.stderr)
        return 1
    print(f"sar_cases: {len(found)} cases in {args.out}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
