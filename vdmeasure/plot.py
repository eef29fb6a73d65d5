import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from matplotlib.collections import LineCollection  # noqa: E402

# Traces are drawn as one collection. A PRBS15 period has 32767 of them, and one line artist
# per trace takes tens of seconds to render.
DENSE = 1000           # traces beyond which each is drawn fainter


def traces(eye):
    lock = eye.lock
    unit = eye.unit
    time, laser = eye.wave.time, eye.wave.laser
    segments = []
    for centre in lock.centres:
        start = np.searchsorted(time, centre - unit, "right")
        stop = np.searchsorted(time, centre + unit, "left")
        ends = np.interp([centre - unit, centre + unit], time, laser)
        x = np.concatenate(([-unit], time[start:stop] - centre, [unit])) * 1e12
        y = np.concatenate(([ends[0]], laser[start:stop], [ends[1]])) * 1e3
        segments.append(np.column_stack((x, y)))
    return segments


def eye_diagram(eye, path):
    lock = eye.lock
    unit = eye.unit
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)

    # one trace of two UI per judged bit
    segments = traces(eye)
    alpha = 0.5 if len(segments) <= DENSE else 0.05
    axes.add_collection(LineCollection(segments, colors="tab:blue", linewidths=0.6, alpha=alpha,
                                       rasterized=True))
    low = min(segment[:, 1].min() for segment in segments)
    high = max(segment[:, 1].max() for segment in segments)
    margin = 0.05 * (high - low)

    axes.axhline(lock.threshold * 1e3, color="gray", linewidth=0.6, linestyle="--")
    axes.axvspan(-0.05 * unit * 1e12, 0.05 * unit * 1e12, color="tab:orange", alpha=0.15)
    axes.set_xlim(-unit * 1e12, unit * 1e12)
    axes.set_ylim(low - margin, high + margin)
    axes.set_xlabel("time from eye centre (ps)")
    axes.set_ylabel("laser current (mA)")
    axes.set_title(f"{eye.pattern}, {1 / unit / 1e9:g} Gb/s, delay {lock.latency * 1e12:.0f} ps", fontsize=10)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)
