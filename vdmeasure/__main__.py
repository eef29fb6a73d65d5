import argparse
import os
import sys

from . import laser, patterns
from .eye import DEFAULT_FIGURES, FIGURES, Eye
from .wave import MeasureError, read_wave


def measure(args):
    path = args.wave
    if path is None:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise MeasureError("no --wave given and SIGNOFF_DIR is not set")
        path = os.path.join(folder, "wave.txt")

    if args.figures:
        names = [name.strip() for name in args.figures.split(",") if name.strip()]
        unknown = [name for name in names if name not in FIGURES]
        if unknown or not names:
            raise MeasureError(f"unknown figure {', '.join(unknown) or '(none)'}, "
                               f"expected some of {', '.join(FIGURES)}")
    else:
        names = DEFAULT_FIGURES[args.pattern]

    wave = read_wave(path, vectors=3)
    targets = laser.read_targets(args.targets) if args.targets else None
    eye = Eye(wave, args.pattern, args.rate, t0=args.t0, max_latency=args.max_latency, targets=targets)
    values = [(name, eye.figure(name)) for name in names]

    if args.plot:
        from .plot import eye_diagram
        try:
            eye_diagram(eye, args.plot)
        except OSError as error:
            raise MeasureError(f"cannot write plot {args.plot}: {error}") from None
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m vdmeasure",
                                     description="Eye and jitter figures of the laser current "
                                                 "in an ngspice wrdata file.")
    parser.add_argument("--wave", help="wrdata file of i_laser vdiff psupply (default $SIGNOFF_DIR/wave.txt)")
    parser.add_argument("--pattern", required=True, choices=patterns.NAMES)
    parser.add_argument("--rate", type=float, required=True, help="bit rate in b/s")
    parser.add_argument("--t0", type=float, default=1e-9, help="start of the first bit in s (default 1e-9)")
    parser.add_argument("--max-latency", type=float, default=4e-9,
                        help="longest driver delay searched in s (default 4e-9)")
    parser.add_argument("--figures", help="comma-separated figures instead of the pattern's own set")
    parser.add_argument("--targets", help="file of bias_ma, imod_ma, rback_ohm, laser_rs_ohm, laser_n and temp_c "
                                          "for the laser's mean and split figures")
    parser.add_argument("--plot", help="write an eye diagram PNG here")
    args = parser.parse_args(argv)

    try:
        values = measure(args)
    except MeasureError as error:
        print(f"vdmeasure: {error}", file=sys.stderr)
        return 1
    for name, value in values:
        print(f"{name} = {value:.0f}" if name == "bit_errors" else f"{name} = {round(value, 4) + 0.0:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
