"""Layout checker: dummies, centroids, tap rings and refused inputs."""

import re
import shutil
import subprocess
import sys
from fractions import Fraction

import klayout.db as db
import pytest

from conftest import ROOT
from dilconveyor.check import TOLERANCE_NM, CheckError, check_cell
from dilconveyor.sets import PARAMETER_SETS

# Closed tap rings of each built cell. A guard ring around a cell adds its own to the cell's.
BUILT_RINGS = {cell.name: 2 if getattr(cell, "enclose", None) else 1 for cell in PARAMETER_SETS}

# Drawn layers of the test cells
LAYER = {
    "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44), "li1": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "met1_label": (68, 5), "met3": (70, 20), "met3_label": (70, 5),
    "via3": (70, 44), "met4": (71, 20), "met4_label": (71, 5), "capm": (89, 44),
}

# Sizes of a drawn MOS unit in nm
WIDTH = 2000
LENGTH = 600
PITCH = 2500
ROW_PITCH = 9000
CONTACT = 170
STRIP = 300

# Tracks above a row for the gates and below it for the diffusions, as offsets from the row in nm
TRACKS_ABOVE = {"G1": WIDTH + 1200, "G2": WIDTH + 1800, "B": WIDTH + 2400}
TRACKS_BELOW = {"S": -1000, "D1": -1600, "D2": -2200, "B": -2800}

# Gate, left and right nets of each unit kind
KINDS = {
    "A": ("G1", "S", "D1"),
    "B": ("G2", "S", "D2"),
    "D": ("B", "B", "B"),
    "X": ("B", "S", "B"),
}

# Sizes of a drawn MIM unit in nm
MIM_PITCH = 5000

# Top and bottom plate nets of each MIM unit kind
MIM_KINDS = {"1": ("C1", "CB"), "2": ("C2", "CB"), "D": ("B", "B"), "E": ("B", "CB")}

# Tap ring of the test cells, in nm: its clearance around what it encloses, its width and the
# space between two rings
RING_CLEARANCE = 1000
RING_WIDTH = 500
RING_SPACE = 400

# Place of a gap in a ring finding, in um
GAP_PLACE = re.compile(r"tap gap at \((-?[0-9.]+), (-?[0-9.]+)\) um")

# Largest distance of a reported gap from the drawn one, in um
GAP_SLACK_UM = 0.003


def box(cell, layout, layer, left, bottom, right, top):
    """Draw one box."""
    cell.shapes(layout.layer(*LAYER[layer])).insert(db.Box(left, bottom, right, top))


def label(cell, layout, layer, name, x, y):
    """Write one label."""
    cell.shapes(layout.layer(*LAYER[layer])).insert(db.Text(name, db.Trans(x, y)))


def contact(cell, layout, layer, x, y):
    """Draw a square cut centred on a point."""
    half = CONTACT // 2
    box(cell, layout, layer, x - half, y - half, x + half, y + half)


def draw_frame(cell, layout, inner):
    """Draw a tap frame of four boxes around an inner box, as Magic draws a ring."""
    outer = inner.enlarged(RING_WIDTH, RING_WIDTH)
    box(cell, layout, "tap", outer.left, outer.bottom, inner.left, outer.top)
    box(cell, layout, "tap", inner.right, outer.bottom, outer.right, outer.top)
    box(cell, layout, "tap", inner.left, outer.bottom, inner.right, inner.bottom)
    box(cell, layout, "tap", inner.left, inner.top, inner.right, outer.top)


def draw_rings(cell, layout, count):
    """Draw concentric tap rings around everything drawn so far, the innermost first."""
    around = cell.bbox()
    for index in range(count):
        clearance = RING_CLEARANCE + index * (RING_WIDTH + RING_SPACE)
        draw_frame(cell, layout, around.enlarged(clearance, clearance))


def draw_pair(path, rows, shifts=None, lengths=None, labels=True, skip=(), subcell=False, rings=1):
    """Write a GDS of MOS units in rows, wired on first metal tracks with one label on each.

    A row is a string of unit kinds. Shifts move a unit by (dx, dy) nm and lengths set its gate
    length, both keyed by (row, column). Skip names the labels to leave out. Rings is the count
    of tap rings around the cell.
    """
    shifts, lengths = shifts or {}, lengths or {}
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(path.stem)
    track_left, track_right = -1000, max(len(row) for row in rows) * PITCH + 1000

    for row_index, row in enumerate(rows):
        base = -row_index * ROW_PITCH

        # Draw and label the tracks of the row
        for tracks in (TRACKS_ABOVE, TRACKS_BELOW):
            for name, offset in tracks.items():
                y = base + offset
                box(top, layout, "met1", track_left, y, track_right, y + STRIP)
                if labels and name not in skip:
                    label(top, layout, "met1_label", name, track_left + STRIP // 2, y + STRIP // 2)

        for column, kind in enumerate(row):
            dx, dy = shifts.get((row_index, column), (0, 0))
            length = lengths.get((row_index, column), LENGTH)
            x0, y0 = column * PITCH + dx, base + dy

            # Draw the device, in a subcell when asked
            device = layout.create_cell(f"device_{row_index}_{column}") if subcell else top
            box(device, layout, "diff", x0, y0, x0 + 1000 + length, y0 + WIDTH)
            box(device, layout, "poly", x0 + 500, y0 - 400, x0 + 500 + length, y0 + WIDTH + 800)
            if subcell:
                top.insert(db.CellInstArray(device.cell_index(), db.Trans()))

            # Run the gate up to its track
            gate, left, right = KINDS[kind]
            gate_x = x0 + 500 + length // 2
            track = base + TRACKS_ABOVE[gate]
            contact(device, layout, "licon", gate_x, y0 + WIDTH + 535)
            box(top, layout, "li1", gate_x - 150, y0 + WIDTH + 400, gate_x + 150, track + STRIP)
            contact(top, layout, "mcon", gate_x, track + STRIP // 2)

            # Run both diffusion sides down to their tracks
            for net, side_x in ((left, x0 + 250), (right, x0 + 750 + length)):
                track = base + TRACKS_BELOW[net]
                contact(device, layout, "licon", side_x, y0 + WIDTH // 2)
                box(top, layout, "li1", side_x - 150, track, side_x + 150, y0 + WIDTH // 2 + 150)
                contact(top, layout, "mcon", side_x, track + STRIP // 2)
    draw_rings(top, layout, rings)
    layout.write(str(path))
    return path


def draw_mim(path, rows, rings=1):
    """Write a GDS of MIM units in rows, each plate labelled on its own metal.

    A dummy ties its top plate to its bottom plate through a via3 beside the capm shape.
    """
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(path.stem)
    for row_index, row in enumerate(rows):
        for column, kind in enumerate(row):
            x0, y0 = column * MIM_PITCH, -row_index * MIM_PITCH
            plate, bottom = MIM_KINDS[kind]

            # Draw the plates and the via3 on the capm shape
            box(top, layout, "met3", x0, y0, x0 + 4000, y0 + 4000)
            box(top, layout, "capm", x0 + 500, y0 + 500, x0 + 3500, y0 + 3500)
            box(top, layout, "via3", x0 + 1500, y0 + 1500, x0 + 2500, y0 + 2500)
            box(top, layout, "met4", x0 + 1000, y0 + 1000, x0 + 3000, y0 + 3000)
            label(top, layout, "met3_label", bottom, x0 + 250, y0 + 250)

            # Tie a dummy's plates together beside the capm shape, else label the top plate
            if kind == "D":
                box(top, layout, "met4", x0 + 3000, y0 + 1000, x0 + 3900, y0 + 3000)
                box(top, layout, "via3", x0 + 3600, y0 + 1500, x0 + 3800, y0 + 1800)
            else:
                label(top, layout, "met4_label", plate, x0 + 2000, y0 + 2000)
    draw_rings(top, layout, rings)
    layout.write(str(path))
    return path


def draw_ring_alone(path):
    """Write a GDS of a tap ring around free space, with the bulk label on a met1 band."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(path.stem)
    box(top, layout, "met1", 0, 0, 10000, RING_WIDTH)
    label(top, layout, "met1_label", "B", 5000, RING_WIDTH // 2)
    draw_frame(top, layout, db.Box(RING_WIDTH, RING_WIDTH, 10000 - RING_WIDTH, 10000 - RING_WIDTH))
    layout.write(str(path))
    return path


def cut_gap(path, width, ring=0, side="right", bridges=()):
    """Cut a gap across one side of a tap ring, draw bridges across it and return its centre in um.

    Ring counts from the innermost, and the gap of a width in nm lies at the middle of the side.
    Bridges name the layers to draw across the gap.
    """
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell(path.stem)
    top.flatten(-1, True)
    shapes = top.shapes(layout.layer(*LAYER["tap"]))
    frames = sorted(db.Region(shapes).merged().each(), key=lambda polygon: polygon.bbox().area())
    frame = frames[ring]
    outer = frame.bbox()

    # Cut the gap out of the tap across the whole side
    bottom = (outer.bottom + outer.top) // 2
    across = round(width / 1000 / layout.dbu)
    band = db.Region(frame) & db.Region(db.Box(outer.left, bottom, outer.right, bottom + across))
    sides = sorted((polygon.bbox() for polygon in band.each()), key=lambda piece: piece.left)
    gap = sides[-1] if side == "right" else sides[0]
    tap = db.Region(shapes) - db.Region(gap)
    shapes.clear()
    shapes.insert(tap)

    # Draw the bridges
    for layer in bridges:
        box(top, layout, layer, gap.left, gap.bottom - 200, gap.right, gap.top + 200)
    layout.write(str(path))
    return (gap.left + gap.right) / 2 * layout.dbu, (gap.bottom + gap.top) / 2 * layout.dbu


def gap_places(report):
    """Return the places in um of the gaps that a report names."""
    return [(float(x), float(y)) for line in report.findings for x, y in GAP_PLACE.findall(line)]


def near(place, expected):
    """Tell whether a reported place lies within the slack of an expected one."""
    return all(abs(got - want) <= GAP_SLACK_UM for got, want in zip(place, expected))


def redraw(path, draw):
    """Read a test GDS, let a function draw more into its top cell, and write it back."""
    layout = db.Layout()
    layout.read(str(path))
    draw(layout.top_cell(), layout)
    layout.write(str(path))


def run_check(path):
    """Check one file and print what the checker found."""
    report = check_cell(path)
    print(f"{report.cell}: {len(report.units)} units, {len(report.rows)} rows, {report.dummies} dummies, "
          f"{report.closed_rings} closed tap rings, {report.open_taps} open tap shapes")
    for pair in report.centroids:
        print(f"  {pair.first} to {pair.second}: {pair.distance_nm:.3f} nm")
    for line in report.findings:
        print(f"  {line}")
    return report


def refused(path):
    """Return the message of the CheckError that a file raises."""
    with pytest.raises(CheckError) as caught:
        check_cell(path)
    print(f"refused: {caught.value}")
    return str(caught.value)


def test_clean_pair(tmp_path):
    """A common-centroid pair with dummies at both ends has no finding."""
    report = run_check(draw_pair(tmp_path / "ccpair_clean.gds", ["DABBAD"]))
    assert report.findings == []
    assert (len(report.units), len(report.rows), report.dummies) == (6, 1, 2)
    assert [pair.distance_nm for pair in report.centroids] == [0]


def test_clean_pair_in_subcells(tmp_path):
    """Devices drawn in subcells are flattened into the top cell."""
    report = run_check(draw_pair(tmp_path / "ccpair_nested.gds", ["DABBAD"], subcell=True))
    assert report.findings == []
    assert (len(report.units), report.dummies) == (6, 2)


def test_two_rows_need_no_column_dummies(tmp_path):
    """A cell of two rows is no array, so its column ends may be active units."""
    report = run_check(draw_pair(tmp_path / "ccpair_two_rows.gds", ["DABBAD", "DBAABD"]))
    assert report.findings == []
    assert (len(report.rows), len(report.columns), report.dummies) == (2, 6, 4)


def test_centroid_just_within(tmp_path):
    """Half G1 off by exactly the tolerance passes."""
    shift = 2 * TOLERANCE_NM
    report = run_check(draw_pair(tmp_path / "ccpair_within.gds", ["DABBAD"], shifts={(0, 1): (shift, 0)}))
    assert report.centroids[0].distance_nm == TOLERANCE_NM
    assert report.findings == []


def test_centroid_just_past(tmp_path):
    """Half G1 off by 1.118 times the tolerance is reported with its x and y parts."""
    shift = 2 * TOLERANCE_NM
    report = run_check(draw_pair(tmp_path / "ccpair_past.gds", ["DABBAD"], shifts={(0, 1): (shift, TOLERANCE_NM)}))
    pair = report.centroids[0]
    assert (pair.dx, pair.dy) == (-TOLERANCE_NM, Fraction(-TOLERANCE_NM, 2))
    assert report.findings == [
        f"centroid offset: ccpair_past G1 to G2 {pair.distance_nm / 1000:.4f} um "
        f"(x {-TOLERANCE_NM / 1000:+.4f}, y {-TOLERANCE_NM / 2000:+.4f} um), more than {TOLERANCE_NM} nm"]


@pytest.mark.parametrize("moved, column, sign", [("G1", 1, -1), ("G2", 2, 1)])
def test_centroid_either_half_moved(tmp_path, moved, column, sign):
    """Moving either half by 3 nm is reported, with the x part pointing from G1 to G2."""
    report = run_check(draw_pair(tmp_path / f"ccpair_moved_{moved}.gds", ["DABBAD"], shifts={(0, column): (3, 0)}))
    pair = report.centroids[0]
    assert (pair.dx, pair.dy) == (Fraction(3, 2) * sign, 0)
    assert len(report.findings) == 1
    assert report.findings[0].startswith(f"centroid offset: ccpair_moved_{moved} G1 to G2 0.0015 um (x {sign * 0.0015:+.4f},")


def test_centroid_by_hand(tmp_path):
    """The G1 centroid of two unequal gates matches a hand calculation.

    The A gates are 400 nm long at x 3000 to 3400 and 800 nm long at x 5500 to 6300, both 2000 nm
    wide from y 0. Their centroid is at x (800000 * 3200 + 1600000 * 5900) / 2400000 = 5000 nm
    and y 1000 nm. The B gate of 600 nm lies at x 8000 to 8600, 3300 nm to the right.
    """
    report = run_check(draw_pair(tmp_path / "ccpair_hand.gds", ["DAABD"], lengths={(0, 1): 400, (0, 2): 800}))
    pair = report.centroids[0]
    assert pair.first_at == (5000, 1000)
    assert pair.second_at == (8300, 1000)
    assert report.findings == ["centroid offset: ccpair_hand G1 to G2 3.3000 um (x +3.3000, y +0.0000 um), "
                               f"more than {TOLERANCE_NM} nm"]


def test_matched_pair_not_judged(tmp_path):
    """A matched pair's halves lie side by side, so their distance is printed but not reported."""
    report = run_check(draw_pair(tmp_path / "pair_side.gds", ["DAABBD"]))
    pair = report.centroids[0]
    assert (pair.dx, pair.dy, pair.judged) == (2 * PITCH, 0, False)
    assert report.findings == []


# Cells in two tap rings, named as guard rings around a cell, and whether their halves are judged
RINGED_NAMES = [
    pytest.param("sub_ring_w1_c1_around_ccpair_x", True, id="around-ccpair"),
    pytest.param("nwell_ring_w2_c3_around_array_x", True, id="around-array"),
    pytest.param("sub_ring_w1_c1_around_pair_x", False, id="around-pair"),
    pytest.param("sub_ring_w1_c1_around_mirror_x", False, id="around-mirror"),
    pytest.param("ring_array_x", False, id="no-around"),
]


@pytest.mark.parametrize("name, judged", RINGED_NAMES)
def test_ringed_centroid_within(tmp_path, name, judged):
    """A ringed cell with half G1 off by exactly the tolerance passes, judged as its enclosed cell's name says."""
    shift = 2 * TOLERANCE_NM
    report = run_check(draw_pair(tmp_path / f"{name}.gds", ["DABBAD"], shifts={(0, 1): (shift, 0)}, rings=2))
    pair = report.centroids[0]
    assert (pair.distance_nm, pair.judged, report.closed_rings) == (TOLERANCE_NM, judged, 2)
    assert report.findings == []


@pytest.mark.parametrize("name, judged", RINGED_NAMES)
def test_ringed_centroid_just_past(tmp_path, name, judged):
    """A ringed cell with half G1 just past the tolerance is reported only around a common-centroid cell."""
    shift = 2 * TOLERANCE_NM
    report = run_check(draw_pair(tmp_path / f"{name}.gds", ["DABBAD"], shifts={(0, 1): (shift, TOLERANCE_NM)},
                                 rings=2))
    pair = report.centroids[0]
    assert pair.judged == judged
    if judged:
        assert report.findings == [
            f"centroid offset: {name} G1 to G2 {pair.distance_nm / 1000:.4f} um "
            f"(x {-TOLERANCE_NM / 1000:+.4f}, y {-TOLERANCE_NM / 2000:+.4f} um), more than {TOLERANCE_NM} nm"]
    else:
        assert report.findings == []


def test_ringed_mim_centroid_past(tmp_path):
    """A MIM array in a guard ring with its C1 and C2 units out of balance is reported."""
    report = run_check(draw_mim(tmp_path / "sub_ring_w2_c3_around_array_mim_x.gds", ["D1122D"], rings=2))
    pair = report.centroids[0]
    assert (pair.first, pair.second, pair.judged, report.closed_rings) == ("C1", "C2", True, 2)
    assert report.findings == [
        f"centroid offset: sub_ring_w2_c3_around_array_mim_x C1 to C2 {pair.distance_nm / 1000:.4f} um "
        f"(x {MIM_PITCH * 2 / 1000:+.4f}, y +0.0000 um), more than {TOLERANCE_NM} nm"]


def test_dummy_missing_left(tmp_path):
    """A row that begins with an active unit is reported at its left end."""
    report = run_check(draw_pair(tmp_path / "left.gds", ["ABBAD"]))
    assert report.findings == ["dummy missing: left row 1 left end, unit at (0.800, 1.000) um"]


def test_dummy_missing_right(tmp_path):
    """A row that ends with an active unit is reported at its right end."""
    report = run_check(draw_pair(tmp_path / "right.gds", ["DABBA"]))
    assert report.findings == ["dummy missing: right row 1 right end, unit at (10.800, 1.000) um"]


def test_dummy_missing_column_top(tmp_path):
    """An array of three rows with a half-tied unit atop a column is reported at that column."""
    report = run_check(draw_pair(tmp_path / "top.gds", ["DDXDDD", "DABBAD", "DDDDDD"]))
    assert report.findings == ["dummy missing: top column 3 top end, unit at (5.800, 1.000) um"]


def test_dummy_missing_column_bottom(tmp_path):
    """An array of three rows with a half-tied unit below a column is reported at that column."""
    report = run_check(draw_pair(tmp_path / "bottom.gds", ["DDDDDD", "DABBAD", "DDDXDD"]))
    assert report.findings == ["dummy missing: bottom column 4 bottom end, unit at (8.300, -17.000) um"]


def test_clean_mim_row(tmp_path):
    """A MIM row of C1 and C2 in common centroid with tied dummies has no finding."""
    report = run_check(draw_mim(tmp_path / "array_mim.gds", ["D1221D"]))
    assert report.findings == []
    assert [(pair.first, pair.second, pair.distance_nm) for pair in report.centroids] == [("C1", "C2", 0)]
    assert report.dummies == 2


def test_mim_dummy_missing(tmp_path):
    """A MIM unit on the bulk whose bottom plate is elsewhere is no dummy."""
    report = run_check(draw_mim(tmp_path / "array_mim_end.gds", ["D1221E"]))
    assert report.findings == ["dummy missing: array_mim_end row 1 right end, unit at (27.000, 2.000) um"]


def test_missing_gds(tmp_path):
    """A file that does not exist fails."""
    assert "no such GDS file" in refused(tmp_path / "absent.gds")


def test_garbage_gds(tmp_path):
    """A file of garbage bytes fails."""
    path = tmp_path / "garbage.gds"
    path.write_bytes(bytes(range(7, 250)) * 4)
    assert "not a GDS file" in refused(path)


def test_truncated_gds(tmp_path):
    """A GDS cut short fails."""
    path = draw_pair(tmp_path / "cut.gds", ["DABBAD"])
    path.write_bytes(path.read_bytes()[:300])
    assert "unreadable GDS" in refused(path)


def test_no_labels(tmp_path):
    """A cell without port labels fails."""
    assert "no port labels" in refused(draw_pair(tmp_path / "bare.gds", ["DABBAD"], labels=False))


def test_no_bulk_label(tmp_path):
    """A cell without the bulk label fails."""
    assert "no bulk label B" in refused(draw_pair(tmp_path / "nobulk.gds", ["DABBAD"], skip={"B"}))


def test_stray_label(tmp_path):
    """A label off every conductor of its layer fails."""
    path = draw_pair(tmp_path / "stray.gds", ["DABBAD"])
    redraw(path, lambda cell, layout: label(cell, layout, "met1_label", "S", 0, -20000))
    assert "label on no conductor: S at (0.000, -20.000) um on met1" in refused(path)


def test_no_units(tmp_path):
    """A cell of labelled metal alone fails."""
    path = tmp_path / "empty.gds"
    layout = db.Layout()
    top = layout.create_cell("empty")
    box(top, layout, "met1", 0, 0, 1000, 1000)
    label(top, layout, "met1_label", "B", 500, 500)
    layout.write(str(path))
    assert "no units" in refused(path)


def test_one_half_unlabelled(tmp_path):
    """A cell with G1 but no G2 label fails."""
    assert "label G1 without G2" in refused(draw_pair(tmp_path / "half.gds", ["DABBAD"], skip={"G2"}))


def test_gate_with_one_side(tmp_path):
    """A poly that covers the end of a diffusion makes a gate with one side, which fails."""
    path = draw_pair(tmp_path / "oneside.gds", ["DABBAD"])
    redraw(path, lambda cell, layout: box(cell, layout, "poly", 1400, -400, 1700, WIDTH + 400))
    assert "the gate at (1.500, 1.000) um has diffusion on 1 side, not on 2" in refused(path)


def test_capacitor_without_bottom_plate(tmp_path):
    """A capm shape with no met3 under it fails."""
    path = tmp_path / "floating.gds"
    layout = db.Layout()
    top = layout.create_cell("floating")
    box(top, layout, "capm", 0, 0, 3000, 3000)
    box(top, layout, "via3", 1000, 1000, 2000, 2000)
    box(top, layout, "met4", 500, 500, 2500, 2500)
    label(top, layout, "met4_label", "B", 1500, 1500)
    layout.write(str(path))
    assert "the capm shape at (1.500, 1.500) um has no met3 under it" in refused(path)


def test_two_names_on_one_net(tmp_path):
    """Two port names on one net fail."""
    path = draw_pair(tmp_path / "short.gds", ["DABBAD"])
    redraw(path, lambda cell, layout: label(cell, layout, "met1_label", "S", 0, TRACKS_ABOVE["G1"] + STRIP // 2))
    assert "lie on one net" in refused(path)


def test_half_without_units(tmp_path):
    """A G1 label with no gate on its net fails."""
    assert "no unit has G1 as its control net" in refused(draw_pair(tmp_path / "nog1.gds", ["DBBD"]))


def test_no_top_cell(tmp_path):
    """A file of two top cells, neither named after it, fails."""
    path = tmp_path / "two.gds"
    layout = db.Layout()
    layout.create_cell("first")
    layout.create_cell("second")
    layout.write(str(path))
    assert "no cell named two and 2 top cells" in refused(path)


def test_closed_ring(tmp_path):
    """A pair in one closed tap ring has no ring finding."""
    report = run_check(draw_pair(tmp_path / "ring_closed.gds", ["DABBAD"]))
    assert (report.closed_rings, report.open_taps) == (1, 0)
    assert report.findings == []


@pytest.mark.parametrize("width, side, sizing", [(5, "right", 5), (1000, "left", 640)])
def test_ring_gap(tmp_path, width, side, sizing):
    """A gap of one grid step, or of 1 um, in one side is reported at its place."""
    path = draw_pair(tmp_path / f"ring_gap_{width}.gds", ["DABBAD"])
    place = cut_gap(path, width, side=side)
    report = run_check(path)
    assert (report.closed_rings, report.open_taps) == (0, 1)
    assert len(report.findings) == 2
    assert report.findings[0].startswith(f"guard ring open: ring_gap_{width} tap gap at ")
    assert report.findings[0].endswith(f", closed by sizing {sizing} nm")
    assert near(gap_places(report)[0], place)
    assert report.findings[1].startswith(f"guard ring open: ring_gap_{width} 6 units outside every closed tap ring,")


@pytest.mark.parametrize("bridges", [("diff",), ("li1",), ("met1",), ("diff", "li1", "met1")])
def test_ring_gap_bridged(tmp_path, bridges):
    """A gap that another layer bridges stays open, since only the tap layer counts."""
    path = draw_pair(tmp_path / f"ring_bridged_{'_'.join(bridges)}.gds", ["DABBAD"])
    place = cut_gap(path, 5, bridges=bridges)
    report = run_check(path)
    assert report.closed_rings == 0
    assert len(gap_places(report)) == 1
    assert near(gap_places(report)[0], place)


@pytest.mark.parametrize("left, right", [(5, 1000), (1000, 5)])
def test_ring_two_gaps(tmp_path, left, right):
    """A ring cut on both sides falls apart in two, and both gaps are reported at their places."""
    path = draw_pair(tmp_path / f"ring_two_gaps_{left}.gds", ["DABBAD"])
    places = [cut_gap(path, left, side="left"), cut_gap(path, right, side="right")]
    report = run_check(path)
    assert (report.closed_rings, report.open_taps) == (0, 2)
    found = gap_places(report)
    assert len(found) == 2
    assert all(any(near(place, expected) for place in found) for expected in places)


def test_ring_corner_touch(tmp_path):
    """Two sides that touch only at a corner leave the ring open there."""
    path = draw_pair(tmp_path / "ring_corner.gds", ["DABBAD"], rings=0)
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    inner = top.bbox().enlarged(RING_CLEARANCE, RING_CLEARANCE)
    draw_frame(top, layout, inner)

    # Move the right side up by the ring width, so that it meets the bottom side at one corner
    shapes = top.shapes(layout.layer(*LAYER["tap"]))
    right = db.Box(inner.right, inner.bottom - RING_WIDTH, inner.right + RING_WIDTH, inner.top + RING_WIDTH)
    tap = db.Region(shapes) - db.Region(right) + db.Region(right.moved(0, RING_WIDTH))
    shapes.clear()
    shapes.insert(tap)
    layout.write(str(path))

    report = run_check(path)
    assert report.closed_rings == 0
    corner = (inner.right / 1000, inner.bottom / 1000)
    found = gap_places(report)
    assert found
    assert all(abs(x - corner[0]) <= GAP_SLACK_UM and abs(y - corner[1]) <= GAP_SLACK_UM for x, y in found)


def test_no_tap(tmp_path):
    """A pair without any tap is reported, and so are its units outside any ring."""
    report = run_check(draw_pair(tmp_path / "ring_none.gds", ["DABBAD"], rings=0))
    assert (report.closed_rings, report.open_taps) == (0, 0)
    assert report.findings == [
        "guard ring open: ring_none no tap ring on 65/44, cell from (-1.000, -2.800) to (16.000, 4.700) um",
        "guard ring open: ring_none 6 units outside every closed tap ring, "
        "from (0.500, 0.000) to (13.600, 2.000) um"]


def test_unit_outside_ring(tmp_path):
    """A closed ring around the first five units reports the sixth, which lies outside it."""
    path = draw_pair(tmp_path / "ring_short.gds", ["DABBAD"], rings=0)
    redraw(path, lambda cell, layout: draw_frame(cell, layout, db.Box(-1500, -3500, 11800, 5500)))
    report = run_check(path)
    assert (report.closed_rings, report.open_taps) == (1, 0)
    assert report.findings == [
        "guard ring open: ring_short 1 unit outside every closed tap ring, "
        "from (13.000, 0.000) to (13.600, 2.000) um"]


def test_tap_bar(tmp_path):
    """A tap bar on one side alone is no loop, and no sizing closes it."""
    path = draw_pair(tmp_path / "ring_bar.gds", ["DABBAD"], rings=0)
    redraw(path, lambda cell, layout: box(cell, layout, "tap", -1000, -4000, 16000, -3500))
    report = run_check(path)
    assert (report.closed_rings, report.open_taps) == (0, 1)
    assert report.findings[0] == ("guard ring open: ring_bar tap at (7.500, -3.750) um is no loop, "
                                  "and no sizing up to 17.000 um closes it")


def test_two_closed_rings(tmp_path):
    """A pair in two concentric closed rings has no ring finding."""
    report = run_check(draw_pair(tmp_path / "ring_two.gds", ["DABBAD"], rings=2))
    assert (report.closed_rings, report.open_taps) == (2, 0)
    assert report.findings == []


@pytest.mark.parametrize("ring", [0, 1])
def test_gap_in_one_of_two_rings(tmp_path, ring):
    """A gap in the inner or the outer of two rings is reported, while the other ring keeps the units in."""
    path = draw_pair(tmp_path / f"ring_two_gap_{ring}.gds", ["DABBAD"], rings=2)
    place = cut_gap(path, 5, ring=ring)
    report = run_check(path)
    assert (report.closed_rings, report.open_taps) == (1, 1)
    assert len(report.findings) == 1
    assert near(gap_places(report)[0], place)


def test_mim_ring(tmp_path):
    """A MIM row in a closed ring passes, and with a gap it is reported."""
    path = draw_mim(tmp_path / "array_mim_ring.gds", ["D1221D"])
    assert run_check(path).findings == []
    place = cut_gap(path, 5)
    assert near(gap_places(run_check(path))[0], place)


def test_ring_alone(tmp_path):
    """A ring around free space passes without units, and a gap in it is reported."""
    path = draw_ring_alone(tmp_path / "ring_alone.gds")
    report = run_check(path)
    assert (len(report.units), report.closed_rings, report.findings) == (0, 1, [])
    place = cut_gap(path, 5)
    report = run_check(path)
    assert len(report.findings) == 1
    assert near(gap_places(report)[0], place)


def test_ring_alone_garbled(tmp_path):
    """A ring cell cut short fails."""
    path = draw_ring_alone(tmp_path / "ring_cut.gds")
    path.write_bytes(path.read_bytes()[:200])
    assert "unreadable GDS" in refused(path)


def command(*arguments):
    """Run the check command and print its output."""
    result = subprocess.run([sys.executable, "-m", "dilconveyor.check", *map(str, arguments)],
                            cwd=ROOT, capture_output=True, text=True, timeout=120)
    print(result.stdout + result.stderr)
    return result


def test_command_fails_on_finding(tmp_path):
    """The command exits non-zero when a cell has a finding."""
    draw_pair(tmp_path / "ccpair_clean.gds", ["DABBAD"])
    draw_pair(tmp_path / "left.gds", ["ABBAD"])
    result = command(tmp_path)
    assert result.returncode == 1
    assert ("check: [2/2] left: 5 units in 1 row, 1 dummy, G1 to G2 0.0000 um (not judged), "
            "1 closed tap ring") in result.stdout
    assert "dummy missing: left row 1 left end" in result.stdout


def test_command_passes_clean_file(tmp_path):
    """The command exits zero on a clean file."""
    result = command(draw_pair(tmp_path / "ccpair_clean.gds", ["DABBAD"]))
    assert result.returncode == 0
    assert ("check: [1/1] ccpair_clean: 6 units in 1 row, 2 dummies, G1 to G2 0.0000 um, "
            "1 closed tap ring") in result.stdout
    assert result.stdout.rstrip().endswith("check: PASS")


def test_command_fails_on_error(tmp_path):
    """The command exits non-zero on a missing file and on a folder without GDS."""
    (tmp_path / "empty").mkdir()
    result = command(tmp_path / "absent.gds", tmp_path / "empty")
    assert result.returncode == 1
    assert "holds no GDS file" in result.stdout
    assert "no such GDS file" in result.stdout


def test_command_fails_on_garbled_ring(tmp_path):
    """The command exits non-zero on a ring cell cut short, beside a clean ring cell."""
    draw_ring_alone(tmp_path / "ring_alone.gds")
    path = draw_ring_alone(tmp_path / "ring_cut.gds")
    path.write_bytes(path.read_bytes()[:200])
    result = command(tmp_path)
    assert result.returncode == 1
    assert "check: [1/2] ring_alone: no units, no halves to compare, 1 closed tap ring" in result.stdout
    assert "check: [2/2] ring_cut.gds: error" in result.stdout
    assert "unreadable GDS" in result.stdout


@pytest.mark.magic
@pytest.mark.parametrize("name", [cell.name for cell in PARAMETER_SETS])
def test_built_cells(built_cells, name):
    """Every built cell has no finding, and has its closed tap rings."""
    assert name in built_cells
    report = run_check(ROOT / "build" / "gds" / f"{name}.gds")
    assert report.findings == []
    assert (report.closed_rings, report.open_taps) == (BUILT_RINGS[name], 0)


@pytest.mark.magic
@pytest.mark.parametrize("name", [cell.name for cell in PARAMETER_SETS])
def test_built_cells_with_gap(built_cells, tmp_path, name):
    """A gap of one grid step cut into the outer tap ring of a built cell is reported there.

    The li1 and met1 bands over the ring still bridge the gap, which must stay open.
    """
    assert name in built_cells
    path = tmp_path / f"{name}.gds"
    shutil.copy(ROOT / "build" / "gds" / f"{name}.gds", path)
    place = cut_gap(path, 5, ring=BUILT_RINGS[name] - 1)
    report = run_check(path)
    assert (report.closed_rings, report.open_taps) == (BUILT_RINGS[name] - 1, 1)
    assert len(gap_places(report)) == 1
    assert near(gap_places(report)[0], place)
