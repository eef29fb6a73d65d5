"""Fit the Verilog-A model from block runs at one corner, then compare it with the transistors."""

import argparse
import math
import os
import re
import subprocess
import sys

import numpy as np

from benches.make_stimulus import EDGE, HALF_SWING
from vdmeasure.eye import Eye
from vdmeasure.wave import MeasureError, read_wave

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCE = os.path.join(ROOT, "model", "weyvcseldrive.va")
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
setcs sourcepath = ( $sourcepath '{root}' )
"""
PATTERN_SETTING = ".param range=1 mod=7 bias=7"  # as in benches/pattern16.sp
STAGES = 4
FREQUENCY_GAIN = 100e6  # in band, where the offset loop has long let go
FREQUENCY_PAD = 1e9
INPUT_AMPLITUDE = HALF_SWING  # pin difference: the open-circuit half swing per side, halved at matched pins, twice
STEP_RISE, STEP_FALL, STEP_END = 1.0e-9, 2.6e-9, 4.2e-9  # one edge each way for the pair's pole
STEP_GRID = 0.25e-12
SWEEP_HALF = 0.6
SWEEP_POINTS = 41
FAR_END = 50.0  # laser and far-end loads of benches/board.inc
PACKAGE = 1e-12
DIVIDER = 18e3  # five 3.6 kohm units in vd_term


class FitError(Exception):
    pass


# RUNNING NGSPICE
class Runner:
    def __init__(self, folder, header, netlist):
        self.folder = folder
        self.header = header
        self.netlist = netlist
        init = os.path.join(folder, "init")
        os.makedirs(init, exist_ok=True)
        with open(os.path.join(init, ".spiceinit"), "w") as handle:
            handle.write(SPICEINIT.format(root=ROOT))
        self.environment = dict(os.environ, SPICE_USERINIT_DIR=init)

    def deck(self, name, title, body, models=True):
        folder = os.path.join(self.folder, name)
        os.makedirs(folder, exist_ok=True)
        lines = [title]
        if models:
            lines += [f".include {self.header}", f".include {self.netlist}"]
        lines.append(body)
        path = os.path.join(folder, "run.sp")
        with open(path, "w") as handle:
            handle.write("\n".join(lines) + "\n")
        return folder, path

    def run(self, name, title, body, models=True):
        folder, path = self.deck(name, title, body, models)
        # ngspice's notes go to stderr and would split the printed lines, so they get a file of their own.
        with open(os.path.join(folder, "run.log"), "w") as log, open(os.path.join(folder, "run.err"), "w") as notes:
            status = subprocess.run(["ngspice", "-b", path], cwd=folder, stdout=log, stderr=notes,
                                    env=self.environment).returncode
        with open(os.path.join(folder, "run.log")) as log:
            text = log.read()
        if status != 0:
            raise FitError(f"{name}: ngspice exited with {status}, see {folder}/run.log and run.err")
        return folder, text


def printed(text, name, where):
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise FitError(f"{where}: expected one '{name} = value' line, found {len(found)}")
    try:
        value = float(found[0])
    except ValueError:
        raise FitError(f"{where}: '{name}' is {found[0]!r}, not a number") from None
    if not math.isfinite(value):
        raise FitError(f"{where}: '{name}' is {value}")
    return value


def bench_body(bench):
    with open(os.path.join(ROOT, "benches", bench)) as handle:
        return "\n".join(handle.read().splitlines()[1:])


# BLOCK RUNS
def chain_run(runner):
    """Operating point and AC of the whole driver on its board, with the source at rest."""
    body = f"""{PATTERN_SETTING}
.include circuits/weyvcseldrive.spice
.include benches/board.inc
vsrcp srcp 0 dc 0.9 ac 0.5
vsrcn srcn 0 dc 0.9 ac -0.5
iprobe 0 outp dc 0 ac 0
vsupply vdd vddip 0
xdut inp inn outp outn vddip outp iref range mod2 mod1 mod0 bias2 bias1 bias0 vddip 0 weyvcseldrive

.control
op
print v(xdut.nbpre) v(inp) v(inn) v(xdut.s1p) v(xdut.s1n) v(xdut.s2p) v(xdut.s2n) v(xdut.s3p) v(xdut.s3n)
print v(xdut.s4p) v(xdut.s4n) v(outp) v(outn) v(vdd) i(vsupply)
ac dec 20 10e6 40e9
wrdata chain.txt v(inp)-v(inn) v(xdut.s1p)-v(xdut.s1n) v(xdut.s2p)-v(xdut.s2n) v(xdut.s3p)-v(xdut.s3n) v(xdut.s4p)-v(xdut.s4n) i(vlaser)
alter @vsrcp[acmag] = 0
alter @vsrcn[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 20 10e6 40e9
wrdata pad.txt v(outp)
.endc
.end"""
    folder, text = runner.run("chain", "model fit: driver operating point and AC", body)
    names = ["xdut.nbpre", "inp", "inn"] + [f"xdut.s{k}{side}" for k in range(1, 5) for side in "pn"]
    names += ["outp", "outn", "vdd"]
    point = {name: printed(text, f"v({name})", "chain op") for name in names}
    point["supply"] = printed(text, "i(vsupply)", "chain op")
    chain = read_complex(os.path.join(folder, "chain.txt"), 6, "chain AC")
    pad = read_complex(os.path.join(folder, "pad.txt"), 1, "pad AC")
    return point, chain, pad


def read_complex(path, vectors, where):
    # wrdata writes frequency, real and imaginary part for every vector.
    if not os.path.exists(path):
        raise FitError(f"{where}: {path} was not written")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 3 * vectors or data.shape[0] < 20:
        raise FitError(f"{where}: {path} has shape {data.shape}, expected {3 * vectors} columns")
    frequency = data[:, 0]
    values = [data[:, 3 * k + 1] + 1j * data[:, 3 * k + 2] for k in range(vectors)]
    return frequency, values


def sweep_control(common, output):
    """Control block that steps the input difference about its common mode and echoes the output."""
    return f""".control
let step = {2 * SWEEP_HALF / (SWEEP_POINTS - 1):.9g}
let input = -{SWEEP_HALF}
while input < {SWEEP_HALF + 1e-9}
  alter vinp dc = {common:.9g} + input / 2
  alter vinn dc = {common:.9g} - input / 2
  op
  let output = {output}
  echo sweep $&input $&output
  let input = input + step
end
.endc
.end"""


def sweep_points(text, where):
    rows = re.findall(r"^sweep\s+(\S+)\s+(\S+)\s*$", text, re.MULTILINE)
    if len(rows) != SWEEP_POINTS:
        raise FitError(f"{where}: {len(rows)} sweep points of {SWEEP_POINTS}")
    try:
        return np.array(rows, dtype=float)
    except ValueError:
        raise FitError(f"{where}: a sweep point is not a number") from None


def stage_sweep(runner, stage, point):
    """DC transfer of one stage alone, biased from the driver's operating point, loaded by its next stage."""
    if stage == 1:
        common = (point["inp"] + point["inn"]) / 2
    else:
        common = (point[f"xdut.s{stage - 1}p"] + point[f"xdut.s{stage - 1}n"]) / 2
    load = f"xload outp outn loadp loadn nbpre vdd 0 vd_stage{stage + 1}" if stage < STAGES else "* the pair gates draw no DC current"
    body = f"""vdd vdd 0 {{vdd}}
vnbpre nbpre 0 {point['xdut.nbpre']:.9g}
vinp inp 0 {common:.9g}
vinn inn 0 {common:.9g}
xstage inp inn outp outn nbpre vdd 0 vd_stage{stage}
{load}

{sweep_control(common, "v(outp) - v(outn)")}"""
    _, text = runner.run(f"stage{stage}", f"model fit: stage {stage} DC transfer", body)
    return sweep_points(text, f"stage {stage}")


# RANGE = 1, MOD = 7 and BIAS = 7, as in the pattern run
STATIC_PINS = """vdd vdd 0 {vdd}
iref vdd iref 100u
vrange range 0 {vdd}
vmod2 mod2 0 {vdd}
vmod1 mod1 0 {vdd}
vmod0 mod0 0 {vdd}
vbias2 bias2 0 {vdd}
vbias1 bias1 0 {vdd}
vbias0 bias0 0 {vdd}
"""


def pair_sweep(runner, point):
    """DC transfer of vd_out from the stage-4 difference to the OUTP pad current, pads forced."""
    common = (point["xdut.s4p"] + point["xdut.s4n"]) / 2
    body = f"""{STATIC_PINS}vpadp outp 0 {point['outp']:.9g}
vpadn outn 0 {point['outp']:.9g}
vibias ibias 0 {point['outp']:.9g}
vinp s4p 0 {common:.9g}
vinn s4n 0 {common:.9g}
xout s4p s4n outp outn vdd nbout range mod2 mod1 mod0 vdd 0 vd_out
xbias iref nbref nbout ibias bias2 bias1 bias0 vdd 0 vd_bias

{sweep_control(common, "-i(vpadp)")}"""
    _, text = runner.run("pair", "model fit: output pair DC transfer", body)
    return sweep_points(text, "output pair")


def imod_run(runner):
    _, text = runner.run("imod", "model fit: modulation current at the range ends", bench_body("imod.sp"))
    return {name: printed(text, f"{name}_ma", "imod") * 1e-3 for name in ("high_min", "high_max", "low_min", "low_max")}


def ibias_run(runner):
    _, text = runner.run("ibias", "model fit: bias current at the eight codes", bench_body("ibias.sp"))
    codes = np.arange(8)
    current = np.array([printed(text, f"ibias_k{code}_ma", "ibias") for code in codes]) * 1e-3
    slope, offset = np.polyfit(codes, current, 1)
    return offset, offset + 7 * slope


def pattern_run(runner, name, body, models=True):
    folder, _ = runner.run(name, f"model fit: pattern16 on the {name}", body, models)
    path = os.path.join(folder, "wave.txt")
    if not os.path.exists(path):
        raise FitError(f"{name}: no wave.txt in {folder}")
    eye = Eye(read_wave(path, vectors=3), "pattern16", 2.5e9)
    return {figure: eye.figure(figure) for figure in ("bit_errors", "rise_ps", "fall_ps", "dj_ps", "pwd_ps", "amplitude_ma")}


def edge_run(runner, point, time, difference):
    """Stage 4 into vd_out with the pads forced, driven by the stage-3 edges of the fitted stages."""
    common = (point["xdut.s3p"] + point["xdut.s3n"]) / 2
    picks = range(0, len(time), 4)

    def source(name, node, sign):
        values = " ".join(f"{time[k]:.6g} {common + sign * difference[k] / 2:.6g}" for k in picks)
        return f"{name} {node} 0 pwl({values})"

    body = f"""{STATIC_PINS}vnbpre nbpre 0 {point['xdut.nbpre']:.9g}
{source("vinp", "s3p", 1)}
{source("vinn", "s3n", -1)}
vpadp outp 0 {point['outp']:.9g}
vpadn outn 0 {point['outp']:.9g}
vibias ibias 0 {point['outp']:.9g}
xstage s3p s3n s4p s4n nbpre vdd 0 vd_stage4
xout s4p s4n outp outn vdd nbout range mod2 mod1 mod0 vdd 0 vd_out
xbias iref nbref nbout ibias bias2 bias1 bias0 vdd 0 vd_bias

.control
tran 1p {STEP_END + 0.2e-9:.6g}
let stage4 = v(s4p) - v(s4n)
let sink = -i(vpadp)
wrdata edge.txt stage4 sink
.endc
.end"""
    folder, _ = runner.run("edge", "model fit: stage 4 and the output pair, one edge each way", body)
    path = os.path.join(folder, "edge.txt")
    if not os.path.exists(path):
        raise FitError(f"edge: {path} was not written")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 4 or data[-1, 0] < STEP_END:
        raise FitError(f"edge: {path} has shape {data.shape} and ends at {data[-1, 0]:.3g} s")
    return np.interp(time, data[:, 0], data[:, 1]), np.interp(time, data[:, 0], data[:, 3])


# FITS
def step_input(time):
    """Pin difference: low, one edge up at STEP_RISE, one down at STEP_FALL, with the source's edges."""
    up = np.clip((time - STEP_RISE) / EDGE, 0, 1)
    down = np.clip((time - STEP_FALL) / EDGE, 0, 1)
    return INPUT_AMPLITUDE * (2 * (up - down) - 1)


def lowpass(time, target, pole):
    """y + dy/dt / (2 pi pole) = target on a uniform grid, starting settled."""
    step = (time[1] - time[0]) * 2 * math.pi * pole
    if step > 0.2:
        raise FitError(f"a pole of {pole:.3g} Hz is too fast for the {time[1] - time[0]:.3g} s grid")
    output = np.empty_like(target)
    output[0] = target[0]
    for k in range(1, len(target)):
        output[k] = output[k - 1] + step * (target[k - 1] - output[k - 1])
    return output


def edge_times(time, wave, where):
    """20-80% times of the rising edge after STEP_RISE and the falling edge after STEP_FALL."""
    low = wave[(time > STEP_RISE - 0.2e-9) & (time < STEP_RISE)].mean()
    high = wave[(time > STEP_FALL - 0.2e-9) & (time < STEP_FALL)].mean()
    if not high > low:
        raise FitError(f"{where}: the edge does not rise ({low:.4g} to {high:.4g})")
    durations = []
    for start, stop, rising in ((STEP_RISE, STEP_FALL, True), (STEP_FALL, STEP_END, False)):
        inside = (time >= start) & (time <= stop)
        level = (wave[inside] - low) / (high - low)
        after_20 = np.nonzero(level > 0.2 if rising else level < 0.8)[0]
        after_80 = np.nonzero(level > 0.8 if rising else level < 0.2)[0]
        if len(after_20) == 0 or len(after_80) == 0:
            raise FitError(f"{where}: the {'rising' if rising else 'falling'} edge does not pass 20% and 80%")
        durations.append(time[inside][after_80[0]] - time[inside][after_20[0]])
    return float(durations[0]), float(durations[1])


def output_pole(time, stage4, sink, vswitch):
    """Pole behind which the tanh pair gives the 20-80% rise of the transistor pair current.

    The model's edges are symmetric and the transistors' are not, so the pole follows the rising edge,
    the figure on which the model is held to the transistors.
    """
    target = edge_times(time, sink, "output pair current")[0]

    def model_time(pole):
        return edge_times(time, np.tanh(lowpass(time, stage4, pole) / vswitch), "model pair")[0]

    low, high = 1e9, 0.2 / (2 * math.pi * (time[1] - time[0]))
    if model_time(high) >= target:
        return high
    if model_time(low) <= target:
        raise FitError(f"output pair: {target * 1e12:.3g} ps is slower than a 1 GHz pole")
    for _ in range(60):
        middle = math.sqrt(low * high)
        if model_time(middle) > target:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def one_pole(frequency, response, where, flat_ok=False):
    """Gain at FREQUENCY_GAIN and the frequency where the magnitude falls 3 dB below it."""
    magnitude = np.abs(response)
    gain = float(np.interp(math.log(FREQUENCY_GAIN), np.log(frequency), magnitude))
    above = np.nonzero((frequency > FREQUENCY_GAIN) & (magnitude < gain / math.sqrt(2)))[0]
    if len(above) == 0:
        if flat_ok:
            return gain, float(frequency[-1])
        raise FitError(f"{where}: the response stays within 3 dB up to {frequency[-1]:.3g} Hz")
    k = above[0]
    drop = np.log([magnitude[k - 1], magnitude[k]])
    span = np.log(frequency[k - 1:k + 1])
    pole = math.exp(np.interp(math.log(gain / math.sqrt(2)), drop[::-1], span[::-1]))
    return gain, pole


def limiting_level(sweep, gain, amplitude, where):
    target = odd_value(sweep, amplitude, where)
    ceiling = float(np.max(np.abs(sweep[:, 1])))
    if target >= 0.999 * gain * amplitude:
        return ceiling
    low, high = target, 1e3 * ceiling
    for _ in range(200):
        middle = math.sqrt(low * high)
        if middle * math.tanh(gain * amplitude / middle) > target:
            high = middle
        else:
            low = middle
    return math.sqrt(low * high)


def odd_value(sweep, amplitude, where):
    """Half the difference of the sweep at plus and minus the amplitude."""
    if amplitude > sweep[-1, 0] + 1e-9:
        raise FitError(f"{where}: amplitude {amplitude:.3g} V lies outside the sweep")
    return float(np.interp(amplitude, sweep[:, 0], sweep[:, 1]) - np.interp(-amplitude, sweep[:, 0], sweep[:, 1])) / 2


def switching_voltage(pair, amplitude):
    """vswitch whose tanh steers the same share of the tail as the pair does at the stage-4 amplitude."""
    swing = odd_value(pair, amplitude, "output pair")
    full = odd_value(pair, pair[-1, 0], "output pair")
    if full <= 0:
        raise FitError(f"output pair: OUTP sinks {full * 1e3:.3g} mA less, not more, when stage 4 goes positive")
    share = swing / full
    if not 0 < share < 1:
        raise FitError(f"output pair: steered share {share:.4g} at {amplitude:.3g} V is outside 0 to 1")
    return amplitude / math.atanh(share)


def fit(runner):
    # One ngspice run at a time, because signoff counts this bench as one job.
    point, (frequency, chain), (pad_frequency, (pad,)) = chain_run(runner)
    sweeps = [stage_sweep(runner, stage, point) for stage in range(1, STAGES + 1)]
    pair = pair_sweep(runner, point)
    imod = imod_run(runner)
    ibias_min, ibias_max = ibias_run(runner)
    transistors = pattern_run(runner, "transistors", bench_body("pattern16.sp"))

    parameters = {}

    # STAGES
    # The in-band gain comes from the driver's AC run with every real load. The level is set so that
    # the tanh gives the DC sweep's output at the amplitude that reaches the stage in the pattern.
    amplitude = INPUT_AMPLITUDE
    for stage in range(1, STAGES + 1):
        gain, pole = one_pole(frequency, chain[stage] / chain[stage - 1], f"stage {stage}")
        level = limiting_level(sweeps[stage - 1], gain, amplitude, f"stage {stage}")
        parameters[f"gain{stage}"] = gain
        parameters[f"pole{stage}"] = pole
        parameters[f"level{stage}"] = level
        amplitude = level * math.tanh(gain * amplitude / level)

    # PAD
    # The probe sees the pad's own admittance beside the far-end load and the package.
    omega = 2 * math.pi * pad_frequency
    own = 1 / pad - 1 / FAR_END - 1j * omega * PACKAGE
    at_pad = np.argmin(np.abs(pad_frequency - FREQUENCY_PAD))
    parameters["rback"] = float(1 / np.real(own[at_pad]))
    parameters["cpad"] = float(np.imag(own[at_pad]) / omega[at_pad])

    # OUTPUT STAGE
    # The small-signal transconductance of the pair stays flat past 40 GHz, but its large-signal
    # current edge does not, so the pole comes from an edge run with the pads forced.
    parameters["vswitch"] = switching_voltage(pair, amplitude)
    time = np.arange(0, STEP_END + 0.2e-9, STEP_GRID)
    difference = step_input(time)
    for stage in range(1, STAGES):
        level, gain = parameters[f"level{stage}"], parameters[f"gain{stage}"]
        difference = lowpass(time, level * np.tanh(gain * difference / level), parameters[f"pole{stage}"])
    stage4, sink = edge_run(runner, point, time, difference)
    parameters["pole_out"] = output_pole(time, stage4, sink, parameters["vswitch"])

    # CURRENTS
    parameters["imod_low_min"] = imod["low_min"]
    parameters["imod_low_max"] = imod["low_max"]
    parameters["imod_high_min"] = imod["high_min"]
    parameters["imod_high_max"] = imod["high_max"]
    parameters["ibias_min"] = ibias_min
    parameters["ibias_max"] = ibias_max
    vdd = point["vdd"]
    back = (vdd - point["outp"]) / parameters["rback"] + (vdd - point["outn"]) / parameters["rback"]
    parameters["iquiet"] = point["supply"] - back - vdd / DIVIDER
    parameters["vcm_ratio"] = (point["inp"] + point["inn"]) / 2 / vdd

    for name, value in parameters.items():
        if not math.isfinite(value) or value <= 0:
            raise FitError(f"fitted {name} is {value:g}")
    return parameters, transistors


# MODEL RUN
def card(parameters, corner):
    lines = [f"* Fitted at {corner} by python3 -m model.fit from the block runs beside it; do not edit.",
             ".model vdmodel weyvcseldrive_model"]
    lines += [f"+ {name}={value:.6g}" for name, value in parameters.items()]
    return "\n".join(lines) + "\n"


def model_body(osdi, card_path, vdd):
    """The pattern16 bench with the model in place of the driver, so both sides run one deck."""
    swaps = {
        ".include circuits/weyvcseldrive.spice": f".param vdd={vdd}\n.include {card_path}",
        "xdut ": "ndut inp inn outp outn vdd outp iref range mod2 mod1 mod0 bias2 bias1 bias0 vdd 0 vdmodel",
        ".control": f".control\npre_osdi {osdi}",
    }
    lines = bench_body("pattern16.sp").splitlines()
    for start, replacement in swaps.items():
        found = [index for index, line in enumerate(lines) if line.startswith(start)]
        if len(found) != 1:
            raise FitError(f"benches/pattern16.sp has {len(found)} lines starting {start!r}, expected one")
        lines[found[0]] = replacement
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.fit")
    parser.parse_args(argv)
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        corner = os.environ["SIGNOFF_CORNER"]
        vdd = os.environ["SIGNOFF_VDD"]
    except KeyError as missing:
        print(f"model: {missing.args[0]} is not set; run this bench through signoff", file=sys.stderr)
        return 2

    try:
        # COMPILE
        osdi = os.path.join(folder, "weyvcseldrive.osdi")
        compiled = subprocess.run(["openvaf", SOURCE, "-o", osdi], capture_output=True, text=True)
        if compiled.returncode != 0 or not os.path.exists(osdi):
            raise FitError(f"openvaf failed: {compiled.stdout}{compiled.stderr}")

        runner = Runner(folder, header, netlist)
        parameters, transistors = fit(runner)
        card_path = os.path.join(folder, "model.inc")
        with open(card_path, "w") as handle:
            handle.write(card(parameters, corner))

        # The model deck needs no kit models, only the supply value of the corner.
        model = pattern_run(runner, "model", model_body(osdi, card_path, vdd), models=False)
    except (FitError, MeasureError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    # FIGURES
    for name, value in parameters.items():
        print(f"{name} = {value:.6g}")
    for name in ("rise_ps", "fall_ps", "dj_ps", "pwd_ps", "amplitude_ma", "bit_errors"):
        print(f"transistor_{name} = {transistors[name]:.6g}")
        print(f"model_{name} = {model[name]:.6g}")
    print(f"imod_high_max_ma = {parameters['imod_high_max'] * 1e3:.6g}")
    for name in ("rise", "fall", "amplitude"):
        unit = "ma" if name == "amplitude" else "ps"
        error = 100 * abs(model[f"{name}_{unit}"] - transistors[f"{name}_{unit}"]) / transistors[f"{name}_{unit}"]
        print(f"{name}_error_pct = {error:.4g}")
    print(f"dj_error_ps = {model['dj_ps'] - transistors['dj_ps']:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
