"""Primitive cells: the parameter checks and the build step that every primitive shares."""

from pathlib import Path

from dilconveyor import magic
from dilconveyor.devices import ParameterError, format_size


def size_tag(value):
    """Write a size for a cell name, 0.9 as 0p9."""
    return format_size(value).replace(".", "p")


def check_units(parameter, value):
    """Refuse a unit count that is not a positive whole number."""
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise ParameterError(parameter, f"must be a whole number of at least 1, not {value!r}")


def grid_centroids(rows, kinds):
    """Return the centroid of each kind of unit in rows of letters, as (row, column) means."""
    centroids = {}
    for kind in kinds:
        places = [(index, column) for index, row in enumerate(rows)
                  for column, letter in enumerate(row) if letter == kind]
        centroids[kind] = tuple(sum(place[axis] for place in places) / len(places) for axis in (0, 1))
    return centroids


class Cell:
    """A primitive that writes its netlist and its layout by separate code paths."""

    def netlist(self):
        """Write the cell's netlist from its parameters alone."""
        raise NotImplementedError

    def layout_script(self, run_dir, gds_path):
        """Write the Magic Tcl that draws the cell."""
        raise NotImplementedError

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
