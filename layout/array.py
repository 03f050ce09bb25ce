import argparse
import os

import klayout.db as kdb

LAYERS = {
    "dnwell": (64, 18), "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "met1_pin": (68, 16), "via": (68, 44),
    "met2": (69, 20), "met2_pin": (69, 16),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
}

ROWS = 16
COLUMNS = 16

# tile pitch; the latch halves mirror about x = CENTRE, odd rows mirror about the row boundary
WIDTH = 3.5
HEIGHT = 4.02
CENTRE = WIDTH / 2

# horizontal metal1 tracks of a tile (bottom, top); pwa and vdda are shared with the mirrored row
PWA_TRACK = (-0.14, 0.14)
RWL_TRACK = (0.72, 0.95)
VSS_TRACK = (1.53, 1.76)
WWL_TRACK = (2.50, 2.73)
VDDA_TRACK = (HEIGHT - 0.115, HEIGHT + 0.115)

# metal2 bitlines (left, right)
WBL = (0.15, 0.41)
RBL = (CENTRE - 0.13, CENTRE + 0.13)

# pocket: hole of the n-well ring, ring beyond the deep n-well, guard ring
HOLE_MARGIN = 0.6
DNWELL_INSIDE_RING = 1.1
RING_OUTSIDE_DNWELL = 0.45
GUARD_GAP = 0.55
TAP = 0.41

# keep-out from the deep n-well to the cell's edge, where other n-wells may start (nwell.7)
KEEP_OUT = 4.5

# metal2 supply straps left of the array, centre x
STRAP_VDDA = -1.375
STRAP_PWA = -2.3
STRAP_VSS = -2.905
PIN = 0.3


class Painter:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def box(self, layer, x0, y0, x1, y1):
        index = self.layout.layer(*LAYERS[layer])
        self.cell.shapes(index).insert(kdb.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def pair(self, layer, x0, y0, x1, y1):
        self.box(layer, x0, y0, x1, y1)
        self.box(layer, WIDTH - x1, y0, WIDTH - x0, y1)

    def region(self, layer, region):
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(region)

    def pin(self, metal, text, x0, y0, x1, y1):
        self.box(f"{metal}_pin", x0, y0, x1, y1)
        index = self.layout.layer(*LAYERS[f"{metal}_pin"])
        self.cell.shapes(index).insert(kdb.DText(text, (x0 + x1) / 2, (y0 + y1) / 2))

    def via_pad(self, x, y, contact=True):
        # via1 on (x, y), with an mcon stacked under it where li lies below
        if contact:
            self.box("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        self.box("via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        self.box("met1", x - 0.17, y - 0.145, x + 0.17, y + 0.145)
        self.box("met2", x - 0.13, y - 0.16, x + 0.13, y + 0.16)


def draw_latch(paint):
    pair = paint.pair

    # n strip: write access (w 0.42) beside the pull-down (w 0.84), sources shared at the centre
    pair("diff", 0.135, 1.92, CENTRE, 2.34)
    pair("diff", 0.745, 1.50, CENTRE, 2.34)
    paint.box("nsdm", 0.0, 1.375, WIDTH, 2.465)

    # p strip, sources shared at the centre and across the row boundary
    pair("diff", 0.665, 2.94, CENTRE, 3.78)
    paint.box("diff", 1.37, 3.78, WIDTH - 1.37, HEIGHT)
    paint.box("psdm", 0.54, 2.815, WIDTH - 0.54, HEIGHT)
    paint.box("nwell", 0.0, 2.76, WIDTH, HEIGHT)

    # latch gate, pull-down and pull-up in one line, contacted in the gap toward the centre
    pair("poly", 0.995, 1.37, 1.295, 3.91)
    pair("poly", 1.295, 2.45, 1.645, 2.78)
    pair("licon", 1.395, 2.53, 1.565, 2.70)
    paint.box("npc", 1.295, 2.43, WIDTH - 1.295, 2.80)

    # write access gate up to the write wordline
    pair("poly", 0.42, 1.79, 0.67, 2.78)
    pair("poly", 0.22, 2.45, 0.67, 2.78)
    pair("licon", 0.30, 2.53, 0.47, 2.70)
    pair("npc", 0.20, 2.43, 0.57, 2.80)
    pair("li", 0.30, 2.45, 0.47, 2.79)
    pair("mcon", 0.30, 2.53, 0.47, 2.70)

    # write bitline contact
    pair("licon", 0.195, 2.11, 0.365, 2.28)
    pair("li", 0.105, 2.11, 0.455, 2.28)
    for x in (0.28, WIDTH - 0.28):
        paint.via_pad(x, 2.195)
    pair("met2", WBL[0], 0.0, WBL[1], HEIGHT)

    # storage nodes: n and p drains, one li line each, down to the read gate or its dummy
    pair("licon", 0.725, 2.11, 0.895, 2.28)
    pair("licon", 0.725, 3.00, 0.895, 3.17)
    pair("li", 0.69, 0.835, 0.895, 3.25)
    pair("poly", 0.61, 0.865, 0.94, 1.135)
    pair("licon", 0.69, 0.915, 0.86, 1.085)
    pair("npc", 0.59, 0.815, 0.96, 1.185)

    # vss and vdda contacts on the centre line
    paint.box("licon", CENTRE - 0.085, 1.56, CENTRE + 0.085, 1.73)
    paint.box("mcon", CENTRE - 0.085, 1.56, CENTRE + 0.085, 1.73)
    paint.box("li", CENTRE - 0.175, 1.56, CENTRE + 0.175, 1.73)
    paint.box("licon", CENTRE - 0.085, HEIGHT - 0.085, CENTRE + 0.085, HEIGHT + 0.085)
    paint.box("mcon", CENTRE - 0.085, HEIGHT - 0.085, CENTRE + 0.085, HEIGHT + 0.085)
    paint.box("li", CENTRE - 0.175, HEIGHT - 0.085, CENTRE + 0.175, HEIGHT + 0.085)


def draw_cross(paint):
    box = paint.box

    # the two cross wires are one li shape turned half a turn about the middle of the gate contacts:
    # q runs above the contacts and drops onto the right one, qb runs below and rises to the left one
    box("li", 0.69, 2.87, WIDTH - 1.315, 3.04)
    box("li", WIDTH - 1.645, 2.53, WIDTH - 1.315, 3.04)
    box("li", 1.315, 2.19, WIDTH - 0.69, 2.36)
    box("li", 1.315, 2.19, 1.645, 2.70)


def draw_read(paint):
    box = paint.box

    # read stack on the centre line, hung from the pull-down sources
    box("diff", CENTRE - 0.21, 0.285, CENTRE + 0.21, 1.50)
    box("nsdm", CENTRE - 0.335, 0.0, CENTRE + 0.335, 1.50)

    # data gate runs left to the q line; qb has the mirrored pad, a stub and a tail down
    # that together match the data gate's poly off the diffusion
    box("poly", 0.91, 0.93, CENTRE + 0.34, 1.08)
    box("poly", CENTRE + 0.55, 0.93, WIDTH - 0.91, 1.08)
    box("poly", WIDTH - 0.86, 0.40, WIDTH - 0.71, 0.865)

    # select gate, contacted right of the stack up to the read wordline
    box("poly", CENTRE - 0.34, 0.57, CENTRE + 0.65, 0.72)
    box("poly", CENTRE + 0.32, 0.44, CENTRE + 0.65, 0.72)
    box("licon", CENTRE + 0.40, 0.49, CENTRE + 0.57, 0.66)
    box("npc", CENTRE + 0.30, 0.39, WIDTH - 0.59, 1.185)
    box("li", CENTRE + 0.40, 0.41, CENTRE + 0.57, 0.92)
    box("mcon", CENTRE + 0.40, 0.75, CENTRE + 0.57, 0.92)

    # read bitline contact
    box("licon", CENTRE - 0.085, 0.345, CENTRE + 0.085, 0.515)
    box("li", CENTRE - 0.175, 0.345, CENTRE + 0.175, 0.515)
    paint.via_pad(CENTRE, 0.43)
    box("met2", RBL[0], 0.0, RBL[1], HEIGHT)


def draw_taps(paint):
    # p-well taps on the pwa boundary and n-well taps on the vdda boundary, at the tile corners
    for x in (0.0, WIDTH):
        for y, implant in ((0.0, "psdm"), (HEIGHT, "nsdm")):
            paint.box("tap", x - 0.205, y - 0.205, x + 0.205, y + 0.205)
            paint.box(implant, x - 0.33, y - 0.33, x + 0.33, y + 0.33)
            paint.box("licon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
            paint.box("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
            paint.box("li", x - 0.175, y - 0.085, x + 0.175, y + 0.085)


def draw_tile(layout):
    tile = layout.create_cell("bitcell")
    paint = Painter(layout, tile)
    draw_latch(paint)
    draw_cross(paint)
    draw_read(paint)
    draw_taps(paint)
    for track in (PWA_TRACK, RWL_TRACK, VSS_TRACK, WWL_TRACK, VDDA_TRACK):
        paint.box("met1", 0.0, track[0], WIDTH, track[1])
    return tile


def annulus(outer, inner):
    return kdb.Region(outer) - kdb.Region(inner)


def dbox(layout, x0, y0, x1, y1):
    return kdb.DBox(x0, y0, x1, y1).to_itype(layout.dbu)


def frange(start, stop, step=0.5):
    values = []
    value = start
    while value <= stop:
        values.append(round(value, 3))
        value += step
    return values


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
        paint.box("licon", x, y0 - middle - 0.085, x + 0.17, y0 - middle + 0.085)
        paint.box("licon", x, y1 + middle - 0.085, x + 0.17, y1 + middle + 0.085)
    for y in frange(y0 - middle - 0.085 + 0.5, y1 - 0.5):
        paint.box("licon", x0 - middle - 0.085, y, x0 - middle + 0.085, y + 0.17)
        paint.box("licon", x1 + middle - 0.085, y, x1 + middle + 0.085, y + 0.17)


def row_origin(row):
    # odd rows are flipped about their lower boundary, so vdda and pwa boundaries alternate
    if row % 2:
        return kdb.DTrans(kdb.DTrans.M0, kdb.DVector(0, (row + 1) * HEIGHT))
    return kdb.DTrans(kdb.DVector(0, row * HEIGHT))


def row_track(row, track):
    if row % 2:
        return (row + 1) * HEIGHT - track[1], (row + 1) * HEIGHT - track[0]
    return row * HEIGHT + track[0], row * HEIGHT + track[1]


def draw_array(layout, tile):
    top = layout.create_cell("array")
    paint = Painter(layout, top)
    box = paint.box
    for row in range(ROWS):
        for column in range(COLUMNS):
            place = kdb.DTrans(kdb.DVector(column * WIDTH, 0)) * row_origin(row)
            top.insert(kdb.DCellInstArray(tile.cell_index(), place))
    width = COLUMNS * WIDTH
    height = ROWS * HEIGHT

    # pocket
    hole = (-HOLE_MARGIN, -HOLE_MARGIN, width + HOLE_MARGIN, height + HOLE_MARGIN)
    dnwell = (hole[0] - DNWELL_INSIDE_RING, hole[1] - DNWELL_INSIDE_RING,
              hole[2] + DNWELL_INSIDE_RING, hole[3] + DNWELL_INSIDE_RING)
    ring = (dnwell[0] - RING_OUTSIDE_DNWELL, dnwell[1] - RING_OUTSIDE_DNWELL,
            dnwell[2] + RING_OUTSIDE_DNWELL, dnwell[3] + RING_OUTSIDE_DNWELL)
    box("dnwell", *dnwell)
    paint.region("nwell", annulus(dbox(layout, *ring), dbox(layout, *hole)))

    # n-well stripes reach the ring, so every p-well strip is closed and tapped in its tiles
    reach = HEIGHT - 2.76
    for row in range(1, ROWS, 2):
        for x0, x1 in ((hole[0], 0.0), (width, hole[2])):
            box("nwell", x0, row * HEIGHT - reach, x1, row * HEIGHT + reach)

    # ring tap on vdda, guard tap on vss
    inset = (DNWELL_INSIDE_RING + RING_OUTSIDE_DNWELL - TAP) / 2 + TAP
    ring_tap = (hole[0] - inset + TAP, hole[1] - inset + TAP, hole[2] + inset - TAP, hole[3] + inset - TAP)
    tap_ring(paint, ring_tap, "nsdm")
    guard = (ring[0] - GUARD_GAP, ring[1] - GUARD_GAP, ring[2] + GUARD_GAP, ring[3] + GUARD_GAP)
    tap_ring(paint, guard, "psdm")

    # cell outline: the keep-out round the deep n-well
    left = dnwell[0] - KEEP_OUT
    right = dnwell[2] + KEEP_OUT
    bottom = dnwell[1] - KEEP_OUT
    top_edge = dnwell[3] + KEEP_OUT

    # row rails to the straps, wordlines to their edges
    ring_li = ring_tap[0] - TAP / 2
    guard_li = guard[0] - TAP / 2
    for row in range(ROWS):
        for track, strap in ((VSS_TRACK, STRAP_VSS), (PWA_TRACK, STRAP_PWA), (VDDA_TRACK, STRAP_VDDA)):
            y0, y1 = row_track(row, track)
            box("met1", strap - 0.17, y0, 0.0, y1)
            paint.via_pad(strap, (y0 + y1) / 2, contact=False)
        for track in (PWA_TRACK, VDDA_TRACK):
            y0, y1 = row_track(row, track)
            box("met1", width, y0, width + 0.3, y1)
        y0, y1 = row_track(row, VSS_TRACK)
        box("mcon", guard_li - 0.085, (y0 + y1) / 2 - 0.085, guard_li + 0.085, (y0 + y1) / 2 + 0.085)
        y0, y1 = row_track(row, VDDA_TRACK)
        box("mcon", ring_li - 0.085, (y0 + y1) / 2 - 0.085, ring_li + 0.085, (y0 + y1) / 2 + 0.085)

        y0, y1 = row_track(row, WWL_TRACK)
        box("met1", left, y0, 0.0, y1)
        paint.pin("met1", f"wwl{row}", left, y0, left + PIN, y1)
        y0, y1 = row_track(row, RWL_TRACK)
        box("met1", width, y0, right, y1)
        paint.pin("met1", f"rwl{row}", right - PIN, y0, right, y1)

    # supply straps, pinned at both ends
    for x, name in ((STRAP_VSS, "vss"), (STRAP_VDDA, "vdda"), (STRAP_PWA, "pwa")):
        box("met2", x - 0.13, bottom, x + 0.13, top_edge)
        paint.pin("met2", name, x - 0.13, bottom, x + 0.13, bottom + PIN)
        paint.pin("met2", name, x - 0.13, top_edge - PIN, x + 0.13, top_edge)

    # bitlines past the rings to the bottom edge
    for column in range(COLUMNS):
        x = column * WIDTH
        for (x0, x1), name in ((WBL, "wbl"), ((WIDTH - WBL[1], WIDTH - WBL[0]), "wblb"), (RBL, "rbl")):
            box("met2", x + x0, bottom, x + x1, 0.0)
            paint.pin("met2", f"{name}{column}", x + x0, bottom, x + x1, bottom + PIN)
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
