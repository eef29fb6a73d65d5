import argparse
import csv
import math
import re
import statistics
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from crossings.report import holds, limit_text  # noqa: E402
from vdmeasure.eye import EYE_WINDOW, Eye  # noqa: E402
from vdmeasure.wave import MeasureError, read_wave  # noqa: E402

CONFIGS = ["signoff/weyvcseldrive.limits.toml", "signoff/weyvcseldrive.toml"]
MAIN_CONFIG = "signoff/weyvcseldrive.toml"
CORNERS_FILE = "signoff/corners.toml"
PENDING_FILE = "signoff/pending"
PENDING_PREFIX = "weyvcseldrive:spec:"
BEGIN = "<!-- electrical characteristics: written by doc/datasheet.py"
END = "<!-- end of electrical characteristics -->"
COLUMNS = ("row", "where", "value", "unit", "netlist")
TYPICAL = "tt"
EYE_PATTERN = "prbs7"
EYE_RATE = 2.5e9
FIGURE_SIZE = (6, 4)  # inches, 600 x 400 px at DPI
DPI = 100
AGREE = 1e-3  # relative, a row against the log line it was read from
SWEEP_AGREE = 0.01  # relative, the sweep's range ends against the imod rows
NOT_COVERED = "–"

FIGURE_LINE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")
IBIAS_LINE = "ibias_k{code}_ma"
SWEEP_LINE = "imod_r{range}_m{code}_ma"
CODES = range(8)


class DatasheetError(Exception):
    pass


# INPUTS
def load_toml(path):
    try:
        with open(ROOT / path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise DatasheetError(f"{path} not found") from None
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None


def specs_of(paths):
    specs = {}
    for path in paths:
        for spec in load_toml(path).get("spec", []):
            specs[spec["name"]] = spec
    return specs


def corners_of(path):
    corners = [corner["name"] for corner in load_toml(path).get("corner", [])]
    if TYPICAL not in corners:
        raise DatasheetError(f"{path} has no {TYPICAL} corner")
    return corners


def drawn_cells(path):
    return [cell["name"] for cell in load_toml(path).get("cell", []) if cell.get("layout")]


def pending_rows(path):
    try:
        text = (ROOT / path).read_text()
    except FileNotFoundError:
        raise DatasheetError(f"{path} not found") from None
    rows = {}
    for line in text.splitlines():
        fields = line.split(None, 1)
        if fields and fields[0].startswith(PENDING_PREFIX):
            rows[fields[0][len(PENDING_PREFIX):]] = fields[1].strip() if len(fields) > 1 else ""
    return rows


def number_of(text, where):
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{where}: cannot read {text!r} as a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: value {text!r} is not finite")
    return value


class Values:
    def __init__(self, path):
        self.path = Path(path)
        self.corner = {}  # (row, corner) -> value
        self.samples = {}  # row -> corner -> {index: value}
        self.statistics = {}  # row -> [(where, value)]
        self.units = {}
        self.netlists = {}
        try:
            handle = open(self.path, newline="")
        except FileNotFoundError:
            raise DatasheetError(f"{self.path} not found") from None
        with handle:
            reader = csv.DictReader(handle)
            missing = [column for column in COLUMNS if column not in (reader.fieldnames or [])]
            if missing:
                raise DatasheetError(f"{self.path} has no column {', '.join(missing)}")
            for line, record in enumerate(reader, start=2):
                self.add(record, f"{self.path} line {line}")
        if not self.units:
            raise DatasheetError(f"{self.path} holds no values")

    def add(self, record, where_text):
        if any(record[column] is None for column in COLUMNS):
            raise DatasheetError(f"{where_text}: too few fields")
        row, where = record["row"].strip(), record["where"].strip()
        value = number_of(record["value"], where_text)
        self.units.setdefault(row, set()).add(record["unit"].strip())
        self.netlists.setdefault(row, set()).add(record["netlist"].strip())
        parts = where.split()
        if "," in where:
            # a statistic over the samples, such as "tt, sigma/mean of 30 samples"
            self.statistics.setdefault(row, []).append((where, value))
        elif len(parts) >= 3 and parts[-2] == "sample" and parts[-1].isdigit() and \
                all("=" in part for part in parts[1:-2]):
            # "tt sample 3", or "tt mod=1 range=0 sample 3" for a row with an at key
            runs = self.samples.setdefault(row, {}).setdefault(" ".join(parts[:-2]), {})
            if int(parts[-1]) in runs:
                raise DatasheetError(f"{where_text}: {row} at {where} appears twice")
            runs[int(parts[-1])] = value
        elif len(parts) == 1 or all("=" in part for part in parts[1:]):
            # a row with an at key keeps its setting, "tt vanode=3.6", and no table line reads it as a corner
            if (row, where) in self.corner:
                raise DatasheetError(f"{where_text}: {row} at {where} appears twice")
            self.corner[(row, where)] = value
        else:
            raise DatasheetError(f"{where_text}: cannot read the place {where!r}")

    def has(self, row):
        return row in self.units


LOGS = ("run.log", "post.log", "command.log")


def bench_folder(base, bench, corner):
    folder = Path(base) / "spec" / bench / corner
    if not any((folder / log).is_file() for log in LOGS):
        raise DatasheetError(f"{folder} has none of {', '.join(LOGS)}")
    return folder


def bench_figures(folder):
    # A deck prints into run.log and its post script into post.log, a command bench into command.log.
    figures = {}
    for log in (folder / name for name in LOGS):
        if not log.is_file():
            continue
        for number, line in enumerate(log.read_text(errors="replace").splitlines(), start=1):
            match = FIGURE_LINE.match(line.strip())
            if match:
                figures[match[1]] = number_of(match[2], f"{log} line {number}")
    return figures


def bench_figure(base, bench, corner, name):
    folder = bench_folder(base, bench, corner)
    figures = bench_figures(folder)
    if name not in figures:
        raise DatasheetError(f"{folder} has no line '{name} = ...' in run.log or post.log")
    return figures[name]


def check_extracted(folder, cells):
    # values.csv labels every row "schematic", so the run folder's netlist is what shows the drawn cores.
    path = folder / "cells.spice"
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise DatasheetError(f"{path} not found") from None
    # A bench that loads one block alone, such as ibias, holds only the cells it instantiates.
    for cell in cells:
        used = re.search(rf"^\.subckt\s+{cell}\s", text, re.MULTILINE | re.IGNORECASE)
        if used and not re.search(rf"^\*\s*{cell}, extracted", text, re.MULTILINE):
            raise DatasheetError(f"{path} does not hold the extraction of {cell}")


# TABLE LINES
@dataclass
class Line:
    parameter: str
    conditions: str
    row: str | None = None  # row held at the corners
    mismatch: tuple = ()  # rows over the mismatch samples, statistics included
    log: tuple | None = None  # (bench, figure) read at every corner
    unit: str = ""
    model: bool = False
    at: str = ""  # the setting of rows with an at key, as values.csv writes it ("mod=1 range=0")


LINES = [
    Line("Bit errors", "16-bit pattern, 2.5 Gb/s, 100 mV p-p input", "function"),
    Line("Bit errors after power-up",
         "1 us supply and IREF ramp from 0 V, source resting at 0.9 V, then the 16-bit pattern", "startup"),
    Line("Modulation current", "RANGE = 1, MOD = 0", "imod_high_min", ("imod_high_min_mismatch",)),
    Line("Modulation current", "RANGE = 1, MOD = 7", "imod_high_max",
         ("imod_high_max_mismatch", "imod_high_max_sigma")),
    Line("Modulation current", "RANGE = 0, MOD = 0", "imod_low_min", ("imod_low_min_mismatch", "imod_low_min_sigma")),
    Line("Modulation current", "RANGE = 0, MOD = 7", "imod_low_max", ("imod_low_max_mismatch",)),
    Line("Tail share left in the off side of the output pair", "RANGE = 1, MOD = 7", "off_share"),
    Line("Laser current swing, one minus zero", "16-bit pattern, RANGE = 1, MOD = 7, BIAS = 7",
         log=("pattern16", "amplitude_ma"), unit="mA"),
    Line("Bias current", "BIAS = 0", log=("ibias", "ibias_k0_ma"), unit="mA"),
    Line("Bias current", "BIAS = 7", log=("ibias", "ibias_k7_ma"), unit="mA"),
    Line("Bias current error, worst of the eight codes", "untrimmed, against 4.0 + k * 3/7 mA", "bias_error",
         ("bias_error_mismatch",)),
    Line("Bias current error, IREF from a cascoded PMOS mirror", "wide-swing mirror of 20 um by 1 um devices at VDD",
         "bias_error_pmos_source"),
    Line("IREF pin voltage", "highest of the eight codes, 100 uA", "iref_pin"),
    Line("VCSEL mean current error", "VCSEL hookup, anode 3.3 V, against BIAS + IMOD / 2", "vcsel_mean"),
    Line("VCSEL swing error", "VCSEL hookup, anode 3.3 V, against IMOD * Rback / (Rback + Zlaser)", "vcsel_swing"),
    Line("Bias current error after power-up", "after the supply and IREF ramp", "startup_bias"),
    Line("Bias settling to 1%", "10% step of IREF", "bias_master_settle"),
    Line("Bias overshoot", "10% step of IREF, share of the step", "bias_master_overshoot"),
    Line("Laser current rise time, 20 to 80%", "16-bit pattern, RANGE = 1, MOD = 7", "rise"),
    Line("Laser current fall time, 80 to 20%", "16-bit pattern, RANGE = 1, MOD = 7", "fall"),
    Line("Pulse-width distortion", "16-bit pattern, RANGE = 1, MOD = 7", None,
         ("pwd", "pwd_worst_corner", "pwd_worst_corner_3sigma"), log=("pattern16", "pwd_ps"), unit="ps"),
    Line("Pulse-width distortion", "16-bit pattern, RANGE = 0, MOD = 1 (3.0 mA)", "pwd_low_range_corners",
         ("pwd_low_range", "pwd_low_range_3sigma"), at="mod=1 range=0"),
    Line("Deterministic jitter, p-p", "PRBS7, 2.5 Gb/s, 100 mV p-p input", "dj"),
    Line("Vertical eye opening", "PRBS7, 2.5 Gb/s, share of the one-zero difference", "eye"),
    Line("Vertical eye opening", "PRBS7, 3.2 Gb/s", "eye_3g2"),
    Line("Random jitter, rms", "estimate from .noise at the crossing and the edge slope", "rj"),
    Line("Supply power", "RANGE = 1, MOD = 7, BIAS = 7, terminations included", "power",
         log=("pattern16", "power_mw")),
    Line("Supply power, project budget", "as above, at typical", "power_typical"),
    Line("Supply power, every corner", "as above", "power_corners"),
    Line("Offset-loop phase margin", "", "ocl_phase_margin"),
    Line("Gain-loop phase margin", "", "gain_phase_margin"),
    Line("Stage gain, stages 1 to 3", "geometric mean at 100 MHz", "stage_gain", ("stage_gain_mismatch",),
         unit="V/V"),
    Line("Model rise-time error", "16-bit pattern, model against the extracted cores", "model_rise", model=True),
]

# The model bench prints these next to its row, and the datasheet shows them once the row is in the run.
MODEL_FIGURES = [("Model fall-time error", "fall_error_pct"), ("Model amplitude error", "amplitude_error_pct")]


def number(value):
    return f"{value:.4g}"


def row_corners(spec, corners):
    return spec.get("corners", corners if "samples" not in spec else [TYPICAL])


class Table:
    def __init__(self, values, specs, corners, pending, signoff, drawn):
        self.values = values
        self.specs = specs
        self.corners = corners
        self.pending = pending
        self.signoff = signoff
        self.drawn = drawn
        self.missed = []
        self.absent = []

    def spec(self, name):
        if name not in self.specs:
            raise DatasheetError(f"row {name} is in no configuration ({', '.join(CONFIGS)})")
        return self.specs[name]

    def present(self, name, optional=False):
        # A row that the run left out is shown only when it stands in the pending list or is optional.
        if self.values.has(name):
            spec = self.spec(name)
            units = self.values.units[name]
            if units != {spec.get("unit", "")}:
                raise DatasheetError(f"{self.values.path}: {name} is in {', '.join(sorted(units))}, "
                                     f"its row in {spec.get('unit', '')!r}")
            return True
        if name in self.pending:
            self.absent.append((name, "it stands in the pending list"))
            return False
        if optional:
            self.absent.append((name, "the run has no bench for it"))
            return False
        raise DatasheetError(f"{self.values.path} has no row {name}, and {PENDING_FILE} does not list it")

    def corner_values(self, name, at=""):
        spec = self.spec(name)
        found = {}
        for corner in row_corners(spec, self.corners):
            where = f"{corner} {at}".strip()
            if (name, where) not in self.values.corner:
                raise DatasheetError(f"{self.values.path} has no {name} at {where}")
            found[corner] = self.values.corner[(name, where)]
        return found

    def sample_values(self, name, at=""):
        spec = self.spec(name)
        count = spec["samples"]
        found = {}
        for corner in row_corners(spec, self.corners):
            runs = self.values.samples.get(name, {}).get(f"{corner} {at}".strip(), {})
            if sorted(runs) != list(range(1, count + 1)):
                raise DatasheetError(f"{self.values.path} has {len(runs)} of the {count} samples of {name} "
                                     f"at {corner}")
            found[corner] = [runs[index] for index in sorted(runs)]
        return found

    def log_values(self, bench, figure):
        return {corner: bench_figure(self.signoff, bench, corner, figure) for corner in self.corners}

    def judge(self, name, values):
        if all(holds(self.spec(name), value) for value in values):
            return True
        self.missed.append(name)
        return False

    def line(self, line):
        first = line.row or (line.mismatch[0] if line.mismatch else None)
        spec = self.spec(first) if first else {}
        unit = spec.get("unit", line.unit) or line.unit
        limit = limit_text(spec)
        if limit:
            limit = f"{limit} {unit}".strip()
            covered = row_corners(spec, self.corners)
            if covered != self.corners and "samples" not in spec:
                limit += f" at {', '.join(covered)}"
        status, verdicts = [], []

        # CORNERS
        at_corners = self.log_values(*line.log) if line.log else {}
        if line.row and self.present(line.row, optional=line.model):
            held = self.corner_values(line.row, line.at)
            for corner, value in held.items():
                logged = at_corners.get(corner)
                if logged is not None and abs(logged - value) > AGREE * max(abs(value), 1e-12):
                    raise DatasheetError(f"{line.row} at {corner} is {value:g} in {self.values.path} "
                                         f"but {logged:g} in its bench log")
            at_corners.update(held)
            verdicts.append((line.row, self.judge(line.row, held.values())))
        elif line.row:
            status.append(f"{line.row} not in this run")

        # MISMATCH
        spread = []
        for name in line.mismatch:
            if not self.present(name):
                status.append(f"{name} not in this run")
                continue
            mismatch_spec = self.spec(name)
            if "statistic" in mismatch_spec:
                # A 3sigma row holds two values, the mean less and plus three sigma.
                grouped = {}
                for where, value in self.values.statistics.get(name, []):
                    grouped.setdefault(where, []).append(value)
                if len(grouped) != len(row_corners(mismatch_spec, self.corners)):
                    raise DatasheetError(f"{self.values.path} has {len(grouped)} statistics of {name}")
                for where, results in grouped.items():
                    shown = " to ".join(number(value) for value in sorted(results))
                    where = where.replace(f" {line.at},", ",") if line.at else where
                    spread.append(f"{where}: {shown}")
                    verdicts.append((name, self.judge(name, results)))
                continue
            for corner, runs in self.sample_values(name, line.at).items():
                spread.append(f"{corner}: {number(min(runs))} to {number(max(runs))}, "
                              f"sigma {number(statistics.stdev(runs))}")
                verdicts.append((name, self.judge(name, runs)))

        # VERDICT
        if not verdicts and not status:
            verdict = "no row"
        else:
            failed = sorted({name for name, held in verdicts if not held})
            verdict = f"missed ({', '.join(failed)})" if failed else ("met" if verdicts else "")
            if verdict and spec.get("stretch"):
                verdict = f"stretch, {verdict}"
            verdict = "; ".join(part for part in [verdict] + status if part)
        cells = self.spread_cells(at_corners)
        return (f"| {line.parameter} | {line.conditions or NOT_COVERED} | " + " | ".join(cells)
                + f" | {unit} | {'; '.join(spread) or NOT_COVERED} | {limit or 'none'} | {verdict} |")

    def spread_cells(self, at_corners):
        if not at_corners:
            return [NOT_COVERED] * 3
        typical = number(at_corners[TYPICAL]) if TYPICAL in at_corners else NOT_COVERED
        if set(at_corners) == {TYPICAL}:
            return [NOT_COVERED, typical, NOT_COVERED]
        return [number(min(at_corners.values())), typical, number(max(at_corners.values()))]

    def model_lines(self):
        if not self.values.has("model_rise"):
            return []
        folder = bench_folder(self.signoff, "model", TYPICAL)
        figures = bench_figures(folder)
        lines = []
        for parameter, figure in MODEL_FIGURES:
            if figure not in figures:
                raise DatasheetError(f"{folder} has no line '{figure} = ...' in run.log or post.log")
            lines.append(f"| {parameter} | 16-bit pattern, model against the extracted cores | {NOT_COVERED} | "
                         f"{number(figures[figure])} | {NOT_COVERED} | % | {NOT_COVERED} | none | no row |")
        return lines

    def rows(self):
        lines = ["| Parameter | Conditions | Min | Typ | Max | Unit | 30 mismatch samples | Limit | Status |",
                 "|---|---|---|---|---|---|---|---|---|"]
        for line in LINES:
            lines.append(self.line(line))
            if line.model:
                lines += self.model_lines()
        return lines

    def check_netlists(self):
        labels = set()
        for row in self.specs:
            labels |= self.values.netlists.get(row, set())
        if labels - {"schematic"}:
            raise DatasheetError(f"{self.values.path} has netlist labels {', '.join(sorted(labels))}")
        folders = [folder for folder in sorted((self.signoff / "spec").glob("*/*"))
                   if folder.is_dir() and folder.parent.name != "model"]
        if not folders:
            raise DatasheetError(f"{self.signoff}/spec holds no run folders")
        for folder in folders:
            check_extracted(folder, self.drawn)


# SWEEP
def sweep_currents(base, corners, drawn):
    currents = {}
    for corner in corners:
        folder = bench_folder(base, "imod_codes", corner)
        check_extracted(folder, drawn)
        figures = bench_figures(folder)
        for range_bit in (0, 1):
            for code in CODES:
                name = SWEEP_LINE.format(range=range_bit, code=code)
                if name not in figures:
                    raise DatasheetError(f"{folder}/run.log has no line '{name} = ...'")
                currents[(corner, range_bit, code)] = figures[name]
    return currents


def check_sweep(currents, values, corners):
    ends = {(1, 0): "imod_high_min", (1, 7): "imod_high_max", (0, 0): "imod_low_min", (0, 7): "imod_low_max"}
    for corner in corners:
        for (range_bit, code), row in ends.items():
            swept = currents[(corner, range_bit, code)]
            held = values.corner.get((row, corner))
            if held is None:
                raise DatasheetError(f"{values.path} has no {row} at {corner}")
            if abs(swept - held) > SWEEP_AGREE * held:
                raise DatasheetError(f"the sweep gives {swept:g} mA for {row} at {corner} and the sign-off run "
                                     f"{held:g} mA, so the two runs are of different circuits")


def sweep_rows(currents, corners):
    lines = ["| Parameter | Conditions | Min | Typ | Max | Unit |", "|---|---|---|---|---|---|"]
    falling = []
    for range_bit in (1, 0):
        steps, typical = [], None
        for corner in corners:
            levels = [currents[(corner, range_bit, code)] for code in CODES]
            corner_steps = np.diff(levels)
            steps += list(corner_steps)
            falling += [f"{corner}, RANGE = {range_bit}, MOD = {code} to {code + 1}"
                        for code, step in enumerate(corner_steps) if step <= 0]
            if corner == TYPICAL:
                typical = (levels[-1] - levels[0]) / (len(levels) - 1)
        lines.append(f"| Modulation current step, one MOD code | RANGE = {range_bit} | {number(min(steps))} | "
                     f"{number(typical)} | {number(max(steps))} | mA |")
    return lines, falling


# PLOTS
def save(figure, path):
    figure.tight_layout()
    try:
        figure.savefig(path, dpi=DPI)
    except OSError as error:
        raise DatasheetError(f"cannot write {path}: {error}") from None
    finally:
        plt.close(figure)


def eye_of(signoff, corner, held):
    folder = bench_folder(signoff, EYE_PATTERN, corner)
    try:
        eye = Eye(read_wave(folder / "wave.txt", vectors=3), EYE_PATTERN, EYE_RATE)
        opening = eye.figure("eye_pct")
    except MeasureError as error:
        raise DatasheetError(f"{folder}: {error}") from None
    if abs(opening - held) > 0.01:
        raise DatasheetError(f"{folder}/wave.txt gives an eye of {opening:.4f}% against {held:.4f}% in the run")
    return eye


def plot_eye(eye, corner, path):
    lock, unit = eye.lock, eye.unit
    time, laser = eye.wave.time, eye.wave.laser
    figure, axes = plt.subplots(figsize=FIGURE_SIZE, dpi=DPI)
    for centre in lock.centres:
        start = np.searchsorted(time, centre - unit, "left")
        stop = np.searchsorted(time, centre + unit, "right")
        axes.plot((time[start:stop] - centre) * 1e12, laser[start:stop] * 1e3, color="tab:blue",
                  linewidth=0.6, alpha=0.5)
    axes.axhline(lock.threshold * 1e3, color="gray", linewidth=0.6, linestyle="--")
    axes.axvspan(-EYE_WINDOW * unit * 1e12, EYE_WINDOW * unit * 1e12, color="tab:orange", alpha=0.15)
    axes.set_xlim(-unit * 1e12, unit * 1e12)
    axes.set_xlabel("time from eye centre (ps)")
    axes.set_ylabel("laser current (mA)")
    axes.set_title(f"PRBS7 at {EYE_RATE / 1e9:g} Gb/s, {corner}: eye {eye.figure('eye_pct'):.1f}%, "
                   f"DJ {eye.figure('dj_ps'):.1f} ps", fontsize=10)
    axes.grid(True, linewidth=0.3)
    save(figure, path)


def plot_modulation(currents, corners, specs, path):
    figure, axes = plt.subplots(figsize=FIGURE_SIZE, dpi=DPI)
    colours = plt.rcParams["axes.prop_cycle"].by_key()["color"]
    for index, corner in enumerate(corners):
        for range_bit, marker in ((1, "o"), (0, "s")):
            axes.plot(list(CODES), [currents[(corner, range_bit, code)] for code in CODES], marker=marker,
                      markersize=3, linewidth=0.8, color=colours[index % len(colours)],
                      label=corner if range_bit else None)
    for row in ("imod_high_min", "imod_high_max", "imod_low_min", "imod_low_max"):
        spec = specs[row]
        axes.axhline(spec.get("max", spec.get("min")), color="gray", linewidth=0.6, linestyle="--")
    axes.set_xlabel("MOD code")
    axes.set_ylabel("modulation current (mA)")
    axes.set_title("Modulation current, RANGE = 1 (circles) and RANGE = 0 (squares)", fontsize=10)
    axes.legend(fontsize=8, ncol=len(corners), loc="center", bbox_to_anchor=(0.5, 0.55))
    axes.grid(True, linewidth=0.3)
    save(figure, path)


def plot_bias(currents, corners, path):
    figure, (upper, lower) = plt.subplots(2, 1, figsize=FIGURE_SIZE, dpi=DPI, sharex=True,
                                          gridspec_kw={"height_ratios": [2, 1]})
    nominal = np.array([4.0 + code * 3 / 7 for code in CODES])
    for corner in corners:
        measured = np.array(currents[corner])
        upper.plot(list(CODES), measured, marker="o", markersize=3, linewidth=0.8, label=corner)
        lower.plot(list(CODES), 100 * (measured - nominal) / nominal, marker="o", markersize=3, linewidth=0.8)
    upper.plot(list(CODES), nominal, color="gray", linewidth=0.6, linestyle="--", label="4.0 + k * 3/7")
    upper.set_ylabel("bias current (mA)")
    upper.set_title("Bias current against BIAS", fontsize=10)
    upper.legend(fontsize=7, ncol=3)
    lower.set_ylabel("error (%)")
    lower.set_xlabel("BIAS code k")
    for axes in (upper, lower):
        axes.grid(True, linewidth=0.3)
    save(figure, path)


def plot_edges(rise, fall, corners, limit, path):
    figure, axes = plt.subplots(figsize=FIGURE_SIZE, dpi=DPI)
    positions = np.arange(len(corners))
    axes.bar(positions - 0.2, [rise[corner] for corner in corners], width=0.4, label="rise, 20 to 80%")
    axes.bar(positions + 0.2, [fall[corner] for corner in corners], width=0.4, label="fall, 80 to 20%")
    axes.axhline(limit, color="gray", linewidth=0.6, linestyle="--", label=f"limit {limit:g} ps")
    axes.set_xticks(positions, corners)
    axes.set_ylabel("laser current edge (ps)")
    axes.set_title("Rise and fall time, RANGE = 1, MOD = 7", fontsize=10)
    axes.legend(fontsize=8, loc="upper right")
    axes.set_ylim(0, limit * 1.25)
    axes.grid(True, axis="y", linewidth=0.3)
    save(figure, path)


# DOCUMENT
def block(run, where, sweep_run, signoff, table_lines, sweep_lines, falling, worst, table, corners):
    text = [
        f"{BEGIN} from {signoff}/spec and the MOD sweep; do not edit by hand -->",
        "",
        f"Run: `{run}`{where}. vd_stage4 and vd_out are simulated from their extraction and the other blocks as "
        "schematics (extracted cores) in every transistor line. "
        f"Min and Max are taken over the corners {', '.join(corners)}, and Typ is the tt value. "
        f"{NOT_COVERED} marks a place that the line's run does not cover. The laser current swing, the bias "
        "current, the pulse-width distortion at the corners and the supply power away from tt are read from "
        "the bench logs of the same run. No row holds them, so they are not judged.",
        "",
        *table_lines,
        "",
        f"The smallest PRBS7 eye of the run is at {worst}.",
    ]
    if table.missed:
        text.append("")
        text.append("Missed in this run: " + ", ".join(sorted(set(table.missed))) + ".")
    for name, reason in table.absent:
        text.append("")
        text.append(f"{name} has no value in this run, because {reason}.")
    text += [
        "",
        f"MOD sweep: `{sweep_run}`, extracted cores, nominal devices only. Min and Max are the smallest and "
        "largest single step over the corners, and Typ the mean step at tt.",
        "",
        *sweep_lines,
        "",
    ]
    if falling:
        text.append("The current does not rise with the code at " + "; ".join(falling) + ".")
    else:
        text.append("The current rises with every code at every corner.")
    text += ["", END]
    return "\n".join(text)


def main():
    parser = argparse.ArgumentParser(description="Rewrite the datasheet table and plots from a sign-off run "
                                                 "and the MOD sweep.")
    parser.add_argument("--run", required=True, help="the command that made the sign-off run, for the caption")
    parser.add_argument("--where", default="", help="where and at which commit that command ran, for the caption")
    parser.add_argument("--signoff", default="build/signoff/weyvcseldrive", help="the sign-off run folder")
    parser.add_argument("--sweeps", default="build/datasheet", help="the run folder of the MOD sweep")
    parser.add_argument("--sweep-run", help="the command that made the sweep (default: the make target's)")
    parser.add_argument("--document", default=str(ROOT / "doc" / "datasheet.md"))
    parser.add_argument("--plots", default=str(ROOT / "doc"), help="folder for the datasheet_*.png plots")
    args = parser.parse_args()

    try:
        corners = corners_of(CORNERS_FILE)
        sweep_run = args.sweep_run or (f"signoff sim datasheet/datasheet.toml imod_codes --corner "
                                       f"{','.join(corners)} --samples 0 --out {args.sweeps}")
        document = Path(args.document)
        try:
            text = document.read_text()
        except FileNotFoundError:
            raise DatasheetError(f"{document} not found") from None
        if text.count(BEGIN) != 1 or text.count(END) != 1 or text.index(BEGIN) > text.index(END):
            raise DatasheetError(f"{document} needs exactly one pair of table markers")

        # ROWS AND LOGS
        signoff = Path(args.signoff)
        specs = specs_of(CONFIGS)
        drawn = drawn_cells(MAIN_CONFIG)
        values = Values(signoff / "spec" / "values.csv")
        table = Table(values, specs, corners, pending_rows(PENDING_FILE), signoff, drawn)
        table_lines = table.rows()
        table.check_netlists()

        rise = table.corner_values("rise")
        fall = table.corner_values("fall")
        eyes = table.corner_values("eye")
        worst = min(eyes, key=eyes.get)
        eye_typical = eye_of(signoff, TYPICAL, eyes[TYPICAL])
        eye_worst = eye_of(signoff, worst, eyes[worst])

        bias = {}
        for corner in corners:
            figures = bench_figures(bench_folder(signoff, "ibias", corner))
            names = [IBIAS_LINE.format(code=code) for code in CODES]
            missing = [name for name in names if name not in figures]
            if missing:
                raise DatasheetError(f"{signoff}/spec/ibias/{corner}/run.log has no {', '.join(missing)}")
            bias[corner] = [figures[name] for name in names]

        # SWEEP
        currents = sweep_currents(args.sweeps, corners, drawn)
        check_sweep(currents, values, corners)
        sweep_lines, falling = sweep_rows(currents, corners)

        # PLOTS
        plots = Path(args.plots)
        plot_eye(eye_typical, TYPICAL, plots / "datasheet_eye_prbs7_tt.png")
        plot_eye(eye_worst, worst, plots / "datasheet_eye_prbs7_worst.png")
        plot_modulation(currents, corners, specs, plots / "datasheet_imod_codes.png")
        plot_bias(bias, corners, plots / "datasheet_ibias_codes.png")
        plot_edges(rise, fall, corners, specs["rise"]["max"], plots / "datasheet_rise_fall.png")

        # TABLE IN PLACE
        head, rest = text.split(BEGIN, 1)
        _, tail = rest.split(END, 1)
        document.write_text(head + block(args.run, f", {args.where}" if args.where else "", sweep_run, signoff, table_lines, sweep_lines, falling, worst,
                                         table, corners) + tail)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
