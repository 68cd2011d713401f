import os
import sys

from kit import new_layout, pya

LAYERS = {
    "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0), "thickox": (44, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "m1pin": (8, 2), "m2pin": (10, 2),
}
layout, top, layer = new_layout("switch_tg", LAYERS)


def box(name, x1, y1, x2, y2):
    top.shapes(layer[name]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def pcell(name, x, y, **parameters):
    cell = layout.create_cell(name, "SG13_dev", parameters)
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))


def label(name, net, x, y):
    box(name, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    top.shapes(layer[name]).insert(pya.DText(net, x, y))


# nmos below, pmos above, both with their outer strips on B and the middle strip on A
NMOS_Y, PMOS_Y = 0.0, 8.5
pcell("nmosHV", 0.0, NMOS_Y, w="4u", l="0.45u", ng="2")
pcell("pmosHV", 0.0, PMOS_Y, w="8u", l="0.4u", ng="2")

# gates: the nmos bar above its channel, the pmos bar below its own, each run out to the right
for y_edge, step, fingers, end in ((NMOS_Y + 2.0, 1, (0.34, 1.17), 0.45), (PMOS_Y, -1, (0.34, 1.12), 0.4)):
    near, far = y_edge + step * 0.18, y_edge + step * 0.48
    box("poly", 0.34, near, 3.2, far)
    box("m1", 0.34, y_edge + step * 0.20, 3.2, y_edge + step * 0.46)
    for x in [left + end / 2 for left in fingers] + [2.9]:
        box("cont", x - 0.08, y_edge + step * 0.25, x + 0.08, y_edge + step * 0.41)

# B: outer strips to metal1 bars beyond the gates' far side, joined by metal2 on the left
for y_edge, step, strips in ((NMOS_Y, -1, (0.0, 1.66)), (PMOS_Y + 4.0, 1, (0.0, 1.56))):
    for x in strips:
        box("m1", x + 0.07, y_edge, x + 0.23, y_edge + step * 0.62)
    box("m1", -1.2, y_edge + step * 0.30, strips[1] + 0.3, y_edge + step * 0.62)
    box("via1", -1.095, y_edge + step * 0.365, -0.905, y_edge + step * 0.555)
box("m2", -1.16, NMOS_Y - 0.62, -0.84, PMOS_Y + 4.62)

# A: the middle strips, joined by metal2 over both gate bars
for x, y in ((0.83, NMOS_Y + 1.0), (0.78, PMOS_Y + 2.0)):
    box("m1", x + 0.02, y - 0.16, x + 0.28, y + 0.16)
    box("via1", x + 0.055, y - 0.095, x + 0.245, y + 0.095)
box("m2", 0.77, NMOS_Y + 0.75, 1.14, PMOS_Y + 2.25)


# tap rings, the side strips short of the corners as in buffer_fine
def ring(name, x1, y1, x2, y2):
    pcell(name, x1, y2 - 1.0, w=f"{x2 - x1:g}u", l="1u")
    pcell(name, x1, y1, w=f"{x2 - x1:g}u", l="1u")
    for x in (x1, x2 - 1.0):
        pcell(name, x, y1 + 1.3, w="1u", l=f"{round(y2 - y1 - 2.6, 3):g}u")
        box("m1", x + 0.08, y1 + 0.03, x + 0.92, y1 + 1.6)
        box("m1", x + 0.08, y2 - 0.03, x + 0.92, y2 - 1.6)
        if name == "ptap1":
            box("psd", x - 0.03, y1 - 0.03, x + 1.03, y2 + 0.03)


ring("ptap1", -2.5, -2.0, 4.5, 4.0)
ring("ntap1", -2.5, 6.0, 4.5, 14.8)
box("nwell", -3.2, 5.3, 5.2, 15.5)
box("thickox", -3.4, -2.6, 5.4, 15.7)

label("m1pin", "EN", 3.0, NMOS_Y + 2.33)
label("m1pin", "ENB", 3.0, PMOS_Y - 0.33)
label("m2pin", "A", 0.95, 5.0)
label("m2pin", "B", -1.0, 5.0)
label("m1pin", "VSS", 1.0, -1.5)
label("m1pin", "VDDA", 1.0, 14.3)

out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/switch_tg.gds"
os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
layout.write(out)
