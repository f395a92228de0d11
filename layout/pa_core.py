# Draws the PA cell (pa_core): klayout -zz -r layout/pa_core.py -rd output=build/gds/pa_core.gds
import os

import klayout.db as db

# resistors and capacitors, as in cells/pa_core.sp (um)
BALLAST_W, BALLAST_L = 4.0, 0.5
TAIL_W, TAIL_L = 10.0, 12.3
MIRROR_W, MIRROR_L, MIRROR_SEGMENTS = 2.0, 522.5, 5
# The folds add contact heads that the single schematic device does not have: drawn at the
# schematic's 522.5 um the extracted tail came out 0.6% high at tt. 519.5 um brings it back.
MIRROR_DRAWN_L = 519.5
BASE_FEED_W, BASE_FEED_L, BASE_FEED_BENDS = 1.0, 1.35, 0
DIVIDER_TOP_W, DIVIDER_TOP_L, DIVIDER_TOP_BENDS = 2.0, 1.9, 0
DIVIDER_BOTTOM_W, DIVIDER_BOTTOM_L, DIVIDER_BOTTOM_BENDS = 2.0, 16.5, 0
DAMPING_W, DAMPING_L, DAMPING_BENDS = 1.0, 4.0, 0
FEED_W, FEED_L, FEED_BENDS = 2.0, 1.4, 0
BIAS_CAP = 25.0
CASCODE_CAP = 25.8

# floorplan (um)
PITCH = 6.7                  # npn13G2 cells abut
HALF = ["p", "n", "p", "n", "p", "n", "p", "n", "m", "m", "m", "m"]
CASCODE_Y = 15.0
ROW_EDGE = len(HALF) * PITCH
FRAME_EDGE = 129.0
SEGMENT_PITCH = 3.0
MIRROR_RES_PITCH = 16.0

# lanes (bottom, top), on Metal3 but the outputs on TopMetal1
# Lanes run the whole row side by side, so they are 3 um apart: at 0.5 um the extracted
# coupling was 16 fF between inp and inn and 19 fF between cen and casc.
LANE = {
    "inp": (-3.1, -2.1), "inn": (-7.1, -6.1), "ibias": (-11.1, -10.1),
    "cep": (3.0, 4.0), "cen": (7.0, 8.0), "casc": (11.0, 12.0),
    "outp": (21.0, 24.0), "outn": (28.0, 31.0),
}
BALLAST_Y = -14.0
TAIL_BAND = (BALLAST_Y - 2.5, BALLAST_Y - 0.07)
TAIL_RES_Y = TAIL_BAND[0] - 0.5 - TAIL_L - 0.33
JOG_Y = [TAIL_RES_Y - 3.0 - step for step in (6.0, 4.0, 2.0, 0.0)]   # inner to outer mirror unit
MIRROR_RES_Y = min(JOG_Y) - 2.5 - MIRROR_DRAWN_L / MIRROR_SEGMENTS - 0.33
GROUND_BOTTOM = (MIRROR_RES_Y - 3.7, MIRROR_RES_Y - 1.7)
GROUND_TOP = (39.0, 41.0)

LAYER = {
    "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
    "Metal5": (67, 0), "TopMetal1": (126, 0),
    "Via1": (19, 0), "Via2": (29, 0), "Via3": (49, 0), "Via4": (66, 0), "TopVia1": (125, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
CUTS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]
# cut size, space and the enclosure we keep on every side
CUT_RULE = {"Via1": (0.19, 0.29, 0.06), "Via2": (0.19, 0.29, 0.06), "Via3": (0.19, 0.29, 0.06),
            "Via4": (0.19, 0.29, 0.06), "TopVia1": (0.42, 0.42, 0.42)}

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("pa_core")


def rect(name, x1, y1, x2, y2):
    top.shapes(layout.layer(*LAYER[name])).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def cuts(name, x1, y1, x2, y2):
    size, space, margin = CUT_RULE[name]
    x1, x2 = sorted((x1, x2))
    y1, y2 = sorted((y1, y2))
    columns = max(1, int((x2 - x1 - 2 * margin + space) // (size + space)))
    rows = max(1, int((y2 - y1 - 2 * margin + space) // (size + space)))
    x0 = (x1 + x2 - columns * size - (columns - 1) * space) / 2
    y0 = (y1 + y2 - rows * size - (rows - 1) * space) / 2
    for column in range(columns):
        for row in range(rows):
            x = round(x0 + column * (size + space), 3)
            y = round(y0 + row * (size + space), 3)
            rect(name, x, y, x + size, y + size)


def stack(low, high, x1, y1, x2, y2):
    first, last = METALS.index(low), METALS.index(high)
    for index in range(first, last + 1):
        rect(METALS[index], x1, y1, x2, y2)
    for index in range(first, last):
        cuts(CUTS[index], x1, y1, x2, y2)


def label(name, metal, x, y):
    number = LAYER[metal][0]
    pin = layout.layer(number, 2)
    top.shapes(pin).insert(db.DBox(x - 0.5, y - 0.5, x + 0.5, y + 0.5))
    top.shapes(pin).insert(db.DText(name, x, y))


def net_label(name, metal, x, y):
    top.shapes(layout.layer(LAYER[metal][0], 25)).insert(db.DText(name, x, y))


def place(cell, x, y, mirrored=False):
    trans = db.DTrans(db.DTrans.M90 if mirrored else db.DTrans.R0, db.DVector(x, y))
    top.insert(db.DCellInstArray(cell.cell_index(), trans))


def pcell(name, **params):
    # one PCell at a time, parameters as strings
    return layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in params.items()})


def resistor(name, w, l, bends=0, segments=1):
    if name == "rsil":
        return pcell(name, w=f"{w}u", l=f"{l / segments:g}u", NumberOfSegments=segments,
                     SegmentConnection="Serial", SegmentSpacing=f"{SEGMENT_PITCH}u")
    return pcell(name, w=f"{w}u", l=f"{l}u", b=bends)


def rppd_heads(y, l):
    return (y - 0.43, y - 0.13), (y + l + 0.13, y + l + 0.43)


def rsil_heads(y, l):
    return (y - 0.33, y - 0.07), (y + l + 0.07, y + l + 0.33)


# kit devices
kit = db.Layout()
kit.read(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"))
npn = layout.create_cell("npn13G2")
npn.copy_tree(kit.cell("npn13G2"))

ballast = resistor("rsil", BALLAST_W, BALLAST_L)
tail_res = resistor("rsil", TAIL_W, TAIL_L)
mirror_res = resistor("rsil", MIRROR_W, MIRROR_DRAWN_L, segments=MIRROR_SEGMENTS)
base_feed = resistor("rppd", BASE_FEED_W, BASE_FEED_L, BASE_FEED_BENDS)
divider_top = resistor("rppd", DIVIDER_TOP_W, DIVIDER_TOP_L, DIVIDER_TOP_BENDS)
divider_bottom = resistor("rppd", DIVIDER_BOTTOM_W, DIVIDER_BOTTOM_L, DIVIDER_BOTTOM_BENDS)
damping = resistor("rppd", DAMPING_W, DAMPING_L, DAMPING_BENDS)
feed = resistor("rppd", FEED_W, FEED_L, FEED_BENDS)
bias_cap = pcell("cmim", w=f"{BIAS_CAP}u", l=f"{BIAS_CAP}u")
cascode_cap = pcell("cmim", w=f"{CASCODE_CAP}u", l=f"{CASCODE_CAP}u")

# unit row: both halves mirrored about x = 0, the mirror units at the centre
slots = []
for index, role in enumerate(HALF):
    x = -ROW_EDGE + (index + 0.5) * PITCH
    slots.append((x, role, 1))
    slots.append((-x, role, -1))

# inner nets named as in the schematic, so the benches can probe them
net_name = {}
count = {"p": 0, "n": len(HALF) - HALF.count("m"), "m": 0}
for x, role, side in sorted(slots):
    count[role] += 1
    net_name[x] = ("mire" if role == "m" else "ep") + str(count[role])


def local(x, side, dx1, y1, dx2, y2):
    return x + side * dx1, y1, x + side * dx2, y2


def base_pickup(x, side, y, lane):
    # base strip of the kit cell, out to the side and down to its lane
    rect("Metal1", *local(x, side, 0.975, y - 1.26, 2.1, y - 1.02))
    stack("Metal1", "Metal2", *local(x, side, 1.3, y - 1.9, 2.1, y - 1.02))
    rect("Metal2", *local(x, side, 1.3, LANE[lane][0], 2.1, y - 1.3))
    stack("Metal2", "Metal3", *local(x, side, 1.3, LANE[lane][0], 2.1, LANE[lane][1]))


def collector_up(x, y, lane):
    rect("Metal1", x - 0.925, y + 1.01, x + 0.925, y + 1.9)
    stack("Metal1", "Metal2", x - 0.9, y + 1.4, x + 0.9, y + 1.9)
    rect("Metal2", x - 0.6, y + 1.4, x + 0.6, sum(LANE[lane]) / 2)
    middle = sum(LANE[lane]) / 2
    stack("Metal2", "TopMetal1", x - 0.63, middle - 0.63, x + 0.63, middle + 0.63)


mirror_units = []
for x, role, side in slots:
    place(npn, x, 0.0, side < 0)
    if role == "m":
        # collector strapped to base on the far side
        rect("Metal1", *local(x, side, -1.9, 1.01, -0.925, 1.25))
        rect("Metal1", *local(x, side, -1.9, -1.26, -1.5, 1.25))
        rect("Metal1", *local(x, side, -1.9, -1.26, -0.975, -1.02))
        base_pickup(x, side, 0.0, "ibias")
        stack("Metal2", "Metal4", x - 0.8, -0.65, x + 0.8, 0.65)
        net_label(net_name[x], "Metal4", x, BALLAST_Y)
        mirror_units.append((x, side))
        continue

    # common-emitter unit, its ballast and the link up to its cascode
    base_pickup(x, side, 0.0, "inp" if role == "p" else "inn")
    place(ballast, x - BALLAST_W / 2, BALLAST_Y)
    ballast_top = rsil_heads(BALLAST_Y, BALLAST_L)[1]
    rect("Metal1", x - 1.98, ballast_top[0], x + 1.98, ballast_top[0] + 0.53)
    rect("Metal2", x - 0.4, ballast_top[0], x + 0.4, -0.785)
    stack("Metal1", "Metal2", x - 1.0, ballast_top[0], x + 1.0, ballast_top[0] + 0.53)
    rect("Metal1", x - 0.925, 1.01, x + 0.925, 1.9)
    stack("Metal1", "Metal2", x - 0.9, 1.4, x + 0.9, 1.9)
    rect("Metal2", x - 0.6, 1.4, x + 0.6, CASCODE_Y)
    net_label(net_name[x], "Metal2", x, BALLAST_Y + 2.0)
    lane = "cep" if role == "p" else "cen"
    stack("Metal2", "Metal3", x - 0.6, LANE[lane][0], x + 0.6, LANE[lane][1])

    # cascode unit
    place(npn, x, CASCODE_Y, side < 0)
    base_pickup(x, side, CASCODE_Y, "casc")
    collector_up(x, CASCODE_Y, "outp" if role == "p" else "outn")

# lanes
for name in ["inp", "inn", "cep", "cen"]:
    rect("Metal3", -ROW_EDGE - 5.6, LANE[name][0], ROW_EDGE + 5.6, LANE[name][1])
for name in ["outp", "outn"]:
    rect("TopMetal1", -ROW_EDGE - 5.6, LANE[name][0], ROW_EDGE, LANE[name][1])
rect("Metal3", -94.0, LANE["ibias"][0], ROW_EDGE + 5.6, LANE["ibias"][1])
rect("Metal3", -ROW_EDGE, LANE["casc"][0], 90.0, LANE["casc"][1])

# tail: band under the ballasts, one resistor at the centre
rect("Metal1", -ROW_EDGE, TAIL_BAND[0], ROW_EDGE, TAIL_BAND[1])
stack("Metal1", "Metal3", -ROW_EDGE, TAIL_BAND[0], ROW_EDGE, TAIL_BAND[1] - 0.63)
place(tail_res, -TAIL_W / 2, TAIL_RES_Y)
tail_bottom, tail_top = rsil_heads(TAIL_RES_Y, TAIL_L)
rect("Metal1", -TAIL_W / 2 + 0.02, tail_top[0], TAIL_W / 2 - 0.02, TAIL_BAND[0])
rect("Metal1", -1.0, tail_bottom[0] - 0.9, 1.0, tail_bottom[1])
stack("Metal1", "Metal3", -1.0, tail_bottom[0] - 0.9, 1.0, tail_bottom[0])
rect("Metal3", -1.0, GROUND_BOTTOM[0], 1.0, tail_bottom[0])

# mirror emitter resistors, fanned out on Metal4 over the tail
mirror_bottom, mirror_top = rsil_heads(MIRROR_RES_Y, MIRROR_DRAWN_L / MIRROR_SEGMENTS)
mirror_width = (MIRROR_SEGMENTS - 1) * SEGMENT_PITCH + MIRROR_W
for x, side in mirror_units:
    rank = int(round((abs(x) - PITCH / 2) / PITCH))
    inner = 2.0 + rank * MIRROR_RES_PITCH
    origin = -side * (inner + mirror_width)
    place(mirror_res, origin, MIRROR_RES_Y, side < 0)
    landing = -side * (inner + MIRROR_W / 2)
    jog = JOG_Y[rank]
    rect("Metal4", x - 0.5, jog - 0.5, x + 0.5, 0.65)
    rect("Metal4", min(x, landing) - 0.5, jog - 0.5, max(x, landing) + 0.5, jog + 0.5)
    rect("Metal4", landing - 0.5, mirror_top[0], landing + 0.5, jog + 0.5)
    rect("Metal1", landing - 0.98, mirror_top[0], landing + 0.98, mirror_top[0] + 0.9)
    stack("Metal1", "Metal4", landing - 0.98, mirror_top[0], landing + 0.98, mirror_top[0] + 0.9)
    # the PCell joins its first two segments at the top, so an odd count ends at the
    # top of the last (inner) segment and the bottom of the first (outer) one
    first = origin + side * MIRROR_W / 2
    rect("Metal1", first - 0.98, GROUND_BOTTOM[1] - 0.1, first + 0.98, mirror_bottom[1])

# base feed from ibias, one at each end of the lanes
base_feed_y = LANE["ibias"][0] + 0.6
for side, lane in [(1, "inp"), (-1, "inn")]:
    x = -side * (ROW_EDGE + 3.6)
    place(base_feed, x - BASE_FEED_W / 2, base_feed_y)
    bottom, upper = rppd_heads(base_feed_y, BASE_FEED_L)
    stack("Metal1", "Metal3", x - 0.48, LANE["ibias"][0] + 0.05, x + 0.48, bottom[1])
    rect("Metal1", x - 0.48, upper[0], x + 0.48, LANE[lane][1] - 0.1)
    stack("Metal1", "Metal3", x - 0.48, LANE[lane][0] + 0.1, x + 0.48, LANE[lane][1] - 0.1)

# bias bypass: top plate (ibias) reached through TopMetal1 from the ibias lane
cap_x = -FRAME_EDGE + 6.0
cap_y = -18.5
place(bias_cap, cap_x, cap_y)
rect("TopMetal1", cap_x + BIAS_CAP - 1.0, LANE["ibias"][0] - 0.7, -92.0, LANE["ibias"][1] + 0.7)
stack("Metal3", "TopMetal1", -94.0, LANE["ibias"][0], -92.5, LANE["ibias"][1])
rect("Metal5", -FRAME_EDGE, cap_y - 0.6, cap_x, cap_y + 4.0)

# cascode bias: divider, feed, damping and bypass at the right end, level with the casc lane
column = ROW_EDGE + 7.6
base = LANE["casc"][0] - 6.0
place(feed, column, base + 4.8)
feed_bottom, feed_top = rppd_heads(base + 4.8, FEED_L)
rect("Metal1", column + 0.02, feed_top[0], column + FEED_W - 0.02, LANE["casc"][1])
stack("Metal1", "Metal3", column + 0.02, LANE["casc"][0] + 0.4, column + FEED_W - 0.02, LANE["casc"][1])

place(divider_bottom, column, base - 16.0)
divider_low, divider_high = rppd_heads(base - 16.0, DIVIDER_BOTTOM_L)
rect("Metal1", column + 0.02, base - 0.2, column + DIVIDER_TOP_W - 0.02, feed_bottom[1])
rect("Metal1", column + 0.02, divider_low[0] - 0.47, FRAME_EDGE, divider_low[1])

top_x = column + 4.5
place(divider_top, top_x, base + 1.5)
top_low, top_high = rppd_heads(base + 1.5, DIVIDER_TOP_L)
rect("Metal1", column + 1.9, top_low[0], top_x + 0.1, top_low[1])
rect("Metal1", top_x + 0.02, top_high[0], top_x + DIVIDER_TOP_W - 0.02, base + 5.0)
stack("Metal1", "Metal3", top_x + 0.02, top_high[1], top_x + DIVIDER_TOP_W - 0.02, base + 5.0)

place(damping, top_x, base - 6.0)
damping_low, damping_high = rppd_heads(base - 6.0, DAMPING_L)
rect("Metal1", top_x + 0.02, damping_high[0], top_x + DAMPING_W - 0.02, base + 0.2)
rect("Metal1", column + 1.9, base - 0.2, top_x + DAMPING_W - 0.02, base + 0.2)
rect("Metal1", top_x + 0.02, base - 7.3, top_x + DAMPING_W - 0.02, damping_low[1])
stack("Metal1", "Metal5", top_x + 0.02, base - 7.3, top_x + DAMPING_W - 0.02, base - 6.5)
cascode_cap_x = FRAME_EDGE - 6.0 - CASCODE_CAP
place(cascode_cap, cascode_cap_x, base - 18.9)
rect("Metal5", top_x - 0.3, base - 7.6, top_x + 1.3, base - 6.2)
cuts("TopVia1", top_x - 0.3, base - 7.6, top_x + 1.3, base - 6.2)
rect("TopMetal1", top_x - 0.7, base - 8.0, cascode_cap_x + 1.0, base - 5.8)
rect("Metal5", cascode_cap_x + CASCODE_CAP, base - 19.5, FRAME_EDGE, base - 15.0)

# ground frame with substrate ties
tie = pcell("ptap1")
for sign in (1, -1):
    x1, x2 = sign * (FRAME_EDGE - 3.0), sign * FRAME_EDGE
    stack("Metal1", "Metal5", x1, GROUND_BOTTOM[0], x2, GROUND_TOP[1])
    for step in range(int((GROUND_TOP[1] - GROUND_BOTTOM[0]) // 4.0)):
        place(tie, min(x1, x2) + 1.1, GROUND_BOTTOM[0] + 0.6 + 4.0 * step)
rect("Metal3", -FRAME_EDGE, GROUND_BOTTOM[0], FRAME_EDGE, GROUND_BOTTOM[1])
stack("Metal1", "Metal3", -FRAME_EDGE + 3.5, GROUND_BOTTOM[0], FRAME_EDGE - 3.5, GROUND_BOTTOM[1])
for y1, y2 in (GROUND_BOTTOM, GROUND_TOP):
    rect("Metal1", -FRAME_EDGE, y1, FRAME_EDGE, y2)
    for step in range(int((2 * FRAME_EDGE - 8.0) // 4.0)):
        place(tie, -FRAME_EDGE + 4.0 + 4.0 * step, (y1 + y2) / 2 - 0.39)

# ports
label("inp", "Metal3", -ROW_EDGE - 3.0, sum(LANE["inp"]) / 2)
label("inn", "Metal3", -ROW_EDGE - 3.0, sum(LANE["inn"]) / 2)
label("ibias", "Metal3", -ROW_EDGE - 6.0, sum(LANE["ibias"]) / 2)
label("outp", "TopMetal1", -ROW_EDGE - 3.0, sum(LANE["outp"]) / 2)
label("outn", "TopMetal1", -ROW_EDGE - 3.0, sum(LANE["outn"]) / 2)
label("vcc", "Metal3", top_x + DIVIDER_TOP_W / 2, base + 4.5)
label("gnd", "Metal3", 0.0, sum(GROUND_BOTTOM) / 2)

os.makedirs(os.path.dirname(os.path.abspath(output)), exist_ok=True)
layout.write(output)
