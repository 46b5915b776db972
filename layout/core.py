"""Silvar core layout: silvar_preamp and silvar_comp, drawn with klayout.db."""

import os
import sys

import klayout.db as db

OUT = sys.argv[1] if len(sys.argv) > 1 else "build/layout"

# layers of the kit's sky130A.lyp
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
POLY_RES = (66, 13)
LICON = (66, 44)
NPC = (95, 20)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
NSDM = (93, 44)
PSDM = (94, 20)
LVTN = (125, 44)
RPM = (86, 20)
PIN = {MET1: (68, 16), MET2: (69, 16), MET3: (70, 16)}
LABEL = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5)}

# rule figures of the kit's DRC deck, in um
GRID = 0.005
CONTACT = 0.17           # licon and mcon
LICON_PITCH = 0.34
MCON_PITCH = 0.36
STRIP = 0.29             # diffusion between gates: licon and 0.06 to poly each side
ENDCAP = 0.13            # poly past diffusion
HEAD = 0.44              # gate head: poly past diffusion to its licon and 0.08 beyond
IMPLANT = 0.125          # nsdm and psdm around diffusion
LVT_ENCLOSURE = 0.18
WELL_ENCLOSURE = 0.18
MET1_STRIP = 0.26        # room for a via1 with 0.055 either side
BUS = 0.30               # met2 bus, room for via2 with 0.05 either side
TRUNK = 0.40             # met3, room for via2 with 0.1 either side
VIA1_SIZE = 0.15
VIA2_SIZE = 0.20


def snap(value):
    return round(value / GRID) * GRID


class Cell:
    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        index = self.layout.layer(*layer)
        self.cell.shapes(index).insert(db.DBox(snap(x0), snap(y0), snap(x1), snap(y1)))

    def centred(self, layer, x, y, width, height):
        self.box(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def label(self, layer, x, y, text, width=0.4, height=0.4):
        self.centred(PIN[layer], x, y, width, height)
        index = self.layout.layer(*LABEL[layer])
        self.cell.shapes(index).insert(db.DText(text, db.DTrans(snap(x), snap(y))))

    # contacts
    def contact_column(self, layer, x, y0, y1, pitch, margin):
        """Squares of CONTACT along x = const, centred in [y0 + margin, y1 - margin]."""
        span = y1 - y0 - 2 * margin - CONTACT
        count = max(1, int(span / pitch + 1e-6) + 1)
        start = (y0 + y1) / 2 - (count - 1) * pitch / 2
        for k in range(count):
            self.centred(layer, x, start + k * pitch, CONTACT, CONTACT)

    def contact_row(self, layer, y, x0, x1, pitch, margin):
        span = x1 - x0 - 2 * margin - CONTACT
        count = max(1, int(span / pitch + 1e-6) + 1)
        start = (x0 + x1) / 2 - (count - 1) * pitch / 2
        for k in range(count):
            self.centred(layer, start + k * pitch, y, CONTACT, CONTACT)

    def land(self, x, y):
        """li1 to met1 at one point, a landing for a via1"""
        self.centred(MCON, x, y, CONTACT, CONTACT)
        self.centred(MET1, x, y, MET1_STRIP, 0.32)

    def via1(self, x, y):
        self.centred(VIA1, x, y, VIA1_SIZE, VIA1_SIZE)

    def via2(self, x, y):
        self.centred(VIA2, x, y, VIA2_SIZE, VIA2_SIZE)

    def stack12(self, x, y):
        """met1 to met2 at one point, with both landings"""
        self.via1(x, y)
        self.centred(MET1, x, y, 0.32, 0.26)
        self.centred(MET2, x, y, 0.32, BUS)

    def stack23(self, x, y):
        self.via2(x, y)
        self.centred(MET2, x, y, 0.37, BUS)
        self.centred(MET3, x, y, TRUNK, TRUNK)

    # wires
    def hbus(self, y, x0, x1, layer=MET2, width=BUS):
        self.box(layer, min(x0, x1) - 0.185, y - width / 2, max(x0, x1) + 0.185, y + width / 2)

    def trunk(self, x, y0, y1, width=TRUNK):
        self.box(MET3, x - width / 2, min(y0, y1) - 0.2, x + width / 2, max(y0, y1) + 0.2)


class Row:
    """One diffusion island of fingers sharing a gate length and width.

    gates[i] is (net, side) of finger i, side "top" or "bottom"; strips has one
    net more than gates, the source and drain strips from left to right.
    Strips of the nets in li_only get no met1, only a landing where a bus
    crosses them, which keeps the fringe to the gates beside them small.
    """

    def __init__(self, cell, x, y, w, l, gates, strips, kind, contacts=("top", "bottom"), li_only=()):
        assert len(strips) == len(gates) + 1
        self.contacts = contacts
        self.li_only = li_only
        self.cell, self.x, self.y, self.w, self.l = cell, x, y, w, l
        self.gates, self.strips, self.kind = gates, strips, kind
        self.pitch = l + STRIP
        # a poly contact stays 0.235 um from p+ diffusion (licon.9 with psdm.5a)
        self.shift = 0.045 if kind.startswith("p") else 0.0
        self.width = len(gates) * self.pitch + STRIP
        self.draw()

    def strip_x(self, index):
        return self.x + STRIP / 2 + index * self.pitch

    def gate_x(self, index):
        return self.x + STRIP + index * self.pitch + self.l / 2

    def side_y(self, side):
        """centre of the gate contacts on a side"""
        offset = 0.275 + self.shift
        return self.y + self.w + offset if side == "top" else self.y - offset

    def draw(self):
        c, x, y, w, l = self.cell, self.x, self.y, self.w, self.l
        c.box(DIFF, x, y, x + self.width, y + w)
        implant = PSDM if self.kind.startswith("p") else NSDM
        c.box(implant, x - IMPLANT, y - IMPLANT, x + self.width + IMPLANT, y + w + IMPLANT)
        if self.kind.endswith("lvt"):
            c.box(LVTN, x + STRIP - LVT_ENCLOSURE, y - LVT_ENCLOSURE,
                  x + self.width - STRIP + LVT_ENCLOSURE, y + w + LVT_ENCLOSURE)

        # source and drain strips
        for index in range(len(self.strips)):
            sx = self.strip_x(index)
            c.contact_column(LICON, sx, y, y + w, LICON_PITCH, 0.065)
            c.box(LI, sx - CONTACT / 2, y - 0.02, sx + CONTACT / 2, y + w + 0.02)
            if self.strips[index] in self.li_only:
                continue
            c.contact_column(MCON, sx, y, y + w, MCON_PITCH, 0.1)
            c.box(MET1, sx - MET1_STRIP / 2, y, sx + MET1_STRIP / 2, y + w)

        # gates, with a head past the diffusion on the contact side
        for index, (net, side) in enumerate(self.gates):
            gx = self.gate_x(index)
            top = y + w + (HEAD + self.shift if side == "top" else ENDCAP)
            bottom = y - (HEAD + self.shift if side == "bottom" else ENDCAP)
            c.box(POLY, gx - l / 2, bottom, gx + l / 2, top)

        # gate contacts along each side, one net a side
        for side in self.contacts:
            fingers = [i for i, (net, s) in enumerate(self.gates) if s == side]
            if not fingers:
                continue
            nets = {self.gates[i][0] for i in fingers}
            assert len(nets) == 1, f"one gate net a side: {nets}"
            sign = 1 if side == "top" else -1
            cy = self.side_y(side)
            xs = [self.gate_x(i) for i in fingers]
            if l < 0.27:
                # short gates: a poly bar over the heads, wide enough for a
                # licon with 0.08 either side and 0.21 clear of other gates
                assert fingers == list(range(fingers[0], fingers[-1] + 1)), "bar over one run"
                low = self.gate_x(fingers[0] - 1) + l / 2 + 0.21 if fingers[0] > 0 else -1e9
                high = self.gate_x(fingers[-1] + 1) - l / 2 - 0.21 if fingers[-1] < len(self.gates) - 1 else 1e9
                left, right = xs[0] - 0.165, xs[-1] + 0.165
                if len(xs) == 1:
                    shift = min(0.0, high - right) + max(0.0, low - left)
                    left, right = left + shift, right + shift
                    xs = [(left + right) / 2]
                assert left >= low - 1e-6 and right <= high + 1e-6, "no room for the gate bar"
                c.box(POLY, left, cy - 0.165, right, cy + 0.165)
            for gx in xs:
                c.centred(LICON, gx, cy, CONTACT, CONTACT)
            left, right = min(xs), max(xs)
            c.box(NPC, left - 0.185, cy - 0.185, right + 0.185, cy + 0.185)
            c.box(LI, left - 0.165, cy - 0.085, right + 0.165, cy + 0.085)
            c.contact_row(MCON, cy, left - 0.165, right + 0.165, MCON_PITCH, 0.06)
            # met1 kept 0.145 off the strips' met1
            c.box(MET1, min(left - 0.165, (left + right) / 2 - 0.25), cy - sign * 0.13,
                  max(right + 0.165, (left + right) / 2 + 0.25), cy + sign * 0.16)

    def gate_net_x(self, side):
        fingers = [i for i, (net, s) in enumerate(self.gates) if s == side]
        return [self.gate_x(i) for i in fingers]

    def bus(self, net, y, reach=()):
        """met2 bus at y over every strip of net, with a via1 on each, out to
        the x positions in reach"""
        xs = [self.strip_x(i) for i, n in enumerate(self.strips) if n == net]
        assert xs or reach, f"no strip on {net}"
        for sx in xs:
            assert self.y + 0.15 <= y <= self.y + self.w - 0.17, "bus off the strips"
            if net in self.li_only:
                self.cell.land(sx, y)
            self.cell.via1(sx, y)
        self.cell.hbus(y, min(xs + list(reach)), max(xs + list(reach)))
        return xs

    def gate_bus(self, side, reach=()):
        """met2 over the gate contacts of a side, out to reach"""
        cy = self.side_y(side)
        xs = self.gate_net_x(side)
        left, right = min(xs), max(xs)
        for vx in xs if self.l >= 0.27 else [(left + right) / 2]:
            self.cell.via1(vx, cy)
        self.cell.hbus(cy, min([left] + list(reach)), max([right] + list(reach)))
        return cy


def tap_ring(cell, x0, y0, x1, y1, kind, width=0.34):
    """Substrate (kind "p") or well (kind "n") tap ring with li1 and met1 over
    it; (x0, y0, x1, y1) is the inner edge of the tap."""
    implant = PSDM if kind == "p" else NSDM
    sides = [(x0 - width, y0 - width, x1 + width, y0), (x0 - width, y1, x1 + width, y1 + width),
             (x0 - width, y0, x0, y1), (x1, y0, x1 + width, y1)]
    for (a, b, c, d) in sides:
        cell.box(TAP, a, b, c, d)
        cell.box(LI, a, b, c, d)
        cell.box(MET1, a, b, c, d)
    cell.box(implant, x0 - width - IMPLANT, y0 - width - IMPLANT, x1 + width + IMPLANT, y0 + IMPLANT)
    cell.box(implant, x0 - width - IMPLANT, y1 - IMPLANT, x1 + width + IMPLANT, y1 + width + IMPLANT)
    cell.box(implant, x0 - width - IMPLANT, y0, x0 + IMPLANT, y1)
    cell.box(implant, x1 - IMPLANT, y0, x1 + width + IMPLANT, y1)
    for (a, b, c, d) in sides[:2]:
        cell.contact_row(LICON, (b + d) / 2, a, c, LICON_PITCH, 0.12)
        cell.contact_row(MCON, (b + d) / 2, a, c, MCON_PITCH, 0.12)
    for (a, b, c, d) in sides[2:]:
        cell.contact_column(LICON, (a + c) / 2, b + 0.2, d - 0.2, LICON_PITCH, 0.0)
        cell.contact_column(MCON, (a + c) / 2, b + 0.2, d - 0.2, MCON_PITCH, 0.0)
    if kind == "n":
        cell.box(NWELL, x0 - width - WELL_ENCLOSURE, y0 - width - WELL_ENCLOSURE,
                 x1 + width + WELL_ENCLOSURE, y1 + width + WELL_ENCLOSURE)


def res_high_po(cell, x, y, length):
    """res_high_po 1.41 um wide, its body along x from x to x + length at
    height y, with the kit's heads and slot licons. The caller draws rpm, psdm
    and npc over the group. Returns the two head centres."""
    w = 1.41
    head = 2.08
    cell.box(POLY, x - head, y - w / 2, x + length + head, y + w / 2)
    cell.box(POLY_RES, x, y - w / 2, x + length, y + w / 2)
    ends = []
    for outer, inner in ((x - head, x), (x + length + head, x + length)):
        step = 1 if inner > outer else -1
        for offset in (-0.355, 0.355):
            cell.box(LICON, outer + step * 0.08, y + offset - 0.095, inner, y + offset + 0.095)
        cell.box(LI, outer, y - w / 2, inner + step * 0.08, y + w / 2)
        cell.box(MET1, outer + step * 0.05, y - w / 2 + 0.05, inner - step * 0.05, y + w / 2 - 0.05)
        for cy in (y - 0.36, y, y + 0.36):
            cell.contact_row(MCON, cy, min(outer, inner) + 0.1, max(outer, inner) - 0.1, MCON_PITCH, 0.0)
        ends.append(((outer + inner) / 2, y))
    return ends


def draw_comp(layout):
    c = Cell(layout, "silvar_comp")
    ring_x = 7.2                 # inner edge of both tap rings, either side
    ring_mid = ring_x + 0.17     # centre of the ring's met1
    trunk = {"VBN": -6.0, "SA": -4.54, "INP": -3.3, "DN": -0.69, "DP": 0.69,
             "INN": 3.3, "SB": 4.54, "MIR": 4.9, "OUT": 6.3}
    segments, tail_rows, pair_w = 6, 4, 10.0
    res_top = 0.9 + 2.0 * (segments - 1)
    tail_y = res_top + 2.1

    # source degeneration: six res_high_po 1.41 x 7 um in parallel, SA at
    # the left heads and SB at the right, so the pair of sources stays symmetric
    for y in [0.9 + 2.0 * k for k in range(segments)]:
        (left, _), (right, _) = res_high_po(c, -3.5, y, 7.0)
        for net, x in (("SA", left), ("SB", right)):
            assert abs(x - trunk[net]) < 1e-6
            c.stack12(x, y)
            c.stack23(x, y)
    # one marker and implant over the six, since 0.84 um apart is too far
    c.box(RPM, -5.78, 0.9 - 0.905, 5.78, res_top + 0.905)
    c.box(PSDM, -5.69, 0.9 - 0.815, 5.69, res_top + 0.815)
    c.box(NPC, -5.675, 0.9 - 0.8, 5.675, res_top + 0.8)

    # split tail: xm5a (SA) and xm5b (SB), 200 uA each from 20 fingers of the
    # IREF unit's 2 um, in pairs about one shared VSS strip, ABABA over BABAB
    # in four rows
    for k in range(tail_rows):
        y, first = tail_y + 3.0 * k, ("SA", "SB")[k % 2]
        second = "SB" if first == "SA" else "SA"
        strips = []
        for j in range(5):
            strips += ["VSS", first if j % 2 == 0 else second]
        strips.append("VSS")
        row = Row(c, -6.595, y, 2.0, 1.0, [("VBN", "top")] * 10, strips, "n")
        row.bus("SA", y + 0.35 if first == "SA" else y + 1.0, [trunk["SA"]])
        row.bus("SB", y + 1.0 if first == "SA" else y + 0.35, [trunk["SB"]])
        row.bus("VSS", y + 1.65, [-ring_mid, ring_mid])
        c.via1(-ring_mid, y + 1.65)
        c.via1(ring_mid, y + 1.65)
        cy = row.gate_bus("top", [trunk["VBN"]])
        c.stack23(trunk["VBN"], cy)
        for net in ("SA", "SB"):
            by = y + 0.35 if (net == first) else y + 1.0
            c.stack23(trunk[net], by)

    # input pair xm1 (INP) and xm2 (INN), low Vt for the tails' headroom, two
    # 10 um fingers each, one finger an island so that every finger sees the
    # same diffusion: A B B A
    y = tail_y + 3.0 * tail_rows + 0.4
    pair = []
    for x0, strips, gate in ((-2.91, ["SA", "DN"], ("INP", "top")),
                             (-1.33, ["DP", "SB"], ("INN", "bottom")),
                             (0.25, ["SB", "DP"], ("INN", "bottom")),
                             (1.83, ["DN", "SA"], ("INP", "top"))):
        pair.append(Row(c, x0, y, pair_w, 0.5, [gate], strips, "nlvt", li_only=("DN", "DP")))
    # implants joined across the islands, closer than their spacing rule
    c.box(NSDM, -2.91 - IMPLANT, y - IMPLANT, 2.91 + IMPLANT, y + pair_w + IMPLANT)
    c.box(LVTN, -2.91 + STRIP - LVT_ENCLOSURE, y - LVT_ENCLOSURE, 2.91 - STRIP + LVT_ENCLOSURE, y + pair_w + LVT_ENCLOSURE)
    for net, by in (("SA", y + 0.4), ("SB", y + 1.1), ("DN", y + pair_w - 1.5), ("DP", y + pair_w - 0.8)):
        xs = [r.strip_x(i) for r in pair for i, n in enumerate(r.strips) if n == net]
        for r in pair:
            if net in r.strips:
                r.bus(net, by)
        c.hbus(by, min(xs + [trunk[net]]), max(xs + [trunk[net]]))
        c.stack23(trunk[net], by)
    for net, side, row_a, row_b in (("INP", "top", pair[0], pair[3]), ("INN", "bottom", pair[1], pair[2])):
        cy = row_a.gate_bus(side, [row_b.gate_x(0), trunk[net]])
        row_b.gate_bus(side)
        c.stack23(trunk[net], cy)

    # NMOS mirror of the output stage, xm10 diode 6 um and xm11 7 um: the
    # gain of 1.17 evens the output edges
    m10 = Row(c, 3.9, y, 6.0, 0.15, [("MIR", "top")], ["VSS", "MIR"], "n", li_only=("MIR",))
    m11 = Row(c, 5.23, y, 7.0, 0.15, [("MIR", "top")], ["VSS", "OUT"], "n", li_only=("OUT",))
    c.box(NSDM, 3.9 - IMPLANT, y - IMPLANT, 5.96 + IMPLANT, y + 6.0 + IMPLANT)
    m10.bus("VSS", y + 3.2, [ring_mid])
    m11.bus("VSS", y + 3.2)
    c.via1(ring_mid, y + 3.2)
    m10.bus("MIR", y + 3.9, [trunk["MIR"]])
    c.stack23(trunk["MIR"], y + 3.9)
    m11.bus("OUT", y + 4.6, [trunk["OUT"]])
    c.stack23(trunk["OUT"], y + 4.6)
    for row in (m10, m11):
        cy = row.gate_bus("top", [trunk["MIR"]])
        c.stack23(trunk["MIR"], cy)

    pair_y = y
    nmos_top = pair_y + pair_w + 3.0
    tap_ring(c, -ring_x, -0.6, ring_x, nmos_top, "p")

    # PMOS loads: the cross-coupled pair xm6 (gate DP) and xm7 (gate DN) below
    # the diodes xm3 (DN) and xm4 (DP), two fingers each about its own drain
    # strip, with a dummy on VDD at either end of each row. DN and DP are
    # mirror images about the middle VDD strip, so both latch nodes see the
    # same diffusion and edges. The rows share their strips, so DN and DP run
    # straight through both on li1 and VDD on met1.
    x0, length = -2.215, 0.40
    strips = ["VDD", "VDD", "DN", "VDD", "DP", "VDD", "VDD"]
    y_cross, w_cross, w_diode = nmos_top + 2.6, 9.81, 5.67
    top_cross = y_cross + w_cross
    y_diode = top_cross + 0.9
    top_diode = y_diode + w_diode
    cross = Row(c, x0, y_cross, w_cross, length,
                [("VDD", "bottom"), ("DP", "top"), ("DP", "top"), ("DN", "bottom"), ("DN", "bottom"), ("VDD", "bottom")],
                strips, "plvt", (), ("DN", "DP"))
    diode = Row(c, x0, y_diode, w_diode, length, [("VDD", "top")] * 6, strips, "plvt", (), ("DN", "DP"))
    dn_x, dp_x = cross.strip_x(2), cross.strip_x(4)
    vdd_x = [cross.strip_x(i) for i in (0, 1, 3, 5, 6)]

    # cross-coupled gates: each pair of fingers joined in poly past the end of
    # its drain strip, with one licon set off the finger's centre towards the
    # other node, so that its li1 clears the strip between the fingers. xm7's
    # link lies below the row and xm6's in the gap, the one the other turned
    # through 180 degrees.
    for fingers, sign, target in (((3, 4), -1, dn_x), ((1, 2), 1, dp_x)):
        edge = y_cross if sign < 0 else top_cross
        left, right = cross.gate_x(fingers[0]), cross.gate_x(fingers[1])
        c.box(POLY, left - length / 2, edge + sign * 0.2, right + length / 2, edge + sign * 0.52)
        gx = left - 0.065 if target < left else right + 0.065
        cy = edge + sign * 0.355
        c.centred(LICON, gx, cy, CONTACT, CONTACT)
        c.centred(NPC, gx, cy, 0.37, 0.37)
        if target < gx:
            c.box(LI, target - CONTACT / 2, cy - 0.165, gx + CONTACT / 2, cy + 0.165)
        else:
            c.box(LI, gx - CONTACT / 2, cy - 0.165, target + CONTACT / 2, cy + 0.165)
    c.box(LI, dn_x - CONTACT / 2, y_cross - 0.355, dn_x + CONTACT / 2, y_cross)

    # diode gates to their own drains above the row
    cy = diode.side_y("top")
    for fingers, sx in (((1, 2), dn_x), ((3, 4), dp_x)):
        xs = [diode.gate_x(i) for i in fingers]
        for gx in xs:
            c.centred(LICON, gx, cy, CONTACT, CONTACT)
        c.box(NPC, xs[0] - 0.185, cy - 0.185, xs[1] + 0.185, cy + 0.185)
        c.box(LI, xs[0] - 0.165, cy - 0.085, xs[1] + 0.165, cy + 0.085)
        c.box(LI, sx - CONTACT / 2, top_diode, sx + CONTACT / 2, cy)

    # dummy gates to the outer VDD strips
    for row, edge, side in ((cross, y_cross, "bottom"), (diode, top_diode, "top")):
        cy = row.side_y(side)
        for finger, strip in ((0, 0), (5, 6)):
            gx, sx = row.gate_x(finger), row.strip_x(strip)
            c.centred(LICON, gx, cy, CONTACT, CONTACT)
            c.centred(NPC, gx, cy, 0.37, 0.37)
            c.box(LI, min(gx - 0.165, sx - CONTACT / 2), cy - 0.085, max(gx + 0.165, sx + CONTACT / 2), cy + 0.085)
            c.box(LI, sx - CONTACT / 2, cy, sx + CONTACT / 2, edge)

    # the rows share their strips: DN and DP on li1 and VDD on met1 across the gap
    for sx in (dn_x, dp_x):
        c.box(LI, sx - CONTACT / 2, top_cross, sx + CONTACT / 2, y_diode)
    for sx in vdd_x:
        c.box(MET1, sx - MET1_STRIP / 2, top_cross - 0.01, sx + MET1_STRIP / 2, y_diode + 0.01)

    # output stage: xm9 (OUT, gate DN) and xm8 (MIR, gate DP), one island
    # each, so that the DN and DP gates do not run side by side. xm9 is the
    # nearer one, since DN reaches its gate over the diodes and DP reaches
    # xm8's along the bottom; the two ways are then about as long.
    out_n = Row(c, 2.6, y_cross, 10.0, 0.35, [("DN", "top")], ["VDD", "OUT"], "plvt", li_only=("OUT",))
    out_p = Row(c, 4.3, y_cross, 10.0, 0.35, [("DP", "bottom")], ["MIR", "VDD"], "plvt", li_only=("MIR",))
    c.box(PSDM, 2.6 - IMPLANT, y_cross - IMPLANT, 4.3 + out_p.width + IMPLANT, y_cross + 10.0 + IMPLANT)
    # load implants joined to it, closer than their spacing rule
    for row in (cross, diode):
        c.box(PSDM, x0 + row.width, row.y - IMPLANT, 2.6, row.y + row.w + IMPLANT)
    c.box(LVTN, 2.6 + STRIP - LVT_ENCLOSURE, y_cross - LVT_ENCLOSURE,
          4.3 + out_p.width - STRIP + LVT_ENCLOSURE, y_cross + 10.0 + LVT_ENCLOSURE)
    out_p.bus("MIR", y_cross + 5.0, [trunk["MIR"]])
    c.stack23(trunk["MIR"], y_cross + 5.0)
    out_n.bus("OUT", y_cross + 5.7, [trunk["OUT"]])
    c.stack23(trunk["OUT"], y_cross + 5.7)

    # VDD out to the ring, through the output stage
    for by, row in ((y_cross + 2.5, cross), (y_diode + 1.0, diode)):
        row.bus("VDD", by, [-ring_mid, ring_mid])
        c.via1(-ring_mid, by)
        c.via1(ring_mid, by)
        if by < y_cross + 10.0:
            c.via1(out_n.strip_x(0), by)
            c.via1(out_p.strip_x(1), by)

    # DN and DP land alike below the rows, where the trunks from the pair
    # arrive; the output stage's DP gate joins DP there
    land = y_cross - 0.32
    assert abs(out_p.side_y("bottom") - land) < 1e-6
    for net, sx in (("DN", dn_x), ("DP", dp_x)):
        assert abs(trunk[net] - sx) < 1e-6
        c.centred(MCON, sx, y_cross + 0.3, CONTACT, CONTACT)
        c.box(MET1, sx - MET1_STRIP / 2, land - 0.165, sx + MET1_STRIP / 2, y_cross + 0.445)
        c.via1(sx, land)
        c.stack23(sx, land)
    out_p.gate_bus("bottom", [dp_x])
    # DN: carried up from the diodes' gate bar to the output stage's DN gate
    bar_high = diode.side_y("top")
    dn_gate = out_n.side_y("top")
    c.centred(MCON, dn_x, bar_high, CONTACT, CONTACT)
    c.box(MET1, dn_x - MET1_STRIP / 2, min(bar_high - 0.145, dn_gate - 0.165),
          dn_x + MET1_STRIP / 2, max(bar_high + 0.145, dn_gate + 0.165))
    c.via1(dn_x, dn_gate)
    out_n.gate_bus("top", [dn_x])

    pmos_bottom, pmos_top = y_cross - 1.0, max(y_cross + 11.1, top_diode + 1.55)
    tap_ring(c, -ring_x, pmos_bottom, ring_x, pmos_top, "n")

    # trunks between the rows, and the ports at the edges
    bottom, top = -1.4, pmos_top + 0.8
    spans = {"VBN": (bottom, tail_y + 3.0 * (tail_rows - 1) + 2.275),
             "SA": (0.9, pair_y + 0.4), "SB": (0.9, pair_y + 1.1),
             "INP": (bottom, pair_y + pair_w + 0.275), "INN": (bottom, pair_y - 0.275),
             "DN": (pair_y + pair_w - 1.5, land), "DP": (pair_y + pair_w - 0.8, land),
             "MIR": (pair_y + 3.9, y_cross + 5.0), "OUT": (pair_y + 4.6, top)}
    for net, (y0, y1) in spans.items():
        c.trunk(trunk[net], y0, y1)
    for net in ("VBN", "INP", "INN"):
        c.label(MET3, trunk[net], bottom, net)
    c.label(MET3, trunk["OUT"], top, "OUT")
    c.label(MET1, 0.0, -0.6 - 0.17, "VSS", 0.3, 0.3)
    c.label(MET1, 0.0, pmos_top + 0.17, "VDD", 0.3, 0.3)
    return c


def draw_preamp(layout):
    c = Cell(layout, "silvar_preamp")
    ring_x = 7.2
    ring_mid = ring_x + 0.17
    bottom, top = -1.4, 79.5

    # tail xm9, 200 uA: 20 fingers of the IREF unit's 2 um, since the kit's
    # narrow-width effect makes wider fingers carry more; two rows of ten
    for y in (0.0, 3.0):
        strips = ["VSS", "TAIL"] * 5 + ["VSS"]
        row = Row(c, -6.595, y, 2.0, 1.0, [("VBN", "top")] * 10, strips, "n")
        row.bus("TAIL", y + 0.5)
        c.stack23(0.0, y + 0.5)
        row.bus("VSS", y + 1.5, [-ring_mid, ring_mid])
        c.via1(-ring_mid, y + 1.5)
        c.via1(ring_mid, y + 1.5)
        cy = row.gate_bus("top", [-6.2])
        c.stack23(-6.2, cy)

    # input pair xm1 (A, INP) and xm2 (B, INN), four 10 um fingers each in a
    # common centroid, A B B A over B A A B, about shared TAIL strips, with a
    # dummy at each end of each row on VSS alone
    for y, strips, gates in ((6.4, ["DN", "TAIL", "DP", "TAIL", "DN"],
                              [("INP", "top"), ("INN", "bottom"), ("INN", "bottom"), ("INP", "top")]),
                             (17.6, ["DP", "TAIL", "DN", "TAIL", "DP"],
                              [("INN", "bottom"), ("INP", "top"), ("INP", "top"), ("INN", "bottom")])):
        pair = Row(c, -1.725, y, 10.0, 0.5, gates, strips, "n")
        pair.bus("TAIL", y + 0.8)
        c.stack23(0.0, y + 0.8)
        pair.bus("DN", y + 1.8, [-2.0])
        c.stack23(-2.0, y + 1.8)
        pair.bus("DP", y + 2.8, [2.0])
        c.stack23(2.0, y + 2.8)
        cy = pair.gate_bus("top", [-4.2])
        c.stack23(-4.2, cy)
        cy = pair.gate_bus("bottom", [4.2])
        c.stack23(4.2, cy)
        # the dummies face away from the gate buses that pass them
        for x0, side, ring in ((-3.305, "bottom", -ring_mid), (2.225, "top", ring_mid)):
            dummy = Row(c, x0, y, 10.0, 0.5, [("VSS", side)], ["VSS", "VSS"], "n")
            dummy.bus("VSS", y + 3.8, [ring])
            c.via1(ring, y + 3.8)
            dummy.gate_bus(side, [ring])
            c.via1(ring, dummy.side_y(side))
        c.box(NSDM, -3.305 - IMPLANT, y - IMPLANT, 3.305 + IMPLANT, y + 10.0 + IMPLANT)

    # NMOS cascodes xm3 (OUTN) and xm4 (OUTP), six 8 um fingers each
    y = 28.8
    for x0, drain, source, out_x, dn_x in ((-3.43, "OUTN", "DN", -1.1, -2.0), (0.5, "OUTP", "DP", 1.1, 2.0)):
        strips = [source, drain] * 3 + [source]
        row = Row(c, x0, y, 8.0, 0.15, [("VCASN", "top")] * 6, strips, "nlvt")
        row.bus(source, y + 0.5, [dn_x])
        c.stack23(dn_x, y + 0.5)
        row.bus(drain, y + 4.2, [out_x])
        c.stack23(out_x, y + 4.2)
        cy = row.gate_bus("top", [6.95])
    c.stack23(6.95, cy)

    # test pin inverters, NMOS halves against the ring so that VSS joins it
    y = 36.0
    for x0, strips, gate, x_in, x_out in ((-5.865, ["VSS", "TESTPB"], "TESTP", -4.6, -6.2),
                                          (5.135, ["TESTNB", "VSS"], "TESTN", 4.6, 6.2)):
        row = Row(c, x0, y, 0.42, 0.15, [(gate, "bottom")], strips, "n")
        out = strips[1] if strips[0] == "VSS" else strips[0]
        row.bus(out, y + 0.2, [x_out])
        c.stack23(x_out, y + 0.2)
        sx = row.strip_x(strips.index("VSS"))
        c.box(MET1, sx - MET1_STRIP / 2, y, sx + MET1_STRIP / 2, 37.85)
        cy = row.gate_bus("bottom", [x_in])
        c.stack23(x_in, cy)

    nmos_top = 37.8
    tap_ring(c, -ring_x, -0.6, ring_x, nmos_top, "p")

    # PMOS cascodes xm5 (OUTN) and xm6 (OUTP), four 15 um fingers each
    y = 40.4
    for x0, drain, source, out_x, a_x in ((-3.35, "OUTN", "AN", -1.1, -2.6), (0.5, "OUTP", "AP", 1.1, 2.6)):
        strips = [source, drain, source, drain, source]
        row = Row(c, x0, y, 15.0, 0.35, [("VCASP", "bottom")] * 4, strips, "plvt")
        row.bus(drain, y + 0.6, [out_x])
        c.stack23(out_x, y + 0.6)
        row.bus(source, y + 2.6, [a_x])
        c.stack23(a_x, y + 2.6)
        cy = row.gate_bus("bottom", [3.5])
    c.stack23(3.5, cy)

    # test pin inverters, PMOS halves against the ring so that VDD joins it
    for x0, strips, gate, x_in, x_out in ((-5.865, ["VDD", "TESTPB"], "TESTP", -4.6, -6.2),
                                          (5.135, ["TESTNB", "VDD"], "TESTN", 4.6, 6.2)):
        row = Row(c, x0, y, 0.84, 0.15, [(gate, "top")], strips, "p")
        out = strips[1] if strips[0] == "VDD" else strips[0]
        row.bus(out, y + 0.4, [x_out])
        c.stack23(x_out, y + 0.4)
        sx = row.strip_x(strips.index("VDD"))
        c.box(MET1, sx - MET1_STRIP / 2, 39.35, sx + MET1_STRIP / 2, y)
        cy = row.gate_bus("top", [x_in])
        c.stack23(x_in, cy)

    # loads at the bias reference's density, mirrored about the centre line:
    # fixed xm7a/xm8a (VBP), common-mode xm7b/xm8b (VCMFB, low Vt, gates on
    # top so that one VBP bus passes below) and the test slices xm7s/xm8s (VBP)
    y = 56.6
    loads = []
    for sign, a, s in ((-1, "AN", "SN"), (1, "AP", "SP")):
        def place(x_inner, w, fingers, strips, gate, kind="p"):
            width = fingers * 0.79 + STRIP
            x0 = x_inner if sign > 0 else -x_inner - width
            if sign < 0:
                strips = strips[::-1]
            return Row(c, x0, y, w, 0.5, [gate] * fingers, strips, kind)
        fixed = place(0.4, 13.0, 1, ["VDD", a], ("VBP", "bottom"))
        common = place(2.08, 9.0, 2, [a, "VDD", a], ("VCMFB", "top"), "plvt")
        slice_ = place(4.55, 14.5, 2, [s, "VDD", s], ("VBP", "bottom"))
        loads.append((fixed, common, slice_))
        outer = min(slice_.x, fixed.x) if sign < 0 else fixed.x
        far = fixed.x + fixed.width if sign < 0 else slice_.x + slice_.width
        c.box(PSDM, outer - IMPLANT, y - IMPLANT, far + IMPLANT, y + 14.5 + IMPLANT)
        a_x, s_x = 2.6 * sign, 5.5 * sign
        for row in (fixed, common):
            row.bus(a, y + 0.9, [a_x])
        c.stack23(a_x, y + 0.9)
        slice_.bus(s, y + 2.9, [s_x])
        c.stack23(s_x, y + 2.9)
        for row in (fixed, common, slice_):
            row.bus("VDD", y + 1.9, [sign * ring_mid])
        c.via1(sign * ring_mid, y + 1.9)
        for row in (fixed, slice_):
            row.gate_bus("bottom", [-6.9])
        common.gate_bus("top", [-3.5])
    c.stack23(-6.9, loads[0][0].side_y("bottom"))
    c.stack23(-3.5, loads[0][1].side_y("top"))

    # slice steering: TESTP moves the N slice from AN to AP, TESTN the P
    # slice from AP to AN; each slice's two switches share its strip
    y = 72.4
    left = Row(c, -2.0, y, 4.0, 0.15, [("TESTP", "bottom"), ("TESTPB", "top")], ["AN", "SN", "AP"], "p")
    right = Row(c, 0.83, y, 4.0, 0.15, [("TESTNB", "top"), ("TESTN", "bottom")], ["AN", "SP", "AP"], "p")
    left.bus("SN", y + 0.5, [-5.5])
    c.stack23(-5.5, y + 0.5)
    right.bus("SP", y + 0.5, [5.5])
    c.stack23(5.5, y + 0.5)
    for net, by, x in (("AN", y + 1.4, -2.6), ("AP", y + 2.3, 2.6)):
        xs = [row.strip_x(i) for row in (left, right) for i, n in enumerate(row.strips) if n == net]
        for sx in xs:
            c.via1(sx, by)
        c.hbus(by, min(xs + [x]), max(xs + [x]))
        c.stack23(x, by)
    for row, side, x in ((left, "bottom", -4.6), (left, "top", -6.2), (right, "top", 6.2), (right, "bottom", 4.6)):
        cy = row.gate_bus(side, [x])
        c.stack23(x, cy)

    pmos_bottom, pmos_top = 39.4, 77.5
    tap_ring(c, -ring_x, pmos_bottom, ring_x, pmos_top, "n")

    # outputs leave on met2 at either side, between the rings
    out_y = 38.6
    for net, x, edge in (("OUTN", -1.1, -7.9), ("OUTP", 1.1, 7.9)):
        c.stack23(x, out_y)
        c.hbus(out_y, x, edge)
        c.label(MET2, edge, out_y, net, 0.3, 0.3)

    for net, x, y0, y1 in (("VBN", -6.2, bottom, 5.275), ("INP", -4.2, bottom, 27.875),
                           ("INN", 4.2, bottom, 17.325), ("VCASN", 6.95, bottom, 37.075),
                           ("TAIL", 0.0, 0.5, 18.4), ("DN", -2.0, 8.2, 29.3), ("DP", 2.0, 9.2, 29.3),
                           ("OUTN", -1.1, 33.0, 41.0), ("OUTP", 1.1, 33.0, 41.0),
                           ("AN", -2.6, 43.0, 73.8), ("AP", 2.6, 43.0, 74.7),
                           ("SN", -5.5, 59.5, 72.9), ("SP", 5.5, 59.5, 72.9),
                           ("TESTPB", -6.2, 36.2, 76.72), ("TESTNB", 6.2, 36.2, 76.72),
                           ("TESTP", -4.6, 35.725, top), ("TESTN", 4.6, 35.725, top),
                           ("VBP", -6.9, 56.28, top), ("VCMFB", -3.5, 65.92, top),
                           ("VCASP", 3.5, 40.08, top)):
        c.trunk(x, y0, y1)
    for net, x in (("VBN", -6.2), ("INP", -4.2), ("INN", 4.2), ("VCASN", 6.95)):
        c.label(MET3, x, bottom, net)
    for net, x in (("VBP", -6.9), ("TESTP", -4.6), ("VCMFB", -3.5), ("VCASP", 3.5), ("TESTN", 4.6)):
        c.label(MET3, x, top, net)
    c.label(MET1, 0.0, -0.6 - 0.17, "VSS", 0.3, 0.3)
    c.label(MET1, 0.0, pmos_top + 0.17, "VDD", 0.3, 0.3)
    return c


def main():
    layout = db.Layout()
    layout.dbu = 0.001
    os.makedirs(OUT, exist_ok=True)
    for draw in (draw_preamp, draw_comp):
        cell = draw(layout)
        single = db.Layout()
        single.dbu = layout.dbu
        target = single.create_cell(cell.cell.name)
        target.copy_tree(cell.cell)
        single.write(os.path.join(OUT, cell.cell.name + ".gds"))


if __name__ == "__main__":
    main()
