"""Draw the vd_stage4 and vd_out cores into build/gds/."""

import argparse
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

from shapes import (BAR, BAR_GAP, ROW_GAP, TAP_GAP, Channel, Island, Sheet, mim, resistor_bank, snap,  # noqa: E402
                    tap_ring, trunk)

# SIZES
# Copied from circuits/vd_stage4.spice and circuits/vd_out.spice: total width, length and fingers
# per device, resistor width and length. Every unit of a bank is one instance of the schematic.
STAGE4 = {
    "pair": {"w": 96, "l": 0.15, "nf": 12},        # xm1 (inp, outn), xm2 (inn, outp)
    "tail": {"w": 320, "l": 0.25, "nf": 32},       # xmt
    "load": {"w": 9, "l": 21.95, "units": 8},      # xrp1..8, xrn1..8
    "load_rows": 2,
}

OUT = {
    "pair": {"w": 200, "l": 0.18, "nf": 20},       # xpairp (inp, outp), xpairn (inn, outn)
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
    "cascode": {"w": 300, "l": 0.15, "nf": 30},
    "cas_sink": {"w": 24, "l": 1, "nf": 1},
    "cas_pfet": {"w": 10, "l": 0.25, "nf": 2},     # xcas_pdiode, xcas_psource
    "cas_replica": {"w": 5, "l": 0.15, "nf": 1},
    "cas_res": {"w": 2, "l": 21.5},
    "cas_decap": {"w": 40, "l": 40},
    "term": {"w": 15, "l": 12.56, "units": 6},     # xtermp0..5, xtermn0..5
    "term_rows": 2,
    "row_width": 150,
}

RING = 0.41
MARGIN = 1.5
UNIT_GAP = 0.4
TRUNK_PITCH = 1.2
LATCH_REACH = 14.0     # LU.2 allows 15 um from n-diffusion to a p-tap
GATE_TAP_ROOM = 1.0    # rows of wider fingers get a second tap beyond their gates


def pair_order(units):
    """Units of two fingers, A and B, common-centroid (ABBA repeated)."""
    order = []
    while len(order) < 2 * units:
        order += ["A", "B", "B", "A"]
    order = order[:2 * units]
    if units % 2:
        half = (2 * units - 2) // 2
        order = order[:half] + ["A", "B"] + order[:half][::-1]
    return order


def pair_island(x0, y0, direction, size, gate_a, gate_b, drain_a, drain_b, source):
    """Common-centroid pair of two-finger units with a dummy finger at each end."""
    nf = size["nf"]
    assert nf % 2 == 0, "pair fingers come in pairs around a drain"
    strips, gates = [source, source], [None]
    for unit in pair_order(nf // 2):
        gate, drain = (gate_a, drain_a) if unit == "A" else (gate_b, drain_b)
        gates += [gate, gate]
        strips += [drain, source]
    strips.append(source)
    gates.append(None)
    return Island(x0, y0, direction, snap(size["w"] / nf), size["l"], strips, gates)


def centred(island_factory, *args):
    """Build an island once to learn its width, then again centred on x = 0."""
    probe = island_factory(0, *args)
    return island_factory(-(probe.x1 - probe.x0) / 2, *args)


def bank_width(size, rows, space=0.6):
    per_row = size["units"] // rows + 2
    return per_row * size["w"] + (per_row - 1) * space


def banks(sheet, size, rows, y0, centre_gap, left_net, right_net, top_net):
    """Two mirrored banks of parallel units, each row with a dummy bar at each end.

    Returns the head buses as {net: [(x0, x1, y_low, y_high)]}.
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
            x1, bottom, top = resistor_bank(sheet, x0, y, size["w"], size["l"], nets)
            buses[net].append((x0, x1, bottom[0] - 0.1, bottom[1] + 0.1))
            buses[top_net].append((x0, x1, top[0] - 0.1, top[1] + 0.1))
        y += size["l"] + 2 * 2.3 + 2.0
    return buses, y - 2.0


def draw_head_buses(sheet, buses):
    for spans in buses.values():
        for x0, x1, y0, y1 in spans:
            sheet.rect("met2", x0, y0, x1, y1)


def head_trunk(sheet, x, spans, extra, width=0.6):
    """met3 trunk through every head bus of one net and any channel buses given."""
    ys = [y for _, _, y0, y1 in spans for y in (y0, y1)]
    ys += [channel.y(net) + sign * channel.buses[net][1] / 2 for channel, net in extra for sign in (-1, 1)]
    sheet.rect("met3", x - width / 2, min(ys), x + width / 2, max(ys))
    for _, _, y0, y1 in spans:
        sheet.cuts("via2", x - width / 2 + 0.065, y0 + 0.085, x + width / 2 - 0.065, y1 - 0.085)
    if extra:
        trunk(sheet, x, width, (min(ys), max(ys)), extra)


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

    def tail_island(x0, y0):
        strips = ["vss", "vss"] + ["tail", "vss"] * (tail_size["nf"] // 2) + ["vss"]
        gates = [None] + ["nbpre"] * tail_size["nf"] + [None]
        return Island(x0, y0, -1, tail_w, tail_size["l"], strips, gates)

    def pair(x0, y0):
        return pair_island(x0, y0, 1, pair_size, "inp", "inn", "outn", "outp", "tail")

    # ROWS, BOTTOM UP
    y = RING + MARGIN
    bottom = Channel(y, 1, [("vss", 0.5), ("nbpre", 0.5)])
    tail_top = bottom.y_end + 0.6 + 0.53 + tail_w
    tail = centred(lambda x0: tail_island(x0, tail_top))
    middle = Channel(tail_top + ROW_GAP, 1, [("vss", 0.6), ("tail", 1.0), ("outp", 0.6), ("outn", 0.6)])
    # The pair relies on the tail row's tap for latch-up, so its drains run short.
    pair_bottom = middle.y_end + 0.6
    pairs = centred(lambda x0: pair(x0, pair_bottom))
    top = Channel(pairs.gate_edge + 0.6, 1, [("inp", 0.5), ("inn", 0.5), ("vss", 0.5)])

    # LOADS
    rows = size["load_rows"]
    gap = 4.0
    buses, bank_top = banks(sheet, size["load"], rows, top.y_end + 2.5, gap, "outp", "outn", "vdd")
    half = gap / 2 + bank_width(size["load"], rows)
    half = max(half, (tail.x1 - tail.x0) / 2 + 1, (pairs.x1 - pairs.x0) / 2 + 1)

    # RING AND BUSES
    x_left, x_right = -half - MARGIN - RING, half + MARGIN
    y_top = bank_top + MARGIN
    tap_ring(sheet, x_left, 0, x_right + RING, y_top + RING)
    for channel in (bottom, middle, top):
        ring_vias(sheet, channel, "vss", x_left, x_right)
    inside = (x_left + RING, x_right)
    tail.draw(sheet, middle, bottom, inside)
    pairs.draw(sheet, middle, top)
    draw_head_buses(sheet, buses)
    left, right = buses["vdd"][-2], buses["vdd"][-1]
    sheet.rect("met2", left[0], left[2], right[1], left[3])

    # TRUNKS
    x_out = gap / 2 + 1.0
    head_trunk(sheet, -x_out, buses["outp"], [(middle, "outp")])
    head_trunk(sheet, x_out, buses["outn"], [(middle, "outn")])
    head_trunk(sheet, -x_out - 2.0, buses["vdd"][0::2], [])
    head_trunk(sheet, x_out + 2.0, buses["vdd"][1::2], [])
    for channel in (bottom, middle, top):
        channel.draw(sheet)

    # PORTS
    for name, channel in (("inp", top), ("inn", top), ("outp", middle), ("outn", middle), ("nbpre", bottom)):
        sheet.label(name, "met2", 0, channel.y(name))
    sheet.label("vdd", "met2", -x_out - 2.0, buses["vdd"][0][2] + 0.5)
    sheet.label("vss", "met1", 0, RING / 2)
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

    def row(self, factories, gate_buses, strip_buses, tap=True, centres=None):
        """factories build islands at (x0, y0); the row is centred on x = 0, or each island on its own centre."""
        gate = Channel(self.y, 1, gate_buses)
        probes = [factory(0, 0) for factory in factories]
        widest = max(probe.width for probe in probes)
        tapped_gates = bool(tap) and widest + TAP_GAP > LATCH_REACH
        top = gate.y_end + 0.6 + 0.53 + widest + GATE_TAP_ROOM * tapped_gates
        centres = centres or row_centres(probes)
        islands = [factory(centre - (probe.x1 - probe.x0) / 2, top)
                   for factory, probe, centre in zip(factories, probes, centres)]
        strip = Channel(top + ROW_GAP, 1, strip_buses)
        self.channels += [gate, strip]
        self.islands.append((islands, strip, gate, tap, tapped_gates))
        self.y = strip.y_end + 1.0
        return gate, strip, islands


def gate_tap(sheet, island, span):
    """p-tap beyond the gate contacts of a row, clear of the npc over the gate bars."""
    far = island.width + BAR_GAP + BAR
    low, high = island.y(far + 0.45), island.y(far + 0.86)
    sheet.rect("tap", span[0], low, span[1], high)
    sheet.rect("li", span[0], low, span[1], high)
    sheet.rect("psdm", span[0], island.y(far + 0.325), span[1], island.y(far + 0.985))
    sheet.cuts("licon", span[0] + 0.12, low, span[1] - 0.12, high, pitch=0.51)


def row_centres(probes):
    """Centres of islands placed side by side, the row centred on x = 0."""
    total = sum(probe.x1 - probe.x0 for probe in probes) + UNIT_GAP * (len(probes) - 1)
    x, centres = -total / 2, []
    for probe in probes:
        centres.append(x + (probe.x1 - probe.x0) / 2)
        x += probe.x1 - probe.x0 + UNIT_GAP
    return centres


def net_trunks(sheet, channels, nets, xs):
    """One met3 trunk per net, at its x, through every bus of that net."""
    for net, x in zip(nets, xs):
        found = [(channel, net) for channel in channels if net in channel.buses]
        if len(found) < 2:
            continue
        ys = [channel.y(net) + sign * channel.buses[net][1] / 2 for channel, _ in found for sign in (-1, 1)]
        trunk(sheet, x, 0.6, (min(ys), max(ys)), found)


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
              [("nbout", 0.5), ("vcas", 0.5), ("cas_p", 0.5)],
              [("vss", 0.8), ("cas_p", 0.5), ("cas_r", 0.5), ("vcas", 0.5), ("vdd", 0.8)], tap="split")

    # TAIL SEGMENTS
    # A column is a mirror unit over its own mod switch unit. The reference columns and the reference
    # range and cascode units go in the middle, because they set the ratio.
    columns, ranges = [], []
    for copy, range_gate in size["range_gates"].items():
        for name, (mirror, switch, series, mod_gate) in size["segments"].items():
            source, drain = f"source_{name}_{copy}", f"drain_{name}_{copy}"
            columns.append((name, column_units(mirror, switch, source, drain, mod_gate)))
            ranges.append((name, finger_units(series, "stack", drain, range_gate)))
    reference = column_units(size["ref_mirror"], size["ref_switch"], "ref_source", "ref_drain", "vdd")
    reference_ranges = (finger_units(size["ref_range"], "ref_stack", "ref_drain", "vdd")
                        + finger_units(size["ref_cascode"], "nbout", "ref_stack", "vcas"))
    columns = middle(spread(columns), reference)
    ranges = middle(spread(ranges), reference_ranges)

    def unit_factory(unit):
        device, strips, gates = unit
        return lambda x0, y0: Island(x0, y0, -1, snap(device["w"] / device["nf"]), device["l"], strips, gates)

    def unit_width(unit):
        device, gates = unit[0], unit[2]
        return 0.3 * (len(gates) + 1) + device["l"] * len(gates) + UNIT_GAP

    def tail_row(units, centres=None):
        strip_nets = sorted({net for unit in units for net in unit[1]})
        gate_nets = sorted({net for unit in units for net in unit[2]})
        return stack.row([unit_factory(unit) for unit in units], [(net, 0.5) for net in gate_nets],
                         [(net, 0.8 if net in ("vss", "stack") else 0.5) for net in strip_nets], centres=centres)

    for row in chop(columns, lambda column: unit_width(column[0]), size["row_width"]):
        centres = row_centres([unit_factory(mirror)(0, 0) for mirror, _ in row])
        tail_row([switch for _, switch in row], centres)
        tail_row([mirror for mirror, _ in row], centres)
    for row in chop(ranges, unit_width, size["row_width"]):
        tail_row(row)

    # CASCODE
    cascode = size["cascode"]

    def cascode_island(x0, y0):
        nf = cascode["nf"]
        strips = ["stack"] + ["tail", "stack"] * (nf // 2)
        return Island(x0, y0, -1, snap(cascode["w"] / nf), cascode["l"], strips, ["vcas"] * nf)

    stack.row([cascode_island], [("vcas", 0.5)], [("stack", 1.0), ("tail", 1.0)])

    # OUTPUT PAIR
    pair_size = size["pair"]

    def pair(x0, y0):
        return pair_island(x0, y0, -1, pair_size, "inp", "inn", "outp", "outn", "tail")

    pair_gate, pair_strip, _ = stack.row([pair], [("inp", 0.5), ("inn", 0.5)],
                                         [("tail", 1.0), ("outp", 0.8), ("outn", 0.8)])

    # BACK-TERMINATIONS
    rows = size["term_rows"]
    gap = 4.0
    buses, bank_top = banks(sheet, size["term"], rows, stack.y + 1.5, gap, "outp", "outn", "vdd")
    draw_head_buses(sheet, buses)
    left, right = buses["vdd"][-2], buses["vdd"][-1]
    sheet.rect("met2", left[0], left[2], right[1], left[3])

    # RING
    nets = sorted({net for channel in stack.channels for net in channel.buses} - {"vss", "outp", "outn"})
    half_rows = max(max(island.x1 for island in islands) for islands, *_ in stack.islands)
    half = max(half_rows, gap / 2 + bank_width(size["term"], rows), -mim_x + 1.5, res_x + res["w"] + 1.5)
    trunk_zone = (len(nets) + 1) // 2 * TRUNK_PITCH + 1.0
    x_left, x_right = -half - trunk_zone - MARGIN - RING, half + trunk_zone + MARGIN
    y_top = bank_top + MARGIN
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
    for channel in stack.channels:
        if "vss" in channel.buses:
            ring_vias(sheet, channel, "vss", x_left, x_right)
    sheet.rect("met2", x_left, res_vss[0] - 0.1, res_x + res["w"], res_vss[1] + 0.1)
    sheet.cuts("via", x_left + 0.055, res_vss[0], x_left + RING - 0.055, res_vss[1])

    # TRUNKS
    xs = []
    for index in range(len(nets)):
        offset = half + 1.0 + (index // 2) * TRUNK_PITCH
        xs.append(-offset if index % 2 == 0 else offset)
    net_trunks(sheet, stack.channels, nets, xs)
    x_vdd = xs[nets.index("vdd")]
    for x0, x1, y0, y1 in buses["vdd"]:
        sheet.rect("met2", min(x0, x_vdd - 0.3), y0, max(x1, x_vdd + 0.3), y1)
        sheet.cuts("via2", x_vdd - 0.235, y0 + 0.085, x_vdd + 0.235, y1 - 0.085)
    vdd_channels = [channel.y("vdd") for channel in stack.channels if "vdd" in channel.buses]
    sheet.rect("met3", x_vdd - 0.3, min(vdd_channels), x_vdd + 0.3, buses["vdd"][-1][3])
    x_out = gap / 2 + 1.0
    head_trunk(sheet, -x_out, buses["outp"], [(pair_strip, "outp")])
    head_trunk(sheet, x_out, buses["outn"], [(pair_strip, "outn")])
    for channel in stack.channels:
        channel.draw(sheet)

    # PORTS
    labelled = {"inp": pair_gate, "inn": pair_gate, "outp": pair_strip, "outn": pair_strip}
    for name in ("nbout", "range", "mod2", "mod1", "mod0"):
        labelled[name] = next(channel for channel in stack.channels if name in channel.buses)
    for name, channel in labelled.items():
        low, high = channel.spans[name]
        sheet.label(name, "met2", (low + high) / 2, channel.y(name))
    sheet.label("vdd", "met2", x_vdd, buses["vdd"][0][2] + 0.5)
    sheet.label("vss", "met1", 0, RING / 2)
    return sheet


class _Padded:
    """An island with room kept free on either side."""

    def __init__(self, island, before, after):
        self.island, self.before, self.after = island, before, after
        self.x0, self.x1 = island.x0 - before, island.x1 + after
        self.width, self.kind, self.y = island.width, island.kind, island.y

    def draw(self, *args):
        self.island.draw(*args)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/gds")
    args = parser.parse_args()
    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    import gdstk
    for sheet in (stage4(), output_stage()):
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(sheet.cell)
        library.write_gds(out / f"{sheet.cell.name}.gds")


if __name__ == "__main__":
    main()
