"""Primitive cells: the parameter checks, netlist and build step that the primitives share."""

from dataclasses import dataclass
from pathlib import Path

from dilconveyor import magic
from dilconveyor.devices import ParameterError, format_size
from dilconveyor.probe import generator_parameters
from dilconveyor.rows import draw_stacked_rows


def size_tag(value):
    """Write a size for a cell name, 0.9 as 0p9."""
    return format_size(value).replace(".", "p")


def check_units(parameter, value):
    """Refuse a unit count that is not a positive whole number."""
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise ParameterError(parameter, f"must be a whole number of at least 1, not {value!r}")


def check_shared_centroid(parameter, placement, rows, kinds):
    """Refuse rows of letters whose two kinds of unit do not share one centroid."""
    centroids = {}
    for kind in kinds:
        places = [(index, column) for index, row in enumerate(rows)
                  for column, letter in enumerate(row) if letter == kind]
        centroids[kind] = tuple(sum(place[axis] for place in places) / len(places) for axis in (0, 1))
    first, second = kinds
    if centroids[first] != centroids[second]:
        raise ParameterError(parameter, f"{placement} puts the centroid of {first} at row {centroids[first][0]:g}, "
                                        f"column {centroids[first][1]:g} and that of {second} at row "
                                        f"{centroids[second][0]:g}, column {centroids[second][1]:g}")


@dataclass
class Drawing:
    """What a cell hands to the cell template: the generator model, its placed units and the artwork."""

    model: str
    units: list
    art: object


class Cell:
    """A primitive that writes its netlist and its layout by separate code paths."""

    @property
    def bulk(self):
        """Return the polarity and thick-oxide flag of the cell's tap ring."""
        return self.device.polarity, self.device.thick_oxide

    def device_lines(self):
        """List the device lines of the netlist."""
        raise NotImplementedError

    def netlist(self):
        """Write the cell's netlist from its parameters alone."""
        lines = [f"* {self.name}: generated netlist, written by dilconveyor from the cell's parameters",
                 f".subckt {self.name} {' '.join(self.ports)}", *self.device_lines(), f".ends {self.name}"]
        return "\n".join(lines) + "\n"

    def artwork(self, run_dir):
        """Place the units and draw the wiring, ring and labels; return a Drawing."""
        raise NotImplementedError

    def layout_script(self, run_dir, gds_path):
        """Write the Magic Tcl that draws the cell."""
        drawing = self.artwork(run_dir)
        return magic.render("cell.tcl.j2", cell=self.name, model=drawing.model, units=drawing.units,
                            paint=drawing.art.paint, labels=drawing.art.labels, gds=str(gds_path))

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


class StackedCell(Cell):
    """A primitive whose transistor units lie in stacked rows, each with its own channels."""

    def rows(self):
        """Return the rows of units."""
        raise NotImplementedError

    def device_lines(self):
        model = self.device.model
        lines = []
        for row in self.rows():
            size = f"w={format_size(row.width)} l={format_size(row.length)}"
            for slot in row.slots:
                if slot.dummy:
                    lines.append(f"X{slot.name} B B B B {model} {size}")
                else:
                    lines.append(f"X{slot.name} {slot.drain} {slot.gate} {slot.source} B {model} {size}")
        return lines

    def artwork(self, run_dir):
        art = draw_stacked_rows(self.device, self.rows(), self.ports, run_dir)
        units = [{"name": f"{unit.name}_{unit.row}_{unit.column}", "x": unit.x, "y": unit.y,
                  "parameters": generator_parameters(unit.width, unit.length, "top")} for unit in art.units]
        return Drawing(self.device.model, units, art)
