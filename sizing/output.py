"""Sizes of vd_out, the output pair, tail segments and back-terminations."""

import numpy as np

from sizing.gmid import table

# MASTER FINGER IN VD_BIAS
IREF = 100e-6
MASTER_FINGERS = 7
MIRROR_FINGER = 3.0  # um at L = 1
SWITCH_FINGER = 1.5  # um at L = 0.15, gate on VDD
MIRROR_LENGTH = 1.0
UNIT = IREF / MASTER_FINGERS  # one mirror finger over one switch finger

# SEGMENTS, EACH RANGE COPY
UNITS_PER_LSB = 16  # 228.6 uA
SEGMENTS = {"base": 194, "bit0": 16, "bit1": 32, "bit2": 64}
RANGE_SHARE = 3  # units per range-switch finger
LIMITS = {"high": (6.0e-3, 8.0e-3), "low": (3.0e-3, 4.0e-3)}

# OUTPUT PAIR
PAIR_WIDTH = 200.0
PAIR_LENGTH = 0.18  # the table is at 0.15; at ss_hot the two lengths need the same swing within 5 mV
SWING_MIN = 0.37  # stage-4 swing at ss_hot, the least over the corners

# TAIL CASCODE AND ITS BIAS
CASCODE_WIDTH = 300.0
REPLICA_WIDTH = 5.0
CASCODE_BIAS = 140e-6  # cas_sink, 10 master fingers, from the tt operating point
MIRROR_DRAIN = 0.33  # V at tt; 0.05 V under the master drain buys the cascode headroom at ss_hot
RANGE_DROP = 0.03  # V across a range switch at tt
STACK_OFFSET = -0.045  # V, stack minus the replica source at tt (body effect and density)

# BACK-TERMINATION (res_high_po model: body sheet plus one contact head)
SHEET_NOMINAL = 325.0
SHEET_LOW = 277.0
HEAD = 345.8  # ohm um
UNITS = 6
UNIT_WIDTH = 15.0
UNIT_LENGTH = 12.56
LASER = 50.0
BIAS_MAX = 7e-3
POLY_CAP = 0.106e-15  # F/um^2 to substrate, half of it at each end

# PAIR DRAIN, from the tt operating point at 1.41 V on the pad
OVERLAP_PER_UM = 0.25e-15
JUNCTION_PER_UM = 0.24e-15


def off_fraction(density, swing):
    """Share of the tail left in the off device, from the L = 0.15 table at VSB = 0."""
    rows = table("nfet", 0.15).rows
    vgs, log_id = rows[:, 0], np.log(rows[:, 1])
    v_on = np.interp(np.log(density), log_id, vgs)
    i_off = np.exp(np.interp(v_on - swing, vgs, log_id))
    return i_off / (density + i_off), v_on


def termination_ohms(sheet):
    unit = sheet * (UNIT_LENGTH + 0.247) / UNIT_WIDTH + HEAD / UNIT_WIDTH
    return unit / UNITS


def range_ends():
    base = SEGMENTS["base"] * UNIT
    full = sum(SEGMENTS.values()) * UNIT
    return {"high": (2 * base, 2 * full), "low": (base, full)}


def report():
    ends = range_ends()
    current_max = ends["high"][1]
    density = current_max / PAIR_WIDTH
    fraction, v_on = off_fraction(density, SWING_MIN)
    swings = np.linspace(0.2, 0.6, 401)
    swing_99 = swings[np.argmax([off_fraction(density, s)[0] < 0.01 for s in swings])]
    pair = table("nfet", 0.15)
    gate = pair.rows[np.argmin(abs(pair.rows[:, 0] - v_on)), 5] * PAIR_WIDTH
    print(f"pair: {PAIR_WIDTH:.0f} um per side, L = {PAIR_LENGTH:g}, {density * 1e6:.0f} uA/um at {current_max * 1e3:.2f} mA")
    print(f"  VGS on {v_on:.2f} V, off side {fraction * 100:.2f} % at {SWING_MIN:.2f} V, 99 % at {swing_99:.2f} V "
          f"(VSB = 0, tt; the driver needs 0.35 V at ss_hot), gate {gate * 1e15:.0f} fF")

    mirror = table("nfet", MIRROR_LENGTH)
    finger_density = UNIT / MIRROR_FINGER
    vgs = np.interp(np.log(finger_density), np.log(mirror.rows[:, 1]), mirror.rows[:, 0])
    gm_id = np.interp(vgs, mirror.rows[:, 0], mirror.rows[:, 2])
    area = MASTER_FINGERS * MIRROR_FINGER * MIRROR_LENGTH
    sigma = gm_id * 3.356e-3 / np.sqrt(area)
    print(f"tail unit: {MIRROR_FINGER:g} um finger at L = {MIRROR_LENGTH:g} over a {SWITCH_FINGER:g} um switch finger, "
          f"{UNIT * 1e6:.2f} uA, VGS {vgs:.2f} V, gm/ID {gm_id:.1f}")
    print(f"  master mismatch alone {sigma * 100:.2f} % sigma, common to every end")
    print("  segment  units   LSB    current   mirror W  switch W  range W   (each range copy)")
    for name, units in SEGMENTS.items():
        range_fingers = round(units / RANGE_SHARE)
        print(f"  {name:8s} {units:5d} {units / UNITS_PER_LSB:5.1f}  {units * UNIT * 1e3:6.3f} mA  "
              f"{units * MIRROR_FINGER:6.1f} um {units * SWITCH_FINGER:6.1f} um {range_fingers * SWITCH_FINGER:6.1f} um")
    for name, (low, high) in ends.items():
        floor, ceiling = LIMITS[name]
        window = np.sqrt((floor / low) * (ceiling / high))
        margin = (floor / low) / window - 1
        print(f"  {name} range: {low * 1e3:.3f} to {high * 1e3:.3f} mA nominal, "
              f"window centre {window:.3f}, +-{margin * 100:.1f} % to the limits")

    cascode_density = current_max / CASCODE_WIDTH
    replica_density = CASCODE_BIAS / REPLICA_WIDTH
    stack = MIRROR_DRAIN + RANGE_DROP
    print(f"tail cascode: {CASCODE_WIDTH:.0f} um at L = 0.15, {cascode_density * 1e6:.0f} uA/um; "
          f"replica {REPLICA_WIDTH:g} um at {replica_density * 1e6:.0f} uA/um")
    print(f"  stack at {stack:.2f} V puts the mirror drains at {MIRROR_DRAIN:.2f} V: "
          f"{(stack - STACK_OFFSET) / CASCODE_BIAS / 1e3:.2f} kohm under the replica")

    nominal = termination_ohms(SHEET_NOMINAL)
    low = termination_ohms(SHEET_LOW)
    width = UNITS * UNIT_WIDTH
    current = (current_max + BIAS_MAX) * LASER / (LASER + low)
    print(f"back-termination: {UNITS} x {UNIT_WIDTH:.0f} um x {UNIT_LENGTH} um, {nominal:.1f} ohm nominal, "
          f"{low:.1f} ohm res low, {current / width * 1e6:.0f} uA/um at res low")

    resistor = 0.5 * POLY_CAP * width * (UNIT_LENGTH + 2.08)
    drain = (OVERLAP_PER_UM + JUNCTION_PER_UM) * PAIR_WIDTH
    print(f"pad: {resistor * 1e15:.0f} fF resistor + {drain * 1e15:.0f} fF pair drain = "
          f"{(resistor + drain) * 1e15:.0f} fF")


if __name__ == "__main__":
    report()
