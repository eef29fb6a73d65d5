import itertools
import os
import shutil
import struct
import subprocess
import sys

# keep numpy's thread pool to one core here and in every subprocess
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402
import pytest  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from vdmeasure import patterns  # noqa: E402
from vdmeasure.__main__ import main  # noqa: E402
from vdmeasure.eye import Eye  # noqa: E402
from vdmeasure.wave import MeasureError, Wave, read_wave  # noqa: E402

RATE = 2.5e9
UNIT = 1 / RATE
T0 = 1e-9
ONE = 10e-3
ZERO = 2e-3
LATENCY = 137e-12


# SYNTHETIC WAVEFORMS
def synth(pattern="pattern16", bits=None, latency=LATENCY, rise=60e-12, fall=60e-12, tau=None,
          delay=None, duration=None, extra_times=(), step=1.7e-12, tail=2e-9, power=None, vdiff=None,
          seed=1):
    """Laser current of an ideal driver, sampled on a jittered grid.

    The 50% point of the edge into bit k lies at T0 + latency + k*UI + delay(k, rising) with linear
    edges of rise, fall or duration(k, rising), or the edge starts there with a single pole of time
    constant tau.
    """
    bits = list(patterns.bits(pattern) if bits is None else bits)
    stop = T0 + len(bits) * UNIT + tail
    rng = np.random.default_rng(seed)
    time = np.cumsum(step * (0.5 + rng.random(int(stop / step) + 10)))
    time = np.concatenate(([0.0], time[time < stop], [stop], np.asarray(extra_times, dtype=float)))
    time = np.unique(time)

    laser = np.full(len(time), (ONE + ZERO) / 2)
    previous = laser[0]
    for k, bit in enumerate(bits):
        level = ONE if bit else ZERO
        if level == previous:
            continue
        rising = level > previous
        centre = T0 + latency + k * UNIT + (delay(k, rising) if delay else 0.0)
        if tau is None:
            length = duration(k, rising) if duration else rise if rising else fall
            shape = np.clip((time - centre) / length + 0.5, 0, 1)
        else:
            shape = np.where(time > centre, -np.expm1(-np.clip(time - centre, 0, None) / tau), 0.0)
        laser += (level - previous) * shape
        previous = level

    power_values = np.full(len(time), 0.07) if power is None else power(time)
    vdiff_values = np.zeros(len(time)) if vdiff is None else vdiff(time)
    return Wave(time, laser, vdiff_values, power_values)


def write(path, wave):
    columns = np.column_stack([wave.time, wave.laser, wave.time, wave.vdiff, wave.time, wave.power])
    np.savetxt(path, columns, fmt="%.12e")
    return str(path)


def figure(wave, name, pattern="pattern16"):
    return Eye(wave, pattern, RATE, t0=T0).figure(name)


def centre(k, latency=LATENCY):
    return T0 + latency + (k + 0.5) * UNIT


# PATTERNS
def test_pattern_lengths_and_windows():
    assert patterns.bits("pattern16") == [int(b) for b in "1111000010100110" * 2]
    assert patterns.judged("pattern16") == (16, 16)
    prbs = patterns.bits("prbs7")
    assert len(prbs) == 143
    assert patterns.judged("prbs7") == (16, 127)
    period = prbs[16:]
    assert prbs[:16] == period[-16:]
    assert sum(period) == 64
    assert period[:8] == [1, 1, 1, 1, 1, 1, 1, 0]
    extended = period * 2
    assert all(extended[n] == extended[n - 6] ^ extended[n - 7] for n in range(7, 254))


def test_pwl_points():
    points = patterns.pwl("pattern16", RATE, T0, 50e-12, 0.95, 0.85, 0.9)
    times = [time for time, _ in points]
    assert all(b > a for a, b in zip(times, times[1:]))
    assert points[:3] == [(0.0, 0.9), (T0, 0.9), (pytest.approx(T0 + 50e-12), 0.95)]
    # first change is the fall into bit 4
    assert points[3] == (pytest.approx(T0 + 4 * UNIT), 0.95)
    assert points[4] == (pytest.approx(T0 + 4 * UNIT + 50e-12), 0.85)
    assert points[-1] == (pytest.approx(T0 + 32 * UNIT), 0.85)


def test_pwl_cli():
    arguments = ["prbs7", "--rate", "2.5e9", "--t0", "1e-9", "--edge", "40e-12", "--high", "0.1", "--low", "-0.1",
                 "--mid", "0"]
    result = subprocess.run([sys.executable, "-m", "vdmeasure.patterns", *arguments], cwd=ROOT, capture_output=True,
                            text=True, timeout=30)
    assert result.returncode == 0, result.stderr
    text = result.stdout.strip()
    assert text.startswith("pwl(") and text.endswith(")") and "\n" not in text
    values = [float(field) for field in text[4:-1].split()]
    expected = patterns.pwl("prbs7", 2.5e9, 1e-9, 40e-12, 0.1, -0.1, 0.0)
    assert values == pytest.approx([number for point in expected for number in point], rel=1e-9, abs=1e-15)


# TIMING
def test_latency_and_pulse_width_distortion():
    wave = synth(delay=lambda k, rising: 10e-12 if rising else -4e-12)
    assert figure(wave, "pwd_ps") == pytest.approx(14, abs=0.5)
    # four rising and four falling edges in the judged window, so the mean offset is +3 ps
    assert figure(wave, "latency_ps") == pytest.approx((LATENCY + 3e-12) * 1e12, abs=0.5)
    assert figure(wave, "bit_errors") == 0


def test_pulse_width_distortion_with_late_falls():
    late_fall = synth(delay=lambda k, rising: -3e-12 if rising else 9e-12)
    assert figure(late_fall, "pwd_ps") == pytest.approx(12, abs=0.5)


def test_deterministic_jitter_from_alternating_edges():
    sign = itertools.cycle([1, -1])
    wave = synth("prbs7", delay=lambda k, rising: 8e-12 * next(sign), latency=260e-12)
    assert figure(wave, "dj_ps", "prbs7") == pytest.approx(16, abs=0.5)
    assert figure(wave, "bit_errors", "prbs7") == 0
    # 64 edges in the period, half of them late
    assert figure(wave, "latency_ps", "prbs7") == pytest.approx(260, abs=0.5)


def test_deterministic_jitter_from_one_late_edge():
    wave = synth("prbs7", delay=lambda k, rising: 12e-12 if k == 70 else 0.0)
    assert figure(wave, "dj_ps", "prbs7") == pytest.approx(12, abs=0.5)


def test_clean_prbs_has_no_jitter():
    wave = synth("prbs7")
    assert figure(wave, "dj_ps", "prbs7") < 0.5
    assert figure(wave, "latency_ps", "prbs7") == pytest.approx(137, abs=0.5)
    assert figure(wave, "eye_pct", "prbs7") == pytest.approx(100, abs=0.1)
    assert figure(wave, "amplitude_ma", "prbs7") == pytest.approx(8, abs=1e-3)


@pytest.mark.parametrize("rise, fall", [(100e-12, 150e-12), (150e-12, 100e-12)])
def test_rise_and_fall_linear(rise, fall):
    wave = synth(rise=rise, fall=fall)
    assert figure(wave, "rise_ps") == pytest.approx(0.6 * rise * 1e12, abs=0.5)
    assert figure(wave, "fall_ps") == pytest.approx(0.6 * fall * 1e12, abs=0.5)


def test_rise_and_fall_single_pole():
    wave = synth(tau=30e-12)
    expected = 30 * np.log(4)
    assert figure(wave, "rise_ps") == pytest.approx(expected, abs=1.0)
    assert figure(wave, "fall_ps") == pytest.approx(expected, abs=1.0)


def test_rise_uses_only_edges_after_long_runs():
    # pattern16 has one rise after four zeros (into bit 24) and one fall after four ones (into bit 20)
    def duration(k, rising):
        return {24: 100e-12, 20: 150e-12}.get(k, 40e-12)

    wave = synth(duration=duration)
    assert figure(wave, "rise_ps") == pytest.approx(60, abs=0.5)
    assert figure(wave, "fall_ps") == pytest.approx(90, abs=0.5)


# BIT ERRORS
def test_one_flipped_bit():
    bits = patterns.bits("pattern16")
    bits[21] ^= 1
    assert figure(synth(bits=bits), "bit_errors") == 1


def test_flipped_bit_in_lead_in_is_not_judged():
    bits = patterns.bits("pattern16")
    bits[5] ^= 1
    assert figure(synth(bits=bits), "bit_errors") == 0


def test_inverted_waveform_is_flagged():
    wave = synth()
    wave.laser = ONE + ZERO - wave.laser
    with pytest.raises(MeasureError, match="inverted.*all 16 judged bits"):
        figure(wave, "bit_errors")


# VERTICAL EYE
def dipped(bumps):
    """Clean pattern16 with narrow triangles (bit, offset from centre in UI, height in A)."""
    tips = [centre(k) + offset * UNIT for k, offset, _ in bumps]
    wave = synth(rise=40e-12, fall=40e-12, extra_times=tips)
    for (k, offset, height), tip in zip(bumps, tips):
        wave.laser += height * np.clip(1 - np.abs(wave.time - tip) / 3e-12, 0, None)
    return wave


def test_eye_with_dip_inside_window():
    amplitude = ONE - ZERO
    wave = dipped([(17, 0.03, -0.2 * amplitude), (21, -0.03, 0.1 * amplitude)])
    assert figure(wave, "eye_pct") == pytest.approx(70, abs=0.2)
    assert figure(wave, "amplitude_ma") == pytest.approx(8, abs=1e-3)


def test_eye_ignores_dip_outside_window():
    amplitude = ONE - ZERO
    wave = dipped([(17, 0.08, -0.4 * amplitude), (21, -0.03, 0.1 * amplitude)])
    assert figure(wave, "eye_pct") == pytest.approx(90, abs=0.2)


@pytest.mark.parametrize("early, late", [(0.3, 0.2), (0.2, 0.3)])
def test_eye_takes_worst_bit_in_either_order(early, late):
    amplitude = ONE - ZERO
    wave = dipped([(17, 0.03, -early * amplitude), (29, -0.04, -late * amplitude), (21, 0.02, 0.1 * amplitude)])
    assert figure(wave, "eye_pct") == pytest.approx(60, abs=0.2)


def test_closed_eye_is_negative():
    amplitude = ONE - ZERO
    wave = dipped([(26, 0.02, -0.7 * amplitude), (22, 0.02, 0.6 * amplitude)])
    assert figure(wave, "eye_pct") == pytest.approx(-30, abs=0.2)


# AVERAGES
def test_power_and_pin_constant():
    wave = synth(power=lambda t: np.full(len(t), 0.0625), vdiff=lambda t: np.full(len(t), 1.5e-3))
    assert figure(wave, "power_mw") == pytest.approx(62.5, abs=1e-6)
    assert figure(wave, "pin_mean_mv") == pytest.approx(1.5, abs=1e-6)


def test_power_and_pin_ramp():
    wave = synth(power=lambda t: 0.05 + 1e6 * t, vdiff=lambda t: -2e-3 + 1e5 * t)
    middle = T0 + 24 * UNIT
    assert figure(wave, "power_mw") == pytest.approx((0.05 + 1e6 * middle) * 1e3, abs=1e-6)
    assert figure(wave, "pin_mean_mv") == pytest.approx((-2e-3 + 1e5 * middle) * 1e3, abs=1e-6)


@pytest.mark.parametrize("pattern, expected", [("pattern16", 0.0), ("prbs7", 100 / 127)])
def test_pin_mean_of_pattern_source(pattern, expected):
    positive = patterns.pwl(pattern, RATE, T0, 40e-12, 0.95, 0.85, 0.9)
    negative = patterns.pwl(pattern, RATE, T0, 40e-12, 0.85, 0.95, 0.9)
    corners = [time for time, _ in positive]

    def vdiff(time):
        return (np.interp(time, *zip(*positive)) - np.interp(time, *zip(*negative)))

    wave = synth(pattern, vdiff=vdiff, extra_times=corners)
    assert figure(wave, "pin_mean_mv", pattern) == pytest.approx(expected, abs=1e-6)


# LASER LEVELS AND SPLIT
THERMAL_27C = 8.617333e-5 * 300.15
TARGETS = {"bias_ma": 2.0, "imod_ma": 8.0, "rback_ohm": 50.0, "laser_rs_ohm": 60.0, "laser_n": 2.0, "temp_c": 27.0}


def write_targets(path, targets=TARGETS, drop=None):
    path.write_text("".join(f"{name} = {value}\n" for name, value in targets.items() if name != drop))
    return str(path)


def laser_eye(wave, targets=TARGETS):
    return Eye(wave, "pattern16", RATE, t0=T0, targets=dict(targets))


def test_laser_levels_and_mean():
    eye = laser_eye(synth())
    assert eye.figure("one_ma") == pytest.approx(10.0, abs=1e-4)
    assert eye.figure("zero_ma") == pytest.approx(2.0, abs=1e-4)
    assert eye.figure("mean_ma") == pytest.approx(6.0, abs=1e-3)


def test_laser_mean_follows_the_latency():
    # A slow ramp that averages to zero over the delayed judged window. The window as sent lies
    # 1.2 ns earlier and would read 0.12 mA low.
    latency = 1.2e-9
    middle = T0 + latency + 23.5 * UNIT
    wave = synth(latency=latency)
    wave.laser = wave.laser + 1e5 * (wave.time - middle)
    assert laser_eye(wave).figure("mean_ma") == pytest.approx(6.0, abs=0.01)


def test_mean_error_sign_and_scale():
    wave = synth()
    assert laser_eye(wave).figure("mean_error_pct") == pytest.approx(0.0, abs=0.02)
    low_bias = dict(TARGETS, bias_ma=1.0)      # target 5 mA, laser 6 mA
    assert laser_eye(wave, low_bias).figure("mean_error_pct") == pytest.approx(20.0, abs=0.02)
    high_bias = dict(TARGETS, bias_ma=4.0)     # target 8 mA
    assert laser_eye(wave, high_bias).figure("mean_error_pct") == pytest.approx(-25.0, abs=0.02)


def test_split_known_answer():
    # Zlaser = 60 + 2 Vt / 6 mA, 68.63 ohm at 27 C; an 8 mA swing is the split of 18.98 mA.
    impedance = 60 + 2 * THERMAL_27C / 6e-3
    imod = 8.0 * (50 + impedance) / 50
    wave = synth()
    matched = laser_eye(wave, dict(TARGETS, imod_ma=imod, bias_ma=6.0 - imod / 2))
    assert matched.figure("split_ma") == pytest.approx(8.0, abs=2e-3)
    assert matched.figure("swing_error_pct") == pytest.approx(0.0, abs=0.03)
    nominal = laser_eye(wave)
    split = 8.0 * 50 / (50 + impedance)
    assert nominal.figure("split_ma") == pytest.approx(split, abs=1e-3)
    assert nominal.figure("swing_error_pct") == pytest.approx((8.0 - split) / split * 100, abs=0.05)


def test_split_follows_temperature():
    hot = laser_eye(synth(), dict(TARGETS, temp_c=85.0))
    impedance = 60 + 2 * 8.617333e-5 * 358.15 / 6e-3
    assert hot.figure("split_ma") == pytest.approx(8.0 * 50 / (50 + impedance), abs=1e-3)


def test_laser_mean_of_a_truncated_waveform_fails():
    # The pattern is complete, but the driver delay pushes the last judged bit past the end.
    eye = laser_eye(synth(latency=300e-12, tail=100e-12))
    with pytest.raises(MeasureError, match="before the last judged bit"):
        eye.figure("mean_ma")


def test_split_needs_targets():
    eye = Eye(synth(), "pattern16", RATE, t0=T0)
    assert eye.figure("mean_ma") == pytest.approx(6.0, abs=1e-3)
    for name in ("split_ma", "mean_error_pct", "swing_error_pct"):
        with pytest.raises(MeasureError, match="--targets"):
            eye.figure(name)


def test_cli_laser_figures(tmp_path):
    path = write(tmp_path / "wave.txt", synth(step=3e-12))
    targets = write_targets(tmp_path / "laser.txt")
    result = run("--wave", path, "--pattern", "pattern16", "--rate", "2.5e9", "--targets", targets,
                 "--figures", "one_ma,zero_ma,mean_ma,mean_error_pct,swing_error_pct")
    assert result.returncode == 0, result.stderr
    values = parse(result.stdout)
    assert values["one_ma"] == pytest.approx(10.0, abs=1e-3)
    assert values["zero_ma"] == pytest.approx(2.0, abs=1e-3)
    assert values["mean_ma"] == pytest.approx(6.0, abs=1e-3)
    assert values["mean_error_pct"] == pytest.approx(0.0, abs=0.02)
    assert values["swing_error_pct"] > 100


@pytest.mark.parametrize("damage, message", [
    (lambda path: path.unlink(), "not found"),
    (lambda path: write_targets(path, drop="rback_ohm"), "no rback_ohm"),
    (lambda path: path.write_text(path.read_text()[:40]), "line 3"),
    (lambda path: path.write_text(path.read_text().replace("50.0", "nan")), "expected name = number"),
    (lambda path: path.write_text(path.read_text().replace("= 60.0", "= ")), "expected name = number"),
    (lambda path: write_targets(path, dict(TARGETS, rback_ohm=0.0)), "must be positive"),
])
def test_cli_rejects_bad_targets(tmp_path, capsys, damage, message):
    path = write(tmp_path / "wave.txt", synth())
    targets = tmp_path / "laser.txt"
    write_targets(targets)
    damage(targets)
    assert main(["--wave", path, "--pattern", "pattern16", "--rate", "2.5e9", "--targets", str(targets),
                 "--figures", "mean_ma,swing_error_pct"]) != 0
    captured = capsys.readouterr()
    assert captured.out == "" and message in captured.err


def test_two_column_file_without_power(tmp_path):
    wave = synth()
    path = tmp_path / "two.txt"
    np.savetxt(path, np.column_stack([wave.time, wave.laser]), fmt="%.12e")
    short = read_wave(path)
    assert short.power is None and short.vdiff is None
    assert figure(short, "bit_errors") == 0
    with pytest.raises(MeasureError, match="no supply power"):
        figure(short, "power_mw")
    with pytest.raises(MeasureError, match="6|columns"):
        read_wave(path, vectors=3)


# COMMAND LINE
def run(*arguments, env=None):
    return subprocess.run([sys.executable, "-m", "vdmeasure", *arguments], cwd=ROOT, capture_output=True,
                          text=True, timeout=60, env=env)


def parse(stdout):
    values = {}
    for line in stdout.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


def test_cli_pattern16_with_plot(tmp_path):
    path = write(tmp_path / "wave.txt", synth(rise=100e-12, fall=150e-12, step=3e-12))
    plot = tmp_path / "eye.png"
    result = run("--wave", path, "--pattern", "pattern16", "--rate", "2.5e9", "--plot", str(plot))
    assert result.returncode == 0, result.stderr
    values = parse(result.stdout)
    assert list(values) == ["bit_errors", "rise_ps", "fall_ps", "pwd_ps", "power_mw", "pin_mean_mv", "amplitude_ma"]
    assert values["bit_errors"] == 0
    assert values["rise_ps"] == pytest.approx(60, abs=0.5)
    assert values["fall_ps"] == pytest.approx(90, abs=0.5)
    assert values["power_mw"] == pytest.approx(70, abs=1e-3)
    assert values["amplitude_ma"] == pytest.approx(8, abs=1e-3)
    header = plot.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    width, height = struct.unpack(">II", header[16:24])
    assert (width, height) == (600, 400)


def test_cli_prbs7_from_signoff_dir(tmp_path):
    write(tmp_path / "wave.txt", synth("prbs7", step=3e-12))
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = run("--pattern", "prbs7", "--rate", "2.5e9", env=env)
    assert result.returncode == 0, result.stderr
    values = parse(result.stdout)
    assert list(values) == ["dj_ps", "eye_pct", "bit_errors", "pin_mean_mv", "amplitude_ma"]
    assert values["dj_ps"] < 0.5
    assert values["eye_pct"] == pytest.approx(100, abs=0.1)


def test_cli_figure_choice(tmp_path, capsys):
    path = write(tmp_path / "wave.txt", synth("prbs7", step=3e-12))
    assert main(["--wave", path, "--pattern", "prbs7", "--rate", "2.5e9", "--figures", "eye_pct,pin_mean_mv"]) == 0
    assert list(parse(capsys.readouterr().out)) == ["eye_pct", "pin_mean_mv"]


def truncated_text(text):
    lines = text.splitlines(keepends=True)
    return "".join(lines[:len(lines) // 3])


def cut_mid_line(text):
    return text[:len(text) // 2 + 7]


def garbled_field(text):
    lines = text.splitlines()
    fields = lines[500].split()
    fields[3] = "1.2e-3x"
    lines[500] = " ".join(fields)
    return "\n".join(lines)


def garbled_line(text):
    lines = text.splitlines()
    lines[500] = "Error: no such vector"
    return "\n".join(lines)


def missing_column(text):
    lines = text.splitlines()
    lines[500] = " ".join(lines[500].split()[:5])
    return "\n".join(lines)


def with_nan(text):
    lines = text.splitlines()
    fields = lines[800].split()
    fields[1] = "nan"
    lines[800] = " ".join(fields)
    return "\n".join(lines)


@pytest.mark.parametrize("damage, message", [
    (lambda text: "", "empty"),
    (lambda text: "\n\n", "empty"),
    (truncated_text, "before the pattern ends"),
    (cut_mid_line, "columns"),
    (garbled_field, "cannot read '1.2e-3x'"),
    (garbled_line, "columns"),
    (missing_column, "columns"),
    (with_nan, "not finite"),
])
def test_cli_rejects_bad_file(tmp_path, damage, message):
    good = tmp_path / "good.txt"
    write(good, synth(step=4e-12))
    bad = tmp_path / "bad.txt"
    bad.write_text(damage(good.read_text()))
    result = run("--wave", str(bad), "--pattern", "pattern16", "--rate", "2.5e9")
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr
    assert len(result.stderr.strip().splitlines()) == 1


def test_cli_rejects_missing_file(tmp_path):
    result = run("--wave", str(tmp_path / "absent.txt"), "--pattern", "pattern16", "--rate", "2.5e9")
    assert result.returncode != 0 and result.stdout == ""
    assert "not found" in result.stderr


def test_cli_needs_all_three_vectors(tmp_path, capsys):
    wave = synth()
    path = tmp_path / "two.txt"
    np.savetxt(path, np.column_stack([wave.time, wave.laser]), fmt="%.12e")
    assert main(["--wave", str(path), "--pattern", "pattern16", "--rate", "2.5e9", "--figures", "bit_errors"]) != 0
    captured = capsys.readouterr()
    assert captured.out == "" and "columns" in captured.err


def test_cli_without_wave_or_signoff_dir(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert main(["--pattern", "pattern16", "--rate", "2.5e9"]) != 0
    captured = capsys.readouterr()
    assert captured.out == "" and "SIGNOFF_DIR" in captured.err


def faint_with_spike(wave):
    wave.laser = 6e-3 + 0.005 * (wave.laser - 6e-3)
    wave.laser[np.argmin(np.abs(wave.time - centre(22)))] += 2e-3


@pytest.mark.parametrize("change, message", [
    (lambda wave: setattr(wave, "laser", np.full(len(wave.time), 5e-3)), "flat"),
    (lambda wave: setattr(wave, "laser", ONE + ZERO - wave.laser), "inverted"),
    (faint_with_spike, "levels not separated"),
])
def test_cli_prints_nothing_for_broken_eye(tmp_path, capsys, change, message):
    wave = synth()
    change(wave)
    path = write(tmp_path / "wave.txt", wave)
    assert main(["--wave", path, "--pattern", "pattern16", "--rate", "2.5e9"]) != 0
    captured = capsys.readouterr()
    assert captured.out == "" and message in captured.err


def test_missing_edge_blocks_timing_figures(capsys, tmp_path):
    bits = patterns.bits("pattern16")
    bits[20] = 1   # the fall after the four ones moves one bit later
    path = write(tmp_path / "wave.txt", synth(bits=bits))
    assert main(["--wave", path, "--pattern", "pattern16", "--rate", "2.5e9"]) != 0
    captured = capsys.readouterr()
    assert captured.out == "" and "bit 20" in captured.err and "1 bit errors" in captured.err


# NGSPICE ROUND TRIP
DECK = """* pattern source into an rc, laser current from a behavioural source
vp inp 0 {positive}
vn inn 0 {negative}
rp inp a 1k
cp a 0 50f
rn inn b 1k
cn b 0 50f
bl las 0 v = 6e-3 + 40e-3 * (v(a) - v(b))
rl las 0 1
bp supply 0 v = 0.05 + 0.2 * abs(v(a) - v(b))
rp2 supply 0 1meg
.tran 1p {stop} 0 2p
.control
run
let i_laser = v(las)
let vdiff = v(inp) - v(inn)
let psupply = v(supply)
wrdata wave.txt i_laser vdiff psupply
quit
.endc
.end
"""


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice not installed")
def test_ngspice_wrdata_round_trip(tmp_path):
    source = [patterns.pwl_text(patterns.pwl("prbs7", RATE, T0, 40e-12, high, low, 0.9))
              for high, low in ((0.95, 0.85), (0.85, 0.95))]
    (tmp_path / "deck.sp").write_text(DECK.format(positive=source[0], negative=source[1], stop="60n"))
    subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, timeout=60, check=True)

    result = run("--wave", str(tmp_path / "wave.txt"), "--pattern", "prbs7", "--rate", "2.5e9", "--figures",
                 "dj_ps,eye_pct,bit_errors,pin_mean_mv,amplitude_ma,power_mw")
    assert result.returncode == 0, result.stderr
    values = parse(result.stdout)
    assert values["bit_errors"] == 0
    assert values["dj_ps"] < 0.5
    assert 95 < values["eye_pct"] <= 100
    assert values["pin_mean_mv"] == pytest.approx(100 / 127, abs=0.01)
    assert values["amplitude_ma"] == pytest.approx(8, abs=0.2)
    # 70 mW between edges, less during each edge
    assert 65 < values["power_mw"] < 70
