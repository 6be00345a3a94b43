#!/usr/bin/env python3
"""pll_ring drawn: the three-stage current-fed ring with its band banks and AC-coupled output stage
(spice/pll_ring.spice).

Usage: python3 layout/pll_ring.py OUT.gds [--wires]   (make layout: build/layout/pll_ring.gds; --wires prints each
net's drawn wire length)

Floor plan. The three stages are three copies of one slice, 45 um apart, so that every ring node sees the same
devices and the same wiring; the output stage is a fourth, narrower slice at the right. Bottom to top:
  caps row   each slice's band bank (22.5 / 45 / 90 / 180 fF), tops aligned; each top plate's
             TopMetal1 tongue reaches a Metal5 island above it, joined on a Metal4 bus (the node); each bottom
             plate's Metal5 tab carries a via stack to Metal1, straight under its switch's drain
  ch0        VSS (the switches' sources); the output slice's G
  SW row     the band switches, each above its cap's bottom-plate tab; the output slice's rhigh
  ch1        B3..B0 (the band lines, whole width), each slice's node from its NMOS drain, VSS
  NI row     the inverters' NMOS; the output slice's replica and output NMOS
  ch2        the three node tracks N1, N2, N3, 1.8 um apart, each the same length over all three slices: a
             stage's gates drop from the PMOS and rise from the NMOS to the track of the node before, so every
             gate's stub has the same total length whichever track it meets. No shields: VSS tracks 0.3 um either
             side raised each node's extracted wiring from 30 to 38 fF (against 0.5 to 3.1 fF to the next node)
  PI row     the inverters' PMOS (NWell); the output slice's PMOS
  ch3        each node from its PMOS drain, the rail VR (1.2 um wide, between the source's drains and the
             inverters' sources: wide and short), VDD
  MS row     the ring's source array, one third a slice (16 fingers, a dummy finger on VDD at each end)
  ch4        VBP, VDD (the dummies' gates)
  rail caps  the rail's 2 pF as three 0.67 pF caps, one over each slice's part of the source array, their bottom
             plate one Metal5 sheet on VSS, their top plates' tongues down to the VR risers.
A node's parts meet on one vertical Metal3 riser in its slice (NMOS drain in ch1, its track in ch2, PMOS drain in
ch3, the bank's Metal4 bus). VSS and VDD meet on two Metal3 risers at the left edge.

Devices: the pump's own Island and Tap (layout/pll_cp.py: the kit's contact, gate and end-cap rules as its PCells
draw them); cap_cmim drawn as the kit's cmim PCell draws it (Vmim 0.42 um at 1.26 um, centred, 0.36 um inside the
MIM; Metal5 0.6 um around); rhigh as the kit's rhigh PCell draws it for w = 0.5 um, l = 6.8 um. Coordinates are
integers in nm. Sizes are the schematic's (fingers of equal width, which LVS merges back).
"""
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
from pll_cp import (ACTIV, CONT, EXTBLOCK, GATPOLY, M1, M2, M3, M4, M5, MIM, NWELL, POLYRES, PSD,  # noqa: E402
                    RESMARK, SALBLOCK, TM1, TV1, V1, V2, V3, V4, VMIM, Drawing, Island, Tap, via_array)

NSD = (7, 0)
PORTS = ["VBP", "VBN", "B0", "B1", "B2", "B3", "PH", "VDD", "VSS"]

SP = 45000                      # slice pitch: the source array's third (18 fingers of 2.38 um and its well tap)
BANK = [(3830, 2250, 1), (5420, 4500, 1), (7670, 4500, 2), (10840, 9000, 2)]   # cap side, switch finger w, fingers
RAIL = 21070                    # three of these: 3 x 21.07^2 um^2 = the schematic's 36.5^2 um^2
XCC = 5100                      # the output stage's 40 fF coupling cap
STEP = [("N3", "N1"), ("N1", "N2"), ("N2", "N3")]   # (input, output) of stages 1..3

# y of each row and track (nm), bottom to top; the reasons are in the floor plan above
Y_CAPTOP = 12000                # MIM tops of the bank; tabs' stacks at +1000, top-plate islands +2000..+4100
Y_BUS = 15050                   # each node's Metal4 bus over its islands (500 wide)
CH0 = {"VSS": 17000, "G": 17600}
Y_SW = 27500                    # SW row: gates up, active tops here
CH1 = {"B3": 28910, "B2": 29510, "B1": 30110, "B0": 30710, "NODE": 31310, "VM": 31310, "PH": 31910, "VSS": 32510}
Y_NI = 38410                    # NI row: gates up, active tops here
CH2 = {"N1": 40220, "N2": 42020, "N3": 43820, "G": 40220, "VM": 42020}
Y_PI = 46130                    # PI row: gates down, active bottoms here
CH3 = {"NODE": 55030, "VM": 55030, "PH": 55630, "VR": 56680, "VDD": 57880}
Y_MS = 58780                    # MS row: gates up, active bottoms here (8 um fingers: tops at 66780)
CH4 = {"VBP": 68190, "VDD": 68790}
Y_RISL = 69700                  # the rail caps' top-plate islands (2100 tall), their MIMs from 73200
X_VSS, X_VDD = -2400, -1500     # the left edge's risers


class Ring(Drawing):
    def __init__(self):
        super().__init__("pll_ring")
        self.wire = {}          # net -> drawn length (nm), for --wires
        self.m1 = []            # (net, x0, y0, x1, y1): every Metal1 stub and pad, checked for spacing at the end

    def add(self, net, length):
        self.wire[net] = self.wire.get(net, 0) + length

    def stub(self, net, x, y0, y1):
        """A Metal1 stub 160 wide from a terminal at y0 to a track at y1, with the Via1 and its pad at y1."""
        lo, hi = min(y0, y1 - 145), max(y0, y1 + 145)
        self.rect(M1, x - 80, lo, x + 80, hi)
        self.rect(M1, x - 105, y1 - 145, x + 105, y1 + 145)
        self.rect(V1, x - 95, y1 - 95, x + 95, y1 + 95)
        self.m1.append((net, x - 105, lo, x + 105, hi))
        self.add(net, hi - lo)

    def track(self, net, y, x0, x1, w=300):
        x0, x1 = min(x0, x1) - 150, max(x0, x1) + 150
        if x1 - x0 < 600:                                # Metal2's least area
            x0, x1 = (x0 + x1) // 2 - 300, (x0 + x1) // 2 + 300
        self.rect(M2, x0, y - w // 2, x1, y + w // 2)
        self.add(net, x1 - x0)
        return x0, x1

    def riser(self, net, x, ys, m4=()):
        """A vertical Metal3 line at x joining the tracks at ys (Via2) and the Metal4 at m4 (Via3)."""
        for y in ys:
            self.rect(V2, x - 95, y - 95, x + 95, y + 95)
        for y in m4:
            self.rect(V3, x - 95, y - 95, x + 95, y + 95)
        allys = list(ys) + list(m4)
        self.rect(M3, x - 150, min(allys) - 400, x + 150, max(allys) + 400)
        self.add(net, max(allys) - min(allys) + 800)

    def stack(self, net, x, y):
        """Via1..Via4 stacked at (x, y): Metal1 up to a Metal5 tab (pads 480 square on Metal1..Metal4)."""
        for lay in (M1, M2, M3, M4):
            self.rect(lay, x - 240, y - 240, x + 240, y + 240)
        for lay in (V1, V2, V3, V4):
            self.rect(lay, x - 95, y - 95, x + 95, y + 95)
        self.m1.append((net, x - 240, y - 240, x + 240, y + 240))


def cmim(d, x, y, w):
    """cap_cmim w x w with its lower left MIM corner at (x, y), as the kit's PCell draws it."""
    n = (w - 720 + 840) // 1260                          # Vmim 420 at 1260, 360 inside the MIM, centred
    off = (w - (n * 1260 - 840 + 720)) // 2 // 5 * 5
    d.rect(MIM, x, y, x + w, y + w)
    d.rect(M5, x - 600, y - 600, x + w + 600, y + w + 600)
    for i in range(n):
        for j in range(n):
            x0, y0 = x + 360 + off + 1260 * i, y + 360 + off + 1260 * j
            d.rect(VMIM, x0, y0, x0 + 420, y0 + 420)
    t0, t1 = 360 + off - 420, 360 + off + n * 1260 - 840 + 420
    d.rect(TM1, x + t0, y + t0, x + t1, y + t1)
    return x + t0, y + t0, x + t1, y + t1             # the top plate's TopMetal1


def island(d, x0, x1, y0, y1):
    """A top plate's landing: TopMetal1 tongue end over a Metal5 island (TopVia1 0.42 um, 0.42 inside), Via4 to a
    Metal4 pad of the same size."""
    d.rect(M5, x0, y0, x1, y1)
    d.rect(M4, x0, y0, x1, y1)
    nx, ny = (x1 - x0 - 420) // 840, (y1 - y0 - 420) // 840
    for i in range(nx):
        for j in range(ny):
            tx, ty = x0 + 420 + 840 * i, y0 + 420 + 840 * j
            d.rect(TV1, tx, ty, tx + 420, ty + 420)
    via_array(d, V4, x0, y0, x1 - x0, y1 - y0)


def rhigh(d, x, y_top):
    """rhigh w = 0.5 um, l = 6.8 um, vertical, as the kit's PCell (heads of 0.43 um poly, one contact each, pSD
    and nSD over all, EXTBlock, SalBlock and PolyRes over the body). y_top: the top head's upper edge. Returns the
    top and bottom heads' Metal1 (x, y) for stubs."""
    yb = y_top - 430                                     # the body's top
    ya = yb - 6800
    d.rect(GATPOLY, x, ya - 430, x + 500, ya)
    d.rect(GATPOLY, x, yb, x + 500, yb + 430)
    d.rect(GATPOLY, x, ya, x + 500, yb)
    for y in (ya - 360, yb + 200):
        d.rect(CONT, x + 70, y, x + 430, y + 160)
    d.rect(M1, x + 20, ya - 410, x + 480, ya - 150)
    d.rect(M1, x + 20, yb + 150, x + 480, yb + 410)
    for lay in (PSD, NSD):
        d.rect(lay, x - 180, ya - 610, x + 680, yb + 610)
    d.rect(EXTBLOCK, x - 200, ya - 610, x + 700, yb + 610)
    d.rect(SALBLOCK, x - 200, ya, x + 700, yb)
    d.rect(POLYRES, x, ya, x + 500, yb)
    d.rect(RESMARK, x, ya, x + 500, yb)
    return (x + 250, yb + 410), (x + 250, ya - 410)


def place(d, it, x, y_gate, gdir, pmos=False):
    """Draw an island or tap; a PMOS island gets its p+ implant (0.18 um around, over its end caps and pads)."""
    terms = it.draw(d, x, y_gate, gdir)
    if pmos:
        y0, y1 = it.implant(gdir)
        d.rect(PSD, x - 180, y_gate + y0, x + it.width + 180, y_gate + y1)
    return terms


def by_net(terms):
    out = {}
    for net, x, y, _ in terms:
        out.setdefault(net, []).append((x, y))
    return out


def slice_(d, k, sx):
    """Stage k (1..3) at x = sx: its bank, switches, inverter, source third and rail cap. Returns the node's
    riser x and the x span of its tracks."""
    nin, nout = STEP[k - 1]
    bcs = [f"BC{k}{j}" for j in range(4)]
    # caps row: bank caps 0..3, tops aligned at Y_CAPTOP, 1.0 um between Metal5 plates
    x, tabs, isl = sx + 600, [], []
    sides = [s for s, _, _ in BANK]
    for j, w in enumerate(sides):
        t0x, _, t1x, t1y = cmim(d, x, Y_CAPTOP - w, w)
        d.rect(M5, x - 600, Y_CAPTOP + 600, x + 600, Y_CAPTOP + 1400)     # bottom plate's tab, at the cap's left
        tabs.append(x)
        ix0 = t1x - 1700                                  # the tongue: 1.7 um (TopMetal1's least width 1.64)
        d.rect(TM1, ix0, t1y - 600, t1x, Y_CAPTOP + 4100)
        island(d, ix0, t1x, Y_CAPTOP + 2000, Y_CAPTOP + 4100)
        isl.append((ix0, t1x))
        x += w + 2200
    bus0, bus1 = isl[0][0], isl[-1][1]
    d.rect(M4, bus0, Y_BUS - 250, bus1, Y_BUS + 250)     # the node's bus over its islands
    d.add(nout, bus1 - bus0)
    for j, xt in enumerate(tabs):
        d.stack(bcs[j], xt, Y_CAPTOP + 1000)
    # SW row: each switch's drain column straight above its cap's tab; gates up to the band lines
    swt = []
    for j, (w, fw, nf) in enumerate(BANK):
        cols = [bcs[j], "VSS"] if nf == 1 else ["VSS", bcs[j], "VSS"]
        it = Island("n", fw, 130, cols, [f"B{j}"] * nf, "band switch")
        x0 = tabs[j] - 150 - (0 if nf == 1 else it.pitch)
        swt += place(d, it, x0, Y_SW, +1)
    ptap = Tap("ptap", 2000, "VSS")
    swt += place(d, ptap, tabs[3] + 3000, Y_SW, +1)
    for net, pts in by_net(swt).items():
        for xx, yy in pts:
            if net in ("B0", "B1", "B2", "B3"):
                d.stub(net, xx, yy, CH1[net])
            elif net == "VSS":
                d.stub(net, xx, yy, CH0["VSS"])
            else:                                         # a drain: straight down to its cap's tab stack
                d.stub(net, xx, yy, Y_CAPTOP + 1000)
    # NI row: the inverter's NMOS (two 5 um fingers), its gates under the PMOS's first two
    xi = sx + 19000
    nit = place(d, Island("n", 5000, 130, ["VSS", nout, "VSS"], [nin, nin], "inverter NMOS"), xi, Y_NI, +1)
    nit += place(d, Tap("ptap", 3000, "VSS"), xi - 2500, Y_NI, +1)
    # PI row: the inverter's PMOS (three 8 um fingers), gates down
    pit = place(d, Island("p", 8000, 130, [nout, "VR", nout, "VR"], [nin] * 3, "inverter PMOS"), xi, Y_PI, -1,
                pmos=True)
    pit += place(d, Tap("ntap", 3000, "VDD"), xi - 2500, Y_PI, -1)
    # MS row: the source's third, 16 fingers on VBP with a dummy on VDD at each end; its well tap at the left
    cols = ["VDD", "VDD"] + ["VR", "VDD"] * 8 + ["VDD"]
    mst = place(d, Island("p", 8000, 2000, cols, ["VDD"] + ["VBP"] * 16 + ["VDD"], "ring source"), sx + 900,
                Y_MS + 8000, +1, pmos=True)
    mst += place(d, Tap("ntap", 3000, "VDD"), sx, Y_MS + 8000, +1)
    xr = sx + 22500                                       # the node's riser
    ch1x, ch3x = [xr], [xr]
    for net, x_, y_, _ in nit:
        if net == nout:
            d.stub(net, x_, y_, CH1["NODE"])
            ch1x.append(x_)
        elif net == "VSS":
            d.stub(net, x_, y_, CH1["VSS"])
        else:
            d.stub(net, x_, y_, CH2[net])
    for net, x_, y_, _ in pit:
        if net == nout:
            d.stub(net, x_, y_, CH3["NODE"])
            ch3x.append(x_)
        elif net in ("VR", "VDD"):
            d.stub(net, x_, y_, CH3[net])
        else:
            d.stub(net, x_, y_, CH2[net])
    for net, x_, y_, dr in mst:                          # drains and sources down to ch3, gates up to ch4
        d.stub(net, x_, y_, CH3[net] if dr < 0 else CH4[net])
    d.track(nout, CH1["NODE"], min(ch1x), max(ch1x))
    d.track(nout, CH3["NODE"], min(ch3x), max(ch3x))
    d.riser(nout, xr, [CH1["NODE"], CH2[nout], CH3["NODE"]], m4=[Y_BUS])
    # the rail cap over this slice's source, its tongue down to an island on the VR riser
    rx = sx + (SP - RAIL) // 2
    t0x, t0y, t1x, _ = cmim(d, rx, Y_RISL + 3500, RAIL)
    d.rect(TM1, t0x, Y_RISL, t0x + 2400, t0y + 600)
    island(d, t0x, t0x + 2400, Y_RISL, Y_RISL + 2100)
    xv = t0x + 1200
    d.riser("VR", xv, [CH3["VR"]], m4=[Y_RISL + 1050])
    return xr, tabs


def output(d, ox):
    """The output stage at x = ox: XCC (top N3 on slice 3's bus, bottom G), the 20 kOhm rhigh from G to VM, the
    replica MPR/MNR (VM) and the output inverter MPO/MNO (G -> PH)."""
    t0x, _, t1x, t1y = cmim(d, ox + 600, Y_CAPTOP - XCC, XCC)
    d.rect(M5, ox, Y_CAPTOP + 600, ox + 1200, Y_CAPTOP + 1400)
    d.stack("G", ox + 600, Y_CAPTOP + 1000)
    d.rect(TM1, t1x - 1700, t1y - 600, t1x, Y_CAPTOP + 4100)
    island(d, t1x - 1700, t1x, Y_CAPTOP + 2000, Y_CAPTOP + 4100)
    d.rect(M4, ox - 15000, Y_BUS - 250, t1x, Y_BUS + 250)  # N3's bus, on from slice 3's
    d.add("N3", t1x - ox + 15000)
    d.stub("G", ox + 600, Y_CAPTOP + 1000, CH0["G"])
    top, bot = rhigh(d, ox + 3000, Y_SW + 510)
    d.stub("VM", top[0], top[1], CH1["VM"])
    d.stub("G", bot[0], bot[1], CH0["G"])
    xo = ox + 5000
    nt = place(d, Island("n", 1000, 130, ["VM", "VSS", "PH"], ["VM", "G"], "MNR | MNO share VSS"), xo, Y_NI, +1)
    nt += place(d, Tap("ptap", 2000, "VSS"), xo + 2500, Y_NI, +1)
    pt = place(d, Island("p", 2000, 130, ["VM", "VDD", "PH"], ["VM", "G"], "MPR | MPO share VDD"), xo, Y_PI, -1,
               pmos=True)
    pt += place(d, Tap("ntap", 2000, "VDD"), xo + 2500, Y_PI, -1)
    xs = {"G": [ox + 600, bot[0]], "VM1": [top[0]], "PH1": [], "VM3": [], "PH3": [], "G2": [], "VM2": []}
    for net, x_, y_, _ in nt:
        if y_ > Y_NI:                                     # a gate: up to ch2
            d.stub(net, x_, y_, CH2[net])
            xs[net + "2"].append(x_)
        else:
            d.stub(net, x_, y_, CH1[net])
            if net != "VSS":
                xs[net + "1"].append(x_)
    for net, x_, y_, _ in pt:
        if y_ < Y_PI:
            d.stub(net, x_, y_, CH2[net])
            xs[net + "2"].append(x_)
        else:
            d.stub(net, x_, y_, CH3[net])
            if net != "VDD":
                xs[net + "3"].append(x_)
    xg, xm, xp = ox + 2200, ox + 8300, ox + 9300         # the risers of G, VM, PH
    d.track("G", CH0["G"], min(xs["G"] + [xg]), max(xs["G"] + [xg]))
    d.track("G", CH2["G"], min(xs["G2"] + [xg]), max(xs["G2"] + [xg]))
    for net, ch, key in (("VM", CH1, "VM1"), ("VM", CH2, "VM2"), ("VM", CH3, "VM3")):
        d.track(net, ch["VM"], min(xs[key] + [xm]), max(xs[key] + [xm]))
    for ch, key in ((CH1, "PH1"), (CH3, "PH3")):
        d.track("PH", ch["PH"], min(xs[key] + [xp]), max(xs[key] + [xp]))
    d.riser("G", xg, [CH0["G"], CH2["G"]])
    d.riser("VM", xm, [CH1["VM"], CH2["VM"], CH3["VM"]])
    d.riser("PH", xp, [CH1["PH"], CH3["PH"]])
    d.label(M3, "PH", xp, CH3["PH"] + 200)
    return ox + 12000


def main(out, report=False):
    d = Ring()
    risers = []
    for k in (1, 2, 3):
        risers.append(slice_(d, k, (k - 1) * SP))
    # the three node tracks, one length: from slice 1's first gate stub to slice 3's riser, and the shields
    x_a, x_b = 19000 - 300, 2 * SP + 22500 + 300
    for net in ("N1", "N2", "N3"):
        d.track(net, CH2[net], x_a, x_b)
    x_end = output(d, 3 * SP)
    # the band lines over the three slices (each switch's gate stub lands on its own); labelled at the left
    for j in range(4):
        x0, _ = d.track(f"B{j}", CH1[f"B{j}"], 0, risers[2][1][3] + 1000)
        d.label(M2, f"B{j}", x0 + 300, CH1[f"B{j}"])
    # rails: VSS in ch0 and ch1 (to the output slice), VR, VDD in ch3 and ch4, VBP in ch4
    d.track("VSS", CH0["VSS"], X_VSS, risers[2][1][3] + 3500)
    d.track("VSS", CH1["VSS"], X_VSS, x_end - 4000)
    d.track("VR", CH3["VR"], 0, 3 * SP - 1000, w=1200)
    d.track("VDD", CH3["VDD"], X_VDD, x_end - 4000)
    d.track("VDD", CH4["VDD"], X_VDD, 3 * SP)
    x0, _ = d.track("VBP", CH4["VBP"], 0, 3 * SP)
    d.label(M2, "VBP", x0 + 300, CH4["VBP"])
    # the rail caps' one bottom plate, and its tab to the VSS riser
    d.rect(M5, X_VSS - 600, Y_RISL + 3500 - 600, 3 * SP - (SP - RAIL) // 2 + 600, Y_RISL + 3500 + RAIL + 600)
    d.rect(M4, X_VSS - 240, Y_RISL + 3500 - 240, X_VSS + 240, Y_RISL + 3500 + 240)
    d.rect(V4, X_VSS - 95, Y_RISL + 3500 - 95, X_VSS + 95, Y_RISL + 3500 + 95)
    d.riser("VSS", X_VSS, [CH0["VSS"], CH1["VSS"]], m4=[Y_RISL + 3500])
    d.riser("VDD", X_VDD, [CH3["VDD"], CH4["VDD"]])
    d.label(M3, "VSS", X_VSS, CH0["VSS"] - 200)
    d.label(M3, "VDD", X_VDD, CH4["VDD"] + 200)
    # VBN: a port of the schematic that the ring does not use (pll_core wires it); a labelled Metal2 piece alone
    d.rect(M2, 3 * SP + 1000, CH4["VBP"] - 150, 3 * SP + 1600, CH4["VBP"] + 150)
    d.label(M2, "VBN", 3 * SP + 1300, CH4["VBP"])
    # one NWell over the PI row, ch3 and the MS row
    d.rect(NWELL, -1000, Y_PI - 1600, x_end, Y_MS + 8000 + 1600)
    check_m1(d.m1)
    if report:
        for net in sorted(d.wire, key=d.wire.get, reverse=True):
            print(f"{net:6s} {d.wire[net] / 1000:7.1f} um drawn (Metal1 stubs, Metal2 tracks, Metal3 risers, Metal4 bus)")
    lib = gdstk.Library("pll_ring", unit=1e-6, precision=1e-9)
    lib.add(d.cell)
    lib.write_gds(out)


def check_m1(m1):
    """Metal1 stubs and pads of different nets must stay 180 apart."""
    for i, a in enumerate(m1):
        for b in m1[i + 1:]:
            if a[0] != b[0] and a[1] < b[3] + 180 and b[1] < a[3] + 180 and a[2] < b[4] + 180 and b[2] < a[4] + 180:
                raise SystemExit(f"Metal1 of {a[0]} and {b[0]} collide near ({a[1] / 1000}, {a[2] / 1000}) um")


if __name__ == "__main__":
    if len(sys.argv) not in (2, 3) or sys.argv[2:] not in ([], ["--wires"]):
        raise SystemExit("usage: pll_ring.py OUT.gds [--wires]")
    main(sys.argv[1], report=sys.argv[2:] == ["--wires"])
