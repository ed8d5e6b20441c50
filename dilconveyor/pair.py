"""Pair cells: the part that the matched and the common-centroid pair share."""

from pathlib import Path

from dilconveyor import magic
from dilconveyor.devices import KIT, ParameterError, check_device, format_size
from dilconveyor.probe import generator_parameters
from dilconveyor.rows import DUMMY, draw_rows

# Port order of every pair cell
PORTS = ("D1", "G1", "D2", "G2", "S", "B")


def size_tag(value):
    """Write a size for a cell name, 0.9 as 0p9."""
    return format_size(value).replace(".", "p")


def check_units(parameter, value):
    """Refuse a unit count that is not a positive whole number."""
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise ParameterError(parameter, f"must be a whole number of at least 1, not {value!r}")


class Pair:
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

    def netlist(self):
        """Write the cell's netlist from its parameters alone."""
        model = self.device.model
        size = f"w={format_size(self.w)} l={format_size(self.l)}"
        lines = [f"* {self.name}: generated netlist, written by dilconveyor from the cell's parameters",
                 f".subckt {self.name} {' '.join(PORTS)}"]
        for index in range(1, self.units_a + 1):
            lines.append(f"XA{index} D1 G1 S B {model} {size}")
        for index in range(1, self.units_b + 1):
            lines.append(f"XB{index} D2 G2 S B {model} {size}")
        for index in range(1, 2 * self.row_count() + 1):
            lines.append(f"XDUMMY{index} B B B B {model} {size}")
        lines.append(f".ends {self.name}")
        return "\n".join(lines) + "\n"

    def layout_script(self, run_dir, gds_path):
        """Write the Magic Tcl that draws the cell."""
        art = draw_rows(self.device, self.w, self.l, self.rows(), run_dir)
        units = []
        for unit in art.units:
            units.append({
                "name": f"{'DUMMY' if unit.kind == DUMMY else unit.kind}_{unit.row}_{unit.column}",
                "x": unit.x, "y": unit.y,
                "parameters": generator_parameters(self.w, self.l, unit.gate_side),
            })
        return magic.render("cell.tcl.j2", cell=self.name, model=self.device.model, units=units,
                            paint=art.paint, labels=art.labels, gds=str(gds_path))

    def build(self, build_dir):
        """Write the cell's netlist and GDS under a build folder."""
        build_dir = Path(build_dir).resolve()
        netlist_path = build_dir / "netlist" / f"{self.name}.spice"
        gds_path = build_dir / "gds" / f"{self.name}.gds"
        run_dir = build_dir / "run" / self.name
        for folder in (netlist_path.parent, gds_path.parent, run_dir):
            folder.mkdir(parents=True, exist_ok=True)
        netlist_path.write_text(self.netlist())
        if gds_path.exists():
            gds_path.unlink()
        magic.run(self.layout_script(run_dir, gds_path), run_dir / "cell")
        if not gds_path.is_file():
            raise magic.MagicError(f"magic wrote no {gds_path}")
        return netlist_path, gds_path
