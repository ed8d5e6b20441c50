"""Rows of units over a shared track bundle, inside a tap ring."""

import math
from dataclasses import dataclass, field

from dilconveyor.devices import format_size
from dilconveyor.probe import Box, probe_device

# Wiring sizes in nm
TRACK_WIDTH = 320
TRACK_SPACE = 320
DROP_WIDTH = 320
VIA_SIZE = 320
VIA2_SIZE = 400
ROW_TO_TRACK = 400
RING_SPACE = 400
RING_WIDTH = 600
UNIT_GAP_MIN = 340
WELL_MARGIN = 200

# Contact bands of the tap ring in nm: the least inset from the ring's edges, and Magic's cut
# pitch, which puts 170 nm squares 170 nm apart for licon and 190 nm apart for mcon
CUT = 170
CONTACT_TAP_INSET = 130
VIA_TAP_INSET = 140
METAL_INSET = 80
CONTACT_PITCH = 340
MCON_PITCH = 360


# Nets of the two halves of a pair
HALVES = {
    "A": {"drain": "D1", "gate": "G1", "source": "S"},
    "B": {"drain": "D2", "gate": "G2", "source": "S"},
}
DUMMY = "D"


@dataclass
class Artwork:
    """What the cell template draws."""

    units: list = field(default_factory=list)
    paint: list = field(default_factory=list)
    labels: list = field(default_factory=list)
    outline: Box = None


@dataclass(frozen=True)
class Unit:
    """One placed device."""

    kind: str
    row: int
    column: int
    x: int
    y: int
    gate_side: str
    drain_side: str


def ring_layers(polarity, thick_oxide):
    """Return the Magic types of the tap ring for the bulk of a device kind."""
    if polarity == "p":
        return "nsubdiff", "nsubdiffcont"
    if thick_oxide:
        return "mvpsubdiff", "mvpsubdiffcont"
    return "psubdiff", "psubdiffcont"


def snap(value):
    """Round nm to the 5 nm grid."""
    return int(round(value / 5.0)) * 5


def draw_rows(device, width, length, rows, run_dir):
    """Place rows of A, B and dummy units and wire them as a pair.

    The first row lies above the track bundle with its gates on top. A second row lies below
    the bundle with its gates at the bottom, so that both rows share the drain and source tracks.
    """
    art = Artwork()
    shapes = {side: probe_device(device, width, length, side, run_dir / f"probe_{side}")
              for side in ("top", "bottom")[:len(rows)]}

    # Space the units so that their implants and oxide marks merge
    reference = shapes["top"]
    overhang = max(reference.diff.left - reference.extent.left, reference.extent.right - reference.diff.right)
    unit_gap = snap(max(UNIT_GAP_MIN, 2 * overhang - 30))
    pitch = reference.diff.width + unit_gap

    # Stack the bundle of source, drain and source tracks
    track_pitch = TRACK_WIDTH + TRACK_SPACE
    bundle = ["S", "D1", "D2", "S_low"]
    track_y = {name: -index * track_pitch for index, name in enumerate(bundle)}
    bundle_top = track_y["S"] + TRACK_WIDTH
    bundle_bottom = track_y["S_low"]

    # Place the rows on both sides of the bundle
    columns = max(len(row) for row in rows)
    row_boxes = []
    for index, row in enumerate(rows):
        side = "top" if index == 0 else "bottom"
        shape = shapes[side]
        if side == "top":
            origin_y = bundle_top + ROW_TO_TRACK + (shape.diff.bottom - shape.extent.bottom) - shape.diff.bottom
        else:
            origin_y = bundle_bottom - ROW_TO_TRACK - (shape.extent.top - shape.diff.top) - shape.diff.top
        for column, kind in enumerate(row):
            drain_side = "left" if kind == "B" else "right"
            art.units.append(Unit(kind, index, column, column * pitch, origin_y, side, drain_side))
        row_boxes.append(shape.extent.moved(0, origin_y))

    # Span every track over all columns
    span_left = reference.diff.left
    span_right = (columns - 1) * pitch + reference.diff.right

    # Draw the bundle
    source_bar_x = span_right + RING_SPACE
    for name, y in track_y.items():
        right = source_bar_x + VIA_SIZE if name.startswith("S") else span_right
        art.paint.append(("metal2", Box(span_left, y, right, y + TRACK_WIDTH)))
    art.paint.append(("metal1", Box(source_bar_x, track_y["S_low"], source_bar_x + VIA_SIZE, track_y["S"] + TRACK_WIDTH)))
    for name in ("S", "S_low"):
        art.paint.append(("via1", Box(source_bar_x, track_y[name], source_bar_x + VIA_SIZE, track_y[name] + TRACK_WIDTH)))

    # Draw the gate tracks beyond each row
    gate_tracks = {}
    for index, box in enumerate(row_boxes):
        for order, net in enumerate(("G1", "G2")):
            if index == 0:
                y = box.top + ROW_TO_TRACK + order * track_pitch
            else:
                y = box.bottom - ROW_TO_TRACK - order * track_pitch - TRACK_WIDTH
            gate_tracks[(index, net)] = y

    # Join the gate tracks of two rows on the third metal at the cell's sides
    bar_x = {"G1": span_left - RING_SPACE - VIA2_SIZE, "G2": source_bar_x + VIA_SIZE + RING_SPACE}
    for (index, net), y in gate_tracks.items():
        left, right = span_left, span_right
        if len(rows) > 1:
            left = min(left, bar_x[net])
            right = max(right, bar_x[net] + VIA2_SIZE)
        art.paint.append(("metal2", Box(left, y, right, y + TRACK_WIDTH)))
    if len(rows) > 1:
        overlap = (VIA2_SIZE - TRACK_WIDTH) // 2
        for net in ("G1", "G2"):
            low, high = sorted(gate_tracks[(index, net)] for index in range(2))
            x = bar_x[net]
            art.paint.append(("metal3", Box(x, low - overlap, x + VIA2_SIZE, high + TRACK_WIDTH + overlap)))
            for y in (low, high):
                art.paint.append(("via2", Box(x, y - overlap, x + VIA2_SIZE, y + TRACK_WIDTH + overlap)))

    # Find the inner edge of the ring
    gate_low = min(gate_tracks.values())
    gate_high = max(gate_tracks.values()) + TRACK_WIDTH
    core_left = span_left
    core_right = source_bar_x + VIA_SIZE
    if len(rows) > 1:
        core_left = bar_x["G1"]
        core_right = bar_x["G2"] + VIA2_SIZE
    core_left = min(core_left, min(box.left for box in row_boxes))
    core_right = max(core_right, max(box.right for box in row_boxes))
    inner = Box(core_left - RING_SPACE, min(gate_low, bundle_bottom) - RING_SPACE,
                core_right + RING_SPACE, max(gate_high, bundle_top) + RING_SPACE)

    # Wire each unit
    for unit in art.units:
        shape = shapes[unit.gate_side]
        diff = shape.diff.moved(unit.x, unit.y)
        terminals = {"left": shape.left_terminal.moved(unit.x, unit.y),
                     "right": shape.right_terminal.moved(unit.x, unit.y)}
        gate = shape.gate.moved(unit.x, unit.y)

        # Tie a dummy wholly to the ring
        if unit.kind == DUMMY:
            low = min(diff.bottom, gate.bottom)
            high = max(diff.top, gate.top)
            if unit.column == 0:
                art.paint.append(("metal1", Box(inner.left - RING_WIDTH // 2, low, diff.right, high)))
            else:
                art.paint.append(("metal1", Box(diff.left, low, inner.right + RING_WIDTH // 2, high)))
            continue

        # Drop the drain and source to their tracks
        nets = HALVES[unit.kind]
        source_side = "left" if unit.drain_side == "right" else "right"
        for terminal_side, net in ((unit.drain_side, nets["drain"]), (source_side, nets["source"])):
            strip = terminals[terminal_side]
            track = track_y[net] if unit.gate_side == "top" or net != "S" else track_y["S_low"]
            x = snap(strip.center_x - DROP_WIDTH // 2)

            # Run every drain drop across both drain tracks so that both halves see equal wiring
            if unit.gate_side == "top":
                end = track_y["D2"] if net != "S" else track
                art.paint.append(("metal1", Box(x, end, x + DROP_WIDTH, strip.top)))
            else:
                end = track_y["D1"] if net != "S" else track
                art.paint.append(("metal1", Box(x, strip.bottom, x + DROP_WIDTH, end + TRACK_WIDTH)))
            art.paint.append(("via1", Box(x, track, x + VIA_SIZE, track + TRACK_WIDTH)))

        # Run the gate to its track
        y = gate_tracks[(unit.row, nets["gate"])]
        x = snap(gate.center_x - DROP_WIDTH // 2)
        if unit.gate_side == "top":
            art.paint.append(("metal1", Box(x, gate.bottom, x + DROP_WIDTH, y + TRACK_WIDTH)))
        else:
            art.paint.append(("metal1", Box(x, y, x + DROP_WIDTH, gate.top)))
        art.paint.append(("via1", Box(x, y, x + VIA_SIZE, y + TRACK_WIDTH)))

    # Draw the tap ring
    draw_ring(art, inner, device.polarity, device.thick_oxide)

    # Label the ports on metal
    for name, y in track_y.items():
        if name in ("S", "D1", "D2"):
            art.labels.append((name, "metal2", Box(span_left, y, span_left + TRACK_WIDTH, y + TRACK_WIDTH)))
    for net in ("G1", "G2"):
        y = gate_tracks[(0, net)]
        art.labels.append((net, "metal2", Box(span_left, y, span_left + TRACK_WIDTH, y + TRACK_WIDTH)))
    return art


def draw_ring(art, inner, polarity="n", thick_oxide=False, width=RING_WIDTH, contact_rows=1):
    """Paint the tap ring around an inner box, with its well, and label it as the bulk B.

    A ring of polarity n taps the substrate, and one of polarity p taps an N-well that it
    paints over the whole cell. The contacts from tap to local interconnect and from there to
    first metal lie in bands along the ring's middle, each band as wide as its contact rows need.
    """
    outer = Box(inner.left - width, inner.bottom - width, inner.right + width, inner.top + width)
    sides = [Box(outer.left, outer.bottom, outer.right, inner.bottom),
             Box(outer.left, inner.top, outer.right, outer.top),
             Box(outer.left, outer.bottom, inner.left, outer.top),
             Box(inner.right, outer.bottom, outer.right, outer.top)]
    tap, contact = ring_layers(polarity, thick_oxide)

    # Put the cell and its ring in one N-well
    if polarity == "p":
        art.paint.insert(0, ("nwell", Box(outer.left - WELL_MARGIN, outer.bottom - WELL_MARGIN,
                                          outer.right + WELL_MARGIN, outer.top + WELL_MARGIN)))

    # Paint the tap and its contacts up to first metal
    for side in sides:
        art.paint.append((tap, side))
    insets = {contact: band_inset(width, CONTACT_TAP_INSET, CONTACT_PITCH, contact_rows),
              "locali": METAL_INSET,
              "viali": band_inset(width, VIA_TAP_INSET, MCON_PITCH, contact_rows),
              "metal1": METAL_INSET}
    for layer, inset in insets.items():
        for side in inset_ring(outer, inner, inset):
            art.paint.append((layer, side))
    art.outline = outer
    art.labels.append(("B", "metal1", inset_ring(outer, inner, METAL_INSET)[2]))
    return outer


def band_inset(width, least_inset, pitch, rows):
    """Return the inset of a contact band from each edge of a ring, so that it holds the rows asked for.

    Magic fills a contact area with square cuts at a fixed pitch, so a band holds n rows when
    its width is at least n pitches less the space between cuts, and less than n pitches and a
    cut. The band takes 10 nm under the upper end, or all the ring but the least inset when that
    is less.
    """
    band = min(width - 2 * least_inset, band_most(pitch, rows))
    return 5 * math.ceil((width - band) / 10)


def band_most(pitch, rows):
    """Return the widest contact band in nm that holds no more than a number of rows."""
    return rows * pitch + CUT - 10


def ring_width_least(contact_rows):
    """Return the narrowest ring in nm whose contact bands reach their widest.

    Magic shifts the cuts onto a grid of its own, so a band with little room beyond its rows can
    lose a row. The widest band leaves most of a pitch.
    """
    return max(2 * inset + band_most(pitch, contact_rows)
               for inset, pitch in ((CONTACT_TAP_INSET, CONTACT_PITCH), (VIA_TAP_INSET, MCON_PITCH)))


def inset_ring(outer, inner, inset):
    """Return the four sides of a ring shrunk by an inset on both edges."""
    o = Box(outer.left + inset, outer.bottom + inset, outer.right - inset, outer.top - inset)
    i = Box(inner.left - inset, inner.bottom - inset, inner.right + inset, inner.top + inset)
    return [Box(o.left, o.bottom, o.right, i.bottom), Box(o.left, i.top, o.right, o.top),
            Box(o.left, o.bottom, i.left, o.top), Box(i.right, o.bottom, o.right, o.top)]


@dataclass(frozen=True)
class Slot:
    """One unit of a stacked row: its name and the nets on its drain, gate and source, or a dummy."""

    name: str
    drain: str = None
    gate: str = None
    source: str = None

    @property
    def dummy(self):
        return self.drain is None


@dataclass(frozen=True)
class Row:
    """A row of units of one size."""

    width: float
    length: float
    slots: tuple


@dataclass(frozen=True)
class StackedUnit:
    """One placed device of a stacked cell."""

    name: str
    row: int
    column: int
    x: int
    y: int
    width: float
    length: float
    dummy: bool


# Room for one joining bar on the third metal
BAR_PITCH = VIA2_SIZE + 400


def dummy_slot(name):
    """Return a dummy unit."""
    return Slot(name)


def channel_tracks(top, nets):
    """Stack one second-metal track for each net downward from a top edge; return their bottoms by net."""
    track_pitch = TRACK_WIDTH + TRACK_SPACE
    return {net: top - TRACK_WIDTH - index * track_pitch for index, net in enumerate(nets)}


def ordered_nets(slots, fields):
    """List the nets of some fields of the slots, each once, in order of first use."""
    nets = []
    for slot in slots:
        for field_name in fields:
            net = getattr(slot, field_name)
            if net is not None and net not in nets:
                nets.append(net)
    return nets


def draw_stacked_rows(device, rows, ports, run_dir):
    """Stack rows of units inside a tap ring, each row with its own gate and terminal channels.

    Every unit has its gate on top and its drain on the right. A row of units with nets has a
    gate channel above it and a terminal channel below it, so that no two rows share a channel.
    A net that runs in several channels is joined by a bar on the third metal at the cell's left
    side. Dummies lie at the ends of a row, or fill a whole row, and are strapped to the ring on
    the first metal. Only the nets named in ports get a label, since every label becomes a port.
    """
    art = Artwork()
    shapes = {}
    for row in rows:
        key = (row.width, row.length)
        if key not in shapes:
            shapes[key] = probe_device(device, row.width, row.length, "top",
                                       run_dir / f"probe_w{format_size(row.width)}_l{format_size(row.length)}")

    # Check that every dummy run reaches a row end
    for index, row in enumerate(rows):
        flags = [slot.dummy for slot in row.slots]
        inner = flags[flags.index(False):len(flags) - flags[::-1].index(False)] if False in flags else []
        if any(inner):
            raise ValueError(f"row {index} has a dummy between active units, which cannot reach the ring")

    # Place rows and channels downward from the top
    cursor = 0
    placed = []
    gate_channels = []
    terminal_channels = []
    for index, row in enumerate(rows):
        shape = shapes[(row.width, row.length)]
        gate_nets = ordered_nets(row.slots, ("gate",))
        terminal_nets = ordered_nets(row.slots, ("source", "drain"))
        if gate_nets:
            gate_channels.append((index, channel_tracks(cursor, gate_nets)))
            cursor = min(gate_channels[-1][1].values()) - ROW_TO_TRACK
        origin_y = cursor - shape.extent.top
        placed.append((row, shape, origin_y))
        cursor = origin_y + shape.extent.bottom - ROW_TO_TRACK
        if terminal_nets:
            terminal_channels.append((index, channel_tracks(cursor, terminal_nets)))
            cursor = min(terminal_channels[-1][1].values()) - ROW_TO_TRACK

    # Place the units of each row from the left
    for index, (row, shape, origin_y) in enumerate(placed):
        overhang = max(shape.diff.left - shape.extent.left, shape.extent.right - shape.diff.right)
        pitch = shape.diff.width + snap(max(UNIT_GAP_MIN, 2 * overhang - 30))
        for column, slot in enumerate(row.slots):
            art.units.append(StackedUnit(slot.name, index, column, column * pitch, origin_y,
                                         row.width, row.length, slot.dummy))

    # Find the nets that more than one channel carries
    channels = gate_channels + terminal_channels
    uses = {}
    for _, tracks in channels:
        for net in tracks:
            uses[net] = uses.get(net, 0) + 1
    joined = [net for net in uses if uses[net] > 1]

    # Put one joining bar per such net left of the units
    units_left = min(shape.extent.left for _, shape, _ in placed)
    bar_x = {net: units_left - RING_SPACE - VIA2_SIZE - order * BAR_PITCH for order, net in enumerate(joined)}

    # Draw the tracks of every channel over the units of its row
    track_left = {}
    spans = {}
    for index, (row, shape, origin_y) in enumerate(placed):
        units = [unit for unit in art.units if unit.row == index]
        spans[index] = (units[0].x + shape.diff.left, units[-1].x + shape.diff.right)
    for index, tracks in channels:
        left, right = spans[index]
        for net, y in tracks.items():
            start = min(left, bar_x[net]) if net in bar_x else left
            art.paint.append(("metal2", Box(start, y, right, y + TRACK_WIDTH)))
            track_left.setdefault(net, (start, y))

    # Join the tracks of a net on its bar
    overlap = (VIA2_SIZE - TRACK_WIDTH) // 2
    for net, x in bar_x.items():
        ys = [tracks[net] for _, tracks in channels if net in tracks]
        art.paint.append(("metal3", Box(x, min(ys) - overlap, x + VIA2_SIZE, max(ys) + TRACK_WIDTH + overlap)))
        for y in ys:
            art.paint.append(("via2", Box(x, y - overlap, x + VIA2_SIZE, y + TRACK_WIDTH + overlap)))

    # Find the inner edge of the ring
    lefts = [units_left] + [x for x in bar_x.values()]
    rights = [unit.x + shapes[(unit.width, unit.length)].extent.right for unit in art.units]
    tops = [placed[0][2] + placed[0][1].extent.top] + [y + TRACK_WIDTH for _, tracks in channels
                                                       for y in tracks.values()]
    bottoms = [placed[-1][2] + placed[-1][1].extent.bottom] + [y for _, tracks in channels
                                                                 for y in tracks.values()]
    inner = Box(min(lefts) - RING_SPACE, min(bottoms) - RING_SPACE, max(rights) + RING_SPACE, max(tops) + RING_SPACE)

    # Wire each unit
    gate_tracks = dict(gate_channels)
    terminal_tracks = dict(terminal_channels)
    for unit in art.units:
        row, shape, origin_y = placed[unit.row]
        slot = row.slots[unit.column]
        diff = shape.diff.moved(unit.x, unit.y)
        gate = shape.gate.moved(unit.x, unit.y)

        # Strap a dummy to the ring through its neighbours toward the nearer row end
        if slot.dummy:
            low, high = min(diff.bottom, gate.bottom), max(diff.top, gate.top)
            flags = [other.dummy for other in row.slots]
            reaches_left = not any(not flag for flag in flags[:unit.column])
            if reaches_left:
                art.paint.append(("metal1", Box(inner.left - RING_WIDTH // 2, low, diff.right, high)))
            else:
                art.paint.append(("metal1", Box(diff.left, low, inner.right + RING_WIDTH // 2, high)))
            continue

        # Drop the source and drain to the terminal channel below
        for strip, net in ((shape.left_terminal, slot.source), (shape.right_terminal, slot.drain)):
            strip = strip.moved(unit.x, unit.y)
            track = terminal_tracks[unit.row][net]
            x = snap(strip.center_x - DROP_WIDTH // 2)
            art.paint.append(("metal1", Box(x, track, x + DROP_WIDTH, strip.top)))
            art.paint.append(("via1", Box(x, track, x + VIA_SIZE, track + TRACK_WIDTH)))

        # Run the gate up to the gate channel
        track = gate_tracks[unit.row][slot.gate]
        x = snap(gate.center_x - DROP_WIDTH // 2)
        art.paint.append(("metal1", Box(x, gate.bottom, x + DROP_WIDTH, track + TRACK_WIDTH)))
        art.paint.append(("via1", Box(x, track, x + VIA_SIZE, track + TRACK_WIDTH)))

    # Draw the tap ring and label each port on its first track
    draw_ring(art, inner, device.polarity, device.thick_oxide)
    for net, (x, y) in track_left.items():
        if net in ports:
            art.labels.append((net, "metal2", Box(x, y, x + TRACK_WIDTH, y + TRACK_WIDTH)))
    return art
