import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def eye_diagram(eye, path):
    lock = eye.lock
    unit = eye.unit
    time, laser = eye.wave.time, eye.wave.laser
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)

    # one trace of two UI per judged bit
    for centre in lock.centres:
        start = np.searchsorted(time, centre - unit, "left")
        stop = np.searchsorted(time, centre + unit, "right")
        axes.plot((time[start:stop] - centre) * 1e12, laser[start:stop] * 1e3, color="tab:blue",
                  linewidth=0.6, alpha=0.5)

    axes.axhline(lock.threshold * 1e3, color="gray", linewidth=0.6, linestyle="--")
    axes.axvspan(-0.05 * unit * 1e12, 0.05 * unit * 1e12, color="tab:orange", alpha=0.15)
    axes.set_xlim(-unit * 1e12, unit * 1e12)
    axes.set_xlabel("time from eye centre (ps)")
    axes.set_ylabel("laser current (mA)")
    axes.set_title(f"{eye.pattern}, {1 / unit / 1e9:g} Gb/s, delay {lock.latency * 1e12:.0f} ps", fontsize=10)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)
