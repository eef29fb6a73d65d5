"""Lookup of the gm/ID tables written by sizing.gmid_sweep."""

import os
import sys

import numpy as np

FOLDER = os.environ.get("GMID_DIR", "build/gmid")


class Table:
    def __init__(self, device, length):
        path = os.path.join(FOLDER, f"{device}_L{length}.csv")
        if not os.path.exists(path):
            sys.exit(f"gm/ID table {path} is missing: run make gmid")
        data = np.loadtxt(path, delimiter=",", skiprows=1)
        # strong-inversion side only, where gm/ID falls monotonically with VGS
        peak = int(np.argmax(data[:, 2]))
        self.rows = data[peak:]
        self.device = device
        self.length = length

    def at(self, gm_id):
        """Interpolate every column at one gm/ID."""
        gmid = self.rows[:, 2][::-1]
        if not gmid[0] <= gm_id <= gmid[-1]:
            raise ValueError(f"gm/ID {gm_id} outside {gmid[0]:.1f} to {gmid[-1]:.1f}")
        values = [np.interp(gm_id, gmid, self.rows[:, column][::-1]) for column in range(6)]
        return dict(zip(["vgs", "id_per_um", "gm_id", "gm_gds", "ft", "cgg_per_um"], values))


def table(device, length):
    return Table(device, length)
