import argparse
import os

import klayout.db as kdb

LAYERS = {
    "dnwell": (64, 18), "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "met1_label": (68, 5), "via": (68, 44),
    "met2": (69, 20), "met2_label": (69, 5),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
}

ROWS = 16
COLUMNS = 16

# tile pitch and the offset of the second latch half
WIDTH = 6.95
HEIGHT = 3.37
HALF = 3.95

# horizontal metal1 tracks of a tile (bottom, top)
VSS_TRACK = (0.03, 0.26)
VDDA_TRACK = (0.61, 0.84)
WWL_TRACK = (1.66, 1.89)
RWL_TRACK = (2.03, 2.26)
PWA_TRACK = (2.40, 2.63)
CROSS_TRACK = (2.77, 3.00)

# pocket: hole of the n-well ring, ring beyond the deep n-well, guard ring
HOLE_MARGIN = (0.3, 0.4, 0.3, 0.3)
DNWELL_INSIDE_RING = 1.1
RING_OUTSIDE_DNWELL = 0.45
GUARD_GAP = 0.55
TAP = 0.41

STRAP_VDDA = -1.075
STRAP_PWA = -2.0
STRAP_VSS = -2.605
LABEL_X = -3.4
BITLINE_END = -2.6


class Painter:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def box(self, layer, x0, y0, x1, y1):
        index = self.layout.layer(*LAYERS[layer])
        self.cell.shapes(index).insert(kdb.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def region(self, layer, region):
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(region)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(kdb.DText(text, x, y))

    def square(self, layer, x, y, size=0.17):
        self.box(layer, x, y, x + size, y + size)

    def via_pad(self, x, y):
        # via1 centred on (x, y) with metal1 and metal2 landing
        self.box("via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        self.box("met1", x - 0.17, y - 0.145, x + 0.17, y + 0.145)
        self.box("met2", x - 0.13, y - 0.16, x + 0.13, y + 0.16)


def draw_half(paint, left, output_end):
    box = paint.box

    # n strip: pull-down at w 0.84, write access at w 0.42
    box("diff", left + 0.56, 0.0, left + 1.40, 0.835)
    box("diff", left + 0.77, 0.835, left + 1.19, 1.52)
    box("nsdm", left + 0.435, -0.125, left + 1.525, 1.645)
    for y in (0.06, 0.64, 1.29):
        paint.square("licon", left + 0.895, y)

    # p strip in its n-well, drain at the bottom
    box("nwell", left + 1.74, -0.2, left + 2.94, HEIGHT)
    box("diff", left + 1.92, 0.0, left + 2.76, 0.87)
    box("psdm", left + 1.795, -0.125, left + 2.885, 1.005)
    for y in (0.06, 0.64):
        paint.square("licon", left + 2.255, y)

    # n-well tap, tied to the pull-up source
    box("tap", left + 2.135, 1.14, left + 2.545, 1.55)
    box("nsdm", left + 2.01, 1.005, left + 2.67, 1.675)
    paint.square("licon", left + 2.255, 1.26)
    box("li", left + 2.175, 1.26, left + 2.505, 1.43)
    box("li", left + 2.255, 0.64, left + 2.425, 1.43)

    # shared latch gate, contacted on the left
    box("poly", left + 0.12, 0.285, left + 2.89, 0.585)
    paint.square("licon", left + 0.20, 0.35)
    box("npc", left + 0.10, 0.25, left + 0.47, 0.62)
    box("li", left + 0.20, 0.27, left + 0.37, 0.60)

    # write access gate, contacted on the right and taken to the write wordline
    box("poly", left + 0.64, 0.985, left + 1.63, 1.235)
    box("poly", left + 1.30, 1.15, left + 1.63, 1.42)
    paint.square("licon", left + 1.38, 1.20)
    box("npc", left + 1.28, 1.10, left + 1.65, 1.47)
    box("li", left + 1.30, 1.20, left + 1.63, WWL_TRACK[1])
    paint.square("mcon", left + 1.38, WWL_TRACK[0] + 0.03)

    # pull-down source to vss
    box("li", left + 0.815, 0.06, left + 1.145, 0.23)
    paint.square("mcon", left + 0.895, 0.06)

    # pull-up source to vdda
    box("li", left + 2.175, 0.64, left + 2.505, 0.81)
    paint.square("mcon", left + 2.255, 0.64)

    # output node joining both drains
    box("li", left + 0.815, 0.64, left + 1.67, 0.81)
    box("li", left + 1.50, 0.06, left + 1.67, 0.81)
    box("li", left + 1.50, 0.06, output_end, 0.23)

    # write bitline
    box("li", left + 0.895, 1.21, left + 1.065, 1.54)
    paint.square("mcon", left + 0.895, 1.29)
    paint.via_pad(left + 0.98, 1.375)
    box("met2", left + 0.85, 0.0, left + 1.11, HEIGHT)

    # p-well tap
    box("tap", left + 0.775, 2.31, left + 1.185, 2.72)
    box("psdm", left + 0.65, 2.185, left + 1.31, 2.845)
    paint.square("licon", left + 0.895, 2.43)
    box("li", left + 0.815, 2.43, left + 1.145, 2.60)
    paint.square("mcon", left + 0.895, 2.43)


def draw_tile(layout):
    tile = layout.create_cell("bitcell")
    paint = Painter(layout, tile)
    box = paint.box

    # both halves are the same drawing, shifted, so the latch pair matches
    draw_half(paint, 0.0, 3.35)
    draw_half(paint, HALF, HALF + 2.85)

    # read stack: data device on q, select device on rwl
    box("diff", 3.54, 0.0, 3.96, 1.52)
    box("nsdm", 3.415, -0.125, HALF + 0.435, 1.645)
    paint.square("licon", 3.665, 0.06)
    paint.square("licon", 3.665, 1.29)
    box("li", 3.585, 0.06, 3.915, 0.23)
    paint.square("mcon", 3.665, 0.06)

    # data gate joins the second half's gate, both on q
    box("poly", 3.10, 0.285, HALF + 0.12, 0.435)
    box("poly", 3.10, 0.225, 3.43, 0.495)
    paint.square("licon", 3.18, 0.275)
    box("npc", 3.08, 0.175, 3.45, 0.545)
    box("li", 3.18, 0.06, 3.35, 0.525)

    # select gate to the read wordline
    box("poly", 3.41, 1.085, 4.37, 1.235)
    box("poly", 4.10, 1.12, 4.37, 1.45)
    paint.square("licon", 4.15, 1.20)
    box("npc", 4.05, 0.25, 4.42, 1.47)
    box("li", 4.07, 1.20, 4.40, RWL_TRACK[1])
    paint.square("mcon", 4.15, RWL_TRACK[0] + 0.03)

    # read bitline
    box("li", 3.665, 1.21, 3.835, 1.54)
    paint.square("mcon", 3.665, 1.29)
    paint.via_pad(3.75, 1.375)
    box("met2", 3.62, 0.0, 3.88, HEIGHT)

    # p-well tap beside the read stack
    box("tap", 3.545, 2.31, 3.955, 2.72)
    box("psdm", 3.42, 2.185, 4.08, 2.845)
    paint.square("licon", 3.665, 2.43)
    box("li", 3.585, 2.43, 3.915, 2.60)
    paint.square("mcon", 3.665, 2.43)

    # qb crosses back to the first half's gate on metal1
    box("li", HALF + 2.68, 0.06, HALF + 2.85, CROSS_TRACK[1])
    paint.square("mcon", HALF + 2.68, CROSS_TRACK[0] + 0.03)
    box("li", 0.20, 0.27, 0.37, CROSS_TRACK[1])
    paint.square("mcon", 0.20, CROSS_TRACK[0] + 0.03)
    box("met1", 0.14, CROSS_TRACK[0], HALF + 2.91, CROSS_TRACK[1])

    # row tracks
    for track in (VSS_TRACK, VDDA_TRACK, WWL_TRACK, RWL_TRACK, PWA_TRACK):
        box("met1", 0.0, track[0], WIDTH, track[1])
    return tile


def annulus(outer, inner):
    return kdb.Region(outer) - kdb.Region(inner)


def dbox(layout, x0, y0, x1, y1):
    return kdb.DBox(x0, y0, x1, y1).to_itype(layout.dbu)


def tap_ring(paint, hole, implant):
    layout = paint.layout
    x0, y0, x1, y1 = hole
    outer = dbox(layout, x0 - TAP, y0 - TAP, x1 + TAP, y1 + TAP)
    inner = dbox(layout, x0, y0, x1, y1)
    paint.region("tap", annulus(outer, inner))
    paint.region(implant, annulus(outer.enlarged(125, 125), inner.enlarged(-125, -125)))
    paint.region("li", annulus(outer.enlarged(-120, -120), inner.enlarged(120, 120)))
    middle = TAP / 2
    for x in frange(x0 - middle - 0.085 + 0.5, x1 - 0.5):
        paint.square("licon", x, y0 - middle - 0.085)
        paint.square("licon", x, y1 + middle - 0.085)
    for y in frange(y0 - middle - 0.085 + 0.5, y1 - 0.5):
        paint.square("licon", x0 - middle - 0.085, y)
        paint.square("licon", x1 + middle - 0.085, y)


def frange(start, stop, step=0.5):
    values = []
    value = start
    while value <= stop:
        values.append(round(value, 3))
        value += step
    return values


def draw_array(layout, tile):
    top = layout.create_cell("array")
    paint = Painter(layout, top)
    box = paint.box
    top.insert(kdb.DCellInstArray(tile.cell_index(), kdb.DTrans(), kdb.DVector(WIDTH, 0),
                                  kdb.DVector(0, HEIGHT), COLUMNS, ROWS))
    width = COLUMNS * WIDTH
    height = ROWS * HEIGHT

    # pocket
    left, bottom, right, top_margin = HOLE_MARGIN
    hole = (-left, -bottom, width - right, height + top_margin)
    dnwell = (hole[0] - DNWELL_INSIDE_RING, hole[1] - DNWELL_INSIDE_RING,
              hole[2] + DNWELL_INSIDE_RING, hole[3] + DNWELL_INSIDE_RING)
    ring = (dnwell[0] - RING_OUTSIDE_DNWELL, dnwell[1] - RING_OUTSIDE_DNWELL,
            dnwell[2] + RING_OUTSIDE_DNWELL, dnwell[3] + RING_OUTSIDE_DNWELL)
    box("dnwell", *dnwell)
    paint.region("nwell", annulus(dbox(layout, *ring), dbox(layout, *hole)))

    # n-well stripes reach the ring, so every p-well strip is closed and tapped in its tiles
    for column in range(COLUMNS):
        for offset in (0.0, HALF):
            x = column * WIDTH + offset
            box("nwell", x + 1.74, hole[1], x + 2.94, 0.0)
            box("nwell", x + 1.74, height, x + 2.94, hole[3])

    # ring tap on vdda, guard tap on vss
    inset = (DNWELL_INSIDE_RING + RING_OUTSIDE_DNWELL - TAP) / 2 + TAP
    ring_tap = (hole[0] - inset + TAP, hole[1] - inset + TAP, hole[2] + inset - TAP, hole[3] + inset - TAP)
    tap_ring(paint, ring_tap, "nsdm")
    guard = (ring[0] - GUARD_GAP, ring[1] - GUARD_GAP, ring[2] + GUARD_GAP, ring[3] + GUARD_GAP)
    tap_ring(paint, guard, "psdm")

    # row rails out to the straps and labels
    ring_li = ring_tap[0] - TAP / 2 - 0.085
    guard_li = guard[0] - TAP / 2 - 0.085
    for row in range(ROWS):
        y = row * HEIGHT
        box("met1", STRAP_VSS - 0.16, y + VSS_TRACK[0], 0.0, y + VSS_TRACK[1])
        box("met1", STRAP_VDDA - 0.16, y + VDDA_TRACK[0], 0.0, y + VDDA_TRACK[1])
        box("met1", STRAP_PWA - 0.16, y + PWA_TRACK[0], 0.0, y + PWA_TRACK[1])
        box("met1", LABEL_X - 0.2, y + WWL_TRACK[0], 0.0, y + WWL_TRACK[1])
        box("met1", LABEL_X - 0.2, y + RWL_TRACK[0], 0.0, y + RWL_TRACK[1])
        paint.via_pad(STRAP_VSS, y + sum(VSS_TRACK) / 2)
        paint.via_pad(STRAP_VDDA, y + sum(VDDA_TRACK) / 2)
        # the pwa pad grows upward only, because rwl runs at minimum spacing below
        paint.via_pad(STRAP_PWA, y + PWA_TRACK[0] + 0.145)
        paint.square("mcon", guard_li, y + VSS_TRACK[0] + 0.03)
        paint.square("mcon", ring_li, y + VDDA_TRACK[0] + 0.03)
        paint.label("met1_label", f"wwl{row}", LABEL_X, y + sum(WWL_TRACK) / 2)
        paint.label("met1_label", f"rwl{row}", LABEL_X, y + sum(RWL_TRACK) / 2)

    # supply straps
    for x, name in ((STRAP_VSS, "vss"), (STRAP_VDDA, "vdda"), (STRAP_PWA, "pwa")):
        box("met2", x - 0.13, sum(VSS_TRACK) / 2 - 0.16, x + 0.13, height - HEIGHT + sum(PWA_TRACK) / 2 + 0.16)
        paint.label("met2_label", name, x, height / 2)

    # column bitlines out past the pocket
    for column in range(COLUMNS):
        x = column * WIDTH
        for offset, name in ((0.98, "wbl"), (HALF + 0.98, "wblb"), (3.75, "rbl")):
            box("met2", x + offset - 0.13, BITLINE_END, x + offset + 0.13, 0.0)
            paint.label("met2_label", f"{name}{column}", x + offset, BITLINE_END + 0.2)
    return top


# junction areas in um2 and perimeters in um, as drawn
def pocket_junctions(layout, top):
    def merged(name):
        region = kdb.Region(top.begin_shapes_rec(layout.layer(*LAYERS[name])))
        return region.merged()
    dnwell = merged("dnwell")
    pwell = dnwell - merged("nwell")
    scale = layout.dbu
    return {
        "pw2dn_area": pwell.area() * scale * scale,
        "pw2dn_perim": pwell.perimeter() * scale,
        "ps2dn_area": dnwell.area() * scale * scale,
        "ps2dn_perim": dnwell.perimeter() * scale,
    }


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("-o", "--output", default="build/gds/array.gds")
    args = parser.parse_args()

    layout = kdb.Layout()
    layout.dbu = 0.001
    tile = draw_tile(layout)
    top = draw_array(layout, tile)

    os.makedirs(os.path.dirname(args.output) or ".", exist_ok=True)
    layout.write(args.output)
    for name, value in pocket_junctions(layout, top).items():
        print(f"{name} = {value:.1f}")


if __name__ == "__main__":
    main()
