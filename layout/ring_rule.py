#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# ring_rule.py  guard-ring rule of the SKY130 input pair, KLayout
# ----------------------------------------------------------------------------

import argparse
import os
import sys

import klayout.db as db

# ----------------------------------------------------------------------------
# layers and rule values
# ----------------------------------------------------------------------------

# SKY130 GDS layers, (layer, datatype)
TAP   = (65, 44)
NSDM  = (93, 44)
DIFF  = (65, 20)
POLY  = (66, 20)
LICON = (66, 44)
LI1   = (67, 20)
MCON  = (67, 44)
MET1  = (68, 20)
VIA1  = (68, 44)
MET2  = (69, 20)
VIA2  = (69, 44)
MET3  = (70, 20)
VIA3  = (70, 44)
MET4  = (71, 20)
VIA4  = (71, 44)
MET5  = (72, 20)

# conductors from the ring's li1 upwards, each with the via to the next
STACK = [(LI1, MCON), (MET1, VIA1), (MET2, VIA2), (MET3, VIA3), (MET4, VIA4), (MET5, None)]

# Magic's GDS style writes the text of every label on purpose 5 of its layer and the
# area of a port on purpose 16 (cifoutput of sky130A.tech), so read texts from both.
LABEL_PURPOSES = (5, 16)

# difftap.3, least spacing of diffusion or tap to diffusion or tap, Euclidean
# (sky130A_mr.drc of the PDK's KLayout deck; diff/tap.3 in Magic's sky130A.tech)
TAP_TO_DIFF = 0.27

# A contact row at its least pitch leaves one contact spacing free between contacts, and
# its ends keep less than a pitch, so a stretch longer than one pitch has lost a contact.
# licon.1 0.17 square, licon.2 0.17 spacing; mcon.1 0.17 square, mcon.2 0.19 spacing
# (drc section of sky130A.tech)
LICON_PITCH = 0.17 + 0.17
MCON_PITCH  = 0.17 + 0.19

# At each inner corner a side's row may stop this much further from the corner, so that
# the corner contacts of two sides keep mcon.2 (0.19) and licon.2 (0.17) apart.
CORNER_STOP = 0.2


class Unchecked(Exception):
    """The rule cannot run on this input."""


# ----------------------------------------------------------------------------
# input
# ----------------------------------------------------------------------------

# GDSII starts with a HEADER record of 6 bytes. Check it before reading, since KLayout
# detects the format by content and reads a CIF text file without complaint.
GDS_HEADER = b"\x00\x06\x00\x02"


def read_layout(path):
    if not os.path.isfile(path):
        raise Unchecked(f"no GDS file {path}")
    if os.path.getsize(path) == 0:
        raise Unchecked(f"empty GDS file {path}")
    with open(path, "rb") as handle:
        head = handle.read(4)
    if head != GDS_HEADER:
        raise Unchecked(f"{path} is not a GDSII file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise Unchecked(f"cannot read {path}: {str(error).splitlines()[0]}")
    if layout.cells() == 0:
        raise Unchecked(f"{path} holds no cell")
    return layout


# Magic's "save" with a path renames the cell to that path, and "gds write" then names the
# GDS cell after it, so a cell also answers to the last part of its name.
def find_cell(layout, name):
    if name is None:
        tops = list(layout.each_top_cell())
        if len(tops) != 1:
            names = ", ".join(layout.cell(index).name for index in tops)
            raise Unchecked(f"{len(tops)} top cells ({names}), name one with --cell")
        return layout.cell(tops[0])
    found = [cell for cell in layout.each_cell()
             if cell.name == name or cell.name.rsplit("/", 1)[-1] == name]
    if len(found) != 1:
        raise Unchecked(f"{len(found)} cells named {name}")
    return found[0]


def region(layout, cell, pair):
    index = layout.find_layer(*pair)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def texts(layout, cell, layer):
    found = []
    for purpose in LABEL_PURPOSES:
        index = layout.find_layer(layer, purpose)
        if index is None:
            continue
        for text in db.Texts(cell.begin_shapes_rec(index)).each():
            found.append(text)
    return found


# ----------------------------------------------------------------------------
# report
# ----------------------------------------------------------------------------

class Report:
    def __init__(self, dbu):
        self.dbu        = dbu
        self.violations = []
        self.unchecked  = []

    def um(self, value):
        return f"{value * self.dbu:.3f}"

    def point(self, x, y):
        return f"({self.um(x)}, {self.um(y)})"

    def box(self, box):
        return f"{self.point(box.left, box.bottom)}-{self.point(box.right, box.top)}"

    def violation(self, kind, detail):
        self.violations.append(kind)
        print(f"ring_rule: {kind}{detail}")

    def skip(self, check, reason):
        self.unchecked.append(check)
        print(f"ring_rule: {check} not checked, {reason}")


# ----------------------------------------------------------------------------
# check 1: one closed loop around the pair
# ----------------------------------------------------------------------------

def hole_of(polygon, index):
    return db.Polygon(list(polygon.each_point_hole(index)))


# the loop whose hole holds the most of the pair (the largest hole when none holds any),
# and that hole
def pick_loop(ntap, devices):
    best = None
    for polygon in ntap.each():
        for index in range(polygon.holes()):
            hole = hole_of(polygon, index)
            rank = ((devices & db.Region(hole)).area(), hole.area())
            if best is None or rank > best[0]:
                best = (rank, polygon, hole)
    if best is None:
        return None, None
    return best[1], best[2]


# Without a hole, the space inside the ring's bounding box reaches its border through
# each gap. Close the tap across each mouth there to find the missing piece.
def report_gaps(report, ntap, devices):
    outline = ntap.bbox()
    inside  = (db.Region(outline) - ntap).merged()
    border  = db.Region(outline) - db.Region(outline.enlarged(-1, -1))
    mouths  = (inside.interacting(devices) & border).merged()
    if mouths.is_empty():
        report.violation("ring gap", f", the n-tap {report.box(outline)} um holds no hole")
    for mouth in mouths.each():
        width = max(mouth.bbox().width(), mouth.bbox().height())
        reach = width // 2 + 1
        closed = ntap.sized(reach).sized(-reach)
        missing = (closed - ntap).merged().interacting(db.Region(mouth))
        box = missing.bbox() if not missing.is_empty() else mouth.bbox()
        report.violation("ring gap", f" at {report.point(box.center().x, box.center().y)} um,"
                                     f" {report.um(width)} um wide")


def check_loop(report, ntap, devices):
    ring, hole = pick_loop(ntap, devices)
    if ring is None:
        report_gaps(report, ntap, devices)
        return None, None
    if ring.holes() > 1:
        box = ring.bbox()
        report.violation("ring not one loop", f", {ring.holes()} holes in {report.box(box)} um")
    return ring, hole


# ----------------------------------------------------------------------------
# check 2: contact rows and metal1 along every side
# ----------------------------------------------------------------------------

# each straight edge of the hole with the band of ring outside it
#   name   bottom, top, left or right (the side the ring lies on)
#   axis   0 for a side along x, 1 along y
#   span   (low, high) of the edge along its axis
#   across centre of the band across the axis
#   band   the ring's tap outside the edge, to the ring's outer edge
def sides(ring, hole):
    outline = ring.bbox()
    found = []
    for edge in hole.each_edge():
        if edge.dy() == 0:
            low, high = sorted((edge.p1.x, edge.p2.x))
            middle = db.Point((low + high) // 2, edge.p1.y)
            below  = hole.inside(db.Point(middle.x, middle.y + 1))
            if below:
                name, box = "bottom", db.Box(low, outline.bottom, high, edge.p1.y)
            else:
                name, box = "top", db.Box(low, edge.p1.y, high, outline.top)
            axis = 0
        else:
            low, high = sorted((edge.p1.y, edge.p2.y))
            middle = db.Point(edge.p1.x, (low + high) // 2)
            left   = hole.inside(db.Point(middle.x + 1, middle.y))
            if left:
                name, box = "left", db.Box(outline.left, low, edge.p1.x, high)
            else:
                name, box = "right", db.Box(edge.p1.x, low, outline.right, high)
            axis = 1
        band = db.Region(box) & db.Region(ring)
        if band.is_empty():
            continue
        centre = band.bbox().center()
        found.append(dict(name=name, axis=axis, span=(low, high),
                          across=centre.y if axis == 0 else centre.x, band=band))
    return found


# stretches of the span that no shape covers, along the axis
def free_stretches(shapes, axis, span):
    covered = []
    for polygon in shapes.each():
        box = polygon.bbox()
        low, high = (box.left, box.right) if axis == 0 else (box.bottom, box.top)
        covered.append((max(low, span[0]), min(high, span[1])))
    covered = sorted(piece for piece in covered if piece[1] > piece[0])
    free = []
    at = span[0]
    for low, high in covered:
        if low > at:
            free.append((at, low))
        at = max(at, high)
    if span[1] > at:
        free.append((at, span[1]))
    return free


def stretch_place(report, side, low, high):
    if side["axis"] == 0:
        return f"{report.point(low, side['across'])} to {report.point(high, side['across'])}"
    return f"{report.point(side['across'], low)} to {report.point(side['across'], high)}"


def check_sides(report, ring, hole, licon, mcon, met1):
    limit = {"licon": round(LICON_PITCH / report.dbu), "mcon": round(MCON_PITCH / report.dbu)}
    corner = round(CORNER_STOP / report.dbu)
    for side in sides(ring, hole):
        band = side["band"]
        rows = {"licon": licon & band, "mcon": mcon & band}
        for row, shapes in rows.items():
            for low, high in free_stretches(shapes, side["axis"], side["span"]):
                at_corner = low == side["span"][0] or high == side["span"][1]
                if high - low > limit[row] + (corner if at_corner else 0):
                    report.violation("no contact row",
                                     f" ({row}) on the {side['name']} side,"
                                     f" {report.um(high - low)} um free (limit"
                                     f" {report.um(limit[row] + (corner if at_corner else 0))}) from"
                                     f" {stretch_place(report, side, low, high)} um")
        for low, high in free_stretches(met1 & band, side["axis"], side["span"]):
            report.violation("no metal1 strap",
                             f" on the {side['name']} side, {report.um(high - low)} um"
                             f" from {stretch_place(report, side, low, high)} um")


# ----------------------------------------------------------------------------
# check 3: the pair enclosed by the ring
# ----------------------------------------------------------------------------

# least spacing from the ring to the pair, None when nothing is inside
def least_enclosure(ring, inside, reach):
    pairs = db.Region(ring).separation_check(inside, reach)
    distances = [pair.distance() for pair in pairs.each()]
    return min(distances) if distances else None


def check_enclosure(report, ring, hole, devices):
    outside = (devices - db.Region(hole)).merged()
    for piece in outside.each():
        report.violation("device outside the ring", f" at {report.box(piece.bbox())} um")
    inside = devices & db.Region(hole)
    rule = round(TAP_TO_DIFF / report.dbu)
    # one violation for each line of the ring's inner edge, since every finger end along
    # a side makes its own edge pair
    lines = {}
    for pair in db.Region(ring).separation_check(inside, rule).each():
        edge = pair.first
        key = ("x", edge.p1.x) if edge.dx() == 0 else ("y", edge.p1.y)
        box, least = lines.get(key, (pair.bbox(), pair.distance()))
        lines[key] = (box + pair.bbox(), min(least, pair.distance()))
    for key in sorted(lines):
        box, least = lines[key]
        report.violation("device too close to the ring",
                         f", {report.um(least)} um (difftap.3 {report.um(rule)})"
                         f" in {report.box(box)} um")
    outline = ring.bbox()
    return least_enclosure(ring, inside, max(outline.width(), outline.height()))


# ----------------------------------------------------------------------------
# check 4: the ring on the bulk net, by its labels
# ----------------------------------------------------------------------------

# Leave diffusion and poly out of the nets, since a diffusion under a gate would join
# source and drain.
def netlist_of(layout, cell):
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    tap  = l2n.make_layer(layout.layer(*TAP), "tap")
    nsdm = l2n.make_layer(layout.layer(*NSDM), "nsdm")
    ntap = tap & nsdm
    l2n.register(ntap, "ntap")
    licon = l2n.make_layer(layout.layer(*LICON), "licon")
    conductors = {}
    l2n.connect(ntap)
    l2n.connect(licon)
    l2n.connect(ntap, licon)
    below = licon
    for metal, via in STACK:
        conductor = l2n.make_layer(layout.layer(*metal), f"metal_{metal[0]}")
        l2n.connect(conductor)
        l2n.connect(below, conductor)
        conductors[metal] = conductor
        if via is None:
            break
        cut = l2n.make_layer(layout.layer(*via), f"via_{via[0]}")
        l2n.connect(cut)
        l2n.connect(conductor, cut)
        below = cut
    l2n.extract_netlist()
    return l2n, ntap, conductors


# a point inside each polygon, for probing its net
def inner_points(shapes):
    points = []
    for polygon in shapes.each():
        piece = next(db.Region(polygon).decompose_trapezoids_to_region().each())
        points.append(piece.bbox().center())
    return points


# fc_inpair labels TAIL only on its metal2 port over the ring's left side, which via1
# joins to the ring's metal1, so read every label on the ring's whole net.
def check_net(report, layout, cell, ring_shapes, net):
    l2n, ntap, conductors = netlist_of(layout, cell)
    ring_nets = set()
    for point in inner_points(ring_shapes):
        probed = l2n.probe_net(ntap, point)
        if probed is not None:
            ring_nets.add(probed.cluster_id)
    names = {}
    for metal, conductor in conductors.items():
        for text in texts(layout, cell, metal[0]):
            probed = l2n.probe_net(conductor, text.position())
            if probed is not None and probed.cluster_id in ring_nets:
                names.setdefault(text.string, text.position())
    if net not in names:
        box = ring_shapes.bbox()
        report.violation(f"ring not on {net}",
                         f", no {net} label on the ring's net {report.box(box)} um")
    for name, position in sorted(names.items()):
        if name != net:
            report.violation(f"ring not on {net}",
                             f", label {name} on the ring's net at"
                             f" {report.point(position.x, position.y)} um")


# ----------------------------------------------------------------------------
# rule
# ----------------------------------------------------------------------------

def run(path, cell_name, net):
    layout = read_layout(path)
    cell   = find_cell(layout, cell_name)
    report = Report(layout.dbu)

    ntap    = (region(layout, cell, TAP) & region(layout, cell, NSDM)).merged()
    devices = (region(layout, cell, DIFF) + region(layout, cell, POLY)).merged()
    if ntap.is_empty():
        raise Unchecked(f"no ring found, no n-tap ({TAP[0]}/{TAP[1]} under"
                        f" {NSDM[0]}/{NSDM[1]}) in cell {cell.name}")
    if devices.is_empty():
        raise Unchecked(f"no diffusion or poly in cell {cell.name}")

    ring, hole = check_loop(report, ntap, devices)
    if ring is None:
        report.skip("contact rows", "the ring has no hole")
        report.skip("enclosure", "the ring has no hole")
        check_net(report, layout, cell, ntap, net)
        return report

    licon = region(layout, cell, LICON) & db.Region(ring)
    mcon  = region(layout, cell, MCON)
    met1  = region(layout, cell, MET1)
    check_sides(report, ring, hole, licon, mcon, met1)
    least = check_enclosure(report, ring, hole, devices)
    check_net(report, layout, cell, db.Region(ring), net)

    outer = ring.bbox()
    inner = hole.bbox()
    least_text = "none inside" if least is None else f"{report.um(least)} um"
    print(f"ring_rule: ring outer {report.um(outer.width())} x {report.um(outer.height())} um,"
          f" inner {report.um(inner.width())} x {report.um(inner.height())} um,"
          f" least enclosure {least_text} (difftap.3 {TAP_TO_DIFF:.3f} um)")
    if least is None:
        report.skip("enclosure", "no device inside the ring")
    return report


def main():
    parser = argparse.ArgumentParser(description="guard-ring rule of the SKY130 input pair")
    parser.add_argument("gds")
    parser.add_argument("--cell", default=None)
    parser.add_argument("--net", default="TAIL")
    options = parser.parse_args()
    try:
        report = run(options.gds, options.cell, options.net)
    except Unchecked as error:
        print(f"ring_rule: FAIL, not checked: {error}")
        return 2
    kinds = sorted(set(report.violations))
    if report.violations or report.unchecked:
        unchecked = ", ".join(report.unchecked) if report.unchecked else "none"
        print(f"ring_rule: FAIL, {len(report.violations)} violations"
              f" ({', '.join(kinds) if kinds else 'none'}), not checked: {unchecked}")
        return 1
    print(f"ring_rule: pass, loop, contact rows, enclosure and net {options.net} checked,"
          f" 0 violations")
    return 0


if __name__ == "__main__":
    sys.exit(main())
