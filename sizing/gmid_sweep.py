"""Sweep nfet_01v8 and pfet_01v8 at tt and write gm/ID tables under build/gmid."""

import argparse
import os
import subprocess
import sys
import tempfile

import numpy as np

LENGTHS = [0.15, 0.25, 0.5, 1.0, 1.5]
WIDTH = 10.0
VDS = 0.6
PARAMS = ["id", "gm", "gds", "cgg"]


def lib_path():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    pdk = os.environ.get("PDK", "sky130A")
    path = os.path.join(root, pdk, "libs.tech", "combined", "sky130.lib.spice")
    if not os.path.exists(path):
        sys.exit(f"gmid_sweep: model library not found at {path}")
    return path


def deck(device, length, out, corner, temp):
    polarity = -1 if device == "pfet" else 1
    model = f"sky130_fd_pr__{device}_01v8"
    inner = f"@m.xm.msky130_fd_pr__{device}_01v8"
    saves = " ".join(f"{inner}[{p}]" for p in PARAMS)
    # drain and source junctions of a single finger with 0.29 um diffusion
    area = WIDTH * 0.29
    perim = 2 * (WIDTH + 0.29)
    return f"""gm/ID sweep {device} L={length}
.lib {lib_path()} {corner}
.temp {temp}
xm d g 0 0 {model} w={WIDTH} l={length} nf=1 ad={area} as={area} pd={perim} ps={perim}
vd d 0 {polarity * VDS}
vg g 0 0
.control
set num_threads=1
save {saves}
dc vg 0 {polarity * 1.8} {polarity * 0.005}
wrdata {out} {saves}
.endc
.end
"""


def sweep(device, length, folder, corner, temp):
    raw = os.path.join(folder, f"{device}_L{length}.raw.txt")
    with tempfile.NamedTemporaryFile("w", suffix=".sp", delete=False) as handle:
        handle.write(deck(device, length, raw, corner, temp))
        path = handle.name
    result = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True)
    os.unlink(path)
    if result.returncode != 0 or not os.path.exists(raw):
        sys.exit(f"gmid_sweep: ngspice failed for {device} L={length}\n{result.stderr[-2000:]}")

    data = np.loadtxt(raw)
    os.unlink(raw)
    vgs = np.abs(data[:, 0])
    current = np.abs(data[:, 1])
    gm = np.abs(data[:, 3])
    gds = np.abs(data[:, 5])
    cgg = np.abs(data[:, 7])
    keep = current > 1e-9 * WIDTH
    vgs, current, gm, gds, cgg = vgs[keep], current[keep], gm[keep], gds[keep], cgg[keep]
    table = np.column_stack([vgs, current / WIDTH, gm / current, gm / gds, gm / (2 * np.pi * cgg), cgg / WIDTH])
    name = os.path.join(folder, f"{device}_L{length}.csv")
    np.savetxt(name, table, delimiter=",", header="vgs_v,id_per_um_a,gm_id_per_v,gm_gds,ft_hz,cgg_per_um_f",
               comments="", fmt="%.6e")
    return name


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/gmid")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float, default=27)
    args = parser.parse_args()
    os.makedirs(args.out, exist_ok=True)
    for device in ("nfet", "pfet"):
        for length in LENGTHS:
            print(sweep(device, length, args.out, args.corner, args.temp))


if __name__ == "__main__":
    main()
