"""Unit-cell array with a ring of dummies."""

from dilconveyor import magic
from dilconveyor.devices import KIT, DEVICES, ParameterError, check_device, format_size
from dilconveyor.primitives.cell import Cell, check_units, size_tag
from dilconveyor.probe import generator_parameters
from dilconveyor.rows import Row, Slot, draw_stacked_rows

# Ports of a transistor array and of a capacitor array
TRANSISTOR_PORTS = ("D1", "G1", "D2", "G2", "S", "B")


class UnitArray(Cell):
    """Rows and columns of identical units in two groups, with an optional ring of dummies.

    The groups alternate like a checkerboard, so both groups share one centroid whenever the
    array has an even number of units, or an odd count in both directions. Group 1 is the unit
    at the top left. A transistor unit of group k has its drain on Dk and its gate on Gk, and
    all sources are on S.
    """

    prefix = "array"

    def __init__(self, unit, w, l, rows, columns, dummy_ring=True, kit=KIT):
        if unit not in DEVICES:
            known = ", ".join(sorted(DEVICES))
            raise ParameterError("unit", f"unknown unit {unit!r} (known: {known})")
        self.device = check_device(unit, w, l, kit)
        self.unit = unit
        self.w = w
        self.l = l
        check_units("rows", rows)
        check_units("columns", columns)
        if rows * columns < 2:
            raise ParameterError("columns", "an array needs at least two units, one of each group")
        if not isinstance(dummy_ring, bool):
            raise ParameterError("dummy_ring", f"must be True or False, not {dummy_ring!r}")
        self.array_rows = rows
        self.columns = columns
        self.dummy_ring = dummy_ring

    @property
    def name(self):
        ring = "" if self.dummy_ring else "_noring"
        return (f"{self.prefix}_{self.device.short}_w{size_tag(self.w)}_l{size_tag(self.l)}_"
                f"{self.array_rows}x{self.columns}{ring}")

    @property
    def ports(self):
        return TRANSISTOR_PORTS

    def group(self, row, column):
        """Return the group, 1 or 2, of the active unit at a row and column."""
        return 1 if (row + column) % 2 == 0 else 2

    def rows(self):
        """Return the rows of units, with a dummy at each end and a dummy row above and below."""
        rows = []
        edge = 1 if self.dummy_ring else 0
        width = self.columns + 2 * edge
        dummies = 0

        # Name the dummies in order
        def dummy():
            nonlocal dummies
            dummies += 1
            return Slot(f"DUMMY{dummies}")

        if self.dummy_ring:
            rows.append(Row(self.w, self.l, tuple(dummy() for _ in range(width))))
        for row in range(self.array_rows):
            slots = [dummy()] if self.dummy_ring else []
            for column in range(self.columns):
                group = self.group(row, column)
                slots.append(Slot(f"U{group}_{row + 1}_{column + 1}", f"D{group}", f"G{group}", "S"))
            if self.dummy_ring:
                slots.append(dummy())
            rows.append(Row(self.w, self.l, tuple(slots)))
        if self.dummy_ring:
            rows.append(Row(self.w, self.l, tuple(dummy() for _ in range(width))))
        return rows

    def netlist(self):
        model = self.device.model
        size = f"w={format_size(self.w)} l={format_size(self.l)}"
        lines = [f"* {self.name}: generated netlist, written by dilconveyor from the cell's parameters",
                 f".subckt {self.name} {' '.join(self.ports)}"]
        for row in self.rows():
            for slot in row.slots:
                if slot.dummy:
                    lines.append(f"X{slot.name} B B B B {model} {size}")
                else:
                    lines.append(f"X{slot.name} {slot.drain} {slot.gate} {slot.source} B {model} {size}")
        lines.append(f".ends {self.name}")
        return "\n".join(lines) + "\n"

    def layout_script(self, run_dir, gds_path):
        art = draw_stacked_rows(self.device, self.rows(), self.ports, run_dir)
        units = [{"name": f"{unit.name}_{unit.row}_{unit.column}", "x": unit.x, "y": unit.y,
                  "parameters": generator_parameters(unit.width, unit.length, "top")} for unit in art.units]
        return magic.render("cell.tcl.j2", cell=self.name, model=self.device.model, units=units,
                            paint=art.paint, labels=art.labels, gds=str(gds_path))
