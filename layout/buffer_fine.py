import os
import sys

from kit import new_layout, pya

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "psd": (14, 0), "cont": (6, 0), "nwell": (31, 0), "thickox": (44, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0), "via3": (49, 0),
    "m4": (50, 0), "via4": (66, 0), "m5": (67, 0), "topvia1": (125, 0), "tm1": (126, 0),
    "m4pin": (50, 2), "m5pin": (67, 2),
}
layout, top, layer = new_layout("buffer_fine", LAYERS)


def box(name, x1, y1, x2, y2):
    top.shapes(layer[name]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(name, x, y, half):
    box(name, x - half, y - half, x + half, y + half)


# via stacks from the lower layer up
VIA_NAMES = ["via1", "via2", "via3", "via4"]
METAL_NAMES = ["m1", "m2", "m3", "m4", "m5"]


def stack(x, y, bottom, upper):
    for level in range(bottom, upper):
        square(VIA_NAMES[level - 1], x, y, 0.095)
        square(METAL_NAMES[level - 1], x, y, 0.2)
        square(METAL_NAMES[level], x, y, 0.2)


# every gate is contacted above its channel, every source strip runs to a bar below it and the drains
# are joined by metal2 across the middle; each terminal then drops to its own track in the channel
# below the row: source on metal2, drain on metal3, gate on metal4 beside the device
stubs = []


class Device:
    def __init__(self, name, kind, w, l, ng, drain, gate, source, x, flip=False):
        self.name, self.kind, self.ng = name, kind, ng
        self.w, self.l = w, l
        self.nets = {"d": drain, "g": gate, "s": source}
        self.x, self.flip = x, flip
        self.finger = round(w / ng, 3)
        self.pitch = l + 0.38
        self.active = ng * self.pitch + 0.3
        self.width = self.active + 1.0

    def xs(self, local):
        # local x from the active's left edge to a placed x
        if self.flip:
            return self.x + self.width - 1.0 - local
        return self.x + local

    def place(self, y0):
        cell = layout.create_cell("pmosHV" if self.kind == "p" else "nmosHV", "SG13_dev",
                                  {"w": f"{self.w:g}u", "l": f"{self.l:g}u", "ng": str(self.ng)})
        if self.flip:
            trans = pya.DTrans(pya.DTrans.M90, self.x + self.width - 1.0, y0)
        else:
            trans = pya.DTrans(self.x, y0)
        top.insert(pya.DCellInstArray(cell.cell_index(), trans))
        self.y0 = y0
        ytop = y0 + self.finger
        ymid = y0 + self.finger / 2
        strips = [k * self.pitch for k in range(self.ng + 1)]
        sources, drains = strips[0::2], strips[1::2]

        for xl in sources:
            xa, xb = sorted((self.xs(xl + 0.07), self.xs(xl + 0.23)))
            box("m1", xa, y0 - 0.62, xb, y0)
        box("m1", self.xs(sources[0]), y0 - 0.62, self.xs(sources[-1] + 0.3), y0 - 0.30)
        for xl in drains:
            xa, xb = sorted((self.xs(xl + 0.02), self.xs(xl + 0.28)))
            box("m1", xa, ymid - 0.16, xb, ymid + 0.16)
            square("via1", self.xs(xl + 0.15), ymid, 0.095)
        box("m2", self.xs(drains[0]), ymid - 0.25, self.xs(drains[-1] + 0.3), ymid + 0.25)

        # gate bar in poly and metal1 over it, reaching out beside the device for the gate drop
        box("poly", self.xs(0.34), ytop + 0.18, self.xs(self.active + 0.95), ytop + 0.48)
        box("m1", self.xs(0.34), ytop + 0.20, self.xs(self.active + 0.86), ytop + 0.46)
        for k in range(self.ng):
            centre = self.xs(k * self.pitch + 0.34 + self.l / 2)
            box("cont", centre - 0.08, ytop + 0.25, centre + 0.08, ytop + 0.41)
        gate_x = self.xs(self.active + 0.63)
        box("cont", gate_x - 0.08, ytop + 0.25, gate_x + 0.08, ytop + 0.41)
        stack(gate_x, ytop + 0.33, 1, 4)

        source_x = self.xs(sources[len(sources) // 2] + 0.15)
        drain_x = self.xs(drains[len(drains) // 2] + 0.15)
        square("via1", source_x, y0 - 0.46, 0.095)
        square("m2", source_x, y0 - 0.46, 0.16)
        square("via2", drain_x, ymid, 0.095)
        square("m3", drain_x, ymid, 0.16)
        stubs.append((self.nets["s"], source_x, y0 - 0.46, 2))
        stubs.append((self.nets["d"], drain_x, ymid, 3))
        stubs.append((self.nets["g"], gate_x, ytop + 0.33, 4))
        return y0 - 0.8, ytop + 0.7


def mirrored(name, kind, w, l, ng, drain, gate, source, x, twin, twin_drain, twin_gate, twin_source):
    # a device and its mirror image about the pair's axis
    right = Device(twin, kind, w, l, ng, twin_drain, twin_gate, twin_source, x)
    left = Device(name, kind, w, l, ng, drain, gate, source, -x - right.width, flip=True)
    return [left, right]


# rows, from the top
bias_p = [
    Device("xpbnc", "p", 5, 2, 1, "vbnc", "IB", "VDDA", -27.79, flip=True),
    Device("xpbn", "p", 10, 2, 1, "vbn", "IB", "VDDA", -22.71, flip=True),
    Device("xpref", "p", 20, 2, 2, "IB", "IB", "VDDA", -17.63, flip=True),
    Device("xptail", "p", 80, 2, 8, "tail", "IB", "VDDA", -10.17),
    Device("xpbab", "p", 5, 2, 1, "vbnab", "IB", "VDDA", 11.57),
    Device("xpbpc", "p", 1.25, 4, 1, "vbpc", "vbpc", "VDDA", 16.65),
    Device("xpd1", "p", 4, 1, 1, "pd1", "pd1", "VDDA", 23.73),
    Device("xpd2", "p", 5, 1, 1, "vbpab", "vbpab", "pd1", 27.81),
]


# input pair: four quarters each, common centroid over two rows, with a dummy at each row end
def pair_row(outer, inner):
    nets = {"xp1": ("fold1", "g1"), "xp2": ("fold2", "g2")}
    row = []
    row += mirrored("dummy", "p", 10, 2, 1, "tail", "tail", "tail", 25.14,
                    "dummy", "tail", "tail", "tail")
    row += mirrored(outer, "p", 40, 2, 4, *nets[outer], "tail", 12.92, outer, *nets[outer], "tail")
    row += mirrored(inner, "p", 40, 2, 4, *nets[inner], "tail", 0.70, inner, *nets[inner], "tail")
    return row


pair_upper = pair_row("xp1", "xp2")
pair_lower = pair_row("xp2", "xp1")

cascode_p = (
    mirrored("xp10", "p", 6, 4, 1, "top2", "mirror", "VDDA", 0.70, "xp10", "top2", "mirror", "VDDA")
    + mirrored("xp9", "p", 6, 4, 1, "top1", "mirror", "VDDA", 7.78, "xp9", "top1", "mirror", "VDDA")
    + mirrored("xchp1", "p", 4, 0.4, 1, "top1", "CHB", "src7", 14.86, "xchp2", "top2", "CHB", "src8")
    + mirrored("xchp3", "p", 4, 0.4, 1, "top1", "CH", "src8", 18.34, "xchp4", "top2", "CH", "src7")
    + mirrored("xp7", "p", 40, 1, 4, "mirror", "vbpc", "src7", 21.82, "xp8", "gatep", "vbpc", "src8")
    + mirrored("xpf", "p", 20, 1, 1, "mirror", "vbpab", "mirrorn", 30.04, "xpab", "gatep", "vbpab", "gaten")
    + mirrored("xchi1p", "p", 8, 0.4, 1, "INN", "CHB", "g1", 34.12, "xchi2p", "INP", "CHB", "g2")
    + mirrored("xchi3p", "p", 8, 0.4, 1, "INP", "CH", "g1", 37.60, "xchi4p", "INN", "CH", "g2")
    + [Device("xpo", "p", 24, 1, 3, "OUT", "gatep", "VDDA", 41.08)]
)

cascode_n = (
    mirrored("xchn1", "n", 2, 0.45, 1, "fold1", "CH", "src5", 0.70, "xchn2", "fold2", "CH", "src6")
    + mirrored("xchn3", "n", 2, 0.45, 1, "fold1", "CHB", "src6", 4.23, "xchn4", "fold2", "CHB", "src5")
    + mirrored("xn5", "n", 20, 1, 2, "mirrorn", "vbnc", "src5", 7.76, "xn6", "gaten", "vbnc", "src6")
    + mirrored("xnf", "n", 8, 1, 1, "mirror", "vbnab", "mirrorn", 13.22, "xnab", "gatep", "vbnab", "gaten")
    + mirrored("xchi1n", "n", 4, 0.45, 1, "INN", "CH", "g1", 17.30, "xchi2n", "INP", "CH", "g2")
    + mirrored("xchi3n", "n", 4, 0.45, 1, "INP", "CHB", "g1", 20.83, "xchi4n", "INN", "CHB", "g2")
    + [Device("xno", "n", 9, 1, 3, "OUT", "gaten", "VSS", 24.36)]
)

# sinks: halves in two rows, common centroid
sink_upper = (
    [Device("xnbn", "n", 15, 12, 1, "vbn", "vbn", "VSS", -54.22)]
    + mirrored("xn3", "n", 45, 12, 3, "fold1", "vbn", "VSS", 0.70, "xn4", "fold2", "vbn", "VSS")
    + [Device("xnbpc", "n", 7.5, 12, 1, "vbpc", "vbn", "VSS", 40.54)]
)
sink_lower = (
    [Device("xnbab", "n", 7.5, 12, 1, "vbpab", "vbn", "VSS", -54.22)]
    + mirrored("xn4", "n", 45, 12, 3, "fold2", "vbn", "VSS", 0.70, "xn3", "fold1", "vbn", "VSS")
    + [Device("xnbnc", "n", 0.5, 4, 1, "vbnc", "vbnc", "VSS", 40.54),
       Device("xnd2", "n", 2, 1, 1, "vbnab", "vbnab", "nd1", 47.62),
       Device("xnd1", "n", 1.5, 1, 1, "nd1", "nd1", "VSS", 51.70)]
)

# wells and guard rings, each row group in one ring, tracks below every row
GROUPS = [
    ("p", "VDDA", [bias_p]),
    ("p", "tail", [pair_upper, pair_lower]),
    ("p", "VDDA", [cascode_p]),
    ("n", "VSS", [cascode_n]),
    ("n", "VSS", [sink_upper, sink_lower]),
]

TRACK_ORDER = [
    "VDDA", "IB", "tail", "vbn", "vbnc", "vbpc", "vbnab", "vbpab", "pd1", "nd1",
    "g1", "g2", "fold1", "fold2", "top1", "top2", "src7", "src8", "src5", "src6",
    "mirror", "mirrorn", "gatep", "gaten", "CH", "CHB", "INN", "INP", "OUT", "VSS",
]
LEFT = ["VDDA", "IB", "vbn", "vbnc", "vbpc", "g1", "fold1", "top1", "src7", "src5", "mirror",
        "mirrorn", "INN", "CH"]
RIGHT = ["VSS", "tail", "vbnab", "vbpab", "pd1", "nd1", "g2", "fold2", "top2", "src8", "src6",
         "gatep", "gaten", "INP", "CHB", "OUT"]

RING_LEFT, RING_RIGHT = -58.0, 58.0
TRACK_PITCH = 0.8


def ring(kind, x1, y1, x2, y2):
    name = "ntap1" if kind == "p" else "ptap1"

    def strip(x, y, w, l):
        cell = layout.create_cell(name, "SG13_dev", {"w": f"{w:g}u", "l": f"{l:g}u"})
        top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))

    strip(x1, y2 - 1.0, round(x2 - x1, 3), 1.0)
    strip(x1, y1, round(x2 - x1, 3), 1.0)
    strip(x1, y1 + 1.3, 1.0, round(y2 - y1 - 2.6, 3))
    strip(x2 - 1.0, y1 + 1.3, 1.0, round(y2 - y1 - 2.6, 3))

    # the side strips stop short of the corners, where the strips' contacts would crowd,
    # and metal1 (and pSD for the substrate ring) bridges the gap
    for x in (x1, x2 - 1.0):
        box("m1", x + 0.08, y1 + 0.03, x + 0.92, y1 + 1.6)
        box("m1", x + 0.08, y2 - 0.03, x + 0.92, y2 - 1.6)
        if kind == "n":
            box("psd", x - 0.03, y1 - 0.03, x + 1.03, y2 + 0.03)


tracks = {}
rows_span = []
y = 0.0
for kind, ring_net, rows in GROUPS:
    ring_top = y
    y -= 1.0 + 1.5
    for index, row in enumerate(rows):
        tallest = max(device.finger for device in row)
        y0 = y - 0.8 - tallest
        start = len(stubs)
        bottom = min(device.place(y0)[0] for device in row)
        rows_span.append((bottom, y))
        last = index == len(rows) - 1
        if last:
            ring_bottom = bottom - 1.5 - 1.0
            ring(kind, RING_LEFT, ring_bottom, RING_RIGHT, ring_top)
            stack(RING_LEFT + 0.5, ring_bottom + 0.5, 1, 2)
            stubs.append((ring_net, RING_LEFT + 0.5, ring_bottom + 0.5, 2))
            if kind == "p":
                box("nwell", RING_LEFT - 0.7, ring_bottom - 0.7, RING_RIGHT + 0.7, ring_top + 0.7)
            top_of_channel = ring_bottom - 0.4
        else:
            top_of_channel = bottom
        nets = {net for net, *_ in stubs[start:]}
        order = [net for net in TRACK_ORDER if net in nets]
        track_y = {net: top_of_channel - 0.8 - i * TRACK_PITCH for i, net in enumerate(order)}
        runs = {net: [track_y[net], None, None] for net in order}
        for net, x, ys, level in stubs[start:]:
            yt = track_y[net]
            box(METAL_NAMES[level - 1], x - 0.16, yt, x + 0.16, ys)
            stack(x, yt, level, 5)
            run = runs[net]
            run[1] = x if run[1] is None else min(run[1], x)
            run[2] = x if run[2] is None else max(run[2], x)
        for net, run in runs.items():
            tracks.setdefault(net, []).append(run)
        y = top_of_channel - 0.8 - len(order) * TRACK_PITCH - 0.6
        if not last:
            y -= 0.4

box("thickox", RING_LEFT - 0.6, y, RING_RIGHT + 0.6, 0.6)

# trunks on metal4 beside the rings join each net's tracks
trunk_x = {}
trunked = set()
for index, net in enumerate(LEFT):
    trunk_x[net] = RING_LEFT - 1.6 - index * TRACK_PITCH
for index, net in enumerate(RIGHT):
    trunk_x[net] = RING_RIGHT + 1.6 + index * TRACK_PITCH

# compensation caps on the right, their plates reached in the middle of rows where metal5 is free
cap_x = RING_RIGHT + 1.6 + len(RIGHT) * TRACK_PITCH + 4.0
row_middle = [(a + b) / 2 for a, b in rows_span]
cap_bottom = row_middle[3] - 18.5
for name, cap_y in (("xccp", cap_bottom + 39.0), ("xccn", cap_bottom)):
    cell = layout.create_cell("cmim", "SG13_dev", {"w": "37u", "l": "37u"})
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(cap_x, cap_y)))
box("m5", cap_x - 0.6, cap_bottom + 37.0, cap_x + 37.6, cap_bottom + 39.0)
landing = {"src8": row_middle[1], "src6": row_middle[3]}
out_y = row_middle[2]
assert cap_bottom + 41.0 < out_y < row_middle[1] < cap_bottom + 74.0
extra = {"src8": [landing["src8"]], "src6": [landing["src6"]], "OUT": [out_y]}
for net, yl in landing.items():
    box("m5", trunk_x[net] - 0.16, yl - 0.16, cap_x - 2.9, yl + 0.16)
    square("via4", trunk_x[net], yl, 0.095)
    box("m5", cap_x - 3.0, yl - 0.7, cap_x - 1.6, yl + 0.7)
    square("topvia1", cap_x - 2.3, yl, 0.21)
    box("tm1", cap_x - 3.2, yl - 1.0, cap_x + 2.0, yl + 1.0)
box("m5", trunk_x["OUT"] - 0.16, out_y - 0.16, cap_x, out_y + 0.16)
square("via4", trunk_x["OUT"], out_y, 0.095)

for net, runs in tracks.items():
    ys = [run[0] for run in runs] + extra.get(net, [])
    if len(ys) > 1 or net in extra:
        x = trunk_x[net]
        trunked.add(net)
        box("m4", x - 0.16, min(ys) - 0.16, x + 0.16, max(ys) + 0.16)
        for run in runs:
            run[1], run[2] = min(run[1], x), max(run[2], x)
            square("via4", x, run[0], 0.095)
            square("m4", x, run[0], 0.16)
    for yt, x1, x2 in runs:
        box("m5", x1 - 0.3, yt - 0.16, x2 + 0.3, yt + 0.16)

# port labels on metal5 tracks
for net in ["VDDA", "VSS", "IB", "INP", "INN", "OUT", "CH", "CHB"]:
    yt, x1, x2 = tracks[net][0]
    x = trunk_x[net] if net in trunked else x1
    box("m5pin", x - 0.16, yt - 0.16, x + 0.16, yt + 0.16)
    top.shapes(layer["m5pin"]).insert(pya.DText(net, x, yt))

out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/buffer_fine.gds"
os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
layout.write(out)
