"""Layout of front: kit PCells in rows, wiring in channels, capacitor arrays over the rows."""

import os
import sys

import klayout.db as db

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/python")
sys.path += [KIT, os.path.join(KIT, "pycell4klayout-api/source/python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0), "tgo": (44, 0),
    "m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0), "v3": (49, 0), "m4": (50, 0),
    "v4": (66, 0), "m5": (67, 0), "tv1": (125, 0), "tm1": (126, 0), "m3_text": (30, 25),
}
TRACK = 0.6     # channel pitch
WIRE = 0.3      # M2 stubs, M3 tracks, M4 spines
VIA = 0.19

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("front")


def snap(value):
    return round(value * 200) / 200


def box(layer, x0, y0, x1, y1):
    top.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(snap(x0), snap(y0), snap(x1), snap(y1)))


def square(layer, x, y, size):
    x, y = snap(x), snap(y)
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def pcell(name, params, x, y):
    cell = layout.create_cell(name, "SG13_dev", params)
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(snap(x), snap(y))))


def via(lower, x, y):
    """Via from metal `lower` (1 to 3) to the next one up, with pads on both."""
    square(f"m{lower}", x, y, WIRE)
    square(f"v{lower}", x, y, VIA)
    square(f"m{lower + 1}", x, y, WIRE)


def um(value):
    return f"{value:g}u"


# Rows and channels

class Row:
    """Devices side by side on one baseline. Source and drain stubs rise on Metal2 to the
    tracks above the row, gate and tie stubs fall to the tracks below; tracks are Metal3."""

    def __init__(self, kind, x, body, ring=False, first=(), top=False):
        self.kind, self.x, self.body, self.parts, self.ring, self.first = kind, x, body, [], ring, first
        self.top_aligned = top

    def mos(self, *args, **kwargs):
        self.parts.append(("_mos", args, kwargs))
        return self

    def res(self, *args, **kwargs):
        self.parts.append(("_res", args, kwargs))
        return self

    def well(self, body):
        self.parts.append(("_well", (body,), {}))
        return self

    def dummy(self, w, l):
        return self.mos("body", "body", "body", w, l)

    def skip(self, x):
        self.parts.append(("_skip", (x,), {}))
        return self

    def _skip(self, x):
        self.cursor = max(self.cursor, x)

    def place(self, floor):
        """Draw the row so that its lowest track clears floor."""
        down = {self.body}
        for method, args, _ in self.parts:
            down |= {args[1]} if method == "_mos" else set(args[:2]) if method == "_res" else set()
        self.y = floor + 1.6 + (len(down) + 2 * len(down & QUIET)) * TRACK + 0.4
        self.cursor, self.height, self.start = self.x, 0.0, self.x
        fingers = [args[3] / kwargs.get("ng", args[5] if len(args) > 5 else 1) for method, args, kwargs in self.parts if method == "_mos"]
        self.tall = max(fingers, default=0.0)
        self.up, self.down, self.wells = [], [], []
        self.tie()
        for method, args, kwargs in self.parts:
            getattr(self, method)(*args, **kwargs)
        self.tie()
        self.wells.append((self.start, self.cursor))
        return self.close()

    def tie(self):
        x = self.cursor
        if self.kind == "p":
            pcell("ntap1", {"w": "1u", "l": "1u"}, x, self.y)
            self.down.append((self.body, x + 0.5, self.y + 0.5))
        else:
            pcell("ptap1", {"w": "0.78u", "l": "0.78u"}, x, self.y)
            self.down.append((self.body, x + 0.39, self.y + 0.39))
        square("m1", self.down[-1][1], self.down[-1][2], WIRE)
        self.cursor, self.last_tie = x + 2.5, x

    def _well(self, body):
        self.tie()
        self.wells.append((self.start, self.cursor))
        self.cursor += 4.0
        self.start, self.body = self.cursor, body
        self.tie()

    def _mos(self, d, g, s, w, l, ng=1, gap=1.6, jog=None):
        pitch = l + 0.38
        if self.kind != "r" and self.cursor + ng * pitch - self.last_tie > 14:
            self.tie()
        d, g, s = (self.body if net == "body" else net for net in (d, g, s))
        x, y, finger = self.cursor, self.y, w / ng
        if self.top_aligned:
            # short devices in a tall row sit at its top, so that their source and drain
            # stubs are short where they run side by side
            y += self.tall - finger
        pcell("nmosHV" if self.kind == "n" else "pmosHV", {"w": um(w), "l": um(l), "ng": ng}, x, y)
        for k in range(ng + 1):
            strip = x + 0.15 + k * pitch
            square("m1", strip, y + finger - 0.15, WIRE)
            net = s if k % 2 == 0 else d
            self.up.append((net, strip, y + finger - 0.15))
            if jog and net in jog:
                JOGS[(strip, y + finger - 0.15)] = jog[net]
        for k in range(ng):
            gate = x + 0.34 + l / 2 + k * pitch
            box("poly", gate - l / 2, y - 0.75, gate + l / 2, y - 0.18)
            square("cont", gate, y - 0.54, 0.16)
            square("m1", gate, y - 0.54, WIRE)
            self.down.append((g, gate, y - 0.54))
        self.cursor = x + 0.3 + ng * pitch + gap
        self.height = max(self.height, finger)

    def _res(self, a, b, w, l, segments=1, gap=1.2):
        """rppd in series segments, turned head to head by Metal1 jumpers."""
        x, y, piece = self.cursor, self.y, l / segments
        assert abs(piece * 200 - round(piece * 200)) < 1e-6, f"{a}-{b}: {piece} um segments are off the grid"
        for k in range(segments):
            left = x + k * (w + gap)
            pcell("rppd", {"w": um(w), "l": um(piece), "b": 0}, left, y)
            if k:
                at = y - 0.28 if k % 2 == 0 else y + piece + 0.28
                box("m1", left - w - gap + 0.02, at - 0.15, left + w - 0.02, at + 0.15)
        last = x + (segments - 1) * (w + gap) + w / 2
        self.down.append((a, x + w / 2, y - 0.28))
        if segments % 2:
            self.up.append((b, last, y + piece + 0.28))
        else:
            self.down.append((b, last, y - 0.28))
        self.cursor = x + segments * (w + gap) + 0.8
        self.height = max(self.height, piece + 0.4)

    def guard_ring(self, x0, y0, x1, y1, width=0.5):
        """Substrate ring on vss around the row, with contacts all the way round."""
        for side in ((x0, y0, x1, y0 + width), (x0, y1 - width, x1, y1), (x0, y0, x0 + width, y1), (x1 - width, y0, x1, y1)):
            box("activ", *side)
            box("psd", side[0] - 0.1, side[1] - 0.1, side[2] + 0.1, side[3] + 0.1)
            box("m1", side[0] + 0.1, side[1] + 0.1, side[2] - 0.1, side[3] - 0.1)
            horizontal = side[2] - side[0] > side[3] - side[1]
            length = (side[2] - side[0]) if horizontal else (side[3] - side[1] - 2 * width - 0.4)
            for k in range(int((length - 0.5) / 0.36)):
                offset = 0.25 + 0.08 + k * 0.36 + (0 if horizontal else width + 0.2)
                cx = side[0] + offset if horizontal else (side[0] + side[2]) / 2
                cy = (side[1] + side[3]) / 2 if horizontal else side[1] + offset
                square("cont", cx, cy, 0.16)
        self.down.append((self.body, x0 + width / 2, y0 + width / 2))

    def close(self):
        if self.kind == "p":
            for x0, x1 in self.wells:
                box("nwell", x0 - 0.7, self.y - 1.0, x1 - 0.8, self.y + self.height + 0.8)
        if self.kind in "np":
            box("tgo", self.x - 1.0, self.y - 1.0, self.cursor - 1.0, self.y + self.height + 0.8)
        if self.ring:
            self.guard_ring(self.x - 2.1, self.y - 2.1, self.cursor + 0.1, self.y + self.height + 1.9)
        for pins, base, step in ((self.up, self.y + self.height + 1.0, TRACK), (self.down, self.y - 1.6, -TRACK)):
            # nets named first take the slots nearest the row, so their stubs are short
            order = sorted(dict.fromkeys(net for net, _, _ in pins), key=lambda net: (list(self.first) + [net]).index(net))
            slot, last = 0, None
            for net in order:
                slot += 2 if net in QUIET or last in QUIET else 1 if last else 0
                last, ty = net, base + slot * step
                xs = [px + JOGS.get((px, py), 0.0) for name, px, py in pins if name == net]
                for px, py in [(px, py) for name, px, py in pins if name == net]:
                    via(1, px, py)
                    dx = JOGS.get((px, py), 0.0)
                    box("m2", min(px, px + dx) - WIRE / 2, py - WIRE / 2, max(px, px + dx) + WIRE / 2, py + WIRE / 2)
                    box("m2", px + dx - WIRE / 2, min(py, ty), px + dx + WIRE / 2, max(py, ty))
                    via(2, px + dx, ty)
                TRACKS.setdefault(net, []).append([ty, min(xs), max(max(xs), min(xs) + 0.6)])
            if pins is self.up:
                self.top = base + (slot + 1) * step
            else:
                self.bottom = base - (slot + 1) * TRACK
        return self


TRACKS = {}   # net: [[y, x0, x1]] over every channel
JOGS = {}     # (x, y) of a strip: sideways step of its stub

# Held and high-impedance nets keep an empty track or spine slot on each side, because
# coupling from a neighbour that moves in the program step lands on them as error. Reg's
# output floats once its switch opens and still reaches Mreg's gate through 0.3 fF inside
# SWREG, so no phase or data line may drag it along.
QUIET = {"g", "s.net5", "cb", "rf", "nc", "ns", "s.nsr", "sg", "mbg", "kcg", "a1.net1", "a1.net2", "rego"}


def spine(net, x, reach=None):
    """Metal4 at x down through every track of net; reach is a cap terminal's y above or below."""
    ys = []
    for track in TRACKS[net]:
        track[1], track[2] = min(track[1], x), max(track[2], x)
        square("v3", x, track[0], VIA)
        square("m4", x, track[0], WIRE)
        ys.append(track[0])
    if reach is not None:
        ys.append(reach)
    box("m4", x - WIRE / 2, min(ys) - WIRE / 2, x + WIRE / 2, max(ys) + WIRE / 2)
    SPINES.append((net, x, min(ys), max(ys)))


SPINES = []


def draw_tracks():
    for net, tracks in TRACKS.items():
        for y, x0, x1 in tracks:
            box("m3", x0 - WIRE / 2, y - WIRE / 2, x1 + WIRE / 2, y + WIRE / 2)


# Capacitors

MOVING = []   # bottom plates on signal nets, which no other quiet spine may pass under
PLATES = []   # every array, by its top plate


def cap(top_net, bottom_net, x, y, w, l, nx=1, ny=1, side=-1, gap=2.0, island=True):
    """Array of unit cap_cmim. The bottom plates share one Metal5 sheet and the top plates are
    strapped on TopMetal1. Both terminals come out on the side that faces the rows (side -1
    below the array, +1 above) as Metal4 pads for a spine."""
    width, height = nx * (w + gap) - gap, ny * (l + gap) - gap
    if bottom_net not in ("vss", "vdda"):
        MOVING.append((top_net, x - 0.6, y - 0.6, x + width + 0.6, y + height + 0.6))
    PLATES.append((top_net, x - 0.6, y - 0.6, x + width + 0.6, y + height + 0.6))
    for i in range(nx):
        for j in range(ny):
            pcell("cmim", {"w": um(w), "l": um(l)}, x + i * (w + gap), y + j * (l + gap))
            if w < 3.0:
                # the PCell's own top plate is narrower than TopMetal1's minimum width here
                box("tm1", x + i * (w + gap) + w / 2 - 1.0, y + j * (l + gap) - 0.2, x + i * (w + gap) + w / 2 + 1.0, y + j * (l + gap) + l + 0.2)
    near, far = (y, y + height) if side < 0 else (y + height, y)
    edge = near + side * 3.6
    tx = x + w / 2
    bx = max(x + width - 1.0, tx + 3.0)
    box("m5", x - 0.6, y - 0.6, x + width + 0.6, y + height + 0.6)
    box("m5", x - 0.6, min(near, edge), bx + 1.0, max(near, edge))

    # top plate straps
    for j in range(ny):
        cy = y + j * (l + gap) + l / 2
        box("tm1", tx - 1.0, cy - 1.0, x + width - w / 2 + 1.0, cy + 1.0)
    # bottom plate
    by = edge - side * 1.5
    square("v4", bx, by, VIA)
    square("m4", bx, by, WIRE)
    if not island:
        return {bottom_net: (bx, by)}

    # top plate
    island = edge + side * 3.0
    box("tm1", tx - 1.0, min(island - 1.0, far - side * 0.2), tx + 1.0, max(island + 1.0, far - side * 0.2))
    box("m5", tx - 1.0, island - 1.0, tx + 1.0, island + 1.0)
    square("tv1", tx, island, 0.42)
    square("v4", tx, island, VIA)
    square("m4", tx, island, WIRE)
    return {top_net: (tx, island), bottom_net: (bx, by)}


# Rows, bottom to top. Names of inner nets follow the sheets (a1 is front_a1, and so on).

def n(body="vss"):
    return Row("n", 0.0, body)


def p(body="vdda"):
    return Row("p", 0.0, body)


# A1's input pair is a common-centroid quad: each row holds half of each device, the
# two rows start at the same x.
main_p = (p()
          .dummy(10, 2).mos("a1.net4", "a1.net2", "a1.net3", 10, 2).mos("a1.net5", "a1.net1", "a1.net3", 10, 2).dummy(10, 2)
          .mos("ib_a1", "ib_a1", "vdda", 4, 2)
          .mos("a1.net3", "ib_a1", "vdda", 8, 2, ng=2)
          .mos("a1o", "ib_a1", "vdda", 12.8, 2, ng=2)
          .mos("ib_s", "ib_s", "vdda", 4, 2)
          .mos("s.net1", "ib_s", "vdda", 4, 2)
          .mos("k.net2", "ib_s", "vdda", 20, 2, ng=2)
          .mos("k.net6", "ib_s", "vdda", 0.8, 2)
          .mos("trim.net1", "ib_s", "vdda", 3.6, 2)
          .mos("ib_gm", "ib_gm", "vdda", 4, 2)
          .mos("gm.net1", "ib_gm", "vdda", 6.4, 2)
          .mos("gm.net4", "ib_gm", "vdda", 6.4, 2)
          .mos("gm.net11", "ib_gm", "vdda", 4, 2)
          .mos("gm.net10", "ib_gm", "vdda", 1.6, 2)
          .mos("gm.net2", "gmin", "gm.net1", 40, 1, ng=4)
          .mos("gm.net6", "rf", "gm.net4", 40, 1, ng=4)
          .mos("gm.net7", "gm.net8", "vdda", 8, 4)
          .mos("gm.net12", "gm.net8", "vdda", 8, 4)
          .mos("gm.net8", "gm.net9", "gm.net7", 16, 4, ng=2)
          .mos("gmo", "gm.net9", "gm.net12", 16, 4, ng=2)
          .mos("gm.net9", "gm.net9", "vdda", 1.6, 4))

# In a switch between a held net and a swinging one, the two stubs step apart before they rise
SPREAD = {"g": -0.8, "cb": 0.8, "rego": 0.8, "gmo": -0.8}

# Mreg with its fingers interdigitated, source and drain strips alternating. Msens sits
# in its own well on nc. The switches on Mreg's gate follow Msens, so that the gate and
# Cst2's plate end there, and the rest start past Cst2's right edge with the data-line
# switches first. A switch between a held net and a swinging one has the held strip on
# the side of the held spine.
second_p = (Row("p", 0.0, "vdda", top=True, first=("g", "rego", "cb", "gmo", "dl", "nc", "ns", "s.net3"))
            .dummy(10, 2).mos("a1.net5", "a1.net1", "a1.net3", 10, 2).mos("a1.net4", "a1.net2", "a1.net3", 10, 2).dummy(10, 2)
            .mos("nc", "g", "s.net3", 100, 0.5, ng=10)
            .well("nc").mos("ns", "sg", "nc", 50, 0.6, ng=5)
            .well("vdda")
            .mos("s.net5", "byp_b", "g", 8, 0.4, ng=2).mos("g", "byp", "g", 4, 0.4)
            .mos("g", "reg", "g", 1, 0.4).mos("rego", "reg_b", "g", 2, 0.4, jog=SPREAD)
            .skip(133)
            .mos("dl", "prog", "dl", 2, 0.4).mos("gmo", "prog_b", "dl", 4, 0.4)
            .mos("cb", "bal_b", "gmo", 2, 0.4, jog=SPREAD).mos("cb", "bal", "cb", 1, 0.4)
            .mos("a1.net1", "sense_b", "vcol", 4, 0.4).mos("a1.net2", "sense_b", "ncs", 4, 0.4)
            .mos("gm.net3", "gm_c_b", "gm.net4", 4, 0.4).mos("gm.net5", "gm_m_b", "gm.net4", 4, 0.4)
            .mos("k.net1", "cbpre_b", "k.net2", 4, 0.4)
            .mos("kcg", "cbpre_b", "k.net6", 2, 0.4).mos("kcg", "cbpre", "kcg", 1, 0.4))
for bit in range(6):
    second_p.mos(f"bit{bit}.net1", f"trim{bit}", "vdda", 1, 0.45)

gm_n = (n()
        .mos("gm.net11", "gm.net11", "vss", 32, 4, ng=4)
        .mos("gm.net2", "gm.net11", "vss", 32, 4, ng=4).mos("gm.net2", "gm.net11", "vss", 32, 4, ng=4)
        .mos("gm.net6", "gm.net11", "vss", 32, 4, ng=4).mos("gm.net6", "gm.net11", "vss", 32, 4, ng=4)
        .mos("gm.net9", "gm.net11", "vss", 12.8, 4, ng=2)
        .mos("gm.net8", "gm.net10", "gm.net2", 32, 4, ng=4)
        .mos("gmo", "gm.net10", "gm.net6", 32, 4, ng=4)
        .mos("gm.net10", "gm.net10", "vss", 1, 3.5)
        .mos("a1.net4", "a1.net4", "vss", 4, 4)
        .mos("a1.net5", "a1.net4", "vss", 4, 4)
        .mos("a1o", "a1.net5", "vss", 8, 1, ng=2))

misc_n = (n()
          .mos("ns", "mbg", "s.net4", 32, 1, ng=4)
          .mos("s.net1", "s.net1", "s.net2", 4, 1)
          .mos("k.net1", "k.net1", "k.net3", 10, 5, ng=2)
          .mos("k.net6", "k.net6", "k.net7", 2, 10)
          .mos("k.net7", "k.net7", "vss", 2, 10)
          .mos("k.net4", "cb", "k.net5", 1, 5)
          .mos("nc", "kcg", "k.net4", 4, 1))

# The held switches come first, under the spines of Cst2's plate, CHB and Mreg's gate,
# and the switches of the data line and gmo after them, so no swinging net reaches back
switches_n = (Row("n", 0.0, "vss", ring=True, top=True, first=("g", "rego", "cb", "gmo", "dl"))
              .mos("s.net5", "byp", "g", 4, 0.45).mos("g", "byp_b", "g", 2, 0.45)
              .mos("a1o", "sense", "sg", 2, 0.45).mos("sg", "sense_b", "sg", 1, 0.45)
              .mos("sg", "park", "ns", 2, 0.45).mos("sg", "park_b", "sg", 1, 0.45)
              .mos("s.net1", "cbpre", "mbg", 1, 0.45).mos("mbg", "cbpre_b", "mbg", 0.5, 0.45)
              .mos("a1.net1", "sense", "vcol", 2, 0.45).mos("a1.net1", "park", "sg", 2, 0.45)
              .mos("a1.net2", "sense", "ncs", 2, 0.45).mos("a1.net2", "park", "a1o", 2, 0.45)
              .mos("g", "reg_b", "g", 0.5, 0.45).mos("rego", "reg", "g", 1, 0.45, jog=SPREAD)
              .mos("dl", "prog", "gmo", 2, 0.45).mos("dl", "prog_b", "dl", 1, 0.45)
              .mos("dl", "pre_b", "dl", 1, 0.45).mos("vpre", "pre", "dl", 2, 0.45)
              .mos("cb", "bal", "gmo", 1, 0.45, jog=SPREAD).mos("cb", "bal_b", "cb", 0.5, 0.45)
              .mos("cb", "cbpre", "k.net1", 1, 0.45).mos("cb", "cbpre_b", "cb", 0.5, 0.45)
              .mos("rf", "ref", "trim.net1", 1, 0.45).mos("rf", "ref_b", "rf", 0.5, 0.45)
              .mos("trim.net9", "trm_b", "vss", 1, 0.45).mos("trim.net9", "trm", "trim.net2", 1, 0.45))
for bit in range(6):
    plate, inverse, tail = f"trim.net{3 + bit}", f"bit{bit}.net1", f"bit{bit}.net2"
    (switches_n.mos(inverse, f"trim{bit}", "vss", 1, 0.45)
     .mos(tail, "trm", "vss", 1, 0.45)
     .mos(plate, f"trim{bit}", tail, 1, 0.45)
     .mos(plate, "trm_b", "trim.net2", 1, 0.45)
     .mos(plate, inverse, "trim.net2", 1, 0.45))
switches_n.mos("s.nsr", "upper", "vss", 2, 0.45)

# R_ns and RR are cut into pieces of nearly the same length, so their end resistances track
resistors = (Row("r", 0.0, "vss")
             .res("vdda", "s.net3", 2, 22.5)
             .res("g", "s.net5", 0.5, 38, segments=2)
             .res("s.net4", "vss", 2, 117, segments=5)
             .res("ns", "s.nsr", 0.5, 385, segments=22)
             .res("s.nsr", "vss", 0.5, 385, segments=22)
             .res("s.net2", "vss", 0.5, 236, segments=10)
             .res("k.net3", "vss", 5, 192, segments=8)
             .res("k.net5", "vss", 0.5, 192, segments=8)
             .res("a1.net5", "a1.net6", 0.5, 24)
             .res("gm.net1", "gm.net3", 0.5, 11.5)
             .res("gm.net3", "gm.net5", 0.5, 14)
             .res("gm.net5", "gm.net4", 0.5, 77, segments=4)
             .res("trim.net1", "trim.net2", 0.5, 435, segments=24)
             .res("trim.net2", "vss", 1, 7.2))

floor = 0.0
rows = []
for row in (gm_n, main_p, second_p, misc_n, switches_n, resistors):
    rows.append(row.place(floor))
    floor = rows[-1].top + 1.0

# Capacitors over the rows: Cst2 over the analog rows, the others over the switches and
# resistors. Each terminal drops on its own Metal4 spine.
terminals = [
    cap("s.net5", "vdda", 2.0, 2.0, 19.165, 19.165, 6, 6, side=1),
    cap("cb", "vss", 172.0, 2.0, 18.25, 18.25, 4, 4, side=1),
    cap("rf", "vss", 150.0, 92.0, 18.25, 18.25, 2, 2, side=1),
    cap("a1.net6", "a1o", 172.0, 196.0, 16.5, 16.5, 2, 2, side=-1),
    cap("mbg", "vss", 8.0, 170.0, 16.0, 16.0, 4, 4, side=-1),
    cap("kcg", "vss", 215.0, 92.0, 18.0, 18.0, side=1),
]

# Trim plates: the top plates share one TopMetal1 bar and one spine. Each plate's own
# wiring adds 1 to 4 fF towards rf, so the unit plate is 21 fF: with a 5 fF unit the
# extracted capacitances, summed by bit, gave code 32 less charge than code 31.
x = 84.0
for bit, (w, l) in enumerate(((3.66, 3.66), (3.66, 7.32), (7.32, 7.32), (7.32, 14.64), (14.64, 14.64), (14.64, 29.28), (14.64, 29.28))):
    terminals.append(cap("rf", f"trim.net{3 + bit}", x, 170.0, w, l, side=-1, island=not bit))
    last, x = x + w, x + max(w + 3.0, 7.5)
box("tm1", 84.0, 169.8, last, 172.0)
width = max(row.cursor for row in rows)

for pair in terminals:
    for net, (tx, ty) in pair.items():
        spine(net, tx, reach=ty)


# Nets that swing between the end of balance and the end of the program step, and the
# held nets with the most gain to the pixel current. A tenth of a fF from the data line
# to Mreg's gate is 0.15 % of a 1 uA line at low mobility, so a spine of one kind never
# crosses a track of the other, nor does a track of one kind reach under a spine of the
# other.
SWINGING = {"dl", "gmo", "rego", "prog", "prog_b", "pre", "pre_b", "trm", "trm_b"}
HELD = {"g", "s.net5", "mbg"}


def apart(net, x, lo, hi):
    other = SWINGING if net in HELD else HELD if net in SWINGING else set()
    # the top plate's edge reaches a spine running alongside through the fringe
    if any(own in other and x0 - 4 < x < x1 + 4 and lo < y1 and y0 < hi for own, x0, y0, x1, y1 in PLATES):
        return False
    for name in other:
        if any(lo - 1 < y < hi + 1 and x0 - 1 < x < x1 + 1 for y, x0, x1 in TRACKS.get(name, [])):
            return False
    for name, sx, slo, shi in SPINES:
        if name in other and any(slo - 1 < y < shi + 1 and min(x0, x) - 1 < sx < max(x1, x) + 1 for y, x0, x1 in TRACKS[net]):
            return False
    return True


def free(net, x, lo, hi):
    if not apart(net, x, lo, hi):
        return False
    if net in QUIET and any(x0 - 1 < x < x1 + 1 and lo < y1 and y0 < hi for own, x0, y0, x1, y1 in MOVING if own != net):
        return False
    return all(abs(x - x1) > (3 if net in QUIET or other in QUIET else 1) * TRACK - 0.01 or hi < lo1 - 1 or hi1 < lo - 1
               for other, x1, lo1, hi1 in SPINES)


# Nets that span channels get a spine as near their tracks' middle as a free slot allows
for net in sorted(net for net, tracks in TRACKS.items() if len(tracks) > 1 and net not in {one for one, *_ in SPINES}):
    ys = [y for y, *_ in TRACKS[net]]
    middle = sum(x0 + x1 for _, x0, x1 in TRACKS[net]) / 2 / len(ys)
    slots = sorted((0.6 + TRACK * k for k in range(int(width / TRACK))), key=lambda x: abs(x - middle))
    spine(net, next(x for x in slots if free(net, x, min(ys), max(ys))))


# A vss spine on each side of every quiet spine, tied to the vss tracks it crosses
for net, x, lo, hi in list(SPINES):
    if net in QUIET:
        for gx in (x - TRACK, x + TRACK):
            box("m4", gx - WIRE / 2, lo - WIRE / 2, gx + WIRE / 2, hi + WIRE / 2)
            for track in TRACKS["vss"]:
                if lo <= track[0] <= hi:
                    track[1], track[2] = min(track[1], gx), max(track[2], gx)
                    square("v3", gx, track[0], VIA)
            SPINES.append(("vss", gx, lo, hi))

for net, x, lo, hi in SPINES:
    if net in QUIET and any(x0 - 1 < x < x1 + 1 and lo < y1 and y0 < hi for own, x0, y0, x1, y1 in MOVING if own != net):
        raise SystemExit(f"the spine of {net} at x={x:.2f} passes under a moving plate")

for k, (one, x0, lo0, hi0) in enumerate(SPINES):
    for other, x1, lo1, hi1 in SPINES[k + 1:]:
        if abs(x0 - x1) < WIRE + 0.22 and lo0 < hi1 + 1 and lo1 < hi0 + 1:
            raise SystemExit(f"spines of {one} and {other} collide at x={x0:.2f}")

# A vss line in the empty slot on each side of every quiet track
grounds = [(x, lo, hi) for net, x, lo, hi in SPINES if net == "vss"]
for net in sorted(QUIET):
    for y, x0, x1 in list(TRACKS.get(net, [])):
        for shield in (y - TRACK, y + TRACK):
            sx, lo, hi = min(grounds, key=lambda ground: min(abs(ground[0] - x0), abs(ground[0] - x1)))
            TRACKS["vss"].append([shield, min(x0, sx), max(x1, sx)])
            square("v3", sx, shield, VIA)
            box("m4", sx - WIRE / 2, min(shield, lo) - WIRE / 2, sx + WIRE / 2, max(shield, hi) + WIRE / 2)

draw_tracks()

# Port labels
PORTS = ("nc ncs ns gmin dl vcol vpre rego ib_a1 ib_gm ib_s trim0 trim1 trim2 trim3 trim4 trim5 pre pre_b cbpre cbpre_b reg "
         "reg_b byp byp_b ref ref_b park park_b sense sense_b bal bal_b prog prog_b trm trm_b gm_c gm_c_b gm_m gm_m_b gm_f gm_f_b upper "
         "vdda vss").split()
spare = 0
for port in PORTS:
    if port in TRACKS:
        y, x0, _ = TRACKS[port][0]
    else:
        # a port that nothing inside uses still gets its own labelled pad
        x0, y = width + 4.0, rows[0].y + 3.0 * spare
        spare += 1
        box("m3", x0 - 0.5, y - 0.5, x0 + 0.5, y + 0.5)
    top.shapes(layout.layer(*LAYERS["m3_text"])).insert(db.DText(port, db.DTrans(snap(x0), snap(y))))

out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/front.gds"
os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
layout.write(out)
