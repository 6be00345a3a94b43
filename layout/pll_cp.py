#!/usr/bin/env python3
"""pll_cp drawn: the differential charge pump with its level converters and cascoded mirrors (spice/pll_cp.spice).

Usage: python3 layout/pll_cp.py OUT.gds [--wires]   (make layout: build/layout/pll_cp.gds; --wires prints each net's
wire length)

Floor plan, bottom to top: the four rppd resistors (row R); N2 (NG mirrors, the VDMP amplifier's input pair, the DN
converters' NMOS); N1 (trim bank, DN mirror, cascodes, the DN pair, the UP converters' NMOS); P1, flipped so that
its drains face N1's across one channel (mirrors, cascodes, the UP pair column for column over the DN pair, the DN
converters' PMOS); P2, flipped (PG mirrors, the amplifier's loads, the UP converters' PMOS). The five 1 pF MIM
capacitors stand in a column on the left. Between each two rows is a channel of horizontal Metal2 tracks (nets whose
spans do not meet share one); each device terminal reaches its track by a straight vertical Metal1 stub and a Via1.
A net in more than one channel, or on a capacitor, has a vertical Metal3 riser near its terminals. A port is
labelled on its riser, or on its track where it has none.

Devices are drawn to the kit's rules as its PCells draw them (contact column 0.30 um, gate 0.04 um from it, poly end
cap 0.18 um; dog-bone for a finger under 0.30 um), each finger's gate with its own poly pad below (or above) the
active. Coordinates are integers in nm. Every device's sizes are those of the schematic (fingers of equal width, which
LVS merges back to the schematic's width).
"""
import sys

import gdstk

# ---- layers (GDS layer, datatype) of SG13G2 ----------------------------------------------------------------
ACTIV, GATPOLY, CONT, PSD = (1, 0), (5, 0), (6, 0), (14, 0)
M1, M2, M3, M4, M5, TM1 = (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0)
V1, V2, V3, V4, TV1 = (19, 0), (29, 0), (49, 0), (66, 0), (125, 0)
NWELL, SALBLOCK, POLYRES, EXTBLOCK, RESMARK = (31, 0), (28, 0), (128, 0), (111, 0), (52, 0)
MIM, VMIM = (36, 0), (129, 0)
PIN = {M2: (10, 2), M3: (30, 2)}
TEXT = {M2: (10, 25), M3: (30, 25)}

PORTS = ["UP", "UPN", "DN", "DNN", "IREF_CP", "IB_CP", "TRIM0", "TRIM1", "TRIM2", "VCTRL", "VDD", "VSS"]

TRACK_PITCH = 600          # Metal2 tracks: 300 wide, 300 apart
TRACK_W = 300
RISER_PITCH = 700          # Metal3 risers: 300 wide, 400 apart
RISER_W = 300
# The nets that switch with the PFD's pulses, complementary in pairs (UP and UPN swing oppositely, so a capacitance
# between them counts twice): each keeps an empty track and twice the riser pitch to its neighbours.
SWITCHING = {"UP", "UPN", "DN", "DNN", "PHU1", "PHU2", "PHD1", "PHD2"}
GAP = 600                  # between active islands of one row (Act.b 0.21, pSD and NWell edges between)


class Drawing:
    """The top cell and the bookkeeping of terminals (stub ends) and stubs."""

    def __init__(self, name="pll_cp"):
        self.cell = gdstk.Cell(name)

    def rect(self, layer, x0, y0, x1, y1):
        assert x1 > x0 and y1 > y0, (layer, x0, y0, x1, y1)
        self.cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000),
                                      layer=layer[0], datatype=layer[1]))

    def label(self, layer, text, x, y):
        self.cell.add(gdstk.Label(text, (x / 1000, y / 1000), layer=TEXT[layer][0], texttype=TEXT[layer][1]))
        self.rect(PIN[layer], x - 100, y - 100, x + 100, y + 100)


class Island:
    """One active island: fingers of one width and length between contact columns, drawn at x (left) with its gate
    side at y_gate (the active's edge where the gate pads are) facing `gate_dir` (-1: gates below, +1: above).
    cols: the net of each contact column; gates: the gate net of each finger (len(cols) = len(gates) + 1).
    Terminals: (net, x, y, dir) where a stub starts: dir +1 upward, -1 downward."""

    def __init__(self, kind, w, l, cols, gates, why="", anchor=None):
        assert len(cols) == len(gates) + 1 and w % 5 == 0 and l % 10 == 0
        self.kind, self.w, self.l, self.cols, self.gates, self.why = kind, w, l, cols, gates, why
        self.anchor = anchor                              # islands with one anchor are placed at one x
        self.narrow = w < 300
        self.off = 370 if self.narrow else 340           # gate's distance from its column's left edge
        self.pitch = self.l + 2 * self.off - 300          # column to column
        self.width = (len(cols) - 1) * self.pitch + 300
        self.height = max(w, 300)

    def draw(self, d, x, y_gate, gate_dir):
        """Draw with the gate side's active edge at y_gate; returns terminals."""
        h = self.height
        ya, yb = (y_gate, y_gate + h) if gate_dir < 0 else (y_gate - h, y_gate)   # active's bottom and top
        sd_dir = -gate_dir
        terms = []
        if self.narrow:                                   # dog-bone: 300 um columns, channel of width w between
            yc = (ya + yb) // 2
            d.rect(ACTIV, x, yc - self.w // 2, x + self.width, yc + self.w // 2)
            ch0, ch1 = yc - self.w // 2, yc + self.w // 2
        else:
            d.rect(ACTIV, x, ya, x + self.width, yb)
            ch0, ch1 = ya, yb
        for k, net in enumerate(self.cols):
            cx = x + k * self.pitch
            if self.narrow:
                d.rect(ACTIV, cx, ya, cx + 300, yb)
            n = max(1, (h - 300) // 370 + 1)              # contacts 160 at 370 pitch, centred, 70 from the ends
            y0 = ya + (h - ((n - 1) * 370 + 160)) // 2 // 5 * 5
            for i in range(n):
                d.rect(CONT, cx + 70, y0 + i * 370, cx + 230, y0 + i * 370 + 160)
            d.rect(M1, cx + 70, ya, cx + 230, yb)
            terms.append((net, cx + 150, yb if sd_dir > 0 else ya, sd_dir))
        for k, net in enumerate(self.gates):
            gx = x + k * self.pitch + self.off
            gc = gx + self.l // 2
            # poly: 180 end cap on the drain side, down (or up) to a 300 x 300 pad whose contact is 300 from the active
            if gate_dir < 0:
                d.rect(GATPOLY, gx, ya - 230, gx + self.l, ch1 + 180)
                d.rect(GATPOLY, gc - 150, ya - 530, gc + 150, ya - 230)
                d.rect(CONT, gc - 80, ya - 460, gc + 80, ya - 300)
                d.rect(M1, gc - 80, ya - 510, gc + 80, ya - 250)
                terms.append((net, gc, ya - 510, -1))
            else:
                d.rect(GATPOLY, gx, ch0 - 180, gx + self.l, yb + 230)
                d.rect(GATPOLY, gc - 150, yb + 230, gc + 150, yb + 530)
                d.rect(CONT, gc - 80, yb + 300, gc + 80, yb + 460)
                d.rect(M1, gc - 80, yb + 250, gc + 80, yb + 510)
                terms.append((net, gc, yb + 510, +1))
        return terms

    def implant(self, gate_dir):
        """The p+ implant's extent in y about the gate side (over the end caps and the pads), for a PMOS island."""
        return (-600, self.height + 300) if gate_dir < 0 else (-self.height - 300, 600)


class Tap:
    """A substrate (ptap, p+ in the substrate) or well (ntap, n+ in the NWell) tap: one contact column, stub to the
    rail's track on the drain side."""

    def __init__(self, kind, h, net):
        self.kind, self.h, self.net, self.width, self.height = kind, h, net, 300, h

    def draw(self, d, x, y_gate, gate_dir):
        ya, yb = (y_gate, y_gate + self.h) if gate_dir < 0 else (y_gate - self.h, y_gate)
        d.rect(ACTIV, x, ya, x + 300, yb)
        n = max(1, (self.h - 300) // 370 + 1)
        y0 = ya + (self.h - ((n - 1) * 370 + 160)) // 2 // 5 * 5
        for i in range(n):
            d.rect(CONT, x + 70, y0 + i * 370, x + 230, y0 + i * 370 + 160)
        d.rect(M1, x + 70, ya, x + 230, yb)
        if self.kind == "ptap":
            d.rect(PSD, x - 30, ya - 30, x + 330, yb + 30)
        return [(self.net, x + 150, yb if gate_dir < 0 else ya, -gate_dir)]


class Res:
    """An rppd resistor, vertical, 500 wide, body length l; heads of poly with one contact each. Its top head is at
    y_gate when gate_dir < 0 is read as 'aligned at the top' (the row of resistors aligns their top heads)."""

    def __init__(self, l, top, bottom, why=""):
        assert l % 10 == 0
        self.l, self.top, self.bottom, self.width, self.height = l, top, bottom, 500, l + 860

    def draw(self, d, x, y_top, _dir):
        yb = y_top - 430                                  # body's top
        ya = yb - self.l                                  # body's bottom
        d.rect(GATPOLY, x, ya - 430, x + 500, yb + 430)
        for y in (ya - 360, yb + 200):
            d.rect(CONT, x + 170, y, x + 330, y + 160)
        d.rect(M1, x + 20, ya - 430, x + 480, ya - 130)
        d.rect(M1, x + 20, yb + 130, x + 480, yb + 430)
        d.rect(PSD, x - 180, ya - 610, x + 680, yb + 610)
        d.rect(EXTBLOCK, x - 200, ya - 610, x + 700, yb + 610)
        d.rect(SALBLOCK, x - 200, ya, x + 700, yb)
        d.rect(POLYRES, x, ya, x + 500, yb)
        d.rect(RESMARK, x, ya, x + 500, yb)
        return [(self.top, x + 250, yb + 430, +1), (self.bottom, x + 250, ya - 430, -1)]


# ---- the pump's devices, row by row (nets as in spice/pll_cp.spice) -----------------------------------------
def n(w, l, cols, gates, why="", anchor=None):
    return Island("n", w, l, cols, gates, why, anchor)


def p(w, l, cols, gates, why="", anchor=None):
    return Island("p", w, l, cols, gates, why, anchor)


def dummy(kind, w, l, rail):
    # a finger at an array's end with every terminal on the rail (LVS drops it): the end finger sees poly on both sides
    return Island(kind, w, l, [rail, rail], [rail])


ROWS = [
    # R: resistors, top heads aligned. RCP/RHP from IB_CP, RCN/RLN from VCN.
    ("R", [Res(36000, "PG", "IB_CP"),             # XRCP 18.6 kOhm
           Res(58200, "VHP", "IB_CP"),            # XRHP 30 kOhm
           Res(3000, "VCN", "NG"),                # XRCN 1.56 kOhm
           Res(58200, "VCN", "VLN")]),            # XRLN 30 kOhm
    # N2: NG mirrors, the VDMP amplifier's input pair, the DN converters' NMOS (their outputs meet the DN pair's
    # gates in the channel above); gates below, drains above.
    ("N2", [Tap("ptap", 3000, "VSS"),
            n(3000, 1000, ["IB_CP", "VSS", "NG"], ["NG", "NG"], "XMNCS and the NG diode XMNNG share a source"),
            n(3000, 1000, ["VLN", "VSS", "OT", "VSS", "OT", "VSS"], ["NG"] * 5, "XMNLS, then XMNOT's four fingers"),
            Tap("ptap", 3000, "VSS"),
            dummy("n", 6000, 1000, "VSS"),
            n(6000, 1000, ["O1", "OT", "VDMP", "OT", "O1", "OT", "VDMP", "OT", "O1"],
              ["VCTRL", "VDMP", "VDMP", "VCTRL", "VCTRL", "VDMP", "VDMP", "VCTRL"],
              "XMNO1/XMNO2 as ABBA ABBA around their tail OT: common centroid"),
            dummy("n", 6000, 1000, "VSS"),
            Tap("ptap", 3000, "VSS"),
            n(2000, 130, ["PHD1", "VLN", "PHD2"], ["DNN", "DN"], "DN-side converters' NMOS XMNLD1 | XMNLD2"),
            Tap("ptap", 3000, "VSS")]),
    # N1: trim bank and its switches, the DN mirror (ABBA), the cascodes (pairs TC CD CD TC), the DN pair (ABBA),
    # the UP converters' NMOS (their outputs cross P1 to the UP pair's gates); gates below, drains above.
    ("N1", [Tap("ptap", 4000, "VSS"),
            n(4000, 1000, ["IREF_CP", "VSS"], ["IREF_CP"], "XMNREF, the IREF_CP diode"),
            n(1495, 1000, ["VSS", "PB"], ["IREF_CP"], "XMNT6, 0.6 Icp"),
            n(250, 1000, ["VSS", "T0"], ["IREF_CP"], "XMNT1, 0.1 Icp, dog-bone"),
            n(530, 1000, ["VSS", "T1"], ["IREF_CP"], "XMNT2, 0.2 Icp"),
            n(1070, 1000, ["VSS", "T2"], ["IREF_CP"], "XMNT4, 0.4 Icp"),
            n(1000, 130, ["T0", "PB", "T1"], ["TRIM0", "TRIM1"], "XMST0 | XMST1 share PB"),
            n(1000, 130, ["PB", "T2"], ["TRIM2"], "XMST2"),
            Tap("ptap", 4000, "VSS"),
            dummy("n", 2000, 1000, "VSS"),
            n(2000, 1000, ["XNT", "VSS", "SD", "VSS", "XNT"], ["NT"] * 4, "DN mirror XMNTM | XMNTD as A B B A"),
            dummy("n", 2000, 1000, "VSS"),
            n(8000, 1000, ["XNT", "NT", "XNT"], ["VCN", "VCN"], "XMNTC, half"),
            n(8000, 1000, ["SD", "CD", "SD"], ["VCN", "VCN"], "XMNCD, half: beside its reference cascode"),
            n(8000, 1000, ["SD", "CD", "SD"], ["VCN", "VCN"], "XMNCD, half"),
            n(8000, 1000, ["XNT", "NT", "XNT"], ["VCN", "VCN"], "XMNTC, half: TC CD CD TC, common centroid"),
            Tap("ptap", 4000, "VSS"),
            dummy("n", 1000, 130, "VSS"),
            n(1000, 130, ["VCTRL", "CD", "VDMP", "CD", "VCTRL"], ["PHD1", "PHD2", "PHD2", "PHD1"],
              "DN pair XMND1 | XMND2 as A B B A: under the UP pair, column for column", anchor="pairs"),
            dummy("n", 1000, 130, "VSS"),
            Tap("ptap", 4000, "VSS"),
            n(2000, 130, ["VSS", "PHU1", "VHP", "PHU2", "VSS"], ["UP", "UPN", "UP", "UPN"],
              "UP-side converters' NMOS, mirror-symmetric: XMNLU1 XMNHU1 | XMNHU2 XMNLU2"),
            Tap("ptap", 4000, "VSS")]),
    # P1 (flipped: drains below, facing N1's across one channel, gates above): mirrors (pairs A B C C B A, dummies on
    # VDD at the ends), cascodes, the UP pair (ABBA), the DN converters' PMOS.
    ("P1", [Tap("ntap", 4000, "VDD"),
            p(9000, 1000, ["VDD", "VDD", "XPB", "VDD", "SU", "VDD", "XK", "VDD", "XK", "VDD", "SU", "VDD", "XPB",
                           "VDD", "VDD"],
              ["VDD"] + ["PB"] * 12 + ["VDD"],
              "XMPBM XMPTU XMPKM as pairs A B C C B A (four 9 um fingers each), dummies on VDD at both ends"),
            p(8000, 500, ["XPB", "PB", "XPB"], ["IB_CP", "IB_CP"], "XMPBC, the reference cascode"),
            p(8000, 500, ["SU", "CU", "SU"], ["IB_CP", "IB_CP"], "XMPCU, beside its reference cascode"),
            p(8000, 500, ["XK", "NT", "XK"], ["IB_CP", "IB_CP"], "XMPKC"),
            Tap("ntap", 4000, "VDD"),
            dummy("p", 2000, 130, "VDD"),
            p(2000, 130, ["VCTRL", "CU", "VDMP", "CU", "VCTRL"], ["PHU1", "PHU2", "PHU2", "PHU1"],
              "UP pair XMPU1 | XMPU2 as A B B A: VCTRL and VDMP drop straight to the DN pair's", anchor="pairs"),
            dummy("p", 2000, 130, "VDD"),
            Tap("ntap", 4000, "VDD"),
            p(2000, 130, ["PHD1", "VDD", "PHD2"], ["DNN", "DN"], "XMPLD1 | XMPLD2"),
            Tap("ntap", 4000, "VDD")]),
    # P2 (flipped: drains below, gates above): the PG mirrors, the amplifier's loads, the UP converters' PMOS (their
    # outputs meet the UP pair's gates in the channel below).
    ("P2", [Tap("ntap", 3000, "VDD"),
            p(6000, 1000, ["PG", "VDD", "VHP"], ["PG", "PG"], "XMPIB diode | XMPVH"),
            p(6000, 1000, ["VCN", "VDD", "VCN"], ["PG", "PG"], "XMPCN, two 6 um fingers"),
            Tap("ntap", 3000, "VDD"),
            dummy("p", 8000, 1000, "VDD"),
            p(8000, 1000, ["O1", "VDD", "VDMP", "VDD", "O1", "VDD", "VDMP"], ["O1"] * 6,
              "XMPO1 | XMPO2 as A B B A A B (three 8 um fingers each)"),
            dummy("p", 8000, 1000, "VDD"),
            Tap("ntap", 3000, "VDD"),
            p(2000, 130, ["PHU1", "VHP", "PHU2"], ["UP", "UPN"], "XMPLU1 | XMPLU2 from VHP"),
            Tap("ntap", 3000, "VDD")]),
]
FLIPPED = {"P1", "P2"}           # rows whose gates face up
CAPS = ["VHP", "IB_CP", "VCN", "VLN", "VDMP"]     # 1 pF cap_cmim each, top plate on the net, bottom on VSS


def main(out, report=False):
    d = Drawing()
    caps_x1 = 25800 + 600 + 1000 + 2400                 # the capacitors' column with their top-plate islands
    rows_x0 = caps_x1 + 2000
    # x placement inside each row; a first drawing at y = 0 gives each row's terminals and extent in y
    pos, rows_terms, extents = {}, {}, {}
    width = {name: sum(it.width + (1500 if isinstance(it, Res) else GAP) for it in items) for name, items in ROWS}
    for name, items in ROWS:
        # transistor rows end flush on the right, where each holds its part of the switching cluster (the pairs and
        # their converters one above another); the resistors start on the left
        x = rows_x0 if name == "R" else rows_x0 + max(width.values()) - width[name]
        pos[name] = []
        for it in items:
            pos[name].append(x)
            x += it.width + (1500 if isinstance(it, Res) else GAP)
    anchor_x = {}
    for name, items in ROWS:                              # rows with an anchored island move to put it in line
        for it, x in zip(items, pos[name]):
            if getattr(it, "anchor", None):
                shift = anchor_x.setdefault(it.anchor, x) - x
                pos[name] = [xi + shift for xi in pos[name]]
    low = min(pos[name][0] for name in pos)
    for name in pos:
        pos[name] = [xi + rows_x0 - low for xi in pos[name]]
    for name, items in ROWS:
        gdir = +1 if name in FLIPPED else -1
        terms = []
        for it, xi in zip(items, pos[name]):
            terms += it.draw(Drawing(), xi, 0, gdir)
        rows_terms[name] = terms
        extents[name] = (min(t[2] for t in terms), max(t[2] for t in terms))
    order = [r[0] for r in ROWS]

    def channel(k, terms):
        """Terminals facing channel k (0 below the first row, len(order) above the last)."""
        below = [t for t in terms[order[k - 1]] if t[3] > 0] if k > 0 else []
        above = [t for t in terms[order[k]] if t[3] < 0] if k < len(order) else []
        return below, above

    # nets in each channel: from below only, from both rows, from above only
    groups = []
    for k in range(len(order) + 1):
        below, above = channel(k, rows_terms)
        nb, na = {t[0] for t in below}, {t[0] for t in above}
        groups.append((nb - na, nb & na, na - nb))
    # risers: a vertical Metal3 line for each net in more than one channel or on a capacitor, near the mean of its
    # terminals' x, 700 from the next riser (1400 beside a switching net)
    xs_of = {}
    for name in order:
        for t in rows_terms[name]:
            xs_of.setdefault(t[0], []).append(t[1])
    count = {}
    for g in groups:
        for net in set().union(*g):
            count[net] = count.get(net, 0) + 1
    risers = sorted((net for net in count if count[net] > 1 or net in CAPS),
                    key=lambda net: (sum(xs_of[net]) / len(xs_of[net]), net))
    riser_x, last, prev = {}, -10 ** 9, None
    for net in risers:
        gap = 2 * RISER_PITCH if net in SWITCHING or prev in SWITCHING else RISER_PITCH
        x = max(sum(xs_of[net]) // len(xs_of[net]) // 5 * 5, last + gap)
        riser_x[net], last, prev = x, x, net
    # tracks: the nets from below on the lowest tracks, then those from both rows, then those from above, so that
    # stubs from the two rows never cross. Inside each group, nets whose spans in x are 900 apart share a track
    # (left-edge packing); a switching net has a track of its own with an empty one on either side, and sits
    # nearest the row it leaves (the lowest tracks from below, the highest from above).
    def span(k, net):
        below, above = channel(k, rows_terms)
        xs = [t[1] for t in below + above if t[0] == net] + ([riser_x[net]] if net in riser_x else [])
        return min(xs) - 300, max(xs) + 300

    def pack(k, nets, switching_first):
        quiet = sorted(nets - SWITCHING, key=lambda net: (span(k, net), net))
        loud = sorted(nets & SWITCHING)
        lanes = []                                        # each: (end x, [nets]) or None for an empty lane
        if not switching_first:
            lanes = pack_quiet(k, quiet, lanes)
        for net in loud:
            lanes += [None, (0, [net]), None]
        if switching_first:
            lanes = pack_quiet(k, quiet, lanes)
        return lanes

    def pack_quiet(k, quiet, lanes):
        start = len(lanes)
        for net in quiet:
            x0, x1 = span(k, net)
            for i in range(start, len(lanes)):
                if lanes[i] is not None and lanes[i][0] + 900 <= x0:
                    lanes[i] = (x1, lanes[i][1] + [net])
                    break
            else:
                lanes.append((x1, [net]))
        return lanes

    y, row_y, chan_tracks = 0, {}, []
    for k in range(len(order) + 1):
        nb, both, na = groups[k]
        lanes = pack(k, nb, True) + pack(k, both, True) + pack(k, na, False)
        while lanes and lanes[0] is None:
            lanes.pop(0)
        while lanes and lanes[-1] is None:
            lanes.pop()
        tracks = {}
        for i, lane in enumerate(lanes):
            for net in (lane[1] if lane else []):
                tracks[net] = y + 900 + i * TRACK_PITCH
        chan_tracks.append(tracks)
        y = y + 900 + max(len(lanes) - 1, 0) * TRACK_PITCH + 900
        if k < len(order):
            e0, e1 = extents[order[k]]
            row_y[order[k]] = y - e0
            y = row_y[order[k]] + e1
    # draw the rows, wells and implants
    placed = {}
    for name, items in ROWS:
        gdir = +1 if name in FLIPPED else -1
        terms, run = [], []
        for it, x in zip(items + [None], pos[name] + [None]):
            if it is not None:
                terms += it.draw(d, x, row_y[name], gdir)
            if isinstance(it, Island) and it.kind == "p":
                run.append((it, x))
            elif run:                                     # one p+ implant over each run of PMOS islands (pSD.b)
                y0 = min(i.implant(gdir)[0] for i, _ in run)
                y1 = max(i.implant(gdir)[1] for i, _ in run)
                d.rect(PSD, run[0][1] - 180, row_y[name] + y0, run[-1][1] + run[-1][0].width + 180, row_y[name] + y1)
                run = []
        placed[name] = terms
    prows = [name for name in order if name.startswith("P")]
    ylo = min(row_y[r] + extents[r][0] for r in prows)
    yhi = max(row_y[r] + extents[r][1] for r in prows)
    xhi = max(pos[r][-1] + dict(ROWS)[r][-1].width for r in prows)
    xlo = min(pos[r][0] for r in prows)
    d.rect(NWELL, xlo - 620, ylo - 1000, xhi + 620, yhi + 1000)       # one NWell over both PMOS rows
    # stubs, tracks and their vias
    stubs, conn, wire = [], {net: [] for net in risers}, {}
    for k in range(len(order) + 1):
        below, above = channel(k, placed)
        tracks = chan_tracks[k]
        xs = {}
        for net, x, y0, _ in below + above:
            yt = tracks[net]
            lo, hi = min(y0, yt - 145), max(y0, yt + 145)
            d.rect(M1, x - 80, lo, x + 80, hi)
            stubs.append((net, x - 105, lo, x + 105, hi, k))
            wire[net] = wire.get(net, 0) + (hi - lo)
            xs.setdefault(net, []).append(x)
        for net, xl in xs.items():                        # one Via1 for stubs of a net closer than 600 (V1.b)
            yt, xl = tracks[net], sorted(set(xl))
            groups = [[xl[0]]]
            for x in xl[1:]:
                if x - groups[-1][-1] < 600:
                    groups[-1].append(x)
                else:
                    groups.append([x])
            for g in groups:
                d.rect(M1, g[0] - 105, yt - 145, g[-1] + 105, yt + 145)
                d.rect(V1, g[0] - 95, yt - 95, g[0] + 95, yt + 95)
                stubs.append((net, g[0] - 105, yt - 145, g[-1] + 105, yt + 145, k))
        for net, yt in tracks.items():
            x0, x1 = min(xs[net]) - 150, max(xs[net]) + 150
            if net in riser_x:
                x0, x1 = min(x0, riser_x[net] - 150), max(x1, riser_x[net] + 150)
                d.rect(V2, riser_x[net] - 95, yt - 95, riser_x[net] + 95, yt + 95)
                conn[net].append(yt)
            if x1 - x0 < 600:                             # Metal2's least area (M2.d, 0.144 um2)
                x0, x1 = (x0 + x1) // 2 - 300, (x0 + x1) // 2 + 300
            d.rect(M2, x0, yt - TRACK_W // 2, x1, yt + TRACK_W // 2)
            wire[net] = wire.get(net, 0) + (x1 - x0)
            if net in PORTS and net not in riser_x:
                d.label(M2, net, (x0 + x1) // 2, yt)
    check_stubs(stubs)
    # capacitors in a column on the left, each at the height of its net's tracks where it can
    yc = 0
    for net in CAPS:
        for net_, yy in draw_cap(d, 0, yc, net, riser_x):
            conn[net_].append(yy)
        yc += 25800 + 3000
    for net in risers:
        x = riser_x[net]
        d.rect(M3, x - RISER_W // 2, min(conn[net]) - 400, x + RISER_W // 2, max(conn[net]) + 400)
        wire[net] = wire.get(net, 0) + max(conn[net]) - min(conn[net]) + 800
        if net in PORTS:
            d.label(M3, net, x, max(conn[net]) + 200)
    if report:
        for net in sorted(wire, key=wire.get, reverse=True):
            print(f"{net:8s} {wire[net] / 1000:7.1f} um of Metal1 stubs, Metal2 tracks and Metal3 risers")
    lib = gdstk.Library("pll_cp", unit=1e-6, precision=1e-9)
    lib.add(d.cell)
    lib.write_gds(out)


def draw_cap(d, x, y, net, riser_x):
    """cap_cmim 25.8 x 25.8 um (as the kit's PCell: Metal5 0.6 around, TopMetal1 0.3 inside, Vmim 0.42 at 1.26).
    The top plate reaches its net's riser through a TopMetal1 tongue, a Metal5 island, Via4 and Metal4; the bottom
    plate (Metal5) reaches VSS's riser through Via4 and Metal4. Returns the (net, y) of the two Via3."""
    w = 25800
    d.rect(MIM, x, y, x + w, y + w)
    d.rect(M5, x - 600, y - 600, x + w + 600, y + w + 600)
    d.rect(TM1, x + 300, y + 300, x + w - 300, y + w - 300)
    for i in range(20):
        for j in range(20):
            d.rect(VMIM, x + 720 + 1260 * i, y + 720 + 1260 * j, x + 1140 + 1260 * i, y + 1140 + 1260 * j)
    ix, iy = x + w + 600 + 1000, y + w - 300 - 2400
    d.rect(TM1, x + w - 1000, iy, ix + 2400, iy + 2400)
    d.rect(M5, ix, iy, ix + 2400, iy + 2400)
    for i in range(2):                                    # TopVia1 0.42, 0.42 apart, 0.42 inside TopMetal1
        for j in range(2):
            d.rect(TV1, ix + 420 + 840 * i, iy + 420 + 840 * j, ix + 840 + 840 * i, iy + 840 + 840 * j)
    via_array(d, V4, ix, iy, 2400, 2400)
    d.rect(M4, ix, iy, ix + 2400, iy + 2400)
    ym = iy + 1200
    d.rect(M4, ix + 1200, ym - 300, riser_x[net] + 300, ym + 300)
    d.rect(V3, riser_x[net] - 95, ym - 95, riser_x[net] + 95, ym + 95)
    bx, by = x + w - 2000, y + 300
    via_array(d, V4, bx, by, 2000, 2000)
    d.rect(M4, bx, by, bx + 2000, by + 2000)
    yv = by + 1000
    d.rect(M4, bx + 1000, yv - 300, riser_x["VSS"] + 300, yv + 300)
    d.rect(V3, riser_x["VSS"] - 95, yv - 95, riser_x["VSS"] + 95, yv + 95)
    return [(net, ym), ("VSS", yv)]


def via_array(d, layer, x, y, w, h):
    """Vias of 190 at 500 pitch, 250 inside the box."""
    for i in range((w - 500) // 500 + 1):
        for j in range((h - 500) // 500 + 1):
            d.rect(layer, x + 250 + 500 * i, y + 250 + 500 * j, x + 440 + 500 * i, y + 440 + 500 * j)


def check_stubs(stubs):
    """Metal1 stubs of different nets in one channel must stay 180 apart (the track order keeps them so)."""
    for i, a in enumerate(stubs):
        for b in stubs[i + 1:]:
            if a[0] == b[0] or a[5] != b[5]:
                continue
            if a[1] < b[3] + 180 and b[1] < a[3] + 180 and a[2] < b[4] + 180 and b[2] < a[4] + 180:
                raise SystemExit(f"stubs of {a[0]} and {b[0]} collide in channel {a[5]} near x = {a[1] / 1000} um")


if __name__ == "__main__":
    if len(sys.argv) not in (2, 3) or sys.argv[2:] not in ([], ["--wires"]):
        raise SystemExit("usage: pll_cp.py OUT.gds [--wires]")
    main(sys.argv[1], report=sys.argv[2:] == ["--wires"])
