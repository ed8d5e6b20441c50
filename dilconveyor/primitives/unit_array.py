"""Unit-cell array with a ring of dummies."""

from dilconveyor import mim_grid
from dilconveyor.devices import DEVICES, KIT, ParameterError, check_device, check_kit
from dilconveyor.primitives.cell import Drawing, StackedCell, check_shared_centroid, check_units, size_tag
from dilconveyor.rows import Row, Slot

# The capacitor unit and the ports of a transistor array
MIM_UNIT = "cap_mim_m3_1"
TRANSISTOR_PORTS = ("D1", "G1", "D2", "G2", "S", "B")


class UnitArray(StackedCell):
    """Rows and columns of identical units in two groups, with an optional ring of dummies.

    The groups alternate like a checkerboard, with group 1 at the top left, so that both share
    one centroid. That holds when the rows and the columns are both even or both odd, and other
    shapes are refused. A transistor unit of group k has its drain on Dk and its gate on Gk, and
    all sources are on S. A capacitor unit of group k has its top plate on Ck and its bottom plate
    on CB. Every dummy is tied wholly to the bulk B.
    """

    prefix = "array"

    def __init__(self, unit, w, l, rows, columns, dummy_ring=True, kit=KIT):
        check_kit(kit)
        check_units("rows", rows)
        check_units("columns", columns)
        self.unit = unit
        self.w = w
        self.l = l
        self.array_rows = rows
        self.columns = columns
        self.dummy_ring = dummy_ring

        # Refuse a shape whose groups do not share one centroid
        if rows * columns < 2:
            raise ParameterError("columns", "an array needs at least two units, one of each group")
        check_shared_centroid("columns", f"a checkerboard of {rows} x {columns} units", self.groups(), "12")

        # Check the unit and its size
        if unit == MIM_UNIT:
            self.device = None
            mim_grid.check_grid(w, l, self.groups(), dummy_ring)
        elif unit in DEVICES:
            self.device = check_device(unit, w, l, kit)
            if not isinstance(dummy_ring, bool):
                raise ParameterError("dummy_ring", f"must be True or False, not {dummy_ring!r}")
        else:
            known = ", ".join(sorted([*DEVICES, MIM_UNIT]))
            raise ParameterError("unit", f"unknown unit {unit!r} (known: {known})")

    @property
    def name(self):
        ring = "" if self.dummy_ring else "_noring"
        shape = f"{self.array_rows}x{self.columns}{ring}"
        if self.device is None:
            length = "" if self.l == self.w else f"_l{size_tag(self.l)}"
            return f"{self.prefix}_mim_w{size_tag(self.w)}{length}_{shape}"
        return f"{self.prefix}_{self.device.short}_w{size_tag(self.w)}_l{size_tag(self.l)}_{shape}"

    @property
    def ports(self):
        return mim_grid.PORTS if self.device is None else TRANSISTOR_PORTS

    def groups(self):
        """Return the group of every active unit as rows of 1 and 2, top row first."""
        return ["".join("1" if (row + column) % 2 == 0 else "2" for column in range(self.columns))
                for row in range(self.array_rows)]

    def rows(self):
        """Return the transistor rows, with a dummy at each end and a dummy row above and below."""
        counter = iter(range(1, 2 * (self.array_rows + self.columns) + 5))

        # Name the dummies in order
        def dummies(count):
            return tuple(Slot(f"DUMMY{next(counter)}") for _ in range(count))

        edge = 1 if self.dummy_ring else 0
        rows = [Row(self.w, self.l, dummies(self.columns + 2))] if self.dummy_ring else []
        for row, groups in enumerate(self.groups(), 1):
            slots = [Slot(f"U{group}_{row}_{column}", f"D{group}", f"G{group}", "S")
                     for column, group in enumerate(groups, 1)]
            rows.append(Row(self.w, self.l, (*dummies(edge), *slots, *dummies(edge))))
        if self.dummy_ring:
            rows.append(Row(self.w, self.l, dummies(self.columns + 2)))
        return rows

    def device_lines(self):
        if self.device is None:
            return mim_grid.mim_netlist_lines(self.w, self.l, self.groups(), self.dummy_ring)
        return super().device_lines()

    @property
    def bulk(self):
        return ("n", False) if self.device is None else super().bulk

    def artwork(self, run_dir):
        if self.device is not None:
            return super().artwork(run_dir)
        art = mim_grid.draw_mim_grid(self.w, self.l, self.groups(), self.dummy_ring, run_dir)
        parameters = mim_grid.mim_parameters(self.w, self.l)
        units = [{"name": unit.name, "x": unit.x, "y": unit.y, "parameters": parameters} for unit in art.units]
        return Drawing(mim_grid.MODEL, units, art)
