# ================================================================================================
# crossings.py -- record of the crossing-corner runs
# ================================================================================================
"""Reads the logs that doc/crossings.sh keeps of each `signoff sim` run and writes doc/crossings.rst.
Each figure and its verdict are copied as signoff printed them; nothing here judges a figure. A log
that is missing, cut short or unreadable raises CollectError."""

import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

PARTS = ("aroquad", "demod")

# Figures that no row judges, printed by the benches and kept in the record
FIGURES = {
    "comparator": [("offset_mv", "mV"), ("hysteresis_mv", "mV")],
    "startup": [("vref_v", "V"), ("vt_v", "V")],
    "vt_loop": [("dip_mv", "mV"), ("recover_ns", "ns")],
    "frontend": [("upper_3db_khz_2n", "kHz"), ("upper_3db_khz_200n", "kHz"), ("resp_mv_per_pct_20n", "mV")],
}

COMMAND = re.compile(r"^\$ signoff sim (?P<config>\S+) (?P<benches>.+?) --corner (?P<corner>\S+) (?P<rest>.*)$")
AT = re.compile(r"--at (\w+)=(\S+)")
ROW = re.compile(r"^row (?P<name>[\w.+-]+), (?P<status>[^:]+): (?P<text>.*)$")
VALUE = re.compile(r"^(?P<value>[-+0-9.eE]+|nan|inf)(?: (?P<unit>[^ (]+))? \((?P<limits>[^)]*)\) at (?P<where>[^;]+)$")
NOT_PRINTED = "not printed"


class CollectError(RuntimeError):
    """A log that is missing, cut short or can't be read."""


@dataclass
class Row:
    name: str
    status: str
    value: str = ""
    unit: str = ""
    limits: str = ""
    fault: str = ""

    def cell(self, short=False):
        if self.fault:
            return f"{self.status} (section 5)" if short else f"{self.status}: {self.fault}"
        return f"{self.value} {self.unit}".strip() + f", {self.status}"


@dataclass
class Run:
    crossing: str
    part: str
    config: str
    corner: str
    where: str
    exit_code: int
    rows: dict = field(default_factory=dict)
    figures: dict = field(default_factory=dict)


def point(corner, at):
    """The point as signoff prints it: the corner, then the --at settings by name."""
    words = [corner] + [f"{name}={float(value)}" for name, value in sorted(at.items())]
    return " ".join(words)


def read_log(path, crossing, part):
    path = Path(path)
    if not path.is_file():
        raise CollectError(f"{path}: no log")
    lines = path.read_text().splitlines()
    if not lines or not (command := COMMAND.match(lines[0])):
        raise CollectError(f"{path}: the first line is not the signoff sim command")
    if not any(line.startswith("Not a sign-off.") for line in lines) or not re.fullmatch(r"exit \d+", lines[-1]):
        raise CollectError(f"{path}: signoff sim did not finish")
    benches = command["benches"].split()
    at = dict(AT.findall(command["rest"]))
    where = point(command["corner"], at)
    run = Run(crossing, part, command["config"], command["corner"], where, int(lines[-1].split()[1]))

    for line in lines[1:-1]:
        if line.startswith("row "):
            found = ROW.match(line)
            if not found:
                raise CollectError(f"{path}: unread row line: {line}")
            row = Row(found["name"], found["status"])
            if found["status"] == "not measured":
                row.fault = found["text"]
            else:
                value = VALUE.match(found["text"])
                if not value:
                    raise CollectError(f"{path}: unread figure of row {row.name}: {found['text']}")
                if value["where"].strip() != where:
                    raise CollectError(f"{path}: row {row.name} is at {value['where'].strip()}, not at {where}")
                row.value, row.unit, row.limits = value["value"], value["unit"] or "", value["limits"]
            if row.name in run.rows:
                raise CollectError(f"{path}: row {row.name} printed twice")
            run.rows[row.name] = row
            continue
        bench, _, rest = line.partition(" ")
        if bench in benches and rest.startswith(where + ": "):
            printed = dict(word.split("=", 1) for word in rest[len(where) + 2:].split(", ") if "=" in word)
            run.figures[bench] = {name: printed.get(name, NOT_PRINTED) for name, _ in FIGURES.get(bench, [])}

    for bench in benches:
        if bench in FIGURES and bench not in run.figures:
            run.figures[bench] = {name: NOT_PRINTED for name, _ in FIGURES[bench]}
    if not run.rows and not run.figures:
        raise CollectError(f"{path}: no row or figure was printed")
    return run


def read_all(folder, crossings):
    """{part: [Run, one a crossing]}; the rows of a part must be the same at every crossing."""
    runs = {part: [read_log(Path(folder) / f"{name}.{part}.log", name, part) for name in crossings] for part in PARTS}
    for part, found in runs.items():
        first = list(found[0].rows)
        for run in found[1:]:
            if list(run.rows) != first:
                raise CollectError(f"{part}: rows at {run.crossing} differ from those at {found[0].crossing}")
    return runs


def corners_of(config, root):
    """Every [[corner]] of a configuration and the files that it includes."""
    data = tomllib.loads((Path(root) / config).read_text())
    included = data.get("include", [])
    found = {}
    for name in [included] if isinstance(included, str) else included:
        found.update(corners_of(name, root))
    found.update({corner["name"]: corner for corner in data.get("corner", [])})
    return found


def missing_figures(runs):
    return [(run.crossing, bench, name) for found in runs.values() for run in found
            for bench, figures in run.figures.items() for name, value in figures.items() if value == NOT_PRINTED]


def misses(runs):
    return [(run.crossing, row) for found in runs.values() for run in found for row in run.rows.values()
            if not row.status.startswith(("met", "measured"))]


# ------------------------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------------------------

def table(lines, header, body, widths):
    lines += [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for cells in [header] + body:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" for cell in cells[1:]]
    lines.append("")


def write_rst(runs, target, root, date, commit, cpu_min=None):
    crossings = [run.crossing for run in runs[PARTS[0]]]
    lines = [
        ".. " + "-" * 96,
        ".. crossings.rst -- short benches at the crossing corners",
        ".. " + "-" * 96,
        "",
        "Crossing corners",
        "================",
        "",
        f"This record is written by ``make crossings`` (doc/crossings.sh, doc/crossings.py), run on {date} at",
        f"commit {commit}. Each block's short bench ran once at each crossing, outside CI. The channel's",
        "benches simulate the schematic (first-cut transistors, estimated wire loads) and ``demod_step``",
        "simulates the extracted demodulator (layout/demod.mag). Each figure, and whether it met the row's",
        "limit, is copied as ``signoff sim`` printed it; none of it is a sign-off.",
    ]
    if cpu_min is not None:
        lines += [f"The whole run took {cpu_min} CPU-min."]
    lines += [""]

    lines += ["1. Crossings", "------------", "",
              "signoff's ``--at`` sets supply and temperature only, so the passive crossings are corners named",
              "in signoff/slow (aroquad_crossings.toml, demod_crossings.toml). The crossings are listed in the",
              "following table.", ""]
    body = []
    for run in runs[PARTS[0]]:
        corner = corners_of(run.config, root)[run.corner]
        body.append([f"``{run.crossing}``", corner["process"], f"{corner.get('res', 'typ')}, {corner.get('cap', 'typ')}",
                     run.where.split(" vdd=")[1], run.where.split(" temp=")[1].split()[0],
                     f"``--corner {run.corner}`` of {run.config}"])
    table(lines, ["crossing", "process", "res, cap", "vdd (V)", "temp (C)", "run"], body, [14, 8, 10, 7, 7, 30])

    titles = {"aroquad": ("2. Channel rows, schematic", "The rows of signoff/aroquad.toml that the short benches serve are given in the following table."),
              "demod": ("3. Demodulator rows, extracted", "The rows of signoff/demod.toml are given in the following table.")}
    for part in PARTS:
        title, words = titles[part]
        lines += [title, "-" * len(title), "", words, ""]
        found = runs[part]
        body = []
        for name, row in found[0].rows.items():
            # the limit as the first crossing that printed one gave it
            given = next((run.rows[name] for run in found if run.rows[name].limits), row)
            limit = given.limits or "not printed"
            if given.limits and given.limits != "no limit":
                limit = f"{given.limits} {given.unit}".strip()
            body.append([f"``{name}``", limit] + [run.rows[name].cell(short=True) for run in found])
        table(lines, ["row", "limit"] + [f"``{name}``" for name in crossings], body, [14, 12] + [10] * len(crossings))

    lines += ["4. Figures with no row", "----------------------", "",
              "The benches print more figures than their rows judge. Those of the comparator (no mismatch) and",
              "the bias are given in the following table.", ""]
    body = []
    for bench, names in FIGURES.items():
        for name, unit in names:
            cells = [run.figures.get(bench, {}).get(name) for run in runs[PARTS[0]]]
            if any(cells):
                body.append([f"``{bench}.{name}``", unit] + [cell or "not run" for cell in cells])
    table(lines, ["figure", "unit"] + [f"``{name}``" for name in crossings], body, [16, 5] + [10] * len(crossings))

    missed = misses(runs)
    lines += ["5. Misses", "---------", ""]
    if missed:
        lines += ["The following rows were missed or not measured at a crossing; doc/failures.rst holds their notes.", ""]
        table(lines, ["crossing", "row", "printed"], [[f"``{crossing}``", f"``{row.name}``", row.cell()] for crossing, row in missed], [14, 14, 40])
    else:
        lines += ["Every row was met at every crossing.", ""]
    if gaps := missing_figures(runs):
        lines += ["These figures were not printed: " + ", ".join(f"{bench}.{name} at {crossing}" for crossing, bench, name in gaps) + ".", ""]
    Path(target).write_text("\n".join(lines).rstrip() + "\n")
