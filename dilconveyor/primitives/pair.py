"""Pair cells: the part that the matched and the common-centroid pair share."""

from dilconveyor.devices import KIT, check_device, format_size
from dilconveyor.primitives.cell import Cell, Drawing, check_units, size_tag
from dilconveyor.probe import generator_parameters
from dilconveyor.rows import DUMMY, draw_rows

# Port order of every pair cell
PORTS = ("D1", "G1", "D2", "G2", "S", "B")


class Pair(Cell):
    """Two transistor halves, A and B, built from units with a dummy at each row end."""

    prefix = "pair"

    def __init__(self, device, w, l, units_a, units_b, kit=KIT):
        self.device = check_device(device, w, l, kit)
        check_units("units_a", units_a)
        check_units("units_b", units_b)
        self.w = w
        self.l = l
        self.units_a = units_a
        self.units_b = units_b

    def rows(self):
        """Return the rows as strings of A, B and dummy units."""
        raise NotImplementedError

    def row_count(self):
        """Return how many rows the cell has."""
        raise NotImplementedError

    @property
    def name(self):
        units = f"u{self.units_a}" if self.units_a == self.units_b else f"u{self.units_a}x{self.units_b}"
        return f"{self.prefix}_{self.device.short}_w{size_tag(self.w)}_l{size_tag(self.l)}_{units}"

    @property
    def ports(self):
        return PORTS

    def device_lines(self):
        model = self.device.model
        size = f"w={format_size(self.w)} l={format_size(self.l)}"
        lines = [f"XA{index} D1 G1 S B {model} {size}" for index in range(1, self.units_a + 1)]
        lines += [f"XB{index} D2 G2 S B {model} {size}" for index in range(1, self.units_b + 1)]
        lines += [f"XDUMMY{index} B B B B {model} {size}" for index in range(1, 2 * self.row_count() + 1)]
        return lines

    def artwork(self, run_dir):
        art = draw_rows(self.device, self.w, self.l, self.rows(), run_dir)
        units = []
        for unit in art.units:
            units.append({
                "name": f"{'DUMMY' if unit.kind == DUMMY else unit.kind}_{unit.row}_{unit.column}",
                "x": unit.x, "y": unit.y,
                "parameters": generator_parameters(self.w, self.l, unit.gate_side),
            })
        return Drawing(self.device.model, units, art)
