"""Sizes of vd_out, the output pair, tail segments and back-terminations."""

import numpy as np

from sizing.gmid import table

# BIAS AND TARGETS
REFERENCE_DENSITY = 100e-6 / 10.0  # nbout diode, A/um at L = 0.5
LSB = 3e-3 / 14  # low range; the high-range copy adds the same again
SEGMENTS = {"base": 13, "bit0": 1, "bit1": 2, "bit2": 4}
DRAIN_CORRECTION = 1.008  # LSB trim from the first imod runs
CASCODE_CORRECTION = 1.08  # mirror drains near 0.45 V under the tail cascode, against 0.81 V on the diode
CASCODE_DENSITY = 30e-6  # A/um in the tail cascode and its bias replica
SWITCH_RATIO = 0.5
CURRENT_MAX = 2 * LSB * (SEGMENTS["base"] + 7)

# OUTPUT PAIR
PAIR_WIDTH = 150.0
SWING_MIN = 0.40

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


def report():
    density = CURRENT_MAX / PAIR_WIDTH
    fraction, v_on = off_fraction(density, SWING_MIN)
    swings = np.linspace(0.2, 0.6, 401)
    swing_99 = swings[np.argmax([off_fraction(density, s)[0] < 0.01 for s in swings])]
    pair = table("nfet", 0.15)
    gate = pair.rows[np.argmin(abs(pair.rows[:, 0] - v_on)), 5] * PAIR_WIDTH
    print(f"pair: {PAIR_WIDTH:.0f} um per side, L = 0.15, {density * 1e6:.0f} uA/um at {CURRENT_MAX * 1e3:.2f} mA")
    print(f"  VGS on {v_on:.2f} V, off side {fraction * 100:.2f} % at {SWING_MIN:.2f} V, "
          f"99 % at {swing_99:.2f} V, margin {(SWING_MIN - swing_99) * 1e3:.0f} mV, gate {gate * 1e15:.0f} fF")

    mirror = table("nfet", 0.5)
    vgs = np.interp(np.log(REFERENCE_DENSITY), np.log(mirror.rows[:, 1]), mirror.rows[:, 0])
    gm_id = np.interp(vgs, mirror.rows[:, 0], mirror.rows[:, 2])
    lsb_width = LSB / REFERENCE_DENSITY * DRAIN_CORRECTION
    mirror_lsb = lsb_width * CASCODE_CORRECTION
    print(f"mirror: L = 0.5, VGS {vgs:.2f} V, VDSAT about {2 / gm_id:.2f} V, {mirror_lsb:.1f} um per LSB")
    print("  segment   LSB   current   mirror W   switch W   (each range copy)")
    for name, units in SEGMENTS.items():
        print(f"  {name:8s} {units:4d}  {units * LSB * 1e3:6.3f} mA  {units * mirror_lsb:6.1f} um  "
              f"{units * lsb_width * SWITCH_RATIO:6.1f} um")

    cascode = 2 * LSB * (SEGMENTS["base"] + 7) * CASCODE_CORRECTION / CASCODE_DENSITY
    print(f"tail cascode: {cascode:.0f} um at L = 0.15, bias replica {150e-6 / CASCODE_DENSITY:.0f} um at 150 uA")

    nominal = termination_ohms(SHEET_NOMINAL)
    low = termination_ohms(SHEET_LOW)
    width = UNITS * UNIT_WIDTH
    current = (CURRENT_MAX + BIAS_MAX) * LASER / (LASER + low)
    print(f"back-termination: {UNITS} x {UNIT_WIDTH:.0f} um x {UNIT_LENGTH} um, {nominal:.1f} ohm nominal, "
          f"{low:.1f} ohm res low, {current / width * 1e6:.0f} uA/um at res low")

    resistor = 0.5 * POLY_CAP * width * (UNIT_LENGTH + 2.08)
    drain = (OVERLAP_PER_UM + JUNCTION_PER_UM) * PAIR_WIDTH
    print(f"pad: {resistor * 1e15:.0f} fF resistor + {drain * 1e15:.0f} fF pair drain = "
          f"{(resistor + drain) * 1e15:.0f} fF")


if __name__ == "__main__":
    report()
