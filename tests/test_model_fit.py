import math

import numpy as np
import pytest

from model import fit


def sweep_of(function, half=fit.SWEEP_HALF, points=fit.SWEEP_POINTS):
    inputs = np.linspace(-half, half, points)
    return np.column_stack((inputs, function(inputs)))


# POLE AND GAIN
def test_one_pole_recovers_gain_and_pole():
    frequency = np.logspace(7, math.log10(40e9), 400)
    response = 1.7 / (1 + 1j * frequency / 4.2e9)
    gain, pole = fit.one_pole(frequency, response, "test")
    assert gain == pytest.approx(1.7, rel=1e-3)
    assert pole == pytest.approx(4.2e9, rel=0.02)


def test_one_pole_tells_two_poles_apart():
    frequency = np.logspace(7, math.log10(40e9), 400)
    _, slow = fit.one_pole(frequency, 2 / (1 + 1j * frequency / 2e9), "slow")
    _, fast = fit.one_pole(frequency, 2 / (1 + 1j * frequency / 8e9), "fast")
    assert fast / slow == pytest.approx(4, rel=0.05)


def test_one_pole_fails_on_a_flat_response():
    frequency = np.logspace(7, 10, 100)
    with pytest.raises(fit.FitError):
        fit.one_pole(frequency, np.full(frequency.shape, 1.5 + 0j), "flat")
    gain, pole = fit.one_pole(frequency, np.full(frequency.shape, 1.5 + 0j), "flat", flat_ok=True)
    assert (gain, pole) == (pytest.approx(1.5), frequency[-1])


# LIMITING LEVEL
def test_limiting_level_recovers_a_tanh_stage():
    level, gain = 0.45, 1.9
    sweep = sweep_of(lambda x: level * np.tanh(gain * x / level))
    assert fit.limiting_level(sweep, gain, 0.2, "test") == pytest.approx(level, rel=0.01)


def test_limiting_level_of_a_linear_stage_is_its_ceiling():
    sweep = sweep_of(lambda x: 1.6 * x)
    assert fit.limiting_level(sweep, 1.6, 0.05, "test") == pytest.approx(1.6 * fit.SWEEP_HALF)


def test_odd_value_ignores_an_offset_and_keeps_the_sign():
    sweep = sweep_of(lambda x: 0.3 * x + 0.1)
    assert fit.odd_value(sweep, 0.2, "test") == pytest.approx(0.06)
    inverted = sweep_of(lambda x: -0.3 * x + 0.1)
    assert fit.odd_value(inverted, 0.2, "test") == pytest.approx(-0.06)


def test_odd_value_fails_outside_the_sweep():
    with pytest.raises(fit.FitError):
        fit.odd_value(sweep_of(lambda x: x), 2 * fit.SWEEP_HALF, "test")


# OUTPUT PAIR
def test_switching_voltage_recovers_a_tanh_pair():
    vswitch, tail, standing = 0.13, 8.6e-3, -5.6e-3
    pair = sweep_of(lambda x: standing + tail * 0.5 * (1 + np.tanh(x / vswitch)))
    assert fit.switching_voltage(pair, 0.25) == pytest.approx(vswitch, rel=0.01)


def test_switching_voltage_fails_on_a_pair_that_steers_backwards():
    pair = sweep_of(lambda x: -8.6e-3 * 0.5 * (1 + np.tanh(x / 0.13)))
    with pytest.raises(fit.FitError):
        fit.switching_voltage(pair, 0.25)


# PRINTED FIGURES
def test_printed_reads_one_value():
    assert fit.printed("a = 1\nhigh_max_ma = 8.61\n", "high_max_ma", "test") == pytest.approx(8.61)


@pytest.mark.parametrize("text", ["", "high_max_ma = 8.6\nhigh_max_ma = 8.7\n", "high_max_ma = nan\n",
                                  "high_max_ma = eight\n"])
def test_printed_fails_on_missing_repeated_or_garbled_values(text):
    with pytest.raises(fit.FitError):
        fit.printed(text, "high_max_ma", "test")


def test_read_complex_fails_on_a_missing_or_short_file(tmp_path):
    with pytest.raises(fit.FitError):
        fit.read_complex(str(tmp_path / "absent.txt"), 1, "test")
    short = tmp_path / "short.txt"
    short.write_text("1e7 1 0\n2e7 1 0\n")
    with pytest.raises(fit.FitError):
        fit.read_complex(str(short), 1, "test")


# OUTPUT POLE
def grid():
    return np.arange(0, fit.STEP_END + 0.2e-9, fit.STEP_GRID)


def test_step_input_has_both_levels_and_edges():
    time = grid()
    difference = fit.step_input(time)
    assert difference[0] == pytest.approx(-fit.INPUT_AMPLITUDE)
    assert np.interp(fit.STEP_FALL, time, difference) == pytest.approx(fit.INPUT_AMPLITUDE)
    assert difference[-1] == pytest.approx(-fit.INPUT_AMPLITUDE)


def test_lowpass_reaches_63_percent_after_one_time_constant():
    time = grid()
    target = (time > 1e-9).astype(float)
    output = fit.lowpass(time, target, 5e9)
    tau = 1 / (2 * math.pi * 5e9)
    assert np.interp(1e-9 + tau, time, output) == pytest.approx(1 - math.exp(-1), abs=0.01)


@pytest.mark.parametrize("rise, fall", [(100e-12, 50e-12), (50e-12, 100e-12)])
def test_edge_times_of_linear_edges(rise, fall):
    time = grid()
    wave = np.clip((time - fit.STEP_RISE) / rise, 0, 1) - np.clip((time - fit.STEP_FALL) / fall, 0, 1)
    assert fit.edge_times(time, wave, "test") == pytest.approx((0.6 * rise, 0.6 * fall), rel=0.02)


def test_edge_times_fail_on_an_inverted_or_flat_wave():
    time = grid()
    wave = np.clip((time - fit.STEP_RISE) / 100e-12, 0, 1) - np.clip((time - fit.STEP_FALL) / 100e-12, 0, 1)
    with pytest.raises(fit.FitError):
        fit.edge_times(time, -wave, "inverted")
    with pytest.raises(fit.FitError):
        fit.edge_times(time, np.zeros_like(time), "flat")


@pytest.mark.parametrize("pole", [2e9, 8e9])
def test_output_pole_recovers_the_pole_of_a_tanh_pair(pole):
    time = grid()
    stage4 = fit.lowpass(time, 0.35 * np.tanh(3 * fit.step_input(time) / 0.35), 3e9)
    sink = 2e-3 + 4e-3 * np.tanh(fit.lowpass(time, stage4, pole) / 0.13)
    assert fit.output_pole(time, stage4, sink, 0.13) == pytest.approx(pole, rel=0.05)


def test_output_pole_follows_the_rising_edge():
    time = grid()
    stage4 = fit.lowpass(time, 0.35 * np.tanh(3 * fit.step_input(time) / 0.35), 3e9)
    rising = fit.lowpass(time, stage4, 3e9)
    turn = np.argmax(time >= fit.STEP_FALL)
    falling = fit.lowpass(time[turn:], np.r_[rising[turn], stage4[turn + 1:]], 1.5e9)
    sink = 2e-3 + 4e-3 * np.tanh(np.r_[rising[:turn], falling] / 0.13)
    assert fit.output_pole(time, stage4, sink, 0.13) == pytest.approx(3e9, rel=0.05)
