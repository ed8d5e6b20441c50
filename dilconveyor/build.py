"""Build every primitive cell."""

import argparse
import sys

from dilconveyor.devices import ParameterError
from dilconveyor.magic import MagicError
from dilconveyor.sets import PARAMETER_SETS


def main(argv=None):
    """Write the netlist and GDS of each parameter set."""
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", default="build", help="build folder")
    parser.add_argument("cells", nargs="*", help="cells to build (default: all)")
    arguments = parser.parse_args(argv)

    # Pick the cells
    cells = {cell.name: cell for cell in PARAMETER_SETS}
    unknown = [name for name in arguments.cells if name not in cells]
    if unknown:
        print(f"build: unknown cell {', '.join(unknown)}", file=sys.stderr)
        return 2
    chosen = [cells[name] for name in arguments.cells] or list(cells.values())

    # Build them one by one
    for index, cell in enumerate(chosen, 1):
        print(f"build: [{index}/{len(chosen)}] {cell.name}", flush=True)
        try:
            netlist, gds = cell.build(arguments.build)
        except (ParameterError, MagicError) as error:
            print(f"build: {cell.name} failed: {error}", file=sys.stderr)
            return 1
        print(f"build:   wrote {netlist} and {gds}", flush=True)
    print(f"build: {len(chosen)} cells built")
    return 0


if __name__ == "__main__":
    sys.exit(main())
