"""Device probe: the shapes of one generated device."""

from dataclasses import dataclass

import klayout.db as db

from dilconveyor import magic
from dilconveyor.devices import format_size

# GDS layers read from the generated device
DIFF = (65, 20)
MET1 = (68, 20)


@dataclass(frozen=True)
class Box:
    """A rectangle in nm."""

    left: int
    bottom: int
    right: int
    top: int

    def moved(self, dx, dy):
        return Box(self.left + dx, self.bottom + dy, self.right + dx, self.top + dy)

    @property
    def width(self):
        return self.right - self.left

    @property
    def height(self):
        return self.top - self.bottom

    @property
    def center_x(self):
        return (self.left + self.right) // 2


@dataclass(frozen=True)
class DeviceShape:
    """Where a generated device lies when Magic places it at the origin."""

    extent: Box
    diff: Box
    left_terminal: Box
    right_terminal: Box
    gate: Box


def generator_parameters(width, length, gate_side):
    """List the Magic generator's parameters for one unit."""
    return [
        ("w", format_size(width)), ("l", format_size(length)), ("m", "1"), ("nf", "1"),
        ("guard", "0"), ("topc", "1" if gate_side == "top" else "0"),
        ("botc", "1" if gate_side == "bottom" else "0"), ("full_metal", "1"),
    ]


def read_probe(gds_path, layers):
    """Read a probe GDS and return its extent and the merged boxes of each layer, in nm."""
    layout = db.Layout()
    layout.read(str(gds_path))
    top = layout.top_cell()
    scale = layout.dbu * 1000

    # Turn a box of database units into nm
    def nanometres(box):
        return Box(*(round(value * scale) for value in (box.left, box.bottom, box.right, box.top)))

    # Collect the merged boxes of each layer
    found = []
    for layer in layers:
        index = layout.find_layer(*layer)
        region = db.Region() if index is None else db.Region(top.begin_shapes_rec(index)).merged()
        found.append([nanometres(polygon.bbox()) for polygon in region.each()])
    return nanometres(top.bbox()), found


def read_shapes(gds_path):
    """Read the diffusion, first metal and extent of a probe GDS in nm."""
    extent, (diffs, metals) = read_probe(gds_path, (DIFF, MET1))
    return extent, diffs, metals


def classify(extent, diffs, metals, gate_side):
    """Find the two diffusion terminals and the gate pad among the metal shapes."""
    if len(diffs) != 1:
        raise magic.MagicError(f"probe found {len(diffs)} diffusion shapes, expected 1")
    diff = diffs[0]
    if len(metals) != 3:
        raise magic.MagicError(f"probe found {len(metals)} first-metal shapes, expected 3")

    # Take the gate pad as the shape outside the diffusion rows
    if gate_side == "top":
        gates = [box for box in metals if box.bottom >= diff.top]
    else:
        gates = [box for box in metals if box.top <= diff.bottom]
    terminals = sorted((box for box in metals if box not in gates), key=lambda box: box.left)
    if len(gates) != 1 or len(terminals) != 2:
        raise magic.MagicError(f"probe could not tell the gate pad from the terminals: {metals}")
    return DeviceShape(extent, diff, terminals[0], terminals[1], gates[0])


def probe_device(device, width, length, gate_side, run_dir):
    """Generate one device in Magic and return its shapes."""
    gds = "probe.gds"
    script = magic.render(
        "probe_device.tcl.j2", cell="probe", model=device.model, gds=gds,
        parameters=generator_parameters(width, length, gate_side))
    magic.run(script, run_dir)
    return classify(*read_shapes(run_dir / gds), gate_side)
