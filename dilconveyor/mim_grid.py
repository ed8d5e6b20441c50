"""Unit-cell array of MIM capacitors in two groups, with an optional ring of dummies."""

import math
import re
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from dilconveyor import magic
from dilconveyor.devices import ParameterError, format_size, on_grid, pdk_root
from dilconveyor.probe import Box, read_probe
from dilconveyor.rows import RING_WIDTH, RING_SPACE, VIA2_SIZE, VIA_SIZE, Artwork, draw_ring

# Generated unit and the cell's ports
MODEL = "sky130_fd_pr__cap_mim_m3_1"
PORTS = ("C1", "C2", "CB", "B")
GROUPS = {"1": "C1", "2": "C2"}
DUMMY = "D"

# GDS layers read from the generated unit
MET3 = (70, 20)
MET4 = (71, 20)
CAPM = (89, 44)

# Keep unrelated metal3 1340 nm from a cap, since Magic's full rules ask that much (capm.11)
MIM_TO_METAL3 = 1340

# Wiring sizes in nm
TRACK_WIDTH = 1600
TRACK_SPACE = 1600
VIA4_SIZE = 1180
STRAP_WIDTH = 2000
LABEL_SIZE = 400
VIA_GAP = 200
BRIDGE_OVERLAP = 300


@dataclass(frozen=True)
class MimUnit:
    """One placed capacitor: group 1, group 2 or a dummy, at a row and column of the whole grid."""

    kind: str
    row: int
    column: int
    x: int
    y: int

    @property
    def name(self):
        prefix = "DUMMY" if self.kind == DUMMY else GROUPS[self.kind]
        return f"{prefix}_{self.row}_{self.column}"


@dataclass(frozen=True)
class MimShape:
    """Where a generated unit lies when Magic places it at the origin."""

    capm: Box
    metal3: Box
    top_plate: Box
    end_contact: Box


@lru_cache(maxsize=None)
def mim_limits():
    """Read the generator's (wmin, wmax, lmin, lmax) of the unit from the kit's Magic script, in um."""
    path = pdk_root() / "libs.tech" / "magic" / "sky130A.tcl"
    if not path.is_file():
        raise ParameterError("PDK_ROOT", f"has no Magic script {path}")
    match = re.search(r"proc sky130::%s_defaults \{\} \{\s*return \{(.*?)\}" % MODEL, path.read_text(), re.S)
    if not match:
        raise ParameterError("PDK_ROOT", f"{path} has no defaults of {MODEL}")

    # Read the Tcl list of keys and values
    words = match.group(1).replace("\\\n", " ").split()
    values = dict(zip(words[::2], words[1::2]))
    try:
        return tuple(float(values[key]) for key in ("wmin", "wmax", "lmin", "lmax"))
    except (KeyError, ValueError) as error:
        raise ParameterError("PDK_ROOT", f"{path} gives no size limits of {MODEL}: {error}") from None


def check_grid(width, length, groups, dummy_ring):
    """Refuse a unit size, group rows or ring flag that the array cannot take."""
    wmin, wmax, lmin, lmax = mim_limits()
    for parameter, value, low, high in (("w", width, wmin, wmax), ("l", length, lmin, lmax)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ParameterError(parameter, f"must be a number of um, not {value!r}")
        if not on_grid(value):
            raise ParameterError(parameter, f"{value} um is off the layout grid")
        if not low - 1e-9 <= value <= high + 1e-9:
            raise ParameterError(parameter, f"{value} um is outside the generator's range, {low:g} to {high:g} um")

    # Check the rows of groups
    if not isinstance(groups, (list, tuple)) or not groups:
        raise ParameterError("groups", f"must be a list of at least one row, not {groups!r}")
    for row in groups:
        if not isinstance(row, str) or not row or set(row) - set(GROUPS):
            raise ParameterError("groups", f"row {row!r} must be a string of 1 and 2")
    if len({len(row) for row in groups}) != 1:
        raise ParameterError("groups", f"rows {list(groups)} are of unequal length")
    for group in GROUPS:
        if not any(group in row for row in groups):
            raise ParameterError("groups", f"{list(groups)} has no unit of group {group}")
    if not isinstance(dummy_ring, bool):
        raise ParameterError("dummy_ring", f"must be True or False, not {dummy_ring!r}")


def grid_kinds(groups, dummy_ring):
    """Return the rows of unit kinds, top row first, with the dummy ring around the groups."""
    if not dummy_ring:
        return [list(row) for row in groups]
    columns = len(groups[0]) + 2
    return [[DUMMY] * columns] + [[DUMMY, *row, DUMMY] for row in groups] + [[DUMMY] * columns]


def mim_parameters(width, length):
    """List the Magic generator's parameters for one unit."""
    return [("w", format_size(width)), ("l", format_size(length)), ("nx", "1"), ("ny", "1")]


def mim_netlist_lines(width, length, groups, dummy_ring):
    """Write the device lines of the array from its parameters alone, group 1, group 2, then the dummies."""
    check_grid(width, length, groups, dummy_ring)
    size = f"w={format_size(width)} l={format_size(length)}"
    kinds = [kind for row in grid_kinds(groups, dummy_ring) for kind in row]
    lines = []
    for group, net in GROUPS.items():
        for index in range(1, kinds.count(group) + 1):
            lines.append(f"X{net}_{index} {net} CB {MODEL} {size}")
    for index in range(1, kinds.count(DUMMY) + 1):
        lines.append(f"XDUMMY{index} B B {MODEL} {size}")
    return lines


def read_mim(gds_path):
    """Read the cap, bottom plate and both fourth-metal shapes of a probe GDS in nm."""
    _, (capms, metals3, metals4) = read_probe(gds_path, (CAPM, MET3, MET4))
    if len(capms) != 1 or len(metals3) != 1 or len(metals4) != 2:
        raise magic.MagicError(f"probe found {len(capms)} capm, {len(metals3)} metal3 and {len(metals4)} "
                               f"metal4 shapes, expected 1, 1 and 2")

    # Take the top plate as the fourth metal over the cap
    capm = capms[0]
    plates = [box for box in metals4 if box.left < capm.right and box.right > capm.left]
    contacts = [box for box in metals4 if box.left >= capm.right]
    if len(plates) != 1 or len(contacts) != 1:
        raise magic.MagicError(f"probe could not tell the top plate from the end contact: {metals4}")
    return MimShape(capm, metals3[0], plates[0], contacts[0])


def probe_mim(width, length, run_dir):
    """Generate one unit in Magic and return its shapes."""
    gds = "probe.gds"
    script = magic.render("probe_device.tcl.j2", cell="probe", model=MODEL, gds=gds,
                          parameters=mim_parameters(width, length))
    magic.run(script, run_dir)
    return read_mim(Path(run_dir) / gds)


def square(center_x, center_y, size):
    """Return a square box around a centre."""
    half = size // 2
    return Box(center_x - half, center_y - half, center_x - half + size, center_y - half + size)


def tie_to_ring(art, center, edge, side, inner):
    """Run a dummy's bottom plate across the ring on metal3 and drop it to the ring's first metal.

    The strip leaves the unit's metal3 at edge towards side (top, bottom, left or right), centred on center.
    """
    # Find the middle and the outer edge of the ring on that side
    sign = 1 if side in ("top", "right") else -1
    middle = {"top": inner.top, "bottom": inner.bottom, "left": inner.left, "right": inner.right}[side]
    middle += sign * RING_WIDTH // 2
    low, high = sorted((edge, middle + sign * RING_WIDTH // 2))

    # Lay the strip, then a via2 and a via1 side by side along the ring on a metal2 pad
    via2 = (center - VIA_GAP // 2 - VIA2_SIZE, center - VIA_GAP // 2)
    via1 = (center + VIA_GAP // 2, center + VIA_GAP // 2 + VIA_SIZE)
    across2 = (middle - VIA2_SIZE // 2, middle + VIA2_SIZE // 2)
    shapes = [("metal3", (center - STRAP_WIDTH // 2, center + STRAP_WIDTH // 2), (low, high)),
              ("metal2", (via2[0], via1[1]), across2),
              ("via2", via2, across2),
              ("via1", via1, (middle - VIA_SIZE // 2, middle + VIA_SIZE // 2))]
    for layer, (along_low, along_high), (across_low, across_high) in shapes:
        if side in ("top", "bottom"):
            art.paint.append((layer, Box(along_low, across_low, along_high, across_high)))
        else:
            art.paint.append((layer, Box(across_low, along_low, across_high, along_high)))


def draw_mim_grid(width, length, groups, dummy_ring, run_dir):
    """Place the units in a grid and wire the two groups, the common bottom plate and the dummies.

    Every active unit shares one bottom plate on metal3 (CB). Each active row carries a track of
    each group on metal5 across its whole width, and each unit drops a via4 from its own group's
    track to its top plate, so that both groups see the same wiring. A bar at each side of the
    array joins the tracks of one group, C1 on the left and C2 on the right. Each dummy shorts its
    top plate to its bottom plate and runs the bottom plate out to the tap ring.
    """
    check_grid(width, length, groups, dummy_ring)
    shape = probe_mim(width, length, Path(run_dir) / "probe_mim")
    kinds = grid_kinds(groups, dummy_ring)
    rows, columns = len(kinds), len(kinds[0])

    # Space the units so that the metal3 of one keeps clear of the cap of the next
    capm, metal3 = shape.capm, shape.metal3
    pitch_x = max(metal3.right - capm.left, capm.right - metal3.left) + MIM_TO_METAL3
    pitch_y = max(metal3.top - capm.bottom, capm.top - metal3.bottom) + MIM_TO_METAL3

    # Leave room for two metal5 tracks over each row and a space between rows
    pitch_y = max(pitch_y, 2 * TRACK_WIDTH + 2 * TRACK_SPACE)

    # Place the units, top row first
    art = Artwork()
    for row, line in enumerate(kinds):
        for column, kind in enumerate(line):
            art.units.append(MimUnit(kind, row, column, column * pitch_x, (rows - 1 - row) * pitch_y))
    grid = {(unit.row, unit.column): unit for unit in art.units}
    first = 1 if dummy_ring else 0
    active_rows = range(first, rows - first)
    active_columns = range(first, columns - first)
    center_x = (capm.left + capm.right) // 2
    center_y = (capm.bottom + capm.top) // 2

    # Join the bottom plates of the active units on metal3, around the caps
    left_unit, right_unit = grid[(first, first)], grid[(first, columns - 1 - first)]
    for row in active_rows:
        for column in active_columns[:-1]:
            unit, neighbour = grid[(row, column)], grid[(row, column + 1)]
            art.paint.append(("metal3", Box(unit.x + metal3.right, unit.y + metal3.bottom,
                                            neighbour.x + metal3.left, unit.y + metal3.top)))
        if row + 1 in active_rows:
            above, below = grid[(row, first)], grid[(row + 1, first)]
            art.paint.append(("metal3", Box(left_unit.x + metal3.left, below.y + metal3.top,
                                            right_unit.x + metal3.right, above.y + metal3.bottom)))

    # Run the tracks of both groups over each active row, group 1 above group 2
    bar_x = {"C1": left_unit.x - pitch_x + center_x, "C2": right_unit.x + pitch_x + center_x}
    half = TRACK_WIDTH // 2
    spans = {"C1": (bar_x["C1"] - half, bar_x["C2"] - half - TRACK_SPACE),
             "C2": (bar_x["C1"] + half + TRACK_SPACE, bar_x["C2"] + half)}
    track_y = {"C1": [], "C2": []}
    for row in active_rows:
        middle = grid[(row, first)].y + center_y
        rows_y = {"C1": middle + TRACK_WIDTH, "C2": middle - TRACK_WIDTH}
        for net, y in rows_y.items():
            track_y[net].append(y)
            art.paint.append(("metal5", Box(spans[net][0], y - half, spans[net][1], y + half)))

        # Drop each unit's via4 from its own track, on a metal4 stub from the middle of its top plate
        for column in active_columns:
            unit = grid[(row, column)]
            x, y = unit.x + center_x, rows_y[GROUPS[unit.kind]]
            via = square(x, y, VIA4_SIZE)
            art.paint.append(("metal4", Box(via.left, min(via.bottom, unit.y + center_y),
                                            via.right, max(via.top, unit.y + center_y))))
            art.paint.append(("via4", via))

    # Join the tracks of each group with a bar at its side
    bars = {}
    for net, x in bar_x.items():
        bars[net] = Box(x - half, min(track_y[net]) - half, x + half, max(track_y[net]) + half)
        art.paint.append(("metal5", bars[net]))

    # Find the inner edge of the ring around the units and the bars
    corner_low, corner_high = grid[(rows - 1, 0)], grid[(0, columns - 1)]
    core = Box(min(corner_low.x + metal3.left, bars["C1"].left), corner_low.y + metal3.bottom,
               max(corner_high.x + metal3.right, bars["C2"].right), corner_high.y + metal3.top)
    inner = Box(core.left - RING_SPACE, core.bottom - RING_SPACE, core.right + RING_SPACE, core.top + RING_SPACE)

    # Tie each dummy wholly to the ring, its top plate shorted to its end contact on metal4
    plate, contact = shape.top_plate, shape.end_contact
    for unit in art.units:
        if unit.kind != DUMMY:
            continue
        art.paint.append(("metal4", Box(unit.x + plate.right - BRIDGE_OVERLAP, unit.y + plate.bottom,
                                        unit.x + contact.left + BRIDGE_OVERLAP, unit.y + plate.top)))
        if unit.row == 0:
            tie_to_ring(art, unit.x + center_x, unit.y + metal3.top, "top", inner)
        elif unit.row == rows - 1:
            tie_to_ring(art, unit.x + center_x, unit.y + metal3.bottom, "bottom", inner)
        elif unit.column == 0:
            tie_to_ring(art, unit.y + center_y, unit.x + metal3.left, "left", inner)
        else:
            tie_to_ring(art, unit.y + center_y, unit.x + metal3.right, "right", inner)

    # Label the group ports on their bars and the bottom plate beside the first active cap
    for net, bar in bars.items():
        art.labels.append((net, "metal5", square(bar.left + half, bar.bottom + half, LABEL_SIZE)))
    first_unit = grid[(first, first)]
    label_x = first_unit.x + (capm.right + contact.left) // 2
    label = square(label_x, first_unit.y + center_y, LABEL_SIZE)
    art.paint.append(("metal3", label))
    art.labels.append(("CB", "metal3", label))

    # Draw the substrate tap ring, which labels B
    draw_ring(art, inner)
    return art
