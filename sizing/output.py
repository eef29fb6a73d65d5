"""Sizes of vd_out, the output pair, tail segments and back-terminations."""

import numpy as np

from sizing.gmid import table

# MASTER FINGER IN VD_BIAS
IREF = 100e-6
MASTER_FINGERS = 7
MASTER_FINGER = (4.5, 1.5)  # um, W and L of every ratio-setting mirror finger in vd_bias
MASTER_AREA = 8 * 4.5 * 1.5  # um^2, 8 fingers carry IREF and the returned eighth
OUTPUT_COPY_AREA = 64 * 4.5 * 1.5  # xmirror_out, 64 master fingers
LOOP_COPY_AREA = 3 * 4.5 * 1.5  # xmirror_copy
LOOP_PMOS = (84.0, 28.7, 1.0)  # xpmos_diode and xpmos_vcas W, their L
PMOS_AREA = 2560 * 1.0  # xpmos_out_diode and xpmos_out, each
NFET_AVT = 3.356e-3  # V um
PFET_AVT = 5.856e-3

# TAIL FINGER, SHARED BY THE REFERENCE AND THE SEGMENTS
# 24 um sits in the widest nfet bin, so one extracted finger and the whole schematic device use the same model.
MIRROR_FINGER = 24.0  # um at L = 1
SWITCH_FINGER = 12.0  # um at L = 0.15, under each mirror finger
RANGE_FINGER = 8.0  # um at L = 0.15, one per two mirror fingers
MIRROR_LENGTH = 1.0
UNIT = IREF / MASTER_FINGERS * MIRROR_FINGER / 3.0  # 114.3 uA a finger
REFERENCE_FINGERS = 8  # 914.3 uA from vd_bias

# SEGMENTS, EACH RANGE COPY
FINGERS_PER_LSB = 2  # 228.6 uA
SEGMENTS = {"base": 24, "bit0": 2, "bit1": 4, "bit2": 8}
RANGE_SHARE = 2  # mirror fingers per range-switch finger
LIMITS = {"high": (6.0e-3, 8.0e-3), "low": (3.0e-3, 4.0e-3)}

# OUTPUT PAIR
# Each range copy of the tail has its own pair and cascode, so the low range runs at the density of the high.
COPIES = 2
PAIR_WIDTH = 100.0  # OUTN device of one copy; OUTP has a third more
PAIR_LENGTH = 0.18  # the table is at 0.15; at ss_hot the two lengths need the same swing within 5 mV
SWING_MIN = 0.37  # stage-4 swing at ss_hot, the least over the corners

# TAIL CASCODE AND ITS BIAS
CASCODE_WIDTH = 150.0  # one copy
REPLICA_WIDTH = 5.0
CASCODE_BIAS = 126e-6  # cas_sink, one tail finger with its source on VSS, from the tt operating point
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
    copy_max = current_max / COPIES
    density = copy_max / PAIR_WIDTH
    fraction, v_on = off_fraction(density, SWING_MIN)
    swings = np.linspace(0.2, 0.6, 401)
    swing_99 = swings[np.argmax([off_fraction(density, s)[0] < 0.01 for s in swings])]
    pair = table("nfet", 0.15)
    gate = pair.rows[np.argmin(abs(pair.rows[:, 0] - v_on)), 5] * PAIR_WIDTH
    print(f"pair: {PAIR_WIDTH:.0f} um per side in each of {COPIES} range copies, L = {PAIR_LENGTH:g}, "
          f"{density * 1e6:.0f} uA/um at {copy_max * 1e3:.2f} mA a copy")
    print(f"  VGS on {v_on:.2f} V, off side {fraction * 100:.2f} % at {SWING_MIN:.2f} V, 99 % at {swing_99:.2f} V "
          f"(VSB = 0, tt; the driver needs 0.35 V at ss_hot), gate {gate * 1e15:.0f} fF")

    mirror = table("nfet", MIRROR_LENGTH)
    finger_density = UNIT / MIRROR_FINGER
    vgs = np.interp(np.log(finger_density), np.log(mirror.rows[:, 1]), mirror.rows[:, 0])
    gm_id = np.interp(vgs, mirror.rows[:, 0], mirror.rows[:, 2])
    master = table("nfet", MASTER_FINGER[1])
    master_density = IREF / MASTER_FINGERS / MASTER_FINGER[0]
    master_gm_id = float(np.interp(np.log(master_density), np.log(master.rows[:, 1]), master.rows[:, 2]))
    pmos = table("pfet", 1.0)
    pmos_density = REFERENCE_FINGERS * UNIT / (PMOS_AREA / 1.0)
    pmos_gm_id = float(np.interp(np.log(pmos_density), np.log(pmos.rows[:, 1]), pmos.rows[:, 2]))

    # The PMOS copy returns an eighth of the master current into IREF, so its error moves the master by 1/7.
    loop_pmos = table("pfet", LOOP_PMOS[2])
    loop_density = 3 * IREF / MASTER_FINGERS / LOOP_PMOS[0]
    loop_gm_id = float(np.interp(np.log(loop_density), np.log(loop_pmos.rows[:, 1]), loop_pmos.rows[:, 2]))
    loop = np.sqrt((master_gm_id * NFET_AVT) ** 2 / LOOP_COPY_AREA
                   + (loop_gm_id * PFET_AVT) ** 2 / (LOOP_PMOS[0] * LOOP_PMOS[2])
                   + (loop_gm_id * PFET_AVT) ** 2 / (LOOP_PMOS[1] * LOOP_PMOS[2])) / 7
    print(f"tail finger: {MIRROR_FINGER:g} um at L = {MIRROR_LENGTH:g} over a {SWITCH_FINGER:g} um switch finger, "
          f"{UNIT * 1e6:.1f} uA, VGS {vgs:.2f} V, gm/ID {gm_id:.1f}; reference {REFERENCE_FINGERS} fingers")
    shares = {
        "master": master_gm_id * NFET_AVT / np.sqrt(MASTER_AREA),
        "loop": loop,
        "copy": master_gm_id * NFET_AVT / np.sqrt(OUTPUT_COPY_AREA),
        "pmos pair": np.sqrt(2) * pmos_gm_id * PFET_AVT / np.sqrt(PMOS_AREA),
        "reference": gm_id * NFET_AVT / np.sqrt(REFERENCE_FINGERS * MIRROR_FINGER * MIRROR_LENGTH),
    }
    for name, sigma in shares.items():
        print(f"  {name:10s} {sigma * 100:.2f} % sigma")
    print("  segment  fingers  LSB    current   mirror W  switch W  range W   (each range copy)")
    for name, fingers in SEGMENTS.items():
        print(f"  {name:8s} {fingers:5d} {fingers / FINGERS_PER_LSB:5.1f}  {fingers * UNIT * 1e3:6.3f} mA  "
              f"{fingers * MIRROR_FINGER:6.1f} um {fingers * SWITCH_FINGER:6.1f} um "
              f"{fingers / RANGE_SHARE * RANGE_FINGER:6.1f} um")
    common = np.sqrt(sum(sigma ** 2 for sigma in shares.values()))
    for name, (low, high) in range_ends().items():
        floor, ceiling = LIMITS[name]
        ends = [current / UNIT * MIRROR_FINGER * MIRROR_LENGTH for current in (low, high)]
        sigma = [np.sqrt(common ** 2 + (gm_id * NFET_AVT) ** 2 / area) for area in ends]
        window = np.sqrt((floor / low) * (ceiling / high))
        margin = (floor / low) / window - 1
        print(f"  {name} range: {low * 1e3:.3f} to {high * 1e3:.3f} mA nominal, "
              f"window centre {window:.3f}, +-{margin * 100:.1f} % to the limits, "
              f"sigma {sigma[0] * 100:.2f} and {sigma[1] * 100:.2f} %")

    cascode_density = copy_max / CASCODE_WIDTH
    replica_density = CASCODE_BIAS / REPLICA_WIDTH
    stack = MIRROR_DRAIN + RANGE_DROP
    print(f"tail cascode: {CASCODE_WIDTH:.0f} um at L = 0.15 in each copy, {cascode_density * 1e6:.0f} uA/um; "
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
    drain = (OVERLAP_PER_UM + JUNCTION_PER_UM) * PAIR_WIDTH * COPIES
    print(f"pad: {resistor * 1e15:.0f} fF resistor + {drain * 1e15:.0f} fF pair drain = "
          f"{(resistor + drain) * 1e15:.0f} fF")


if __name__ == "__main__":
    report()
