from dataclasses import dataclass, replace
from functools import cached_property

import numpy as np

from . import laser, patterns
from .wave import MeasureError

EYE_WINDOW = 0.05      # half width of the vertical eye window, UI
RUN_LENGTH = 4         # bits of one value before an edge used for rise and fall
GRID = 64              # correlation samples per UI
SEPARATION = 0.1       # least level difference, share of the peak-to-peak current
SETTLED = 1e-14        # phase step that ends the refinement, s

FIGURES = ("bit_errors", "rise_ps", "fall_ps", "pwd_ps", "dj_ps", "eye_pct", "power_mw",
           "pin_mean_mv", "amplitude_ma", "latency_ps", "one_ma", "zero_ma", "mean_ma",
           "split_ma", "mean_error_pct", "swing_error_pct")

DEFAULT_FIGURES = {
    "pattern16": ("bit_errors", "rise_ps", "fall_ps", "pwd_ps", "power_mw", "pin_mean_mv", "amplitude_ma"),
    "prbs7": ("dj_ps", "eye_pct", "bit_errors", "pin_mean_mv", "amplitude_ma"),
    "prbs15": ("dj_ps", "eye_pct", "bit_errors", "pin_mean_mv", "amplitude_ma"),
}


@dataclass
class Lock:
    latency: float         # s, from the first bit start to the laser-current boundary
    one: float             # A
    zero: float            # A
    threshold: float       # A
    edges: np.ndarray      # boundary index k of every judged transition (from bit k-1 to bit k)
    rising: np.ndarray     # bool per edge
    offsets: np.ndarray    # s per edge, NaN where no crossing was found
    centres: np.ndarray    # s per judged bit


def crossings(time, value, level):
    """Times where the piecewise-linear waveform crosses level, split into rising and falling."""
    above = value > level
    rise = np.flatnonzero(~above[:-1] & above[1:])
    fall = np.flatnonzero(above[:-1] & ~above[1:])

    def interpolate(index):
        fraction = (level - value[index]) / (value[index + 1] - value[index])
        return time[index] + fraction * (time[index + 1] - time[index])

    return interpolate(rise), interpolate(fall)


def nearest(times, expected, reach):
    """Per expected time, the nearest of the sorted times within reach, or NaN."""
    found = np.full(len(expected), np.nan)
    if len(times) == 0:
        return found
    index = np.searchsorted(times, expected)
    before = times[np.clip(index - 1, 0, len(times) - 1)]
    after = times[np.clip(index, 0, len(times) - 1)]
    pick = np.where(np.abs(after - expected) < np.abs(before - expected), after, before)
    close = np.abs(pick - expected) <= reach
    found[close] = pick[close]
    return found


def time_mean(time, value, start, stop):
    """Trapezoidal mean of a piecewise-linear waveform over [start, stop]."""
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]))
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2 / (stop - start))


class Eye:
    def __init__(self, wave, pattern, rate, t0=1e-9, max_latency=4e-9, targets=None):
        if not rate > 0:
            raise MeasureError(f"bit rate {rate:g} must be positive")
        # Keep every column contiguous. A column sliced from the file's table is strided, and
        # np.interp and np.searchsorted would copy it on every call of the per-bit loops.
        self.wave = replace(wave, **{name: np.ascontiguousarray(getattr(wave, name))
                                     for name in ("time", "laser", "vdiff", "power")
                                     if getattr(wave, name) is not None})
        self.pattern = pattern
        self.bits = np.array(patterns.bits(pattern))
        self.first, self.count = patterns.judged(pattern)
        self.unit = 1.0 / rate
        self.t0 = t0
        self.max_latency = max_latency
        self.targets = targets

        # COVERAGE
        time = wave.time
        stop = t0 + len(self.bits) * self.unit
        if time[0] > t0:
            raise MeasureError(f"waveform starts at {time[0] * 1e9:.4g} ns, after the first bit "
                               f"at {t0 * 1e9:.4g} ns")
        if time[-1] < stop:
            raise MeasureError(f"waveform ends at {time[-1] * 1e9:.4g} ns, before the pattern ends "
                               f"at {stop * 1e9:.4g} ns")
        inside = np.count_nonzero((time >= t0) & (time <= stop))
        if inside < 4 * len(self.bits):
            raise MeasureError(f"too few samples: {inside} during the {len(self.bits)}-bit pattern, "
                               f"need at least 4 per bit")

    # FIGURES
    def figure(self, name):
        if name not in FIGURES:
            raise MeasureError(f"unknown figure {name!r}, expected one of {', '.join(FIGURES)}")
        return float(getattr(self, name)())

    def bit_errors(self):
        lock = self.lock
        sample = np.interp(lock.centres, self.wave.time, self.wave.laser)
        judged = self.bits[self.first:self.first + self.count]
        return np.count_nonzero((sample > lock.threshold) != (judged == 1))

    def amplitude_ma(self):
        return (self.lock.one - self.lock.zero) * 1e3

    def one_ma(self):
        return self.lock.one * 1e3

    def zero_ma(self):
        return self.lock.zero * 1e3

    def mean_ma(self):
        # The window is the judged one delayed by the latency and moved back by half a UI, so that both
        # ends lie on eye centres and no edge is cut in half. The lead-in repeats the last judged bit.
        start = self.t0 + self.lock.latency + (self.first - 0.5) * self.unit
        return time_mean(self.wave.time, self.wave.laser, start, start + self.count * self.unit) * 1e3

    def split_ma(self):
        return laser.split_ma(self.needs_targets("split_ma"), self.mean_ma())

    def mean_error_pct(self):
        expected = laser.mean_target_ma(self.needs_targets("mean_error_pct"))
        return (self.mean_ma() - expected) / expected * 100

    def swing_error_pct(self):
        split = self.split_ma()
        return (self.amplitude_ma() - split) / split * 100

    def latency_ps(self):
        return self.lock.latency * 1e12

    def dj_ps(self):
        offsets = self.complete_offsets()
        return (offsets.max() - offsets.min()) * 1e12

    def pwd_ps(self):
        offsets = self.complete_offsets()
        rising = self.lock.rising
        if rising.all() or not rising.any():
            raise MeasureError("pulse-width distortion needs rising and falling edges in the judged window")
        return abs(offsets[rising].mean() - offsets[~rising].mean()) * 1e12

    def eye_pct(self):
        lock = self.lock
        time, laser = self.wave.time, self.wave.laser
        judged = self.bits[self.first:self.first + self.count]
        lowest_one, highest_zero = np.inf, -np.inf
        for centre, bit in zip(lock.centres, judged):
            start, stop = centre - EYE_WINDOW * self.unit, centre + EYE_WINDOW * self.unit
            inside = laser[np.searchsorted(time, start, "right"):np.searchsorted(time, stop, "left")]
            ends = np.interp([start, stop], time, laser)
            if bit:
                lowest_one = min(lowest_one, inside.min(initial=np.inf), ends.min())
            else:
                highest_zero = max(highest_zero, inside.max(initial=-np.inf), ends.max())
        return (lowest_one - highest_zero) / (lock.one - lock.zero) * 100

    def rise_ps(self):
        return self.transition_time(rising=True) * 1e12

    def fall_ps(self):
        return self.transition_time(rising=False) * 1e12

    def power_mw(self):
        return self.window_mean(self.wave.power, "supply power") * 1e3

    def pin_mean_mv(self):
        return self.window_mean(self.wave.vdiff, "differential pin voltage") * 1e3

    # HELPERS
    def needs_targets(self, name):
        if self.targets is None:
            raise MeasureError(f"{name} needs the programmed currents and the laser constants (--targets)")
        return self.targets

    def window_mean(self, value, what):
        # Both averages use the transmitted window, not the one delayed by the driver. The lead-in
        # repeats the end of the judged bits, so a delay below the lead-in keeps the same bits.
        if value is None:
            raise MeasureError(f"the wave file has no {what} column")
        start = self.t0 + self.first * self.unit
        return time_mean(self.wave.time, value, start, start + self.count * self.unit)

    def complete_offsets(self):
        lock = self.lock
        missing = np.isnan(lock.offsets)
        if missing.any():
            self.missing_edge(int(np.argmax(missing)))
        return lock.offsets

    def missing_edge(self, edge):
        lock = self.lock
        missing = np.isnan(lock.offsets)
        kind = "rising" if lock.rising[edge] else "falling"
        raise MeasureError(f"no {kind} crossing near the start of bit {lock.edges[edge]} "
                           f"({missing.sum()} of {len(missing)} edges missing, {self.bit_errors()} bit errors)")

    def transition_time(self, rising):
        lock = self.lock
        span = lock.one - lock.zero
        low_rise, low_fall = crossings(self.wave.time, self.wave.laser, lock.zero + 0.2 * span)
        high_rise, high_fall = crossings(self.wave.time, self.wave.laser, lock.zero + 0.8 * span)
        before, after = (low_rise, high_rise) if rising else (high_fall, low_fall)

        durations = []
        kind = "rising" if rising else "falling"
        for edge, (k, is_rising, offset) in enumerate(zip(lock.edges, lock.rising, lock.offsets)):
            if is_rising != rising or k < RUN_LENGTH:
                continue
            if np.any(self.bits[k - RUN_LENGTH:k] == self.bits[k]):
                continue
            if np.isnan(offset):
                self.missing_edge(edge)
            centre = self.t0 + lock.latency + k * self.unit + offset
            start = before[(before <= centre) & (before >= centre - self.unit)]
            stop = after[(after >= centre) & (after <= centre + self.unit)]
            if len(start) == 0 or len(stop) == 0:
                raise MeasureError(f"{kind} edge at bit {k} does not pass both 20% and 80% within one UI")
            durations.append(stop[0] - start[-1])
        if not durations:
            run = "four zeros" if rising else "four ones"
            raise MeasureError(f"the judged window has no {kind} edge after {run}")
        return float(np.mean(durations))

    @cached_property
    def lock(self):
        # The latency is first taken as the lag that maximises the correlation of the mean-removed
        # laser current with the ideal +-0.5 bit sequence. The phase is then refined: every judged
        # transition is matched to the nearest threshold crossing of its direction within half a
        # UI, and the latency moves by the mean crossing offset until that mean is zero. The levels
        # and threshold are taken again at the eye centres of every pass.
        latency = self.coarse_latency()
        judged = self.bits[self.first:self.first + self.count]
        indices = np.arange(self.first, self.first + self.count)
        edges = np.array([k for k in indices if self.bits[k] != self.bits[k - 1]])
        if len(edges) == 0:
            raise MeasureError("the judged window has no transitions")
        rising = self.bits[edges] == 1
        time, laser = self.wave.time, self.wave.laser

        step = np.inf
        for _ in range(30):
            centres = self.t0 + latency + (indices + 0.5) * self.unit
            if centres[-1] + EYE_WINDOW * self.unit > time[-1]:
                raise MeasureError(f"waveform ends at {time[-1] * 1e9:.4g} ns, before the last judged bit "
                                   f"after a driver delay of {latency * 1e12:.0f} ps")
            sample = np.interp(centres, time, laser)
            one, zero = sample[judged == 1].mean(), sample[judged == 0].mean()
            self.check_levels(one, zero, centres)
            threshold = (one + zero) / 2

            expected = self.t0 + latency + edges * self.unit
            rise, fall = crossings(time, laser, threshold)
            reach = self.unit / 2
            found = np.where(rising, nearest(rise, expected, reach), nearest(fall, expected, reach))
            if np.isnan(found).all():
                raise MeasureError("no threshold crossings near the expected edges")
            offsets = found - expected
            step = np.nanmean(offsets)
            latency += step
            offsets -= step
            if abs(step) < SETTLED:
                break
        if abs(step) > 100 * SETTLED:
            raise MeasureError(f"eye phase did not settle (last step {step * 1e12:.3g} ps)")
        return Lock(latency, one, zero, threshold, edges, rising, offsets, centres)

    def check_levels(self, one, zero, centres):
        time = self.wave.time
        span = (time >= centres[0] - self.unit / 2) & (time <= centres[-1] + self.unit / 2)
        swing = np.ptp(self.wave.laser[span])
        if one - zero <= SEPARATION * swing or swing == 0:
            raise MeasureError(f"levels not separated: one {one * 1e3:.4g} mA, zero {zero * 1e3:.4g} mA, "
                               f"peak-to-peak {swing * 1e3:.4g} mA")

    def coarse_latency(self):
        step = self.unit / GRID
        start = max(self.wave.time[0], self.t0 - self.unit)
        before = int(round((self.t0 - start) / step))
        grid = self.t0 + step * np.arange(-before, int((self.wave.time[-1] - self.t0) / step) + 1)
        measured = np.interp(grid, self.wave.time, self.wave.laser)
        if np.ptp(measured) == 0:
            raise MeasureError("laser current is flat")

        ideal = np.zeros(len(grid))
        pattern_samples = len(self.bits) * GRID
        ideal[before:before + pattern_samples] = np.repeat(self.bits - 0.5, GRID)[:len(grid) - before]
        measured -= measured[before:before + pattern_samples].mean()

        # circular correlation, zero padded so no lag wraps onto another
        size = 1 << int(np.ceil(np.log2(2 * len(grid))))
        correlation = np.fft.irfft(np.fft.rfft(measured, size) * np.conj(np.fft.rfft(ideal, size)), size)
        lags = np.arange(-GRID // 2, min(int(self.max_latency / step), len(grid) - before - 1) + 1)
        values = correlation[lags % size]
        best = int(np.argmax(np.abs(values)))
        if values[best] < 0:
            raise MeasureError(f"laser current is inverted against the pattern: all {self.count} judged bits "
                               f"are in error")
        return lags[best] * step
