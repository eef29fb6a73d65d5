"""Rewrite the README's results table from the values.csv of a whole sign-off run."""

import argparse
import csv
import statistics
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from crossings.report import add_setting, holds, limit_text  # noqa: E402

CONFIGS = ["signoff/weyvcseldrive.limits.toml", "signoff/weyvcseldrive.toml"]
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot", "ff_cold"]
BEGIN = "<!-- results table: written by doc/results.py"
END = "<!-- end of results table -->"


def specs_of(paths):
    specs = []
    for path in paths:
        with open(path, "rb") as handle:
            specs += tomllib.load(handle).get("spec", [])
    return specs


def netlist_text(labels):
    # The tool labels a row by its whole netlist; the drawn cores come from their extraction in every row.
    return "cores extracted" if DRAWN and labels else ", ".join(sorted(labels))


def drawn_cells(path="signoff/weyvcseldrive.toml"):
    with open(path, "rb") as handle:
        return [cell["name"] for cell in tomllib.load(handle).get("cell", []) if cell.get("layout")]


DRAWN = drawn_cells()


def number(value):
    return f"{value:.4g}"


def table(values_path):
    corner_values, sample_values, statistics_of, netlists, settings = {}, {}, {}, {}, {}
    with open(values_path) as handle:
        for record in csv.DictReader(handle):
            where = record["where"].split()
            value = float(record["value"])
            netlists.setdefault(record["row"], set()).add(record["netlist"])
            if "," in record["where"]:
                # a statistic over the samples, such as "tt, sigma/mean of 30 samples"
                statistics_of.setdefault(record["row"], []).append((record["where"], value))
            elif len(where) >= 3 and where[-2] == "sample":
                # "tt sample 3", or "tt mod=1 range=0 sample 3" for a row with an at key
                corner = " ".join(where[:-2])
                sample_values.setdefault(record["row"], {}).setdefault(corner, []).append(value)
            else:
                # a row with an at key is run once per setting, such as "tt vanode=3.6"
                setting = " ".join(where[1:])
                add_setting(settings, record["row"], setting)
                corner_values[(record["row"], setting, where[0])] = value

    lines = ["| Row | Limit | " + " | ".join(CORNERS) + " | 30 mismatch samples | Netlist | Status |",
             "|---|---|" + "---|" * len(CORNERS) + "---|---|---|"]
    rows = [(spec, setting) for spec in specs_of(CONFIGS) for setting in settings.get(spec["name"], [""])]
    for spec, setting in rows:
        name = spec["name"] + (f" ({setting})" if setting else "")
        unit = spec.get("unit", "")
        values = [corner_values.get((spec["name"], setting, corner)) for corner in CORNERS]
        samples = sample_values.get(spec["name"], {})
        statistic = statistics_of.get(spec["name"], [])
        if statistic:
            text = "; ".join(f"{where}: {number(value)}" for where, value in statistic)
            status = "met" if all(holds(spec, value) for _, value in statistic) else "missed"
            lines.append(f"| {name} | {limit_text(spec)} {unit} | " + " | ".join("" for _ in CORNERS)
                         + f" | {text} | {netlist_text(netlists.get(spec['name'], []))} | {status} |")
            continue
        if all(value is None for value in values) and not samples:
            lines.append(f"| {name} | {limit_text(spec)} {unit} | " + " | ".join("" for _ in CORNERS)
                         + " | | | no value in this run |")
            continue
        cells = [number(value) if value is not None else "" for value in values]
        spread = []
        for corner, run in samples.items():
            sigma = statistics.pstdev(run)
            spread.append(f"{corner}: {number(min(run))} to {number(max(run))}, sigma {number(sigma)}")
        judged = [value for value in values if value is not None] + [v for run in samples.values() for v in run]
        if spec.get("stretch"):
            status = "stretch, " + ("met" if all(holds(spec, value) for value in judged) else "missed")
        else:
            status = "met" if all(holds(spec, value) for value in judged) else "missed"
        netlist = netlist_text(netlists.get(spec["name"], []))
        if spec["figure"].startswith("model."):
            netlist = "model, against " + netlist
        lines.append(f"| {name} | {limit_text(spec)} {unit} | " + " | ".join(cells)
                     + f" | {'; '.join(spread)} | {netlist} | {status} |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--values", default="build/signoff/weyvcseldrive/spec/values.csv")
    parser.add_argument("--readme", default="README.md")
    parser.add_argument("--run", required=True, help="the command that made the values, for the caption")
    args = parser.parse_args()

    text = Path(args.readme).read_text()
    if BEGIN not in text or END not in text:
        sys.exit(f"{args.readme} has no results-table markers")
    head, rest = text.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    block = (f"{BEGIN} from {args.values} of `{args.run}`; do not edit by hand -->\n\n"
             f"{table(args.values)}\n\n{END}")
    Path(args.readme).write_text(head + block + tail)


if __name__ == "__main__":
    main()
