"""Draws the conveyor core (ip/conveyor_core.sp) in SKY130 with klayout.db.

    python3 layout/conveyor_core.py build/layout/conveyor_core.gds

One row of PMOS in one n-well above a wiring channel, one row of NMOS below it. Every
source, drain and gate leaves its device on a first-metal stub that runs into the
channel and lands on the second-metal track of its net, one track a net. The rows are
placed so that no PMOS stub and NMOS stub share a column.

PMOS row, left to right: the mirror (ten fingers: dummy, A A B B B B A A, dummy; each
half is two two-finger units with the drain in the middle, so the halves share one
centroid and one orientation), the self-cascodes of the diode and of the output, the
DEM crossbar, the steering pair between its half-size dummies (drawn as a mirror
image about OUT, so SUM and DUMP leave it alike), and the PMOS of the local drivers.
NMOS row: Mf in its own p-well in deep n-well, body tied to WE, at the left; the
drivers' NMOS at the right, past every PMOS, so that the driver nets stay away from
the mirror's gate line G.

All sizes are in nm. The rules quoted are those of the SKY130 periphery (KLayout's and
Magic's decks of the kit).
"""
import os
import sys

import klayout.db as db

LAYER = {
    "dnwell": (64, 18), "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "licon": (66, 44), "npc": (95, 20), "li": (67, 20),
    "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44),
    "met1_label": (68, 5), "met1_pin": (68, 16),
    "met2_label": (69, 5), "met2_pin": (69, 16),
}

CUT = 170           # licon and mcon
STRIP = 290         # contacted diffusion: 170 cut + 2 x 60 (licon.5c, and 55 to the gate)
BAR_GAP = 200       # gate bar to diffusion (poly.4 asks 75, licon.14 asks 235 to pdiff)
BAR = 330           # gate bar and poly pad: 170 cut + 2 x 80 (poly enclosure of licon)
PAD_OFF = 450       # side pad centre beyond the diffusion's end
PAD_REACH = PAD_OFF + 130   # a side pad's metal reaches this far beyond the diffusion
M1W = 260           # first-metal stub: 150 via + 2 x 55 (via.4a)
TRACK_PITCH = 700   # second-metal tracks, 300 wide, 400 apart
TRACK_W = 300
DEVICE_GAP = 800    # between the extents (pads included) of neighbouring devices
GROUP_GAP = 2500    # between groups; also keeps lvtn from the standard-Vt devices

# one track a net, bottom to top: the analog nets low, where Mf's stubs arrive, and the
# switch drives high, next to the PMOS row, so that their stubs are short; an empty
# track between the two sets
TRACKS = ["WE", "GATE", "G", "AVDD", "SD", "A", "B", "SC", "OUT", "SUM", "DUMP", None,
          "DEMI", "MODI", "DEM", "MOD", "DEMN", "DEMB", "MODN", "MODB"]
PORTS = ["AVDD", "VSS", "WE", "GATE", "SUM", "DUMP", "MOD", "DEM"]

P_BOTTOM = (len(TRACKS) - 1) * TRACK_PITCH + TRACK_W // 2 + 1200  # PMOS diffusions start here
N_TOP = -TRACK_W // 2 - 1200                                       # NMOS diffusions end here


class Core:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell("conveyor_core")
        self.idx = {k: self.layout.layer(*v) for k, v in LAYER.items()}
        self.stubs = []       # (net, x, y_from) into the channel
        self.pdiffs = []      # PMOS diffusion boxes, for the n-well
        self.rail_p = []      # (x) of AVDD strips, tied up to the n-well tap's rail
        self.rail_n = []      # (x) of VSS strips, tied down to the substrate tap's rail

    def box(self, layer, x0, y0, x1, y1):
        self.cell.shapes(self.idx[layer]).insert(db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def square(self, layer, xc, yc, size):
        self.box(layer, xc - size // 2, yc - size // 2, xc + size // 2, yc + size // 2)

    # A device: diffusion strips between gates of length l, all of width w. nets[i] is
    # the net of strip i (None: not contacted); gates[j] is (net, group) and each group
    # of gates is joined by a poly bar on the channel side with its contacts 'under'
    # every gate (long gates) or at the 'left' or 'right' end of the diffusion.
    def device(self, x0, w, l, nets, gates, kind, lvt, down):
        nf = len(nets) - 1
        width = nf * l + (nf + 1) * STRIP
        sign = -1 if down else 1                 # towards the channel
        if down:
            y0, y1 = P_BOTTOM, P_BOTTOM + w
            edge = y0
        else:
            y0, y1 = N_TOP - w, N_TOP
            edge = y1
        self.box("diff", x0, y0, x0 + width, y1)
        implant = "psdm" if kind == "p" else "nsdm"
        self.box(implant, x0 - 125, y0 - 125, x0 + width + 125, y1 + 125)
        if lvt:
            self.box("lvtn", x0 - 180, y0 - 180, x0 + width + 180, y1 + 180)
        if kind == "p":
            self.pdiffs.append((x0, y0, x0 + width, y1))

        # strips: licon column, li, mcon column, first metal
        for i, net in enumerate(nets):
            if net is None:
                continue
            xc = x0 + STRIP // 2 + i * (l + STRIP)
            n = (w - 120 - CUT) // 340 + 1
            first = y0 + (w - (2 * n - 1) * CUT) // 2
            for k in range(n):
                yb = first + 340 * k
                self.box("licon", xc - 85, yb, xc + 85, yb + CUT)
            self.box("li", xc - 85, y0 - 20, xc + 85, y1 + 20)
            length = w + 40
            m = (length - CUT) // 360 + 1
            firstm = y0 - 20 + (length - (m * CUT + (m - 1) * 190)) // 2
            for k in range(m):
                yb = firstm + 360 * k
                self.box("mcon", xc - 85, yb, xc + 85, yb + CUT)
            top = firstm + 360 * (m - 1) + CUT + 60
            bot = firstm - 60
            self.box("met1", xc - M1W // 2, bot, xc + M1W // 2, top)
            if net != "VSS":
                self.stubs.append((net, xc, bot if down else top))
            if net == "AVDD" and down:
                self.rail_p.append((xc, top))
            if net == "VSS" and not down:
                self.rail_n.append((xc, bot))

        # gates and their bars
        bar_near = edge + sign * BAR_GAP
        bar_far = bar_near + sign * BAR
        bar_mid = (bar_near + bar_far) // 2
        endcap = y1 + 130 if down else y0 - 130
        groups = {}
        for j, (net, where) in enumerate(gates):
            gx = x0 + STRIP + j * (l + STRIP)
            self.box("poly", gx, endcap, gx + l, bar_far)
            groups.setdefault((net, where), []).append(gx)
        for (net, where), xs in groups.items():
            left, right = min(xs), max(xs) + l
            pads = []
            if where == "left":
                pads = [x0 - PAD_OFF]
                left = pads[0] - BAR // 2
            elif where == "right":
                pads = [x0 + width + PAD_OFF]
                right = pads[0] + BAR // 2
            else:
                pads = [gx + l // 2 for gx in xs]
            self.box("poly", left, bar_near, right, bar_far)
            for px in pads:
                self.gate_contact(net, px, bar_mid, down)
        return (x0 - (PAD_REACH if any(g[1] == "left" for g in gates) else 0),
                x0 + width + (PAD_REACH if any(g[1] == "right" for g in gates) else 0))

    def gate_contact(self, net, xc, yc, down):
        self.square("licon", xc, yc, CUT)
        self.square("npc", xc, yc, CUT + 200)
        self.box("li", xc - 185, yc - 85, xc + 185, yc + 85)
        self.square("mcon", xc, yc, CUT)
        top, bot = yc + 145, yc - 145
        self.box("met1", xc - M1W // 2, bot, xc + M1W // 2, top)
        self.stubs.append((net, xc, bot if down else top))

    # a row of devices: specs are (w, l, nets, gates, kind, lvt); returns the next free x
    def row(self, x, specs, down):
        for w, l, nets, gates, kind, lvt in specs:
            x0 = x + (PAD_REACH if any(g[1] == "left" for g in gates) else 0)
            _, right = self.device(x0, w, l, nets, gates, kind, lvt, down)
            x = right + DEVICE_GAP
        return x - DEVICE_GAP

    # tap strip along x, contacted every 680 nm, with a first-metal rail over it
    def tap_rail(self, x0, x1, yc, kind):
        self.box("tap", x0, yc - 205, x1, yc + 205)
        self.box("nsdm" if kind == "n" else "psdm", x0 - 125, yc - 330, x1 + 125, yc + 330)
        n = (x1 - x0 - 240 - CUT) // 680 + 1
        first = x0 + (x1 - x0 - ((n - 1) * 680 + CUT)) // 2
        for k in range(n):
            xb = first + 680 * k
            self.box("licon", xb, yc - 85, xb + CUT, yc + 85)
            self.box("mcon", xb, yc - 85, xb + CUT, yc + 85)
        self.box("li", first - 80, yc - 85, first + (n - 1) * 680 + CUT + 80, yc + 85)
        self.box("met1", first - 80, yc - 145, first + (n - 1) * 680 + CUT + 80, yc + 145)
        return first - 80, first + (n - 1) * 680 + CUT + 80

    # tap column (for the isolated p-well's tie): contacts along y, a stub to the channel
    def tap_column(self, xc, y0, y1, kind, net, down):
        self.box("tap", xc - 205, y0, xc + 205, y1)
        self.box("nsdm" if kind == "n" else "psdm", xc - 330, y0 - 125, xc + 330, y1 + 125)
        n = (y1 - y0 - 240 - CUT) // 360 + 1
        first = y0 + (y1 - y0 - ((n - 1) * 360 + CUT)) // 2
        for k in range(n):
            yb = first + 360 * k
            self.box("licon", xc - 85, yb, xc + 85, yb + CUT)
            self.box("mcon", xc - 85, yb, xc + 85, yb + CUT)
        bot, top = first - 80, first + (n - 1) * 360 + CUT + 80
        self.box("li", xc - 85, bot, xc + 85, top)
        self.box("met1", xc - M1W // 2, bot, xc + M1W // 2, top)
        self.stubs.append((net, xc, bot if down else top))

    # every stub runs to its net's track; each track spans its vias
    def channel(self):
        spans = {}
        for net, x, y in self.stubs:
            ty = TRACKS.index(net) * TRACK_PITCH
            if y > ty:
                self.box("met1", x - M1W // 2, ty - 160, x + M1W // 2, y)
            else:
                self.box("met1", x - M1W // 2, y, x + M1W // 2, ty + 160)
            self.square("via", x, ty, 150)
            lo, hi = spans.get(net, (x, x))
            spans[net] = (min(lo, x), max(hi, x))
        for net, (lo, hi) in spans.items():
            ty = TRACKS.index(net) * TRACK_PITCH
            self.box("met2", lo - 300, ty - TRACK_W // 2, hi + 300, ty + TRACK_W // 2)
            if net in PORTS:
                self.label("met2", net, lo - 300, ty - TRACK_W // 2, hi + 300, ty + TRACK_W // 2)
        return spans

    def label(self, metal, net, x0, y0, x1, y1):
        self.box(metal + "_pin", x0, y0, x1, y1)
        text = db.Text(net, db.Trans(db.Vector((x0 + x1) // 2, (y0 + y1) // 2)))
        self.cell.shapes(self.idx[metal + "_label"]).insert(text)


def draw():
    core = Core()
    sd_p = lambda nets, gates, w, l, lvt=False: (w, l, nets, gates, "p", lvt)
    sd_n = lambda nets, gates, w, l, lvt=False: (w, l, nets, gates, "n", lvt)

    # NMOS row, left: Mf, two fingers of W 2 (one 4 um device in the schematic), drain G
    # in the middle; its own p-well in deep n-well, tied to WE by the tap column beside it
    x_mf = 0
    tap_x = x_mf
    core.tap_column(tap_x, N_TOP - 2000, N_TOP, "p", "WE", down=False)
    mf0 = tap_x + 205 + 600
    _, mf1 = core.device(mf0, 2000, 250, ["WE", "G", "WE"], [("GATE", "right")] * 2, "n", True, down=False)
    # deep n-well around them, and its n-well ring (0.4 um outside, 1.03 um inside the
    # deep n-well's edge, nwell.5a and 7), tied to AVDD by a tap in its top side
    inner = db.Box(tap_x - 330 - 800, N_TOP - 2000 - 125 - 800, mf1 + 800, N_TOP + 200 + BAR + 145 + 800)
    dnw = inner.enlarged(1200, 1200)
    core.box("dnwell", dnw.left, dnw.bottom, dnw.right, dnw.top)
    ring = db.Region(dnw.enlarged(500, 500)) - db.Region(inner)
    core.cell.shapes(core.idx["nwell"]).insert(ring)
    ring_tap_x = dnw.right - 600
    core.tap_column(ring_tap_x, dnw.top - 1400, dnw.top - 400, "n", "AVDD", down=False)

    # PMOS row
    x = dnw.right + 500 + GROUP_GAP
    # mirror: W 14 L 7 units as two fingers of W 7; halves A and B in ABBA with a dummy
    # finger at each end (gate, source and drain on AVDD)
    mirror_nets = ["AVDD", "AVDD", "A", "AVDD", "B", "AVDD", "B", "AVDD", "A", "AVDD", "AVDD"]
    # the dummies' gates are contacted under themselves, apart from G's bar
    mirror_gates = [("AVDD", "under_d0")] + [("G", "under")] * 8 + [("AVDD", "under_d1")]
    x = core.row(x, [sd_p(mirror_nets, mirror_gates, 7000, 7000, True)], down=True) + GROUP_GAP
    # self-cascodes: W 75 L 1 each, two of them a side, as twelve fingers of W 12.5
    cd = ["SD" if i % 2 == 0 else "G" for i in range(13)]
    cc = ["SC" if i % 2 == 0 else "OUT" for i in range(13)]
    x = core.row(x, [sd_p(cd, [("G", "under")] * 12, 12500, 1000, True)], down=True) + GROUP_GAP
    x = core.row(x, [sd_p(cc, [("G", "under")] * 12, 12500, 1000, True)], down=True) + GROUP_GAP
    # DEM crossbar, W 1 L 0.15 standard Vt, as two two-gate strips
    x = core.row(x, [
        sd_p(["A", "SD", "B"], [("DEMB", "left"), ("DEMN", "right")], 1000, 150),
        sd_p(["B", "SC", "A"], [("DEMB", "left"), ("DEMN", "right")], 1000, 150),
    ], down=True) + GROUP_GAP
    # steering pair W 4 L 0.35 with OUT in the middle, half-size dummies outside it
    x = core.row(x, [
        sd_p(["SUM", "SUM"], [("MODB", "left")], 2000, 350, True),
        sd_p(["SUM", "OUT", "DUMP"], [("MODN", "left"), ("MODB", "right")], 4000, 350, True),
        sd_p(["DUMP", "DUMP"], [("MODN", "right")], 2000, 350, True),
    ], down=True) + GROUP_GAP
    # drivers' PMOS, W 0.84 L 0.15: input inverters and the series pairs of the NORs
    drivers_p = [
        sd_p(["AVDD", "MODI"], [("MOD", "right")], 840, 150),
        sd_p(["AVDD", None, "MODN"], [("MOD", "left"), ("MODB", "right")], 840, 150),
        sd_p(["AVDD", None, "MODB"], [("MODI", "left"), ("MODN", "right")], 840, 150),
        sd_p(["AVDD", "DEMI"], [("DEM", "right")], 840, 150),
        sd_p(["AVDD", None, "DEMN"], [("DEM", "left"), ("DEMB", "right")], 840, 150),
        sd_p(["AVDD", None, "DEMB"], [("DEMI", "left"), ("DEMN", "right")], 840, 150),
    ]
    x_end_p = core.row(x, drivers_p, down=True)

    # drivers' NMOS, W 0.42 L 0.15, past the last PMOS column
    drivers_n = [
        sd_n(["VSS", "MODI"], [("MOD", "right")], 420, 150),
        sd_n(["VSS", "MODN", "VSS"], [("MOD", "left"), ("MODB", "right")], 420, 150),
        sd_n(["VSS", "MODB", "VSS"], [("MODI", "left"), ("MODN", "right")], 420, 150),
        sd_n(["VSS", "DEMI"], [("DEM", "right")], 420, 150),
        sd_n(["VSS", "DEMN", "VSS"], [("DEM", "left"), ("DEMB", "right")], 420, 150),
        sd_n(["VSS", "DEMB", "VSS"], [("DEMI", "left"), ("DEMN", "right")], 420, 150),
    ]
    xn0 = x_end_p + GROUP_GAP
    xn1 = core.row(xn0, drivers_n, down=False)

    # n-well over the PMOS row, with its tap and AVDD rail along the top
    px0 = min(b[0] for b in core.pdiffs) - 1000
    px1 = x_end_p + 1000
    ptop = max(b[3] for b in core.pdiffs)
    rail_y = ptop + 1000
    core.box("nwell", px0, P_BOTTOM - 1000, px1, rail_y + 800)
    core.tap_rail(px0 + 500, px1 - 500, rail_y, "n")
    for xc, top in core.rail_p:
        core.box("met1", xc - M1W // 2, top - 10, xc + M1W // 2, rail_y)

    # substrate tap and VSS rail under the drivers' NMOS
    vss_y = N_TOP - 420 - 1000
    lo, hi = core.tap_rail(xn0 - 500, xn1 + 500, vss_y, "p")
    for xc, bot in core.rail_n:
        core.box("met1", xc - M1W // 2, vss_y, xc + M1W // 2, bot + 10)
    core.label("met1", "VSS", lo, vss_y - 145, hi, vss_y + 145)

    core.channel()
    return core


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else "build/layout/conveyor_core.gds"
    core = draw()
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    core.layout.write(out)
    bbox = core.cell.bbox()
    print(f"conveyor_core: {bbox.width() / 1000:.2f} x {bbox.height() / 1000:.2f} um -> {out}")


if __name__ == "__main__":
    main()
