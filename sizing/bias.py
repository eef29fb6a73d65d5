import numpy as np

from sizing.gmid import table

VDD_MIN = 1.71
IREF = 100e-6
IMOD_NOMINAL = 8.6e-3
PAD_RESISTANCE = 25.0  # two 50 ohm laser loads seen from OUTP
UNIT = 1e-3 / 7  # one DAC unit, 10 fingers of every device
FINGER = UNIT / 10
SEGMENTS = [("base", 28), ("bias0", 3), ("bias1", 6), ("bias2", 12)]

# DEVICE PITCH
MIRROR = ("nfet", 1.5, 4.5)  # device, L, finger width
CASCODE = ("nfet", 0.25, 1.5)
SWITCH_FINGER = 1.5
PIN_CASCODE = ("nfet", 0.25, 100.0)
RESISTOR_DROP = 0.47
SWITCH_DROP = 7.5e-3  # 1.5 um finger at VGS = VDD, from the tt operating point

# OUTPUT-TAIL REFERENCE
OUTPUT_FINGERS = 64  # master fingers in xmirror_out, 914.3 uA
PMOS_OUTPUT = ("pfet", 1.0, 2560.0)  # xpmos_out_diode and xpmos_out, 1:1

# Drain of nfet_01v8 (overlap plus junction with 0.29 um diffusion) at 1.4 V, from an AC run at 1 GHz.
DRAIN_CAP_PER_UM = 0.49e-15


def at_density(device, length, density):
    """Interpolate the gm/ID table at a current density in A/um."""
    lookup = table(device, length)
    grid = np.linspace(4.0, 20.0, 321)
    rows = []
    for gm_id in grid:
        try:
            rows.append(lookup.at(gm_id))
        except ValueError:
            continue
    densities = np.array([row["id_per_um"] for row in rows])
    order = np.argsort(densities)
    return {key: float(np.interp(density, densities[order], np.array([row[key] for row in rows])[order]))
            for key in rows[0]}


def device_line(name, device, length, width, current):
    point = at_density(device, length, current / width)
    print(f"{name:<16} {device} L={length:<5} W={width:7.1f} um  I={current * 1e6:7.1f} uA  "
          f"gm/ID={point['gm_id']:5.1f}  VGS={point['vgs']:.3f} V  VOV~{2 / point['gm_id']:.3f} V  "
          f"gm/gds={point['gm_gds']:5.1f}")
    return point


def report():
    print("MIRRORS AND DIODES")
    mirror = device_line("master mirror", MIRROR[0], MIRROR[1], 7 * MIRROR[2], IREF)
    cascode = device_line("DAC cascode", CASCODE[0], CASCODE[1], 10 * CASCODE[2], UNIT)
    pin_low = device_line("pin cascode k=0", PIN_CASCODE[0], PIN_CASCODE[1], PIN_CASCODE[2], 28 * UNIT)
    pin_high = device_line("pin cascode k=7", PIN_CASCODE[0], PIN_CASCODE[1], PIN_CASCODE[2], 49 * UNIT)
    copy = 3 * FINGER
    device_line("PMOS diode", "pfet", 1.0, 84.0, copy)
    device_line("PMOS mirror", "pfet", 1.0, 196.0, copy * 14 / 6)
    device_line("NBREF diode", "nfet", 0.5, 10.0, IREF)
    print(f"copy to PMOS diode {copy * 1e6:.1f} uA, NBREF {copy * 14 / 6 * 1e6:.1f} uA")
    output = OUTPUT_FINGERS * IREF / 7
    device_line("output copy", MIRROR[0], MIRROR[1], OUTPUT_FINGERS * MIRROR[2], output)
    pmos = device_line("output PMOS", *PMOS_OUTPUT, output)
    print(f"output reference {output * 1e6:.1f} uA into nbout, PMOS diode at {VDD_MIN - pmos['vgs']:.2f} V "
          f"(VDD_MIN, tt table), which must clear the master drain plus the cascode VDSAT")
    print(f"resistor {RESISTOR_DROP / IREF / 1e3:.2f} kOhm for {RESISTOR_DROP} V")

    print("\nDAC SEGMENTS (unit 142.9 uA, 10 fingers)")
    cascode_width = 0.0
    for name, units in SEGMENTS:
        fingers = 10 * units
        cascode_width += fingers * CASCODE[2]
        print(f"{name:<6} {units:3d} units {fingers:4d} fingers  mirror {fingers * MIRROR[2]:6.1f} um  "
              f"cascode {fingers * CASCODE[2]:6.1f} um  switch {fingers * SWITCH_FINGER:6.1f} um  "
              f"{units * UNIT * 1e3:.3f} mA")
    for code in range(8):
        units = 28 + 3 * code
        print(f"k={code}  {units} units  {units * UNIT * 1e3:.3f} mA  nominal {4.0 + code * 3 / 7:.3f} mA")

    print("\nHEADROOM AT THE LOWEST PAD")
    pad = VDD_MIN - PAD_RESISTANCE * (IMOD_NOMINAL + 49 * UNIT)
    # the table is at VSB = 0, so the cascode nodes land about 0.1 V lower in simulation
    node = VDD_MIN - pin_high["vgs"]
    cascode_source = mirror["vgs"] + SWITCH_DROP + RESISTOR_DROP - cascode["vgs"]
    print(f"pad {pad:.3f} V, cascode node {node:.3f} V")
    print(f"pin cascode VDS {pad - node:.3f} V, VDSAT~{2 / pin_high['gm_id']:.3f} V")
    print(f"DAC cascode VDS {node - cascode_source:.3f} V, VDSAT~{2 / cascode['gm_id']:.3f} V")
    print(f"mirror VDS {cascode_source - SWITCH_DROP:.3f} V, VDSAT~{2 / mirror['gm_id']:.3f} V")

    print("\nIBIAS PIN CAPACITANCE")
    drain = PIN_CASCODE[2] * DRAIN_CAP_PER_UM
    node_cap = (cascode_width + PIN_CASCODE[2]) * DRAIN_CAP_PER_UM
    node_cap += PIN_CASCODE[2] * pin_low["cgg_per_um"] * 2 / 3
    behind = node_cap / pin_low["gm_gds"]
    print(f"pin cascode drain {drain * 1e15:.0f} fF + cascode node {node_cap * 1e15:.0f} fF "
          f"/ gm/gds {pin_low['gm_gds']:.0f} = {(drain + behind) * 1e15:.0f} fF")


if __name__ == "__main__":
    report()
