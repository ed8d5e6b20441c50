"""Layout checker: dummies, centroids and the tap ring read from the GDS alone.

The checker reads a cell's GDS with klayout.db and flattens it. It takes nothing from the
generator, so it finds the units, their nets and the port labels in the shapes themselves.

A unit is a MOS gate, which is one polygon of poly over diffusion, or a MIM capacitor, which is
one capm shape. The diffusion on each side of a gate is a terminal of the gate, and the third
metal under a capm shape is the bottom plate. The control net of a unit is its gate net or its top
plate net. A unit is a dummy when its control net and its other terminals all lie on the bulk net,
the net labelled B. Units whose y-extents overlap form a row, and units whose x-extents overlap
form a column. Rows count from the top and columns from the left, both from 1.

The checker reports "dummy missing" when the leftmost or rightmost unit of a row is not a dummy,
and in a cell of three or more rows also when the top or bottom unit of a column is not one. In a
common-centroid cell, whose name begins with ccpair_ or array_, it reports "centroid offset" when
the area-weighted centroids of the units on G1 and on G2, or on C1 and on C2, lie more than
TOLERANCE_NM apart. A guard ring around a cell carries the cell's name after _around_, so the
checker judges a ring around such a cell too. A matched pair places half A beside half B by design,
so the centroids of other cells are printed but not judged. The generator places on a 5 nm grid and
a common-centroid cell has equal centroids exactly, so the tolerance of 1 nm only absorbs the
half-nm centroids of odd-sized shapes, while a whole half moved by one grid step is 5 nm off.

Every cell has a tap ring, a rectangular frame on the tap layer 65/44 around its units, and a
guard ring around a cell adds a second frame outside the first. The checker merges the tap shapes
and takes each merged shape with a hole as a closed ring. Only the tap layer counts, so a gap
that diff, li1 or met1 bridges stays open, and two tap shapes that meet only at a corner stay
apart. The checker reports "guard ring open" when the cell has no tap shape, at the gap of each
tap shape without a hole, and when units lie outside the hole of every closed ring.

It finds a gap by closing the open tap shapes together, sizing them up and back down by one grid
step, then by twice as much each time until a hole appears, and reports the place of what the
closing added. A corner where two shapes meet is reported as a gap at once, since no closing
fills it. A shape that no closing up to its own size turns into a loop is reported at its centre.
A guard ring around free space holds no units and passes with its one closed ring.
"""

from collections import Counter
from dataclasses import dataclass, field
from fractions import Fraction
from pathlib import Path

import klayout.db as db

# GDS layers of the conductors and the capacitor top plate
LAYERS = {
    "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li1": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44),
    "met4": (71, 20), "via4": (71, 44), "met5": (72, 20), "capm": (89, 44),
}

# Label layers and the conductor that each one names
LABEL_LAYERS = {
    (67, 5): "li1", (68, 5): "met1", (69, 5): "met2",
    (70, 5): "met3", (71, 5): "met4", (72, 5): "met5",
}

# Joins between conductors through their cuts
JOINS = [
    ("poly", "licon"), ("terminal", "licon"), ("tap", "licon"), ("licon", "li1"),
    ("li1", "mcon"), ("mcon", "met1"), ("met1", "via1"), ("via1", "met2"),
    ("met2", "via2"), ("via2", "met3"), ("met3", "via3_plain"), ("via3_plain", "met4"),
    ("capm", "via3_plate"), ("via3_plate", "met4"), ("met4", "via4"), ("via4", "met5"),
]

# Name of the bulk net
BULK = "B"

# Control nets of the two halves that must share a centroid
HALVES = [("G1", "G2"), ("C1", "C2")]

# Name prefixes of the common-centroid cells, whose halves must share a centroid
COMMON_CENTROID = ("ccpair_", "array_")

# Word of a guard ring's name before the name of the cell it encloses
ENCLOSES = "_around_"

# Largest distance between the centroids of two halves that passes, in nm
TOLERANCE_NM = 1

# Placement grid of the generator, in nm, and the first sizing that closes a tap gap
GRID_NM = 5

# GDS layer of the tap ring
TAP = LAYERS["tap"]

# Row count from which a cell is an array whose columns need dummies too
ARRAY_ROWS = 3

# First four bytes of every GDS file, the start of its HEADER record
GDS_HEADER = b"\x00\x06\x00\x02"


class CheckError(Exception):
    """A cell that the checker cannot judge."""


@dataclass
class Unit:
    """One MOS gate or MIM capacitor, in database units."""

    kind: str
    box: db.Box
    area2: int
    moment_x6: int
    moment_y6: int
    control: str
    terminals: tuple

    @property
    def dummy(self):
        return all(net == BULK for net in (self.control, *self.terminals))


@dataclass
class Centroids:
    """The centroids of two halves, in nm."""

    first: str
    second: str
    first_at: tuple
    second_at: tuple
    judged: bool

    @property
    def dx(self):
        return self.second_at[0] - self.first_at[0]

    @property
    def dy(self):
        return self.second_at[1] - self.first_at[1]

    @property
    def distance_nm(self):
        return float(self.dx * self.dx + self.dy * self.dy) ** 0.5

    @property
    def apart(self):
        return self.dx * self.dx + self.dy * self.dy > TOLERANCE_NM * TOLERANCE_NM


@dataclass
class CellReport:
    """What the checker found in one cell."""

    cell: str
    units: list
    rows: list
    columns: list
    centroids: list
    findings: list = field(default_factory=list)
    closed_rings: int = 0
    open_taps: int = 0

    @property
    def dummies(self):
        return sum(unit.dummy for unit in self.units)


def read_layout(path):
    """Read a GDS file and return its layout and flattened top cell, or raise CheckError."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such GDS file")

    # Read the header first. Klayout also reads other formats, so a garbled file might pass as one.
    with path.open("rb") as stream:
        head = stream.read(len(GDS_HEADER))
    if head != GDS_HEADER:
        raise CheckError(f"{path}: not a GDS file, it does not begin with a GDS header record")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"{path}: unreadable GDS ({str(error).strip()})") from None

    # Pick the cell named after the file, else the single top cell
    if layout.has_cell(path.stem):
        top = layout.cell(path.stem)
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise CheckError(f"{path}: no cell named {path.stem} and {len(tops)} top cells")
        top = tops[0]
    top.flatten(-1, True)
    return layout, top


def inner_point(polygon, dbu):
    """Return a point strictly inside a polygon, in um."""
    pieces = polygon.decompose_trapezoids(db.Polygon.TD_simple)
    piece = max(pieces, key=lambda simple: simple.area())
    points = list(piece.each_point())
    return db.DPoint(sum(point.x for point in points) * dbu / len(points),
                     sum(point.y for point in points) * dbu / len(points))


def moments(polygon):
    """Return twice the area and six times the first moments of a polygon, exactly."""
    total = [0, 0, 0]
    contours = [list(polygon.each_point_hull())]
    contours += [list(polygon.each_point_hole(index)) for index in range(polygon.holes())]
    for index, contour in enumerate(contours):
        area2 = moment_x6 = moment_y6 = 0
        for first, second in zip(contour, contour[1:] + contour[:1]):
            cross = first.x * second.y - second.x * first.y
            area2 += cross
            moment_x6 += (first.x + second.x) * cross
            moment_y6 += (first.y + second.y) * cross

        # Count the hull as positive and the holes as negative whatever their orientation
        sign = 1 if (area2 > 0) == (index == 0) else -1
        total = [total[0] + sign * area2, total[1] + sign * moment_x6, total[2] + sign * moment_y6]
    return tuple(total)


class CellNets:
    """The flattened cell's conductors, joined into nets and named by their labels."""

    def __init__(self, layout, top):
        self.layout = layout
        self.top = top
        self.dbu = layout.dbu
        self.netlist = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))

        # Take the drawn layers
        self.regions = {name: self.netlist.make_layer(layout.layer(*number), name)
                        for name, number in LAYERS.items()}
        regions = self.regions

        # Derive the gates and terminals, and split via3 by capm. A via3 on capm joins the top
        # plate to met4, not the met3 below it.
        derived = {
            "terminal": regions["diff"] - regions["poly"],
            "gate": regions["diff"] & regions["poly"],
            "via3_plate": regions["via3"] & regions["capm"],
            "via3_plain": regions["via3"] - regions["capm"],
        }
        for name, region in derived.items():
            self.netlist.register(region, name)
            regions[name] = region

        # Join the conductors through their cuts
        for name in {name for join in JOINS for name in join}:
            self.netlist.connect(regions[name])
        for lower, upper in JOINS:
            self.netlist.connect(regions[lower], regions[upper])
        self.netlist.extract_netlist()
        self.names = {}

    def net_at(self, layer, point):
        """Return the net id of a conductor at a point in um, or None."""
        net = self.netlist.probe_net(self.regions[layer], point)
        return None if net is None else net.cluster_id

    def read_labels(self, cell):
        """Name the nets after the port labels, or raise CheckError."""
        labels, stray = [], []
        for number, layer in LABEL_LAYERS.items():
            index = self.layout.find_layer(*number)
            if index is None:
                continue
            shapes = self.top.begin_shapes_rec(index)
            while not shapes.at_end():
                shape = shapes.shape()
                if shape.is_text():
                    text = shape.text.transformed(shapes.trans())
                    point = db.DPoint(text.x * self.dbu, text.y * self.dbu)
                    net = self.net_at(layer, point)
                    if net is None:
                        stray.append(f"{text.string} at ({point.x:.3f}, {point.y:.3f}) um on {layer}")
                    labels.append((text.string, net))
                shapes.next()

        # Refuse a cell without labels, with a stray label or without a bulk label
        if not labels:
            raise CheckError(f"{cell}: no port labels on layers {', '.join(f'{a}/{b}' for a, b in LABEL_LAYERS)}")
        if stray:
            raise CheckError(f"{cell}: label on no conductor: {'; '.join(stray)}")
        if BULK not in {name for name, _ in labels}:
            raise CheckError(f"{cell}: no bulk label {BULK}")

        # Give each net its one name
        for name, net in labels:
            known = self.names.setdefault(net, name)
            if known != name:
                raise CheckError(f"{cell}: labels {known} and {name} lie on one net")
        return {name for name, _ in labels}

    def name_at(self, layer, polygon):
        """Return the label name of the net under a polygon, or None."""
        net = self.net_at(layer, inner_point(polygon, self.dbu))
        return self.names.get(net)

    def read_units(self, cell):
        """Find the MOS gates and MIM capacitors, or raise CheckError."""
        units = []
        for gate in self.regions["gate"].merged().each():
            sides = self.regions["terminal"].interacting(db.Region(gate))
            count = sides.count()
            if count != 2:
                center = inner_point(gate, self.dbu)
                raise CheckError(f"{cell}: the gate at ({center.x:.3f}, {center.y:.3f}) um has diffusion on "
                                 f"{count} {'side' if count == 1 else 'sides'}, not on 2")
            terminals = tuple(self.name_at("terminal", side) for side in sides.each())
            units.append(Unit("mos", gate.bbox(), *moments(gate), self.name_at("poly", gate), terminals))
        for plate in self.regions["capm"].merged().each():
            center = inner_point(plate, self.dbu)
            if self.net_at("met3", center) is None:
                raise CheckError(f"{cell}: the capm shape at ({center.x:.3f}, {center.y:.3f}) um "
                                 f"has no met3 under it")
            units.append(Unit("mim", plate.bbox(), *moments(plate), self.name_at("capm", plate),
                              (self.name_at("met3", plate),)))
        return units


def common_centroid(cell):
    """Tell whether a cell, or the cell that its guard ring encloses, is a common-centroid cell."""
    enclosed = cell.rpartition(ENCLOSES)[2]
    return cell.startswith(COMMON_CENTROID) or enclosed.startswith(COMMON_CENTROID)


def group(units, low, high):
    """Group units whose extents overlap, in rising order."""
    groups, reach = [], None
    for unit in sorted(units, key=low):
        if reach is None or low(unit) >= reach:
            groups.append([])
            reach = high(unit)
        groups[-1].append(unit)
        reach = max(reach, high(unit))
    return groups


def centroid(units, nm_per_unit):
    """Return the area-weighted centroid of units in nm, exactly."""
    area2 = sum(unit.area2 for unit in units)
    return (Fraction(sum(unit.moment_x6 for unit in units), 3 * area2) * nm_per_unit,
            Fraction(sum(unit.moment_y6 for unit in units), 3 * area2) * nm_per_unit)


def span(boxes, dbu):
    """Describe the extent of boxes in um."""
    whole = db.Box()
    for box in boxes:
        whole += box
    return (f"({whole.left * dbu:.3f}, {whole.bottom * dbu:.3f}) to "
            f"({whole.right * dbu:.3f}, {whole.top * dbu:.3f}) um")


def center(box, dbu):
    """Describe the centre of a box in um."""
    return f"({(box.left + box.right) / 2 * dbu:.3f}, {(box.bottom + box.top) / 2 * dbu:.3f}) um"


def has_hole(region):
    """Tell whether a region, merged without corner joins, has a hole."""
    return any(polygon.holes() for polygon in region.merged(True, 0).each())


def find_touches(pieces, step):
    """Return a box around each corner where open tap pieces touch only at a point.

    A merge without corner joins leaves such a corner on two hulls, or twice on one hull. No
    closing fills it, since the closing of two corners that meet at a point adds nothing.
    """
    corners = Counter(point for piece in pieces.each() for point in piece.each_point_hull())
    return [db.Box(point.x - step, point.y - step, point.x + step, point.y + step)
            for point, count in corners.items() if count > 1]


def find_gaps(pieces, step):
    """Close open tap pieces with a doubling sizing and return the gaps and the unclosed pieces.

    Each gap is the sizing that closed it and the boxes of what the closing added there. The
    pieces are closed together, so a ring cut twice closes as one.
    """
    gaps, left, size = [], pieces, step
    while not left.is_empty():
        limit = max(left.bbox().width(), left.bbox().height())
        if size > limit:
            break
        closed = left.sized(size).sized(-size).merged(True, 0)
        for polygon in closed.each():
            if not polygon.holes():
                continue
            shape = db.Region(polygon)
            members = left.interacting(shape)
            added = list((shape - left).each())

            # Keep the pieces that close a loop alone, else all that the closing added
            bridges = [piece for piece in added if has_hole(members + db.Region(piece))] or added
            gaps.append((size, [piece.bbox() for piece in bridges]))
            left = left - members
        size *= 2
    return gaps, left


def check_rings(layout, top, cell, units):
    """Count the closed tap rings and report the gaps and the units outside them."""
    dbu = layout.dbu
    step = max(1, round(GRID_NM / 1000 / dbu))
    tap = db.Region(top.begin_shapes_rec(layout.layer(*TAP))).merged(True, 0)
    loops = [polygon for polygon in tap.each() if polygon.holes()]
    pieces = db.Region([polygon for polygon in tap.each() if not polygon.holes()])
    findings = []

    # Report a cell without any tap shape
    if tap.is_empty():
        findings.append(f"guard ring open: {cell} no tap ring on {TAP[0]}/{TAP[1]}, "
                        f"cell from {span([top.bbox()], dbu)}")

    # Report the corners that touch at a point, then bridge them
    touches = find_touches(pieces, step)
    for touch in touches:
        findings.append(f"guard ring open: {cell} tap gap at {center(touch, dbu)}, where two corners touch")
    bridged = (pieces + db.Region(touches)).merged(True, 0)

    # Report the gaps of the open pieces, and the pieces that no closing makes a loop
    still_open = db.Region([polygon for polygon in bridged.each() if not polygon.holes()])
    gaps, unclosed = find_gaps(still_open, step)
    for size, bridges in gaps:
        for bridge in bridges:
            findings.append(f"guard ring open: {cell} tap gap at {center(bridge, dbu)}, "
                            f"closed by sizing {size * dbu * 1000:.0f} nm")
    for piece in unclosed.each():
        limit = max(piece.bbox().width(), piece.bbox().height())
        findings.append(f"guard ring open: {cell} tap at {center(piece.bbox(), dbu)} is no loop, "
                        f"and no sizing up to {limit * dbu:.3f} um closes it")

    # Report the units outside the hole of every closed ring
    holes = db.Region()
    for loop in loops:
        for index in range(loop.holes()):
            holes.insert(db.Polygon(list(loop.each_point_hole(index))))
    outside = [unit for unit in units if not (db.Region(unit.box) - holes).is_empty()]
    if outside:
        count = f"{len(outside)} {'unit' if len(outside) == 1 else 'units'}"
        findings.append(f"guard ring open: {cell} {count} outside every closed tap ring, "
                        f"from {span([unit.box for unit in outside], dbu)}")
    return len(loops), pieces.count(), findings


def check_cell(path):
    """Check one GDS file and return its CellReport, or raise CheckError."""
    layout, top = read_layout(path)
    cell = top.name
    nets = CellNets(layout, top)
    names = nets.read_labels(cell)
    units = nets.read_units(cell)
    closed_rings, open_taps, ring_findings = check_rings(layout, top, cell, units)
    if not units and not closed_rings and not open_taps:
        raise CheckError(f"{cell}: no units, neither a gate of poly over diffusion nor a capm shape, "
                         f"and no tap ring")
    nm_per_unit = Fraction(layout.dbu).limit_denominator(10 ** 9) * 1000

    # Sort the units into rows from the top and columns from the left
    rows = group(units, lambda unit: unit.box.bottom, lambda unit: unit.box.top)[::-1]
    rows = [sorted(row, key=lambda unit: unit.box.left + unit.box.right) for row in rows]
    columns = group(units, lambda unit: unit.box.left, lambda unit: unit.box.right)
    columns = [sorted(column, key=lambda unit: -(unit.box.bottom + unit.box.top)) for column in columns]

    # Compare the centroids of the halves
    report = CellReport(cell, units, rows, columns, [], closed_rings=closed_rings, open_taps=open_taps)
    for first, second in HALVES:
        if first not in names and second not in names:
            continue
        if first not in names or second not in names:
            have, lack = (first, second) if first in names else (second, first)
            raise CheckError(f"{cell}: label {have} without {lack}")
        halves = []
        for name in (first, second):
            members = [unit for unit in units if unit.control == name]
            if not members:
                raise CheckError(f"{cell}: no unit has {name} as its control net")
            halves.append(centroid(members, nm_per_unit))
        report.centroids.append(Centroids(first, second, *halves, common_centroid(cell)))

    # Report the row and column ends without a dummy
    def place(unit):
        x = (unit.box.left + unit.box.right) / 2 * layout.dbu
        y = (unit.box.bottom + unit.box.top) / 2 * layout.dbu
        return f"unit at ({x:.3f}, {y:.3f}) um"

    for number, row in enumerate(rows, 1):
        for end, unit in (("left", row[0]), ("right", row[-1])):
            if not unit.dummy:
                report.findings.append(f"dummy missing: {cell} row {number} {end} end, {place(unit)}")
    if len(rows) >= ARRAY_ROWS:
        for number, column in enumerate(columns, 1):
            for end, unit in (("top", column[0]), ("bottom", column[-1])):
                if not unit.dummy:
                    report.findings.append(f"dummy missing: {cell} column {number} {end} end, {place(unit)}")

    # Report the centroids of a common-centroid cell that lie apart
    for pair in report.centroids:
        if pair.judged and pair.apart:
            report.findings.append(
                f"centroid offset: {cell} {pair.first} to {pair.second} {pair.distance_nm / 1000:.4f} um "
                f"(x {float(pair.dx) / 1000:+.4f}, y {float(pair.dy) / 1000:+.4f} um), "
                f"more than {TOLERANCE_NM} nm")

    # Add the tap ring findings
    report.findings += ring_findings
    return report
