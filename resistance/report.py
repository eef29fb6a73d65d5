import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from resistance.config import FIGURES, SOURCE, drawn_cells  # noqa: E402

COLUMNS = ["row", "where", "value", "unit", "netlist"]
BENCH = "tail_dc"
LIMIT_PCT = 1.0
WIRE = re.compile(r"^Rw\d+\s")
TROUBLE = ("Error", "error:", "did not converge", "no stage-4 value", "not measured", "timed out")


class ReportError(Exception):
    pass


def number_of(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise ReportError(f"{where}: cannot read {text!r} as a number") from None
    if not math.isfinite(value):
        raise ReportError(f"{where}: value {text!r} is not finite")
    return value


def read_values(path):
    path = Path(path)
    units = {row: unit for row, _, unit, _ in FIGURES}
    values = {}
    try:
        handle = open(path, newline="")
    except FileNotFoundError:
        raise ReportError(f"{path} not found") from None
    with handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != COLUMNS:
            raise ReportError(f"{path} has the columns {reader.fieldnames}, not {COLUMNS}")
        for line, record in enumerate(reader, start=2):
            where_text = f"{path} line {line}"
            if None in record or any(record[column] is None for column in COLUMNS):
                raise ReportError(f"{where_text}: {len(COLUMNS)} fields expected")
            row, where = record["row"].strip(), record["where"].strip()
            value = number_of(record["value"], where_text)
            if len(where.split()) != 1:
                raise ReportError(f"{where_text}: cannot read the place {where!r}")
            if row in units and record["unit"].strip() != units[row]:
                raise ReportError(f"{where_text}: {row} in {record['unit']!r}, expected {units[row]!r}")
            if (row, where) in values:
                raise ReportError(f"{where_text}: {row} at {where} appears twice")
            values[(row, where)] = value
    if not values:
        raise ReportError(f"{path} holds no values")
    return values


def wire_resistors(path, cells):
    # The resistance extraction names its wire resistors Rw0, Rw1 and so on, and the capacitance one has none.
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise ReportError(f"{path} not found") from None
    counts, cell = {}, None
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            cell = words[1] if words[1] in cells else None
            if cell:
                counts[cell] = 0
        elif words and words[0].lower() == ".ends":
            cell = None
        elif cell and WIRE.match(line):
            counts[cell] += 1
    for name in cells:
        if not re.search(rf"^\*\s*{name}, extracted by Magic", text, re.MULTILINE):
            raise ReportError(f"{path} does not hold the extraction of {name}")
        if name not in counts:
            raise ReportError(f"{path} holds no subcircuit {name}")
    return counts


def log_trouble(path):
    if not path or not Path(path).exists():
        return []
    return [line.strip() for line in Path(path).read_text(errors="replace").splitlines()
            if any(word in line for word in TROUBLE)]


def difference_pct(capacitance, resistance, where):
    if capacitance == 0:
        raise ReportError(f"{where}: the capacitance-only figure is zero and cannot be compared")
    return 100 * (resistance - capacitance) / abs(capacitance)


def load_run(run, kind, corners, cells, problems):
    values, wires = {}, {}
    try:
        values = read_values(Path(run) / "spec" / "values.csv")
    except ReportError as error:
        problems.append(f"{kind} run: {error}")
    for corner in corners:
        try:
            wires[corner] = wire_resistors(Path(run) / "spec" / BENCH / corner / "cells.spice", cells)
        except ReportError as error:
            problems.append(f"{kind} run: {error}")
            continue
        total = sum(wires[corner].values())
        if kind == "rc" and not all(wires[corner].values()):
            problems.append(f"rc run at {corner}: a drawn core has no wire resistor, "
                            "so it was not extracted with resistance")
        if kind == "c" and total:
            problems.append(f"c run at {corner}: {total} wire resistors in the capacitance-only extraction")
    return values, wires


def number(value):
    return f"{value:.4g}"


def report(c_run, rc_run, corners, commands, logs=(None, None), source=SOURCE):
    with open(ROOT / source, "rb") as handle:
        cells = drawn_cells(tomllib.load(handle))
    problems = []
    c_values, _ = load_run(c_run, "c", corners, cells, problems)
    rc_values, rc_wires = load_run(rc_run, "rc", corners, cells, problems)

    # TABLES
    tables, misses, compared = [], [], 0
    for corner in corners:
        lines = [f"## {corner}", "", "| Figure | Unit | C only | With R | Difference | Status |",
                 "|---|---|---|---|---|---|"]
        for row, figure, unit, _ in FIGURES:
            capacitance = c_values.get((row, corner))
            resistance = rc_values.get((row, corner))
            for kind, value, run in (("c", capacitance, c_run), ("rc", resistance, rc_run)):
                if value is None:
                    problems.append(f"{kind} run: no {figure} at {corner} in {Path(run) / 'spec' / 'values.csv'}")
            if capacitance is None or resistance is None:
                cells_text = [number(value) if value is not None else "no value" for value in (capacitance, resistance)]
                lines.append(f"| {figure} | {unit} | " + " | ".join(cells_text) + " | | failed |")
                continue
            try:
                difference = difference_pct(capacitance, resistance, f"{figure} at {corner}")
            except ReportError as error:
                problems.append(str(error))
                lines.append(f"| {figure} | {unit} | {number(capacitance)} | {number(resistance)} | | failed |")
                continue
            compared += 1
            status = "within 1%"
            if abs(difference) > LIMIT_PCT:
                status = "**miss**"
                misses.append((abs(difference), f"{figure} at {corner}: {number(capacitance)} {unit} with C only, "
                                                f"{number(resistance)} {unit} with R ({difference:+.1f}%)"))
            lines.append(f"| {figure} | {unit} | {number(capacitance)} | {number(resistance)} "
                         f"| {difference:+.2f}% | {status} |")
        tables += lines + [""]

    # TEXT
    wires = next((counts for counts in rc_wires.values()), None)
    wire_text = ""
    if wires and all(wires.values()):
        wire_text = (" The resistance extraction adds "
                     + " and ".join(f"{count:,} wire resistors to {cell}" for cell, count in wires.items()) + ".")
    text = [
        "# Wire resistance in the drawn cores",
        "",
        "<!-- Generated by resistance/report.py from the runs named below; do not edit. -->",
        "",
        f"{' and '.join(cells)} are drawn, and every sign-off row simulates them from Magic's capacitance-only "
        "extraction, so no row sees wire resistance. This note compares the DC figures of the testbench "
        f"benches/{BENCH}.sp with the same cores extracted with resistance as well (parasitics \"rc\" on their "
        f"[[cell]] entries in a copy of the main configuration).{wire_text}",
        "",
        "The check runs outside CI. The figures below were made by:",
        "",
    ]
    text += [f"    {command}" for command in commands]
    text += [
        "",
        f"Only operating points were run, at {', '.join(corners)}, with no mismatch samples and no transient.",
        "",
        "| Figure | Condition |",
        "|---|---|",
    ]
    text += [f"| {figure} | {about} |" for _, figure, _, about in FIGURES]
    text += [
        "",
        "Both pads are forced to VDD, so the back-terminations carry nothing and the two pad currents add up to the "
        "output tail (positive when sunk). The stage-4 figures come from a second vd_stage4 in the testbench on its "
        "own supply, with its NBPRE tied to the driver's and its inputs 0.2 V either side of the driver's "
        "stage-3 output at rest. Note that stage4_swing_v here is half the differential output, while the bench "
        "stage4_block prints the whole differential amplitude under the same name.",
        "",
        f"A figure whose value with resistance differs from the capacitance-only one by more than {LIMIT_PCT:g}% "
        "is marked as a miss.",
        "",
    ]
    text += tables
    text += ["## Misses", ""]
    if misses:
        text += [f"{len(misses)} of {compared} compared figures differ by more than {LIMIT_PCT:g}%. "
                 f"The largest difference is {max(misses)[1]}."]
    elif compared:
        text += [f"None of the {compared} compared figures differs by more than {LIMIT_PCT:g}%."]
    else:
        text += ["No figure could be compared."]
    if problems:
        text += ["", "## Failures", "",
                 "The runs did not give every figure, so this comparison is incomplete. What was missing:", ""]
        text += [f"- {problem}" for problem in problems]
        for kind, log in zip(("c", "rc"), logs):
            trouble = log_trouble(log)
            if trouble:
                text += ["", f"The {kind} run printed ({log}):", ""]
                text += [f"    {line}" for line in trouble]
    return "\n".join(text) + "\n", problems


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--c", required=True, help="run folder of the capacitance-only extraction")
    parser.add_argument("--rc", required=True, help="run folder of the extraction with resistance")
    parser.add_argument("--corners", default="tt,ss_cold,ss_hot")
    parser.add_argument("--command", action="append", required=True, help="a command that made the runs")
    parser.add_argument("--c-log")
    parser.add_argument("--rc-log")
    parser.add_argument("--out", default="doc/resistance.md")
    args = parser.parse_args(argv)

    text, problems = report(args.c, args.rc, args.corners.split(","), args.command, (args.c_log, args.rc_log))
    Path(args.out).write_text(text)
    sys.stdout.write(text)
    if problems:
        sys.exit(f"resistance/report.py: {len(problems)} figures or checks failed, see {args.out}")


if __name__ == "__main__":
    main()
