"""SKY130 device shapes for the hand-drawn cores: finger rows, poly resistors, MIM caps, taps, vias."""

import contextlib
import math

import gdstk

LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "polyres": (66, 13),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "rpm": (86, 20), "capm": (89, 44),
}
LABEL = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# CUTS: size, spacing
CUT = {"licon": (0.17, 0.17), "mcon": (0.17, 0.19), "via": (0.15, 0.17), "via2": (0.2, 0.2), "via3": (0.2, 0.2)}

GATE_GAP = 0.065      # diffusion contact to gate
STRIP = 0.30          # contacted diffusion between two gates
BAR_GAP = 0.2         # diffusion edge to the gate bar
BAR = 0.33            # gate bar height, 0.17 contact with 0.08 of poly each side
STRAP = 0.26          # met1 strip over a column of vias
TAP_GAP = 0.45        # diffusion to the row's substrate tap
ROW_GAP = 1.2         # diffusion to the first bus on the strip side


def snap(value):
    return round(value * 200) / 200


METALS = ("met1", "met2", "met3", "met4")    # li only joins licon to mcon in place


class Sheet:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.wires = []
        self.flow = None

    @contextlib.contextmanager
    def carry(self, net, stage, peak, duty=1.0, along=None, collected=False):
        """Log the metal and cuts drawn inside as one stage of a current path.

        peak is the current in mA while it flows and duty the share of time it flows. Shapes in one
        stage are parallel alternatives, and the stages of a net are in series. along gives the
        direction of flow ("x" or "y"), otherwise the long side of each shape, and collected marks
        a current picked up evenly along the shape.
        """
        previous = self.flow
        self.flow = {"net": net, "stage": stage, "peak": peak, "duty": duty, "along": along,
                     "collected": collected}
        try:
            yield
        finally:
            self.flow = previous

    def log(self, net, stage, layer, width, length, peak, duty=1.0, collected=False):
        """Log a stretch of wire whose current path is shorter than the shape that draws it."""
        self.wires.append({"net": net, "stage": stage, "peak": peak, "duty": duty, "along": None,
                           "collected": collected, "layer": layer, "width": width, "length": length, "cuts": 0})

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if x1 - x0 > 0 and y1 - y0 > 0:
            number, datatype = LAYER[layer]
            self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))
            if self.flow and layer in METALS:
                along = self.flow["along"] or ("x" if x1 - x0 >= y1 - y0 else "y")
                width, length = (y1 - y0, x1 - x0) if along == "x" else (x1 - x0, y1 - y0)
                self.wires.append(dict(self.flow, layer=layer, width=width, length=length, cuts=0))

    def label(self, text, layer, x, y):
        number, datatype = LABEL[layer]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=datatype))

    def cuts(self, layer, x0, y0, x1, y1, pitch=None):
        """Fill a box with cuts, centred, at the minimum pitch unless one is given."""
        size, space = CUT[layer]
        pitch = pitch or size + space
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        columns = max(1, int(math.floor((x1 - x0 - size) / pitch + 1e-6)) + 1)
        rows = max(1, int(math.floor((y1 - y0 - size) / pitch + 1e-6)) + 1)
        left = (x0 + x1) / 2 - ((columns - 1) * pitch + size) / 2
        bottom = (y0 + y1) / 2 - ((rows - 1) * pitch + size) / 2
        for column in range(columns):
            for row in range(rows):
                x = snap(snap(left) + column * pitch)
                y = snap(snap(bottom) + row * pitch)
                self.rect(layer, x, y, x + size, y + size)
        if self.flow:
            self.wires.append(dict(self.flow, layer=layer, width=0, length=0, cuts=columns * rows))
        return columns * rows


# ROUTING

class Channel:
    """Horizontal met2 buses, stacked away from a row edge. Each bus spans only what reaches it."""

    def __init__(self, y_start, direction, buses, space=0.3):
        self.buses = {}
        self.spans = {}
        y = y_start
        for net, height in buses:
            center = y + direction * height / 2
            self.buses[net] = (center, height)
            y += direction * (height + space)
        self.y_end = y - direction * space

    def via2(self, sheet, net, x0=None, x1=None):
        """via2 along a bus, inside its drawn span and within x0 to x1 if given; returns the count."""
        low, high = self.spans[net]
        low, high = max(low, x0 if x0 is not None else low) + 0.1, min(high, x1 if x1 is not None else high) - 0.1
        centre, height = self.buses[net]
        return sheet.cuts("via2", low, centre - height / 2 + 0.085, high, centre + height / 2 - 0.085)

    def y(self, net):
        return self.buses[net][0]

    def reach(self, net, x0, x1):
        low, high = self.spans.get(net, (x0, x1))
        self.spans[net] = (min(low, x0), max(high, x1))

    def draw(self, sheet):
        for net, (low, high) in self.spans.items():
            center, height = self.buses[net]
            sheet.rect("met2", low, center - height / 2, high, center + height / 2)


def strap_to_bus(sheet, x, y_from, channel, net, width=0.23, deep=False, flow=None):
    """met1 strap from a device terminal at y_from to its bus, with vias at the bus.

    flow, a (peak mA, duty) pair, logs the strap and its vias. deep takes the vias through the
    whole height of the bus, for a bus that no row faces from the other side.
    """
    center, height = channel.buses[net]
    # Stop in the near part of the bus, so a row facing from the other side can share it.
    sign = math.copysign(1, center - y_from)
    near = center - sign * height / 2
    reach = near + sign * (height if deep else min(height, 0.42))
    landing = max(width, STRAP)
    peak, duty = flow or (0, 1)
    with sheet.carry(net, "strip strap", peak, duty, along="y", collected=True) if flow else contextlib.nullcontext():
        sheet.rect("met1", x - width / 2, y_from, x + width / 2, reach)
    sheet.rect("met1", x - landing / 2, near, x + landing / 2, reach)
    with sheet.carry(net, "strip vias", peak, duty) if flow else contextlib.nullcontext():
        sheet.cuts("via", x - landing / 2 + 0.055, near + sign * 0.085, x + landing / 2 - 0.055, reach - sign * 0.085)
    channel.reach(net, x - landing / 2, x + landing / 2)


def trunk(sheet, x, width, ends, channels_nets):
    """Vertical met3 between buses of one net, via2 at each."""
    y0, y1 = ends
    sheet.rect("met3", x - width / 2, y0, x + width / 2, y1)
    for channel, net in channels_nets:
        center, height = channel.buses[net]
        channel.reach(net, x - width / 2, x + width / 2)
        sheet.cuts("via2", x - width / 2 + 0.065, center - height / 2 + 0.085,
                   x + width / 2 - 0.065, center + height / 2 - 0.085)


# FINGER ROWS

class Island:
    """One diffusion with fingers side by side.

    strips are the nets of the n + 1 diffusion strips, gates the nets of the n fingers. The row grows
    in x from x0; its strips reach away from the gates, toward y0 - direction.
    """

    def __init__(self, x0, y0, direction, width, length, strips, gates, kind="n", bulk="vdd",
                 flows=None, stacks=(), strap=0.23, deep=False):
        """flows maps a strip net to its (peak mA, duty) per strip. Strips of a net in stacks also rise
        along their whole length through via1 and via2 to a met3 plane that the caller draws."""
        assert len(strips) == len(gates) + 1
        self.bulk = bulk
        self.flows, self.stacks, self.strap, self.deep = flows or {}, set(stacks), strap, deep
        self.x0, self.y0, self.direction = x0, y0, direction
        self.width, self.length = width, length
        self.strips, self.gates, self.kind = strips, gates, kind
        self.groups = self._groups()
        singles = [len(group[1]) == 1 for group in self.groups]
        crowded = any(a and b for a, b in zip(singles, singles[1:]))
        self.strip = max(STRIP, 0.48 - length) if crowded and length < 0.27 else STRIP
        self.pitch = snap(self.strip + length)
        self.x1 = x0 + len(gates) * self.pitch + self.strip

    def _groups(self):
        groups = []
        for index, net in enumerate(self.gates):
            if groups and groups[-1][0] == net:
                groups[-1][1].append(index)
            else:
                groups.append((net, [index]))
        return groups

    def y(self, local):
        return self.y0 + self.direction * local

    def strip_x(self, index):
        return self.x0 + index * self.pitch + self.strip / 2

    def gate_x(self, index):
        return self.x0 + self.strip + index * self.pitch

    def stack(self, sheet, x, y0, y1, net, flow):
        """via1 and via2 along a strip, up to a met3 plane above the row."""
        low, high = sorted((y0, y1))
        peak, duty = flow or (0, 1)
        sheet.rect("met1", x - 0.13, low - 0.09, x + 0.13, high + 0.09)
        with sheet.carry(net, "stack via1", peak, duty) if flow else contextlib.nullcontext():
            sheet.cuts("via", x - 0.075, low, x + 0.075, high)
        sheet.rect("met2", x - 0.14, low - 0.09, x + 0.14, high + 0.09)
        with sheet.carry(net, "stack via2", peak, duty) if flow else contextlib.nullcontext():
            sheet.cuts("via2", x - 0.1, low, x + 0.1, high)

    @property
    def gate_edge(self):
        """Far edge of the gate contacts, where gate straps start."""
        return self.y(self.width + BAR_GAP + BAR)

    def draw(self, sheet, strip_channel, gate_channel, tap=None):
        """tap, an x span, draws a substrate tap along the strip side, joined in li at its ends."""
        width, length = self.width, self.length
        implant = "nsdm" if self.kind == "n" else "psdm"
        sheet.rect("diff", self.x0, self.y(0), self.x1, self.y(width))
        # Implants run 0.2 past the ends, so those of islands placed side by side merge.
        sheet.rect(implant, self.x0 - 0.2, self.y(-0.125), self.x1 + 0.2, self.y(width + 0.125))
        if tap:
            tap_strip(sheet, tap[0], self.y(-TAP_GAP - 0.41), tap[1], self.y(-TAP_GAP))
        if self.kind == "p":
            # N-well tap along the strip side, strapped to the bulk net's bus
            low, high = self.y(-TAP_GAP - 0.41), self.y(-TAP_GAP)
            sheet.rect("nwell", self.x0 - 1.4, self.y(width + 0.4), self.x1 + 0.4, self.y(-TAP_GAP - 0.65))
            sheet.rect("tap", self.x0 - 1.0, low, self.x1, high)
            sheet.rect("li", self.x0 - 1.0, low, self.x1, high)
            sheet.rect("nsdm", self.x0 - 1.125, self.y(-TAP_GAP - 0.535), self.x1 + 0.125, self.y(-TAP_GAP + 0.125))
            sheet.cuts("licon", self.x0 - 0.88, low, self.x1 - 0.12, high, pitch=0.51)
            x = self.x0 - 0.6
            sheet.rect("mcon", x - 0.085, self.y(-TAP_GAP - 0.29), x + 0.085, self.y(-TAP_GAP - 0.12))
            strap_to_bus(sheet, x, self.y(-TAP_GAP - 0.06), strip_channel, self.bulk)

        # SOURCE AND DRAIN STRIPS
        licon_rows = int((width - 0.12 - 0.17) / 0.34) + 1
        licon_span = (licon_rows - 1) * 0.34 + 0.17
        licon_low = (width - licon_span) / 2
        mcon_rows = int((licon_span + 0.16 - 0.17) / 0.36) + 1
        mcon_span = (mcon_rows - 1) * 0.36 + 0.17
        mcon_low = (width - mcon_span) / 2
        for index, net in enumerate(self.strips):
            x = self.strip_x(index)
            sheet.cuts("licon", x - 0.085, self.y(licon_low), x + 0.085, self.y(licon_low + licon_span))
            sheet.rect("li", x - 0.085, self.y(licon_low - 0.08), x + 0.085, self.y(licon_low + licon_span + 0.08))
            flow = self.flows.get(net)
            with sheet.carry(net, "strip contacts", *flow) if flow else contextlib.nullcontext():
                sheet.cuts("mcon", x - 0.085, self.y(mcon_low), x + 0.085, self.y(mcon_low + mcon_span), pitch=0.36)
            if net in self.stacks:
                self.stack(sheet, x, self.y(mcon_low), self.y(mcon_low + mcon_span), net, flow)
                flow = None
            if net in strip_channel.buses:
                strap_to_bus(sheet, x, self.y(mcon_low + mcon_span + 0.06), strip_channel, net, self.strap,
                             self.deep, flow)

        # GATES
        bar_low, bar_high = width + BAR_GAP, width + BAR_GAP + BAR
        for index in range(len(self.gates)):
            x = self.gate_x(index)
            sheet.rect("poly", x, self.y(-0.13), x + length, self.y(bar_low))
        for net, members in self.groups:
            left = self.gate_x(members[0])
            right = self.gate_x(members[-1]) + length
            if len(members) == 1:
                contacts = [left + length / 2]
                if right - left < 0.27:
                    left, right = contacts[0] - 0.135, contacts[0] + 0.135
            else:
                contacts = [self.strip_x(index) for index in members[1:]]
            sheet.rect("poly", left, self.y(bar_low), right, self.y(bar_high))
            low, high = self.y(bar_low + 0.08), self.y(bar_high - 0.08)
            for x in contacts:
                sheet.rect("licon", x - 0.085, low, x + 0.085, high)
            sheet.rect("li", contacts[0] - 0.165, low, contacts[-1] + 0.165, high)
            if net is None:
                # Dummy: gate tied in li to its outer strip, which carries the same net as its inner one,
                # so the device is shorted on every terminal and drops out of the comparison.
                assert len(members) == 1 and members[0] in (0, len(self.gates) - 1)
                outer = members[0] + (members[0] > 0)
                x = self.strip_x(outer)
                assert self.strips[outer] == self.strips[outer + (1 if outer == 0 else -1)]
                sheet.rect("li", x - 0.085, self.y(width / 2), x + 0.085, high)
                sheet.rect("li", x - 0.085, low, contacts[0], high)
                continue
            for x in contacts:
                sheet.rect("mcon", x - 0.085, low, x + 0.085, high)
                strap_to_bus(sheet, x, self.y(bar_low + 0.05), gate_channel, net)
            sheet.rect("met1", contacts[0] - 0.145, self.y(bar_low + 0.05), contacts[-1] + 0.145,
                       self.y(bar_high - 0.05))
        sheet.rect("npc", self.x0 - 0.2, self.y(bar_low - 0.02), self.x1 + 0.2, self.y(bar_high + 0.1))


# POLY RESISTORS

HEAD = 2.3    # contacted end beyond the resistor marker


def resistor_bank(sheet, x0, y0, width, length, nets, space=0.6, flows=None):
    """res_high_po bars side by side, the body along y.

    nets holds (top net, bottom net) per bar, or None for a dummy bar, which is drawn uncontacted
    and unmarked. flows maps a head net to the (peak mA, duty) of one bar. Returns the x span and
    the y of the top and bottom heads.
    """
    flows = flows or {}
    x = x0
    total = length + 2 * HEAD
    for pair in nets:
        sheet.rect("poly", x, y0, x + width, y0 + total)
        if pair is not None:
            sheet.rect("polyres", x, y0 + HEAD, x + width, y0 + HEAD + length)
            for low, net in ((y0 + 0.1, pair[1]), (y0 + total - 2.1, pair[0])):
                flow = flows.get(net)
                columns = int((width - 0.2 - 0.19) / 0.36) + 1
                left = x + (width - (columns - 1) * 0.36 - 0.19) / 2
                for column in range(columns):
                    sheet.rect("licon", left + column * 0.36, low, left + column * 0.36 + 0.19, low + 2.0)
                sheet.rect("li", left, low - 0.08, left + (columns - 1) * 0.36 + 0.19, low + 2.08)
                with sheet.carry(net, "head contacts", *flow) if flow else contextlib.nullcontext():
                    sheet.cuts("mcon", left, low - 0.08, left + (columns - 1) * 0.36 + 0.19, low + 2.08, pitch=0.36)
                sheet.rect("met1", left - 0.06, low - 0.11, left + (columns - 1) * 0.36 + 0.25, low + 2.11)
                with sheet.carry(net, "head vias", *flow) if flow else contextlib.nullcontext():
                    sheet.cuts("via", left, low + 0.1, left + (columns - 1) * 0.36 + 0.19, low + 1.9, pitch=0.4)
        x += width + space
    x1 = x - space
    for layer in ("rpm", "psdm", "npc"):
        sheet.rect(layer, x0 - 0.2, y0 - 0.2, x1 + 0.2, y0 + total + 0.2)
    return x1, (y0 + 0.1, y0 + 2.1), (y0 + total - 2.1, y0 + total - 0.1)


# MIM CAPACITOR

def mim(sheet, x0, y0, width, length):
    """cap_mim_m3_1: met3 bottom plate, capm, via3 to a met4 top plate."""
    sheet.rect("met3", x0 - 0.14, y0 - 0.14, x0 + width + 0.14, y0 + length + 0.14)
    sheet.rect("capm", x0, y0, x0 + width, y0 + length)
    sheet.cuts("via3", x0 + 0.3, y0 + 0.3, x0 + width - 0.3, y0 + length - 0.3, pitch=1.0)
    sheet.rect("met4", x0 + 0.1, y0 + 0.1, x0 + width - 0.1, y0 + length - 0.1)


# TAPS

def tap_strip(sheet, x0, y0, x1, y1):
    """Straight p-tap with li and a row of licon, its psdm 0.125 um past every side, the ends too."""
    y0, y1 = sorted((y0, y1))
    sheet.rect("tap", x0, y0, x1, y1)
    sheet.rect("li", x0, y0, x1, y1)
    sheet.rect("psdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    sheet.cuts("licon", x0 + 0.12, y0, x1 - 0.12, y1, pitch=0.51)


def tap_ring(sheet, x0, y0, x1, y1, width=0.41, kind="p"):
    """Substrate ring of contacted tap with li and met1 on it."""
    implant = "psdm" if kind == "p" else "nsdm"
    sides = [(x0, y0, x1, y0 + width), (x0, y1 - width, x1, y1),
             (x0, y0 + width, x0 + width, y1 - width), (x1 - width, y0 + width, x1, y1 - width)]
    for index, (left, bottom, right, top) in enumerate(sides):
        sheet.rect("tap", left, bottom, right, top)
        sheet.rect("li", left, bottom, right, top)
        sheet.rect("met1", left, bottom, right, top)
        inset = 0.12
        sheet.cuts("licon", left + inset, bottom + inset, right - inset, top - inset, pitch=0.51)
        end = 0.06 if index < 2 else 0.3    # clear of the corner cuts of the long sides
        sheet.cuts("mcon", left + 0.06, bottom + end, right - 0.06, top - end, pitch=0.51)
    sheet.rect(implant, x0 - 0.125, y0 - 0.125, x1 + 0.125, y0 + width + 0.125)
    sheet.rect(implant, x0 - 0.125, y1 - width - 0.125, x1 + 0.125, y1 + 0.125)
    sheet.rect(implant, x0 - 0.125, y0, x0 + width + 0.125, y1)
    sheet.rect(implant, x1 - width - 0.125, y0, x1 + 0.125, y1)
