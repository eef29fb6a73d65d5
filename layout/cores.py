"""Draw the vd_stage4 and vd_out cores into build/gds/."""

import argparse
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import current  # noqa: E402
from shapes import (BAR, BAR_GAP, ROW_GAP, TAP_GAP, Channel, Island, Sheet, mim, resistor_bank, snap,  # noqa: E402
                    tap_ring, tap_strip, trunk)

# SIZES
# Copied from circuits/vd_stage4.spice and circuits/vd_out.spice: total width, length and fingers
# per device, resistor width and length. Every unit of a bank is one instance of the schematic.
STAGE4 = {
    "pair": {"w": 96, "l": 0.15, "nf": 12},        # xm1 (inp, outn), xm2 (inn, outp)
    "tail": {"w": 320, "l": 0.25, "nf": 32},       # xmt
    "load": {"w": 9, "l": 23.1, "units": 8},       # xrp1..8, xrn1..8
    "load_rows": 2,
    "tail_ma": 6.5,                                # above the 6.19 mA that tail_dc gives at ss_hot
}

OUT = {
    # One pair and one cascode for each range copy: xpairp_low (inp, outp) 16 fingers, xpairn_low 12
    "pair": {"w": 133.36, "l": 0.18, "nf": 16, "nf_b": 12},
    # Segment: mirror on nbout over its own mod switch, range switch in its drain, mod gate
    "segments": {
        "base": ({"w": 576, "l": 1, "nf": 24}, {"w": 288, "l": 0.15, "nf": 24}, {"w": 96, "l": 0.15, "nf": 12}, "vdd"),
        "bit0": ({"w": 48, "l": 1, "nf": 2}, {"w": 24, "l": 0.15, "nf": 2}, {"w": 8, "l": 0.15, "nf": 1}, "mod0"),
        "bit1": ({"w": 96, "l": 1, "nf": 4}, {"w": 48, "l": 0.15, "nf": 4}, {"w": 16, "l": 0.15, "nf": 2}, "mod1"),
        "bit2": ({"w": 192, "l": 1, "nf": 8}, {"w": 96, "l": 0.15, "nf": 8}, {"w": 32, "l": 0.15, "nf": 4}, "mod2"),
    },
    "range_gates": {"low": "vdd", "high": "range"},
    # Reference diode on nbout, drawn in the middle of the segment rows
    "ref_mirror": {"w": 192, "l": 1, "nf": 8},
    "ref_switch": {"w": 96, "l": 0.15, "nf": 8},
    "ref_range": {"w": 32, "l": 0.15, "nf": 4},
    "ref_cascode": {"w": 32, "l": 0.15, "nf": 4},
    "cascode": {"w": 150, "l": 0.15, "nf": 15},    # xcascode_low, xcascode_high
    "cas_sink": {"w": 24, "l": 1, "nf": 1},
    "cas_pfet": {"w": 10, "l": 0.25, "nf": 2},     # xcas_pdiode, xcas_psource
    "cas_replica": {"w": 5, "l": 0.15, "nf": 1},
    "cas_res": {"w": 2, "l": 21.5},
    "cas_decap": {"w": 40, "l": 40},
    "term": {"w": 15, "l": 12.56, "units": 6},     # xtermp0..5, xtermn0..5, top heads on vterm
    "vterm_decap": {"w": 40, "l": 40, "units": 4},  # xdecap_vterm0..3, bottom plates on vterm
    "clamp": {"w": 200, "l": 0.15, "nf": 40},      # xclamp_vterm, vterm on the outer strips
    "clamp_ma": 15.0,                              # VTERM into VDD held at 0 V, anode at 3.7 V
    "term_rows": 2,
    "row_width": 150,
    "reference_ma": 0.9143,                        # from vd_bias into nbout
    "tail_ma": 8.7,                                # output tail at RANGE = 1, MOD = 7, half in each copy
    "term_ma": 8.3,                                # one side's back-terminations at res low with 7 mA of bias
}

# BUS HEIGHTS
# Strip buses that carry a segment's whole current, in um of met2.
BUS = {"vss": 1.0, "stack_low": 2.0, "stack_high": 2.0, "tail_low": 2.0, "tail_high": 2.0, "outp": 2.0, "outn": 2.0,
       "nbout": 0.8, "drain_base_low": 1.0, "drain_base_high": 1.0, "drain_bit2_low": 0.8, "drain_bit2_high": 0.8,
       "drain_bit1_low": 0.8, "drain_bit1_high": 0.8, "drain_bit0_low": 0.8, "drain_bit0_high": 0.8,
       "ref_drain": 0.8, "ref_stack": 0.8}

RING = 0.41
MARGIN = 1.5
UNIT_GAP = 0.4
TRUNK_PITCH = 1.2
COPY_GAP = 3.0         # between the low-range and high-range cascodes and pairs
LATCH_REACH = 14.0     # LU.2 allows 15 um from n-diffusion to a p-tap
GATE_TAP_ROOM = 1.0    # rows of wider fingers get a second tap beyond their gates


def pair_order(units, units_b=None):
    """Units of two fingers, A and B, common-centroid (ABBA repeated, or a mirrored half when B has fewer)."""
    if units_b is not None and units_b != units:
        assert units % 2 == 0 and units_b % 2 == 0, "an uneven pair mirrors a half of each device"
        half_a, half_b = units // 2, units_b // 2
        half = []
        for index in range(half_a + half_b):
            placed_b = half.count("B")
            half.append("B" if (placed_b + 0.5) * (half_a + half_b) / half_b <= index + 1 else "A")
        return half + half[::-1]
    order = []
    while len(order) < 2 * units:
        order += ["A", "B", "B", "A"]
    order = order[:2 * units]
    if units % 2:
        half = (2 * units - 2) // 2
        order = order[:half] + ["A", "B"] + order[:half][::-1]
    return order


def pair_island(x0, y0, direction, size, gate_a, gate_b, drain_a, drain_b, source, **options):
    """Common-centroid pair of two-finger units with a dummy finger at each end; options go to Island."""
    nf, nf_b = size["nf"], size.get("nf_b", size["nf"])
    assert nf % 2 == 0 and nf_b % 2 == 0, "pair fingers come in pairs around a drain"
    strips, gates = [source, source], [None]
    for unit in pair_order(nf // 2, nf_b // 2):
        gate, drain = (gate_a, drain_a) if unit == "A" else (gate_b, drain_b)
        gates += [gate, gate]
        strips += [drain, source]
    strips.append(source)
    gates.append(None)
    return Island(x0, y0, direction, snap(size["w"] / nf), size["l"], strips, gates, **options)


def centred(island_factory, *args):
    """Build an island once to learn its width, then again centred on x = 0."""
    probe = island_factory(0, *args)
    return island_factory(-(probe.x1 - probe.x0) / 2, *args)


def bank_width(size, rows, space=0.6):
    per_row = size["units"] // rows + 2
    return per_row * size["w"] + (per_row - 1) * space


def banks(sheet, size, rows, y0, centre_gap, left_net, right_net, top_net, flows=None):
    """Two mirrored banks of parallel units, each row with a dummy bar at each end.

    Returns the head buses as {net: [(x0, x1, y_low, y_high)]} and the top of the banks.
    """
    assert size["units"] % rows == 0
    per_row = size["units"] // rows
    width = bank_width(size, rows)
    buses = {left_net: [], right_net: [], top_net: []}
    y = y0
    for _ in range(rows):
        nets_left = [None] + [(top_net, left_net)] * per_row + [None]
        nets_right = [None] + [(top_net, right_net)] * per_row + [None]
        for x0, nets, net in ((-centre_gap / 2 - width, nets_left, left_net), (centre_gap / 2, nets_right, right_net)):
            x1, bottom, top = resistor_bank(sheet, x0, y, size["w"], size["l"], nets, flows=flows)
            buses[net].append((x0, x1, bottom[0] - 0.1, bottom[1] + 0.1))
            buses[top_net].append((x0, x1, top[0] - 0.1, top[1] + 0.1))
        y += size["l"] + 2 * 2.3 + 2.0
    return buses, y - 2.0


def bar_centres(size, rows, centre_gap, side):
    """x of the unit bars of one bank, dummies left out; side is -1 for the left bank."""
    per_row = size["units"] // rows
    inner = centre_gap / 2
    return [side * (inner + (k + 1) * (size["w"] + 0.6) + size["w"] / 2) for k in range(per_row)]


def bar_gaps(size, rows, centre_gap, side):
    """x of the gaps between the bars of one bank, from the centre out."""
    per_row = size["units"] // rows
    inner = centre_gap / 2
    return [side * (inner + (k + 1) * (size["w"] + 0.6) - 0.3) for k in range(per_row + 1)]


def wire_banks(sheet, size, rows, centre_gap, buses, nets, plane_low, top, flows, top_peak, top_net="vdd"):
    """Current paths of the two banks: a met3 plane under each bank joined to every bottom head,
    and met3 straps from every top head to a bar of the top net along the top edge.

    nets are the (left, right) head nets, flows their (peak mA of one side, duty), and top_peak the
    current of the bar. Returns the plane of each net as (x0, y0, x1, y1) and the bar.
    """
    unit_peak = {net: flows[net][0] / size["units"] for net in nets}
    planes = {}
    for side, net in zip((-1, 1), nets):
        heads = buses[net]
        x_outer = heads[0][0] if side < 0 else heads[0][1]
        peak, duty = flows[net]
        x0, x1 = sorted((x_outer, side * 0.25))
        y1 = heads[0][3]
        with sheet.carry(net, "bank plane", peak, duty, along="x", collected=True):
            sheet.rect("met3", x0, plane_low, x1, y1)
        planes[net] = (x0, plane_low, x1, y1)
        low, high = heads[0][2], heads[0][3]
        for x in bar_centres(size, rows, centre_gap, side):
            sheet.log(net, "head bus", "met2", high - low, size["w"] / 2, unit_peak[net], duty, collected=True)
            with sheet.carry(net, "head to plane", unit_peak[net], duty):
                sheet.cuts("via2", x - size["w"] / 2 + 0.2, low + 0.085, x + size["w"] / 2 - 0.2, high - 0.085)
            # straps up to the bottom heads of the higher rows
            if rows > 1:
                with sheet.carry(net, "bank straps", unit_peak[net] * (rows - 1), duty, along="y"):
                    sheet.rect("met3", x - 1.5, y1, x + 1.5, heads[-1][3])
                for _, _, row_low, row_high in heads[1:]:
                    with sheet.carry(net, "strap to head", unit_peak[net], duty):
                        sheet.cuts("via2", x - 1.435, row_low + 0.085, x + 1.435, row_high - 0.085)

    # TOP BAR AND STRAPS
    tops = buses[top_net]
    first_low = min(y0 for _, _, y0, _ in tops)
    last_low = max(y0 for _, _, y0, _ in tops)
    x_left = min(x0 for x0, _, _, _ in tops)
    x_right = max(x1 for _, x1, _, _ in tops)
    for _, _, low, high in tops:
        sheet.rect("met2", x_left, low, x_right, high)
    sheet.rect("met3", x_left, last_low, x_right, top)
    sheet.log(top_net, "top bar", "met3", top - last_low, max(-x_left, x_right), top_peak / 2, collected=True)
    bar = (x_left, last_low, x_right, top)
    with sheet.carry(top_net, "bar vias", top_peak):
        sheet.cuts("via2", x_left + 0.065, last_low + 0.085, x_right - 0.065, last_low + 2.1)
    gaps = [0.0] + [x for side in (-1, 1) for x in bar_gaps(size, rows, centre_gap, side)]
    unit = max(unit_peak.values())
    for x in gaps:
        sheet.log(top_net, "head bus", "met2", 2.2, size["w"] / 2, unit * (1 if x else 2), collected=True)
        if rows > 1:
            with sheet.carry(top_net, "top straps", unit * (rows - 1), along="y"):
                sheet.rect("met3", x - 1.0, first_low, x + 1.0, last_low)
            for _, _, low, high in tops[:-2]:
                with sheet.carry(top_net, "strap vias", unit):
                    sheet.cuts("via2", x - 0.935, low + 0.085, x + 0.935, high - 0.085)
    return planes, bar


def draw_head_buses(sheet, buses):
    for spans in buses.values():
        for x0, x1, y0, y1 in spans:
            sheet.rect("met2", x0, y0, x1, y1)


def ring_vias(sheet, channel, net, x_left, x_right):
    """via1 where a bus crosses the substrate ring's met1."""
    centre, height = channel.buses[net]
    channel.reach(net, x_left, x_right + RING)
    for x in (x_left, x_right):
        sheet.cuts("via", x + 0.055, centre - height / 2 + 0.085, x + RING - 0.055, centre + height / 2 - 0.085)


# VD_STAGE4

def stage4(size=STAGE4):
    sheet = Sheet("vd_stage4")
    tail_size, pair_size = size["tail"], size["pair"]
    tail_w = snap(tail_size["w"] / tail_size["nf"])
    pair_w = snap(pair_size["w"] / pair_size["nf"])
    tail_ma = size["tail_ma"]
    tail_strip = 2 * tail_ma / tail_size["nf"]
    pair_strip = 2 * tail_ma / pair_size["nf"]

    def tail_island(x0, y0):
        strips = ["vss", "vss"] + ["tail", "vss"] * (tail_size["nf"] // 2) + ["vss"]
        gates = [None] + ["nbpre"] * tail_size["nf"] + [None]
        return Island(x0, y0, -1, tail_w, tail_size["l"], strips, gates, stacks=["vss"], deep=True,
                      flows={"vss": (tail_strip, 1), "tail": (tail_strip, 1)})

    def pair(x0, y0):
        return pair_island(x0, y0, -1, pair_size, "inp", "inn", "outn", "outp", "tail", stacks={"tail"}, deep=True,
                           flows={"outp": (pair_strip, 0.5), "outn": (pair_strip, 0.5), "tail": (pair_strip, 1)})

    # ROWS, BOTTOM UP
    # Tail and pair both face their strips up. The tail's VSS strips rise through via stacks into the
    # VSS plane over the tail, and the pair's tail strips into the tail plane over the pair.
    y = RING + MARGIN
    tail_gates = Channel(y, 1, [("nbpre", 0.5)])
    tail_top = tail_gates.y_end + 0.6 + 0.53 + tail_w
    tail = centred(lambda x0: tail_island(x0, tail_top))
    tail_strips = Channel(tail_top + ROW_GAP, 1, [("vss", 1.0), ("tail", 1.6)], space=0.5)
    pair_gates = Channel(tail_strips.y_end + 0.9, 1, [("inp", 0.5), ("inn", 0.5)])
    pair_top = pair_gates.y_end + 0.6 + 0.53 + pair_w
    pairs = centred(lambda x0: pair(x0, pair_top))
    pair_strips = Channel(pair_top + ROW_GAP, 1, [("outp", 1.6), ("outn", 1.6)])

    # LOADS
    rows = size["load_rows"]
    gap = 4.0
    load_flows = {"outp": (tail_ma / size["load"]["units"], 0.5), "outn": (tail_ma / size["load"]["units"], 0.5),
                  "vdd": (tail_ma / size["load"]["units"], 0.5)}
    buses, bank_top = banks(sheet, size["load"], rows, pair_strips.y_end + 2.0, gap, "outp", "outn", "vdd",
                            load_flows)
    half = gap / 2 + bank_width(size["load"], rows)
    half = max(half, (tail.x1 - tail.x0) / 2 + 1, (pairs.x1 - pairs.x0) / 2 + 1)

    # RING AND ROWS
    x_left, x_right = -half - MARGIN - RING, half + MARGIN
    bar_top = bank_top + 2.0
    y_top = bar_top + MARGIN
    tap_ring(sheet, x_left, 0, x_right + RING, y_top + RING)
    ring_vias(sheet, tail_strips, "vss", x_left, x_right)
    inside = (x_left + RING, x_right)
    tail.draw(sheet, tail_strips, tail_gates, inside)
    pairs.draw(sheet, pair_strips, pair_gates, inside)
    draw_head_buses(sheet, buses)

    # VSS PLANE
    vss_y, vss_h = tail_strips.buses["vss"]
    vss_plane = (inside[0], RING + 0.5, inside[1], vss_y + vss_h / 2)
    tail_half = (tail.x1 - tail.x0) / 2
    sheet.rect("met3", *vss_plane)
    sheet.log("vss", "vss plane", "met3", vss_plane[3] - vss_plane[1], tail_half, tail_ma / 2, collected=True)
    with sheet.carry("vss", "bus to plane", tail_ma):
        tail_strips.via2(sheet, "vss", -tail_half, tail_half)

    # TAIL PLANE
    tail_y, tail_h = tail_strips.buses["tail"]
    plane_half = max(tail_half, (pairs.x1 - pairs.x0) / 2) + 0.3
    tail_plane = (-plane_half, tail_y - tail_h / 2, plane_half, pair_top + 0.3)
    with sheet.carry("tail", "tail plane", tail_ma, along="y"):
        sheet.rect("met3", *tail_plane)
    with sheet.carry("tail", "bus to plane", tail_ma):
        tail_strips.via2(sheet, "tail")
    sheet.log("tail", "tail bus", "met2", tail_h, 0.5, tail_strip)

    # OUTPUT PLANES AND VDD BAR
    out_low = pair_strips.buses["outp"][0] - pair_strips.buses["outp"][1] / 2
    planes, bar = wire_banks(sheet, size["load"], rows, gap, buses, ("outp", "outn"), out_low, bar_top,
                             {"outp": (tail_ma, 0.5), "outn": (tail_ma, 0.5)}, tail_ma)
    pair_half = (pairs.x1 - pairs.x0) / 2
    for side, net in ((-1, "outp"), (1, "outn")):
        centre, height = pair_strips.buses[net]
        x0, x1 = sorted((side * 0.4, side * pair_half))
        sheet.log(net, "pair bus", "met2", height, pair_half, tail_ma, 0.5, collected=True)
        with sheet.carry(net, "bus to plane", tail_ma, 0.5):
            pair_strips.via2(sheet, net, x0, x1)
    for channel in (tail_gates, tail_strips, pair_gates, pair_strips):
        channel.draw(sheet)

    # PORTS
    for name, channel in (("inp", pair_gates), ("inn", pair_gates), ("outp", pair_strips), ("outn", pair_strips),
                          ("nbpre", tail_gates)):
        sheet.label(name, "met2", 0, channel.y(name))
    sheet.label("vdd", "met3", 0, (bar[1] + bar[3]) / 2)
    sheet.label("vss", "met3", 0, (vss_plane[1] + vss_plane[3]) / 2)
    return sheet


# VD_OUT

def spread(groups):
    """Interleave the units of several groups so that each group spans the whole sequence."""
    keyed = []
    for order, (name, units) in enumerate(groups):
        for index, unit in enumerate(units):
            keyed.append(((index + 0.5) / len(units), order, unit))
    return [unit for _, _, unit in sorted(keyed, key=lambda item: item[:2])]


def finger_units(device, outer, inner, gate):
    """A device as units of two fingers around an inner strip, and one single finger for an odd count."""
    nf = device["nf"]
    return [(device, [outer, inner, outer][:n + 1], [gate] * n) for n in [2] * (nf // 2) + [1] * (nf % 2)]


def column_units(mirror, switch, source, drain, mod_gate):
    assert mirror["nf"] == switch["nf"], "every mirror finger has its own switch finger"
    return list(zip(finger_units(mirror, source, drain, "nbout"), finger_units(switch, "vss", source, mod_gate)))


def middle(units, inserted):
    half = len(units) // 2
    return units[:half] + inserted + units[half:]


def chop(units, width_of, limit):
    rows, row, width = [], [], 0
    for unit in units:
        if row and width + width_of(unit) > limit:
            rows.append(row)
            row, width = [], 0
        row.append(unit)
        width += width_of(unit)
    return rows + [row] if row else rows


class Stack:
    """Rows of islands stacked bottom up, each between its own gate and strip channels."""

    def __init__(self, sheet, y):
        self.sheet, self.y = sheet, y
        self.channels, self.islands = [], []

    def row(self, factories, gate_buses, strip_buses, tap=True, centres=None, space=0.3):
        """factories build islands at (x0, y0); the row is centred on x = 0, or each island on its own centre."""
        gate = Channel(self.y, 1, gate_buses)
        probes = [factory(0, 0) for factory in factories]
        widest = max(probe.width for probe in probes)
        tapped_gates = bool(tap) and widest + TAP_GAP > LATCH_REACH
        top = gate.y_end + 0.6 + 0.53 + widest + GATE_TAP_ROOM * tapped_gates
        centres = centres or row_centres(probes)
        islands = [factory(centre - (probe.x1 - probe.x0) / 2, top)
                   for factory, probe, centre in zip(factories, probes, centres)]
        strip = Channel(top + ROW_GAP, 1, strip_buses, space)
        self.channels += [gate, strip]
        self.islands.append((islands, strip, gate, tap, tapped_gates))
        self.y = strip.y_end + 1.0
        return gate, strip, islands


def gate_tap(sheet, island, span):
    """p-tap beyond the gate contacts of a row, clear of the npc over the gate bars."""
    far = island.width + BAR_GAP + BAR
    tap_strip(sheet, span[0], island.y(far + 0.45), span[1], island.y(far + 0.86))


def row_centres(probes):
    """Centres of islands placed side by side, the row centred on x = 0."""
    total = sum(probe.x1 - probe.x0 for probe in probes) + UNIT_GAP * (len(probes) - 1)
    x, centres = -total / 2, []
    for probe in probes:
        centres.append(x + (probe.x1 - probe.x0) / 2)
        x += probe.x1 - probe.x0 + UNIT_GAP
    return centres


def rising_plane(sheet, net, channel, x0, x1, top, peak, strip_peak):
    """met3 plane from x0 to x1 and from the bus of net in channel up to top, via2 along the bus."""
    centre, height = channel.buses[net]
    with sheet.carry(net, "plane", peak, along="y"):
        sheet.rect("met3", x0, centre - height / 2, x1, top)
    with sheet.carry(net, "bus to plane", peak):
        channel.via2(sheet, net, x0, x1)
    sheet.log(net, "bus", "met2", height, 1.0, strip_peak)


def channel_strap(sheet, x, net, lower, upper, peak):
    """met3 strap at x from the bus of net in channel lower up to its bus in channel upper."""
    low = lower.y(net) - lower.buses[net][1] / 2
    high = upper.y(net) + upper.buses[net][1] / 2
    with sheet.carry(net, "channel strap", peak, along="y"):
        sheet.rect("met3", x - 0.3, low, x + 0.3, high)
    for stage, channel in (("lower vias", lower), ("upper vias", upper)):
        channel.reach(net, x - 0.3, x + 0.3)
        with sheet.carry(net, stage, peak):
            channel.via2(sheet, net, x - 0.3, x + 0.3)


def net_trunks(sheet, channels, nets, xs, width=0.6):
    """One met3 trunk per net, at its x, through every bus of that net."""
    for net, x in zip(nets, xs):
        found = [(channel, net) for channel in channels if net in channel.buses]
        if len(found) < 2:
            continue
        ys = [channel.y(net) + sign * channel.buses[net][1] / 2 for channel, _ in found for sign in (-1, 1)]
        trunk(sheet, x, width, (min(ys), max(ys)), found)


def output_stage(size=OUT):
    sheet = Sheet("vd_out")
    stack = Stack(sheet, RING + MARGIN)

    # CASCODE BIAS AND DECOUPLING
    decap = size["cas_decap"]
    mim_y = RING + MARGIN + 1.0
    mim_x = -decap["w"] - 4.0
    mim(sheet, mim_x, mim_y, decap["w"], decap["l"])
    res = size["cas_res"]
    res_x = 6.0
    res_top, res_bottom_head, res_top_head = resistor_bank(sheet, res_x, mim_y, res["w"], res["l"], [("cas_r", "vss")])
    stack.y = max(mim_y + decap["l"], mim_y + res["l"] + 4.6) + 3.0
    mim_channel = Channel(stack.y, 1, [("vss", 0.8), ("vcas", 0.6), ("cas_r", 0.6)])
    stack.channels.append(mim_channel)
    stack.y = mim_channel.y_end + 1.5
    # MIM top plate up in met4 to a met3 pad clear of the cap, then down to the bus
    pad_x = mim_x + decap["w"] - 2.0
    sheet.rect("met4", pad_x - 0.5, mim_y + decap["l"] - 1.0, pad_x + 0.5, mim_channel.y("vcas") + 0.3)
    pad_y = mim_channel.y("vcas")
    sheet.rect("met3", pad_x - 0.5, pad_y - 0.3, pad_x + 0.5, pad_y + 0.3)
    sheet.cuts("via3", pad_x - 0.4, pad_y - 0.2, pad_x + 0.4, pad_y + 0.2)
    sheet.cuts("via2", pad_x - 0.4, pad_y - 0.2, pad_x + 0.4, pad_y + 0.2)
    mim_channel.reach("vcas", pad_x - 0.5, pad_x + 0.5)
    plate_x = mim_x + 2.0
    vss_y = mim_channel.y("vss")
    sheet.rect("met3", plate_x - 0.5, mim_y + decap["l"], plate_x + 0.5, vss_y + 0.4)
    sheet.cuts("via2", plate_x - 0.4, vss_y - 0.3, plate_x + 0.4, vss_y + 0.3)
    # resistor heads: top to cas_r, bottom to vss
    head_x = res_x + res["w"] / 2
    for (low, high), net in ((res_top_head, "cas_r"), (res_bottom_head, "vss")):
        sheet.rect("met2", res_x, low - 0.1, res_x + res["w"], high + 0.1)
    sheet.rect("met3", head_x - 0.3, res_top_head[0], head_x + 0.3, mim_channel.y("cas_r") + 0.3)
    sheet.cuts("via2", head_x - 0.235, res_top_head[0], head_x + 0.235, res_top_head[1])
    trunk(sheet, head_x, 0.6, (res_top_head[0], mim_channel.y("cas_r") + 0.3), [(mim_channel, "cas_r")])
    res_vss = res_bottom_head

    sink, pfet, replica = size["cas_sink"], size["cas_pfet"], size["cas_replica"]

    def sink_island(x0, y0):
        nf = sink["nf"]
        strips = ["vss"] + ["cas_p", "vss"] * (nf // 2) + ["cas_p"] * (nf % 2)
        return Island(x0, y0, -1, snap(sink["w"] / nf), sink["l"], strips, ["nbout"] * nf)

    def pfet_island(x0, y0):
        nf = pfet["nf"]
        strips = ["vdd"] + ["cas_p", "vdd"] * (nf // 2) + ["vcas", "vdd"] * (nf // 2)
        return Island(x0 + 1.4, y0, -1, snap(pfet["w"] / nf), pfet["l"], strips, ["cas_p"] * 2 * nf, kind="p")

    def replica_island(x0, y0):
        return Island(x0 + 2.0, y0, -1, replica["w"], replica["l"], ["cas_r", "vcas"], ["vcas"])

    def spaced(factory, before, after):
        return lambda x0, y0: _Padded(factory(x0 + before, y0), before, after)

    stack.row([spaced(sink_island, 0, 2.0), spaced(replica_island, 0, 2.0), spaced(pfet_island, 1.0, 0)],
              [("nbout", 0.8), ("vcas", 0.5), ("cas_p", 0.5)],
              [("vss", 0.8), ("cas_p", 0.5), ("cas_r", 0.5), ("vcas", 0.5), ("vdd", 0.8)], tap="split")

    # TAIL SEGMENTS
    # A column is a mirror unit over its own mod switch unit. The reference columns and the reference
    # range and cascode units go in the middle, because they set the ratio. The range switches of the
    # low copy sit left of them and those of the high copy right, under their own stack planes.
    copies = list(size["range_gates"])
    columns, ranges = [], {copy: [] for copy in copies}
    for copy, range_gate in size["range_gates"].items():
        for name, (mirror, switch, series, mod_gate) in size["segments"].items():
            source, drain = f"source_{name}_{copy}", f"drain_{name}_{copy}"
            columns.append((name, column_units(mirror, switch, source, drain, mod_gate)))
            ranges[copy].append((name, finger_units(series, f"stack_{copy}", drain, range_gate)))
    reference = column_units(size["ref_mirror"], size["ref_switch"], "ref_source", "ref_drain", "vdd")
    reference_ranges = (finger_units(size["ref_range"], "ref_stack", "ref_drain", "vdd")
                        + finger_units(size["ref_cascode"], "nbout", "ref_stack", "vcas"))
    columns = middle(spread(columns), reference)
    ranges = spread(ranges["low"]) + reference_ranges + spread(ranges["high"])
    finger_ma = size["reference_ma"] / size["ref_mirror"]["nf"]

    def unit_factory(unit, strip_ma=None, stacks=()):
        device, strips, gates = unit
        flows = {net: (strip_ma, 1) for net in strips} if strip_ma else None
        return lambda x0, y0: Island(x0, y0, -1, snap(device["w"] / device["nf"]), device["l"], strips, gates,
                                     flows=flows, stacks=stacks, deep=True)

    def unit_width(unit):
        device, gates = unit[0], unit[2]
        return 0.3 * (len(gates) + 1) + device["l"] * len(gates) + UNIT_GAP

    def tail_row(units, first, strip_ma, stacks=(), centres=None, space=0.3):
        strip_nets = sorted({net for unit in units for net in unit[1]}, key=lambda net: (not first(net), net))
        gate_nets = sorted({net for unit in units for net in unit[2]})
        return stack.row([unit_factory(unit, strip_ma, stacks) for unit in units], [(net, 0.5) for net in gate_nets],
                         [(net, BUS.get(net, 0.5)) for net in strip_nets], centres=centres, space=space)

    # Switches face their VSS bus first, for the VSS plane over them; mirrors face their sources first,
    # so the column straps from below never cross the drain straps that leave upward.
    column_rows = list(chop(columns, lambda column: unit_width(column[0]), size["row_width"]))
    range_rows = list(chop(ranges, unit_width, size["row_width"]))
    assert len(column_rows) == 1 and len(range_rows) == 1, "the straps join one switch, mirror and range row"
    row = column_rows[0]
    centres = row_centres([unit_factory(mirror)(0, 0) for mirror, _ in row])
    switch_gate, switch_strips, switch_islands = tail_row([switch for _, switch in row], lambda net: net == "vss",
                                                          2 * finger_ma, {"vss"}, centres, space=0.5)
    _, mirror_strips, _ = tail_row([mirror for mirror, _ in row], lambda net: "source" in net, 2 * finger_ma,
                                   centres=centres)
    _, range_strips, range_islands = tail_row(range_rows[0], lambda net: not net.startswith("stack_"), 4 * finger_ma)

    # CASCODES AND OUTPUT PAIRS
    # Each range copy has its own cascode, tail node and pair, the low copy left of the centre line and
    # the high copy right of it, each cascode straight under its pair.
    copy_ma = size["tail_ma"] / len(copies)
    cascode = size["cascode"]
    cascode_strip = 2 * copy_ma / cascode["nf"]
    pair_size = size["pair"]
    pair_strip_ma = 2 * copy_ma / (min(pair_size["nf"], pair_size["nf_b"]) // 2)

    def cascode_island(copy):
        nf = cascode["nf"]
        strips = [f"stack_{copy}", f"tail_{copy}"] * ((nf + 1) // 2) + [f"stack_{copy}"] * (1 - nf % 2)
        return lambda x0, y0: Island(x0, y0, -1, snap(cascode["w"] / nf), cascode["l"], strips, ["vcas"] * nf,
                                     stacks={f"stack_{copy}"}, deep=True,
                                     flows={f"stack_{copy}": (cascode_strip, 1), f"tail_{copy}": (cascode_strip, 1)})

    def pair(copy):
        tail = f"tail_{copy}"
        return lambda x0, y0: pair_island(x0, y0, -1, pair_size, "inp", "inn", "outp", "outn", tail, stacks={tail},
                                          deep=True, strap=0.34,
                                          flows={"outp": (pair_strip_ma, 0.5), "outn": (pair_strip_ma, 0.5),
                                                 tail: (pair_strip_ma, 0.5)})

    pair_half = pair("low")(0, 0).x1
    copy_centres = [-(pair_half / 2 + COPY_GAP / 2), pair_half / 2 + COPY_GAP / 2]
    _, cascode_strips, cascode_islands = stack.row(
        [cascode_island(copy) for copy in copies], [("vcas", 0.5)],
        [(f"tail_{copy}", BUS[f"tail_{copy}"]) for copy in copies], centres=copy_centres)
    pair_gate, pair_strip, pair_islands = stack.row([pair(copy) for copy in copies], [("inp", 0.5), ("inn", 0.5)],
                                                    [("outp", BUS["outp"]), ("outn", BUS["outn"])],
                                                    centres=copy_centres)

    # BACK-TERMINATIONS
    rows = size["term_rows"]
    gap = 4.0
    term_unit = size["term_ma"] / size["term"]["units"]
    buses, bank_top = banks(sheet, size["term"], rows, stack.y + 1.5, gap, "outp", "outn", "vterm",
                            {"outp": (term_unit, 1), "outn": (term_unit, 1), "vterm": (term_unit, 1)})
    draw_head_buses(sheet, buses)

    # RING
    local = {"vss", "outp", "outn", "ref_stack", "ref_source", "ref_drain",
             *(f"{net}_{copy}" for net in ("tail", "stack") for copy in copies)}
    nets = sorted({net for channel in stack.channels for net in channel.buses
                   if net not in local and not net.startswith(("source_", "drain_"))})
    half_rows = max(max(island.x1 for island in islands) for islands, *_ in stack.islands)
    half = max(half_rows, gap / 2 + bank_width(size["term"], rows), -mim_x + 1.5, res_x + res["w"] + 1.5)
    trunk_zone = (len(nets) + 1) // 2 * TRUNK_PITCH + 1.0
    x_left, x_right = -half - trunk_zone - MARGIN - RING, half + trunk_zone + MARGIN
    bar_top = bank_top + 2.0

    # VTERM CLAMP
    # It conducts only while VDD is held down with the anode up, but that can last, so its strips,
    # the VTERM plane over it and its VDD bus carry the whole fault current.
    clamp = size["clamp"]
    clamp_strip = size["clamp_ma"] / (clamp["nf"] // 2)

    def clamp_island(x0, y0):
        nf = clamp["nf"]
        strips = ["vterm"] + ["vdd", "vterm"] * (nf // 2)
        return Island(x0, y0, -1, snap(clamp["w"] / nf), clamp["l"], strips, ["vdd"] * nf, kind="p",
                      stacks={"vterm"}, deep=True, strap=0.31,
                      flows={"vterm": (clamp_strip, 1), "vdd": (clamp_strip, 1)})

    clamp_stack = Stack(sheet, bar_top + 1.0)
    clamp_gate, clamp_strips, clamp_islands = clamp_stack.row([clamp_island], [("vdd", 0.5)], [("vdd", 6.0)],
                                                              tap=False)
    decap_units = size["vterm_decap"]
    decap_y = clamp_stack.y + 0.14
    y_top = decap_y + decap_units["l"] + 0.14 + MARGIN
    tap_ring(sheet, x_left, 0, x_right + RING, y_top + RING)
    inside = (x_left + RING, x_right)

    for islands, strip, gate, tap, has_gate_tap in stack.islands:
        for index, island in enumerate(islands):
            if tap == "split":
                # The p-tap stops short of the n-well on each side.
                wells = [other for other in islands if other.kind == "p"]
                span = None
                if index == 0:
                    span = (x_left + RING, wells[0].x0 - 1.5)
                elif index == len(islands) - 1:
                    span = (wells[-1].x1 + 1.5, x_right)
            else:
                span = inside if tap and index == 0 else None
            island.draw(sheet, strip, gate, span)
            if has_gate_tap and span:
                gate_tap(sheet, max(islands, key=lambda other: other.width), span)
    for islands, strip, gate, _, _ in clamp_stack.islands:
        for island in islands:
            island.draw(sheet, strip, gate)
    for channel in stack.channels:
        if "vss" in channel.buses:
            ring_vias(sheet, channel, "vss", x_left, x_right)
    sheet.rect("met2", x_left, res_vss[0] - 0.1, res_x + res["w"], res_vss[1] + 0.1)
    sheet.cuts("via", x_left + 0.055, res_vss[0], x_left + RING - 0.055, res_vss[1])

    # VSS PLANE
    # Every switch source rises through via stacks into one met3 plane, the reference's in the middle.
    vss_total = size["tail_ma"] + size["reference_ma"]
    switch_low = min(island.x0 for island in switch_islands)
    switch_high = max(island.x1 for island in switch_islands)
    vss_y, vss_h = switch_strips.buses["vss"]
    gate_low = min(centre - height / 2 for centre, height in switch_gate.buses.values())
    vss_plane = (switch_low - 0.5, gate_low, switch_high + 0.5, vss_y + vss_h / 2)
    sheet.rect("met3", *vss_plane)
    with sheet.carry("vss", "bus to plane", vss_total):
        switch_strips.via2(sheet, "vss", switch_low, switch_high)
    # A met4 plane over the switch and mirror rows takes the current sideways, so the switches at the
    # ends of the row sit within about 0.1 mV of the reference's in the middle.
    mirror_top = mirror_strips.y_end
    vss_top = (vss_plane[0], vss_plane[1], vss_plane[2], mirror_top)
    sheet.rect("met4", *vss_top)
    sheet.log("vss", "vss plane", "met4", mirror_top - vss_plane[1], (switch_high - switch_low) / 2, vss_total / 2,
              collected=True)
    with sheet.carry("vss", "plane vias", vss_total):
        sheet.cuts("via3", vss_plane[0] + 0.3, vss_plane[1] + 0.3, vss_plane[2] - 0.3, vss_plane[3] - 0.3, pitch=1.2)

    # COLUMN STRAPS
    # Each mirror unit's source drops straight to the source of its own switch unit below.
    for (mirror, switch), centre in zip(row, centres):
        channel_strap(sheet, centre, mirror[1][0], switch_strips, mirror_strips, 2 * finger_ma)

    # DRAIN STRAPS
    # Each range unit takes its current from its segment's mirror bus straight below.
    for unit, island in zip(range_rows[0], range_islands):
        net = unit[1][1]
        if not (net.startswith("drain_") or net == "ref_drain"):
            continue
        channel_strap(sheet, island.strip_x(1), net, mirror_strips, range_strips, 4 * finger_ma)
        mirror_units = sum(1 for other in row if other[0][1][1] == net)
        sheet.log(net, "mirror bus", "met2", mirror_strips.buses[net][1], size["row_width"] / 2,
                  mirror_units * 2 * finger_ma / 2, collected=True)

    # STACK AND TAIL PLANES
    # One plane of each net for each copy, split on the centre line.
    range_half = max(max(island.x1 for island in range_islands), -min(island.x0 for island in range_islands))
    cascode_top = cascode_islands[0].y0 + 0.3
    pair_top = pair_islands[0].y0 + 0.3
    outer = max(island.x1 for island in cascode_islands + pair_islands) + 0.3
    inner = COPY_GAP / 2 - 0.4
    for side, copy in zip((-1, 1), copies):
        stack_span = sorted((side * inner, side * (max(range_half, outer) + 0.3)))
        rising_plane(sheet, f"stack_{copy}", range_strips, *stack_span, cascode_top, copy_ma, 4 * finger_ma)
        tail_span = sorted((side * inner, side * outer))
        rising_plane(sheet, f"tail_{copy}", cascode_strips, *tail_span, pair_top, copy_ma, cascode_strip)

    # OUTPUT PLANES AND VDD BAR
    out_low = pair_strip.y("outp") - pair_strip.buses["outp"][1] / 2
    out_peak = max(size["tail_ma"], size["term_ma"])
    planes, bar = wire_banks(sheet, size["term"], rows, gap, buses, ("outp", "outn"), out_low, bar_top,
                             {"outp": (out_peak, 1), "outn": (out_peak, 1)}, 2 * size["term_ma"], top_net="vterm")
    pair_half = pair_islands[-1].x1
    for side, net in ((-1, "outp"), (1, "outn")):
        x0, x1 = sorted((side * 0.4, side * pair_half))
        sheet.log(net, "pair bus", "met2", pair_strip.buses[net][1], pair_half, size["tail_ma"], 0.5, collected=True)
        with sheet.carry(net, "bus to plane", size["tail_ma"], 0.5):
            pair_strip.via2(sheet, net, x0, x1)

    # TRUNKS
    xs = []
    for index in range(len(nets)):
        offset = half + 1.0 + (index // 2) * TRUNK_PITCH
        xs.append(-offset if index % 2 == 0 else offset)
    with sheet.carry("nbout", "trunk", size["reference_ma"], along="y"):
        net_trunks(sheet, stack.channels, ["nbout"], [xs[nets.index("nbout")]], width=1.0)
    others = [(net, x) for net, x in zip(nets, xs) if net != "nbout"]
    net_trunks(sheet, stack.channels, [net for net, _ in others], [x for _, x in others])
    x_vdd = xs[nets.index("vdd")]
    vdd_top = max(channel.y("vdd") for channel in stack.channels if "vdd" in channel.buses)

    # The VTERM strips of the clamp rise into a met3 plane that joins the bar below, and its VDD bus
    # runs out to the VDD trunk, which rises to meet it.
    clamp_row = clamp_islands[0]
    sheet.rect("met3", clamp_row.x0 - 0.5, bar[3] - 0.1, clamp_row.x1 + 0.5, clamp_row.y0 + 0.3)
    sheet.log("vterm", "clamp plane", "met3", clamp_row.x1 - clamp_row.x0 + 1.0, clamp["w"] / clamp["nf"],
              size["clamp_ma"], collected=True)
    for channel in (clamp_gate, clamp_strips):
        channel.reach("vdd", min(x_vdd - 0.3, clamp_row.x0), max(x_vdd + 0.3, clamp_row.x1))
    strip_centre, strip_height = clamp_strips.buses["vdd"]
    sheet.rect("met3", x_vdd - 1.5, vdd_top, x_vdd + 1.5, strip_centre + strip_height / 2)
    with sheet.carry("vdd", "clamp trunk", size["clamp_ma"], along="y"):
        sheet.rect("met3", x_vdd - 1.5, clamp_gate.y("vdd"), x_vdd + 1.5, strip_centre)
    sheet.log("vdd", "clamp bus", "met2", strip_height, abs(x_vdd), size["clamp_ma"])
    with sheet.carry("vdd", "bus to trunk", size["clamp_ma"]):
        clamp_strips.via2(sheet, "vdd", x_vdd - 1.5, x_vdd + 1.5)
    clamp_gate.via2(sheet, "vdd", x_vdd - 1.5, x_vdd + 1.5)
    for channel in stack.channels + clamp_stack.channels:
        channel.draw(sheet)

    # VTERM DECOUPLING
    # The units stand on the VTERM bar, so their bottom plates are the bar itself. Their top plates
    # join in one met4 plate that drops over both trunk zones into the VSS plane, which keeps the
    # back-terminations' AC return inside the block.
    units, width = decap_units["units"], decap_units["w"]
    decap_pitch = width + 2.0
    decap_x = -(units * decap_pitch - 2.0) / 2
    for index in range(units):
        x0 = decap_x + index * decap_pitch
        sheet.rect("met3", x0 - 0.14, bar[3] - 0.1, x0 + width + 0.14, decap_y)
        mim(sheet, x0, decap_y, width, decap_units["l"])
    strap_x = half + 0.5
    strap_w = trunk_zone - 0.5
    plate = (-strap_x - strap_w, decap_y + 0.1, strap_x + strap_w, decap_y + decap_units["l"] - 0.1)
    sheet.rect("met4", *plate)
    for side in (-1, 1):
        x0, x1 = sorted((side * strap_x, side * (strap_x + strap_w)))
        sheet.rect("met4", x0, vss_top[3] - 4.0, x1, plate[1])
        x0, x1 = sorted((side * vss_top[2], side * (strap_x + strap_w)))
        sheet.rect("met4", x0, vss_top[3] - 4.0, x1, vss_top[3])

    # PORTS
    labelled = {"inp": pair_gate, "inn": pair_gate}
    for name in ("nbout", "range", "mod2", "mod1", "mod0"):
        labelled[name] = next(channel for channel in stack.channels if name in channel.buses)
    for name, channel in labelled.items():
        low, high = channel.spans[name]
        sheet.label(name, "met2", (low + high) / 2, channel.y(name))
    for net, (x0, y0, x1, y1) in planes.items():
        sheet.label(net, "met3", x0 + 2.0 if net == "outp" else x1 - 2.0, (y0 + y1) / 2)
    sheet.label("vterm", "met3", 0, (bar[1] + bar[3]) / 2)
    sheet.label("vdd", "met3", x_vdd, strip_centre)
    sheet.label("vss", "met4", 0, (vss_top[1] + vss_top[3]) / 2)
    return sheet


class _Padded:
    """An island with room kept free on either side."""

    def __init__(self, island, before, after):
        self.island, self.before, self.after = island, before, after
        self.x0, self.x1 = island.x0 - before, island.x1 + after
        self.width, self.kind, self.y = island.width, island.kind, island.y

    def draw(self, *args):
        self.island.draw(*args)


# IR-DROP BUDGETS
# mV from the farthest device terminal to the port, at the peak current. A mirror copies its reference
# only as well as their sources share one potential, so VSS gets the tightest budget. Every source net
# of the tail is drawn like the reference's own, so their drops match and cost headroom only, as do
# the drops on the drain side of the mirrors and on the pair drains. VDD of vd_out carries current only
# through the clamp while VDD is held down, where a drop only moves the clamp's level.
BUDGET = {
    "vd_stage4": {"vss": 1.0, "tail": 5.0, "outp": 10.0, "outn": 10.0, "vdd": 5.0},
    "vd_out": {"vss": 1.0, **{f"{net}_{copy}": 10.0 for net in ("tail", "stack") for copy in OUT["range_gates"]},
               "outp": 15.0, "outn": 15.0, "vterm": 10.0, "vdd": 50.0, "nbout": 15.0,
               **{f"source_{name}_{copy}": 6.0 for name in OUT["segments"] for copy in OUT["range_gates"]},
               **{f"drain_{name}_{copy}": 15.0 for name in OUT["segments"] for copy in OUT["range_gates"]},
               "ref_source": 6.0, "ref_drain": 15.0, "ref_stack": 10.0},
}


def sheets():
    return stage4(), output_stage()


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/gds")
    args = parser.parse_args()
    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    import gdstk
    for sheet in sheets():
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(sheet.cell)
        library.write_gds(out / f"{sheet.cell.name}.gds")
        rows = current.net_table(sheet.wires, BUDGET[sheet.cell.name])
        print(current.format_table(sheet.cell.name, rows))
        print()


if __name__ == "__main__":
    main()
