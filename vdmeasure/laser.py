import math

from .wave import MeasureError

THERMAL_VOLTAGE_PER_KELVIN = 8.617333e-5   # k/q, V/K
KEYS = ("bias_ma", "imod_ma", "rback_ohm", "laser_rs_ohm", "laser_n", "temp_c")


def read_targets(path):
    """Programmed currents, the corner's Rback and the laser constants, one `name = value` a line."""
    try:
        with open(path) as file:
            lines = file.read().splitlines()
    except FileNotFoundError:
        raise MeasureError(f"targets file {path} not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"cannot read targets file {path}: {error}") from None

    targets = {}
    for number, line in enumerate(lines, start=1):
        if not line.strip():
            continue
        name, equals, text = (part.strip() for part in line.partition("="))
        try:
            value = float(text) if equals else math.nan
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise MeasureError(f"{path} line {number}: expected name = number, got {line.strip()!r}")
        targets[name] = value

    missing = [key for key in KEYS if key not in targets]
    if missing:
        raise MeasureError(f"{path} has no {', '.join(missing)}")
    for key in KEYS[:-1]:
        if not targets[key] > 0:
            raise MeasureError(f"{path}: {key} = {targets[key]:g} must be positive")
    return targets


def mean_target_ma(targets):
    return targets["bias_ma"] + targets["imod_ma"] / 2


def laser_impedance_ohm(targets, mean_ma):
    # Small-signal impedance of the series resistance and the diode at the laser's own mean current.
    if not mean_ma > 0:
        raise MeasureError(f"laser mean current {mean_ma:.4g} mA is not positive")
    thermal = THERMAL_VOLTAGE_PER_KELVIN * (targets["temp_c"] + 273.15)
    return targets["laser_rs_ohm"] + targets["laser_n"] * thermal / (mean_ma * 1e-3)


def split_ma(targets, mean_ma):
    rback = targets["rback_ohm"]
    return targets["imod_ma"] * rback / (rback + laser_impedance_ohm(targets, mean_ma))
