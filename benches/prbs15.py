import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass, field
from pathlib import Path

from benches.make_stimulus import COMMON, EDGE, HALF_SWING, START, source_lines
from vdmeasure import patterns
from vdmeasure.eye import DEFAULT_FIGURES

ROOT = Path(__file__).resolve().parents[1]
PATTERN = "prbs15"

CORNERS = {            # supply (V), temperature (C)
    "tt": (1.8, 27),
    "ss_cold": (1.71, -40),
    "ss_hot": (1.71, 85),
}

CASES = {              # corner, bit rate (b/s)
    "tt_2g5": ("tt", 2.5e9),
    "ss_hot_2g5": ("ss_hot", 2.5e9),
    "ss_cold_3g2": ("ss_cold", 3.2e9),
    "ss_hot_3g2": ("ss_hot", 3.2e9),
}

CODES = {"range": 1, "mod": 7, "bias": 7}
SAMPLES_PER_BIT = 16   # largest time step is one sixteenth of a UI
TAIL = 1e-9            # simulated past the last bit, for the driver delay
MAX_JOBS = 2
MODEL_CARD = re.compile(r"^\s*\.model\s+vdmodel\s+weyvcseldrive_model\b", re.IGNORECASE | re.MULTILINE)


class RunError(Exception):
    pass


@dataclass
class Result:
    case: str
    corner: str
    rate: float
    vdd: float
    temperature: float
    card: str
    parameters: int = 0
    ok: bool = False
    error: str = ""
    figures: dict = field(default_factory=dict)
    plot: str = ""
    seconds: float = 0.0
    samples: int = 0


# STIMULUS
def stimulus_text(rate):
    high, low = COMMON + HALF_SWING, COMMON - HALF_SWING
    positive = patterns.pwl(PATTERN, rate, START, EDGE, high, low, COMMON)
    negative = patterns.pwl(PATTERN, rate, START, EDGE, low, high, COMMON)
    lines = [f"* {PATTERN} at {rate / 1e9:g} Gb/s, written by benches/prbs15.py"]
    # Times are written with twelve digits because six would round the edges of a 13 us pattern
    # to 10 ps and add jitter of their own.
    lines += source_lines("vsrcp", "srcp", positive, digits=12)
    lines += source_lines("vsrcn", "srcn", negative, digits=12)
    return "\n".join(lines) + "\n"


def stop_time(rate):
    return START + len(patterns.bits(PATTERN)) / rate


# DECK
def deck_text(case, corner, rate, folder, osdi):
    vdd, temperature = CORNERS[corner]
    step = 1 / rate / SAMPLES_PER_BIT
    return f"""{PATTERN} {case} on the behavioural model
.param vdd={vdd:g}
.param range={CODES['range']} mod={CODES['mod']} bias={CODES['bias']}
.temp {temperature:g}
.include {folder / 'stimulus.inc'}
.include benches/board.inc
.include {folder / 'model.inc'}
ndut inp inn outp outn vdd outp iref range mod2 mod1 mod0 bias2 bias1 bias0 vdd 0 vdmodel

.control
pre_osdi {osdi}
set num_threads=1
set numdgt=12
save i(vlaser) i(vdd) v(inp) v(inn)
tran {step:.6g} {stop_time(rate) + TAIL:.6g} 0 {step:.6g}
let ilaser = i(vlaser)
let vdiff = v(inp) - v(inn)
let psupply = -i(vdd) * {vdd:g}
wrdata {folder / 'wave.txt'} ilaser vdiff psupply
.endc
.end
"""


def card_parameters(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise RunError(f"model card {path}: {error}") from None
    matches = MODEL_CARD.findall(text)
    if len(matches) != 1:
        raise RunError(f"model card {path} holds {len(matches)} '.model vdmodel weyvcseldrive_model' lines, "
                       f"expected one")
    joined = re.sub(r"\n\+", " ", text)
    line = next(line for line in joined.splitlines() if MODEL_CARD.match(line))
    return len(re.findall(r"\b\w+\s*=", line))


# CHECKS
def check_wave(path, rate):
    if not path.is_file():
        raise RunError(f"ngspice wrote no {path.name}")
    with open(path, "rb") as handle:
        lines = sum(chunk.count(b"\n") for chunk in iter(lambda: handle.read(1 << 20), b""))
        handle.seek(max(0, path.stat().st_size - 4096))
        tail = handle.read().decode(errors="replace").split("\n")
    last = [line for line in tail if line.strip()]
    if not last:
        raise RunError(f"{path.name} is empty")
    try:
        end = float(last[-1].split()[0])
    except ValueError:
        raise RunError(f"{path.name} ends in an unreadable line: {last[-1].strip()!r}") from None
    stop = stop_time(rate)
    if end < stop:
        raise RunError(f"{path.name} ends at {end * 1e6:.6g} us, before the pattern ends at {stop * 1e6:.6g} us")
    needed = 8 * len(patterns.bits(PATTERN))
    if lines < needed:
        raise RunError(f"{path.name} has {lines} samples, fewer than 8 per bit ({needed})")
    return lines


def check_log(text):
    # ngspice only warns about a card parameter that the model does not know and then runs with
    # its default, so that warning fails the case as well.
    lines = text.splitlines()
    for number, line in enumerate(lines):
        if re.match(r"\s*(error|fatal)\b", line, re.IGNORECASE) or "simulation(s) aborted" in line:
            raise RunError(f"ngspice: {line.strip()}")
        if "model issue" in line.lower() or "unrecognized parameter" in line.lower():
            detail = " ".join(part.strip() for part in lines[number:number + 3] if part.strip())
            raise RunError(f"ngspice: {detail}")


def parse_figures(text, names):
    figures = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not match:
            raise RunError(f"vdmeasure printed an unparsed line: {line.strip()!r}")
        try:
            figures[match[1]] = float(match[2])
        except ValueError:
            raise RunError(f"vdmeasure printed a value that is not a number: {line.strip()!r}") from None
    missing = [name for name in names if name not in figures]
    if missing:
        raise RunError(f"vdmeasure gave no {', '.join(missing)}")
    return figures


# ONE CASE
def run_case(result, out, plots, osdi, environment):
    folder = out / result.case
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    plot = plots / f"{PATTERN}_eye_{result.case}.png"
    plot.unlink(missing_ok=True)
    started = time.monotonic()
    try:
        result.parameters = card_parameters(result.card)
        shutil.copyfile(result.card, folder / "model.inc")
        (folder / "stimulus.inc").write_text(stimulus_text(result.rate))
        deck = folder / "deck.sp"
        deck.write_text(deck_text(result.case, result.corner, result.rate, folder, osdi))

        # board.inc reaches pins.inc by a path from the repository root, so ngspice runs there
        # and every file of the case is named by its full path.
        with open(folder / "ngspice.log", "w") as log:
            process = subprocess.run(["ngspice", "-b", "-n", str(deck)], cwd=ROOT, stdout=log,
                                     stderr=subprocess.STDOUT, env=environment)
        text = (folder / "ngspice.log").read_text(errors="replace")
        if process.returncode != 0:
            raise RunError(f"ngspice exited with status {process.returncode} (see {folder / 'ngspice.log'})")
        check_log(text)
        result.samples = check_wave(folder / "wave.txt", result.rate)

        names = DEFAULT_FIGURES[PATTERN]
        command = [sys.executable, "-m", "vdmeasure", "--wave", str(folder / "wave.txt"), "--pattern", PATTERN,
                   "--rate", f"{result.rate:g}", "--t0", f"{START:g}", "--plot", str(plot)]
        measured = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, env=environment)
        (folder / "figures.txt").write_text(measured.stdout + measured.stderr)
        if measured.returncode != 0:
            raise RunError(measured.stderr.strip() or f"vdmeasure exited with status {measured.returncode}")
        result.figures = parse_figures(measured.stdout, names)
        if not plot.is_file():
            raise RunError(f"vdmeasure wrote no plot {plot}")
        result.plot = str(plot.relative_to(ROOT) if plot.is_relative_to(ROOT) else plot)
        result.ok = True
    except (RunError, OSError) as error:
        result.error = str(error)
    except Exception as error:
        result.error = f"{type(error).__name__}: {error}"
    result.seconds = round(time.monotonic() - started, 1)
    return result


# MAIN
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m benches.prbs15",
                                     description="PRBS15 eyes of the behavioural model.")
    parser.add_argument("--card", action="append", default=[], metavar="CORNER=PATH", required=True,
                        help="model card file of one corner, once per corner")
    parser.add_argument("--osdi", default="build/model/weyvcseldrive.osdi")
    parser.add_argument("--out", default="build/prbs15")
    parser.add_argument("--plots", default="doc", help="folder of the eye PNGs")
    parser.add_argument("--cases", default=",".join(CASES), help=f"some of {', '.join(CASES)}")
    parser.add_argument("-j", "--jobs", type=int, default=1, help=f"parallel runs, at most {MAX_JOBS}")
    args = parser.parse_args(argv)

    cards = {}
    for item in args.card:
        corner, _, path = item.partition("=")
        if corner not in CORNERS or not path:
            parser.error(f"--card {item!r}: expected CORNER=PATH with CORNER one of {', '.join(CORNERS)}")
        cards[corner] = os.path.abspath(path)
    cases = [name.strip() for name in args.cases.split(",") if name.strip()]
    unknown = [name for name in cases if name not in CASES]
    if unknown or not cases:
        parser.error(f"unknown case {', '.join(unknown) or '(none)'}, expected some of {', '.join(CASES)}")
    missing = sorted({CASES[name][0] for name in cases} - set(cards))
    if missing:
        parser.error(f"no --card for {', '.join(missing)}")
    if not 1 <= args.jobs <= MAX_JOBS:
        parser.error(f"--jobs must be 1 to {MAX_JOBS}")
    if shutil.which("ngspice") is None:
        parser.error("ngspice is not on the path")
    osdi = Path(args.osdi).resolve()
    if not osdi.is_file():
        parser.error(f"compiled model {osdi} not found (make model)")

    out, plots = Path(args.out).resolve(), Path(args.plots).resolve()
    out.mkdir(parents=True, exist_ok=True)
    plots.mkdir(parents=True, exist_ok=True)
    summary = out / "results.json"
    summary.unlink(missing_ok=True)

    # one thread per run, numpy included
    environment = dict(os.environ, OPENBLAS_NUM_THREADS="1", OMP_NUM_THREADS="1", MKL_NUM_THREADS="1")
    results = []
    for name in cases:
        corner, rate = CASES[name]
        vdd, temperature = CORNERS[corner]
        results.append(Result(name, corner, rate, vdd, temperature, cards[corner]))
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(lambda result: run_case(result, out, plots, osdi, environment), results))

    summary.write_text(json.dumps({"pattern": PATTERN, "samples_per_bit": SAMPLES_PER_BIT,
                                   "cases": [asdict(result) for result in results]}, indent=2) + "\n")
    for result in results:
        if result.ok:
            values = ", ".join(f"{name} = {value:g}" for name, value in result.figures.items())
            print(f"{result.case}: {values} ({result.seconds:g} s)")
        else:
            print(f"{result.case}: FAILED: {result.error}", file=sys.stderr)
    return 0 if all(result.ok for result in results) else 1


if __name__ == "__main__":
    sys.exit(main())
