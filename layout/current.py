"""Current density and IR drop of the logged current paths, against the kit's technology LEF."""

import math
import os
import pathlib
import re

LEF = "sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"
LEF_LAYER = {"li": "li1", "met1": "met1", "met2": "met2", "met3": "met3", "met4": "met4",
             "mcon": "mcon", "via": "via", "via2": "via2", "via3": "via3"}
CUT_LAYERS = ("mcon", "via", "via2", "via3")


class WiringError(Exception):
    pass


def lef_path():
    return pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / LEF


def kit_limits(path=None):
    """Per layer: sheet or cut resistance, average and RMS current limits, as the LEF gives them."""
    text = pathlib.Path(path or lef_path()).read_text()
    limits = {}
    for name, body in re.findall(r"^LAYER (\S+)\n(.*?)^END \1", text, re.S | re.M):
        entry = {}
        for key, pattern in (("rsheet", r"RESISTANCE RPERSQ ([\d.]+)"), ("rcut", r"RESISTANCE ([\d.]+) ;"),
                             ("average", r"DCCURRENTDENSITY AVERAGE ([\d.]+)"),
                             ("rms", r"ACCURRENTDENSITY RMS ([\d.]+)")):
            found = re.search(pattern, body)
            if found:
                entry[key] = float(found.group(1))
        limits[name] = entry
    return limits


def resistance(wire, limits):
    entry = limits[LEF_LAYER[wire["layer"]]]
    if wire["cuts"]:
        return entry["rcut"] / wire["cuts"]
    return entry["rsheet"] * wire["length"] / wire["width"]


def net_table(wires, budgets, limits=None):
    """One row a net: its current, its worst wire and cut array, and the IR drop along its path.

    The drop adds the stages of a net in series and takes the worst shape of each stage, with half
    the drop for a current collected along the shape. It is an estimate of the drawn path; the
    resistance extraction is the measurement.
    """
    limits = limits or kit_limits()
    nets = {}
    for wire in wires:
        nets.setdefault(wire["net"], []).append(wire)
    rows = []
    for net, logged in nets.items():
        if net not in budgets:
            raise WiringError(f"net {net} carries current but has no IR-drop budget")
        row = {"net": net, "peak": max(wire["peak"] for wire in logged), "budget_mv": budgets[net],
               "wire": None, "cut": None, "drop_mv": 0.0, "over": []}
        stages = {}
        for wire in logged:
            layer = LEF_LAYER.get(wire["layer"])
            entry = limits.get(layer)
            if entry is None or "average" not in entry:
                raise WiringError(f"{wire['layer']} carries {net} but the LEF gives it no current limit")
            average = wire["peak"] * wire["duty"]
            rms = wire["peak"] * math.sqrt(wire["duty"])
            if wire["cuts"]:
                per_cut = average / wire["cuts"]
                if row["cut"] is None or per_cut > row["cut"]["per_cut"]:
                    row["cut"] = {"layer": wire["layer"], "cuts": wire["cuts"], "per_cut": per_cut,
                                  "limit": entry["average"]}
            else:
                density = average / wire["width"]
                rms_density = rms / wire["width"]
                if row["wire"] is None or density > row["wire"]["density"]:
                    row["wire"] = {"layer": wire["layer"], "width": wire["width"], "density": density,
                                   "limit": entry["average"], "rms_density": rms_density,
                                   "rms_limit": entry["rms"]}
                if rms_density > entry["rms"]:
                    row["over"].append(f"RMS {rms_density:.2f} mA/um on {wire['width']:.2f} um of {wire['layer']}")
            drop = wire["peak"] * resistance(wire, limits) * (0.5 if wire["collected"] else 1.0)
            stages[wire["stage"]] = max(stages.get(wire["stage"], 0.0), drop)
        row["drop_mv"] = sum(stages.values())
        if row["wire"] and row["wire"]["density"] > row["wire"]["limit"]:
            row["over"].append(f"{row['wire']['density']:.2f} mA/um on {row['wire']['layer']}")
        if row["cut"] and row["cut"]["per_cut"] > row["cut"]["limit"]:
            row["over"].append(f"{row['cut']['per_cut']:.3f} mA a cut on {row['cut']['layer']}")
        if row["drop_mv"] > row["budget_mv"]:
            row["over"].append(f"drop {row['drop_mv']:.2f} mV over {row['budget_mv']} mV")
        rows.append(row)
    return rows


def format_table(cell, rows):
    lines = [f"{cell}: current-carrying nets (average at the logged duty; IR drop at the peak current)",
             f"{'net':<18} {'peak mA':>8} {'narrowest wire':>18} {'mA/um':>6} {'limit':>5}"
             f" {'fewest cuts':>12} {'mA/cut':>7} {'limit':>5} {'drop mV':>8} {'budget':>6}  status"]
    for row in rows:
        wire, cut = row["wire"], row["cut"]
        wire_text = f"{wire['width']:.2f} um {wire['layer']}" if wire else "-"
        cut_text = f"{cut['cuts']} {cut['layer']}" if cut else "-"
        lines.append(
            f"{row['net']:<18} {row['peak']:>8.3f} {wire_text:>18} "
            f"{wire['density'] if wire else 0:>6.2f} {wire['limit'] if wire else 0:>5.1f} "
            f"{cut_text:>12} {cut['per_cut'] if cut else 0:>7.3f} {cut['limit'] if cut else 0:>5.2f} "
            f"{row['drop_mv']:>8.2f} {row['budget_mv']:>6.1f}  {'; '.join(row['over']) or 'ok'}")
    return "\n".join(lines)
