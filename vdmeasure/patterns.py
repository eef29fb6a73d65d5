import argparse

PATTERN16 = [int(bit) for bit in "1111000010100110"]
LEAD_IN = 16


def prbs_period(order, tap):
    # Fibonacci register x^order + x^tap + 1 seeded with all ones. The bit leaving the register is
    # sent, so the period opens with the seed ones.
    sequence = [1] * order
    for n in range(order, 2 ** order - 1):
        sequence.append(sequence[n - tap] ^ sequence[n - order])
    return sequence


def prbs7_period():
    return prbs_period(7, 6)


def prbs15_period():
    return prbs_period(15, 14)


PERIODS = {"prbs7": prbs7_period, "prbs15": prbs15_period}
NAMES = ("pattern16", "prbs7", "prbs15")


def unknown(name):
    return ValueError(f"unknown pattern {name!r}, expected one of {', '.join(NAMES)}")


def bits(name):
    if name == "pattern16":
        return PATTERN16 + PATTERN16
    if name in PERIODS:
        period = PERIODS[name]()
        return period[-LEAD_IN:] + period
    raise unknown(name)


def judged(name):
    if name == "pattern16":
        return LEAD_IN, len(PATTERN16)
    if name in PERIODS:
        return LEAD_IN, len(PERIODS[name]())
    raise unknown(name)


def pwl(name, rate, t0, edge, vhigh, vlow, vmid):
    unit = 1.0 / rate
    if not 0 < edge < unit:
        raise ValueError(f"edge {edge:g} s must be positive and shorter than the bit time {unit:g} s")
    if t0 <= 0:
        raise ValueError(f"first bit time {t0:g} s must be after 0")
    sequence = bits(name)
    levels = [vhigh if bit else vlow for bit in sequence]
    points = [(0.0, vmid), (t0, vmid), (t0 + edge, levels[0])]
    for k in range(1, len(sequence)):
        if levels[k] != levels[k - 1]:
            start = t0 + k * unit
            points.append((start, levels[k - 1]))
            points.append((start + edge, levels[k]))
    points.append((t0 + len(sequence) * unit, levels[-1]))
    return points


def pwl_text(points):
    return "pwl(" + " ".join(f"{time:.12g} {value:.12g}" for time, value in points) + ")"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m vdmeasure.patterns",
                                     description="Print one side of the pattern source as an ngspice pwl().")
    parser.add_argument("name", choices=NAMES)
    parser.add_argument("--rate", type=float, required=True, help="bit rate in b/s")
    parser.add_argument("--t0", type=float, default=1e-9, help="start of the first bit in s")
    parser.add_argument("--edge", type=float, required=True, help="linear edge duration in s")
    parser.add_argument("--high", type=float, required=True, help="level of a one in V")
    parser.add_argument("--low", type=float, required=True, help="level of a zero in V")
    parser.add_argument("--mid", type=float, required=True, help="level before the first bit in V")
    args = parser.parse_args(argv)
    if args.rate <= 0:
        parser.error("--rate must be positive")
    try:
        points = pwl(args.name, args.rate, args.t0, args.edge, args.high, args.low, args.mid)
    except ValueError as error:
        parser.error(str(error))
    print(pwl_text(points))


if __name__ == "__main__":
    main()
