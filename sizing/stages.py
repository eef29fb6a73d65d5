"""Sizes of the input termination, the four gain stages, the replica and the offset loop."""

import math

from sizing.devices import length_for, ohms
from sizing.gmid import table

# CASCADE
GAIN_TOTAL = math.e ** 2
STAGES = round(2 * math.log(GAIN_TOTAL))
STAGE_GAIN = GAIN_TOTAL ** (1 / STAGES)

# UNIT STAGE
FINGER = 4.0        # um; narrower fingers fall into a bin with a much higher threshold
FINGERS = 3
LENGTH = 0.15
LOAD = 640.0        # ohm, res_high_po unit
LIMITING_LOAD = 880.0  # ohm, stage 4's own unit, so it limits and switches the output pair
LOAD_WIDTH = 9.0
TAIL_WIDTH = 40.0
TAIL_LENGTH = 0.25
DENSITY_LIMIT = 100e-6  # A/um of resistor width at res low

# LOADS ON A STAGE OUTPUT, besides the next stage's gates
DRAIN_PER_UM = 0.5e-15
RESISTOR_CAP = 0.106e-15  # F/um^2 to substrate, half at each end
WIRE = [5e-15, 6e-15, 8e-15, 0.0]  # stage 4 to the pair is in the extraction of the drawn cores
OUTPUT_PAIR_GATE = 165e-15  # the 95 fF measured on the 150 um pair at L = 0.15, scaled to 220 um (mean of 240 and 200) at L = 0.18
OCL_DRAIN = 10e-15

# GAIN REPLICA AND REFERENCE STRING
REPLICA_UNITS = 20
STRING_UNIT = 40.0      # ohm, res_high_po w=32
STRING_WIDTH = 32.0
STRING_SHARE = 0.5      # string current over one unit tail
STRING_TOP = 8          # units from VDD to the replica input
STRING_INPUT = 9
STRING_TARGET = 28.5    # last unit is two in parallel
SUM_WEIGHT = 2 / 3      # replica side of each summing node, one arm unit against two
ARM_UNIT = 10e3         # ohm, res_high_po w=4
AMPLIFIER_PAIR = (64.0, 2.0)  # um, first amplifier pair
START_GAIN_MIN = 1.5675       # the start-up check reads the replica itself
DIODE_SHARE = 0.2       # NBPRE diode over one unit tail
DRIVE_TAIL = 90e-6      # steering pair of the tail drive
DRIVE_MIRROR = 5

# MATCHING, from the kit's nfet_01v8 mismatch model
VT_MATCH = 3.356e-3     # V.um per device


def threshold_sigma(width, length):
    """Threshold sigma of one nfet_01v8, with the kit's short-channel factor."""
    return VT_MATCH * (0.008 * 8 / length + 0.992) / math.sqrt(width * length)


def unit_operating_point(current):
    """gm, gm/ID and fT of one pair device carrying half the unit tail, from the L = 0.15 table."""
    width = FINGER * FINGERS
    lookup = table("nfet", LENGTH)
    rows = lookup.rows
    density = current / 2 / width
    gm_id = float(_interp(density, rows[:, 1], rows[:, 2]))
    ft = float(_interp(density, rows[:, 1], rows[:, 4]))
    cgg = float(_interp(density, rows[:, 1], rows[:, 5]))
    return gm_id, gm_id * current / 2, ft, cgg * width


def _interp(x, xs, ys):
    import numpy as np
    order = np.argsort(xs)
    return np.interp(x, xs[order], ys[order])


def tail_current_for_gain(gain):
    """Unit tail current at which gm * R of the table device reaches the stage gain."""
    low, high = 50e-6, 3e-3
    for _ in range(60):
        middle = (low + high) / 2
        if unit_operating_point(middle)[1] * LOAD < gain:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def report():
    print("CASCADE")
    print(f"  total gain {GAIN_TOTAL:.2f}, {STAGES} stages of {STAGE_GAIN:.3f}")

    current = tail_current_for_gain(STAGE_GAIN)
    gm_id, gm, ft, cgg = unit_operating_point(current)
    swing = current * LOAD
    print("UNIT STAGE (table at VDS 0.6 V, VSB 0; the gain loop sets the real current)")
    print(f"  pair {FINGERS} x {FINGER:g} um / {LENGTH} um, load {LOAD:.0f} ohm "
          f"(res_high_po w={LOAD_WIDTH:g} l={length_for(LOAD, LOAD_WIDTH):.2f})")
    print(f"  tail {current * 1e3:.3f} mA, gm/ID {gm_id:.1f} S/A, gm {gm * 1e3:.2f} mS, swing {swing:.2f} V")
    print(f"  fT at this gm/ID {ft / 1e9:.1f} GHz")
    high_current = 1.4 * current
    print(f"  load density at 1.4 times that current: "
          f"{high_current / LOAD_WIDTH * 1e6:.0f} uA/um (limit {DENSITY_LIMIT * 1e6:.0f})")

    print("STAGES (k = 1..4: width, load, tail and node capacitance scale by 2^(k-1))")
    for stage in range(1, STAGES + 1):
        scale = 2 ** (stage - 1)
        unit = LIMITING_LOAD if stage == STAGES else LOAD
        resistance = unit / scale
        own = FINGER * FINGERS * scale * DRAIN_PER_UM + scale * LOAD_WIDTH * length_for(unit, LOAD_WIDTH) * RESISTOR_CAP / 2
        if stage < STAGES:
            # half the next pair's gate capacitance loads each side in differential mode
            following = cgg * 2 * scale / 2
        else:
            following = OUTPUT_PAIR_GATE
        extra = OCL_DRAIN if stage == 1 else 0.0
        capacitance = own + following + WIRE[stage - 1] + extra
        bandwidth = 1 / (2 * math.pi * resistance * capacitance)
        print(f"  stage {stage}: {FINGER * FINGERS * scale:5.0f} um pair, {resistance:6.1f} ohm, "
              f"tail {current * scale * 1e3:5.2f} mA, node {capacitance * 1e15:5.1f} fF, -3 dB {bandwidth / 1e9:4.1f} GHz")

    print("GAIN REPLICA")
    volts_per_unit = STRING_UNIT * STRING_SHARE * current
    replica_input = STRING_INPUT * volts_per_unit
    held = STRING_TARGET / STRING_INPUT * (1 - SUM_WEIGHT) / SUM_WEIGHT
    print(f"  {REPLICA_UNITS} units, string {STRING_TOP} + {STRING_INPUT} + {STRING_TARGET} units of "
          f"{STRING_UNIT:.0f} ohm (res_high_po w={STRING_WIDTH:g} l={length_for(STRING_UNIT, STRING_WIDTH):.2f})")
    print(f"  string current {STRING_SHARE:g} of a unit tail, {STRING_SHARE * current * 1e6:.0f} uA here")
    print(f"  replica input {replica_input * 1e3:.0f} mV, {replica_input / swing:.3f} of the stage swing at every corner")
    print(f"  input common mode {(STRING_TOP + STRING_INPUT / 2) * volts_per_unit * 1e3:.0f} mV under VDD, "
          f"stages {swing / 2 * 1e3:.0f} mV")
    print(f"  target {STRING_TARGET / STRING_INPUT:.4f} of the input, summed at weight {SUM_WEIGHT:.3f}, "
          f"holds the replica at {held:.4f} (start-up check from {START_GAIN_MIN})")
    print(f"  arms {ARM_UNIT / 1e3:.0f} kohm units (res_high_po w=4 l={length_for(ARM_UNIT, 4):.2f})")
    replica_offset = math.sqrt(2) * threshold_sigma(FINGER * FINGERS * REPLICA_UNITS, LENGTH)
    amplifier_offset = math.sqrt(2) * threshold_sigma(*AMPLIFIER_PAIR) / SUM_WEIGHT
    print(f"  offsets against the input: replica pair {replica_offset * 1e3:.2f} mV "
          f"({replica_offset / replica_input * 100:.1f}%), amplifier pair {amplifier_offset * 1e3:.2f} mV "
          f"referred ({amplifier_offset / replica_input * 100:.1f}%)")
    print(f"  NBPRE diode {DIODE_SHARE * current * 1e6:.0f} uA here, "
          f"drive balanced at {DRIVE_TAIL / 2 * DRIVE_MIRROR * 1e6:.0f} uA, at most {DRIVE_TAIL * DRIVE_MIRROR * 1e6:.0f} uA")

    print("INPUT TERMINATION")
    print(f"  50 ohm: res_high_po w=12 l={length_for(50, 12):.2f} ({ohms(12, 0.55):.1f} ohm at l=0.55)")
    print(f"  divider units 3.6 kohm: w=1 l={length_for(3600, 1):.2f}, VCM = 0.8 VDD")

    print("OFFSET LOOP")
    print(f"  filter 100 kohm: w=0.5 l={length_for(100e3, 0.5):.0f}")


if __name__ == "__main__":
    report()
