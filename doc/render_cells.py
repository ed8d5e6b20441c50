"""Cell pictures for the user guide: one PNG of each built cell, drawn by KLayout in batch."""

import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay

# Root of the repository, put on the import path since this script runs from doc/
ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from dilconveyor.sets import PARAMETER_SETS  # noqa: E402

# Picture size in pixels
WIDTH = 560
HEIGHT = 420


def render(gds_path, png_path, layer_properties):
    """Draw one GDS file with the kit's layer colours and save it as a PNG."""
    view = lay.LayoutView()
    view.load_layout(str(gds_path), True)
    view.load_layer_props(str(layer_properties))
    view.max_hier()
    for key, value in (("background-color", "#ffffff"), ("grid-visible", "false"), ("text-visible", "true")):
        view.set_config(key, value)
    view.zoom_fit()
    view.save_image(str(png_path), WIDTH, HEIGHT)


def main(argv=None):
    """Render every cell of the parameter sets from a build folder."""
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", default=str(ROOT / "build"), help="build folder with gds/")
    parser.add_argument("--out", default=str(ROOT / "doc" / "images"), help="folder for the pictures")
    arguments = parser.parse_args(argv)

    # Find the kit's layer colours
    kit = Path(os.environ.get("PDK_ROOT", "")) / "sky130A"
    layer_properties = kit / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
    if not layer_properties.is_file():
        print(f"render: no layer properties at {layer_properties}; set PDK_ROOT", file=sys.stderr)
        return 1

    # Check that every cell is built
    names = [cell.name for cell in PARAMETER_SETS]
    missing = [name for name in names if not (Path(arguments.build) / "gds" / f"{name}.gds").is_file()]
    if missing:
        print(f"render: no GDS for {', '.join(missing)}; run make build first", file=sys.stderr)
        return 1

    # Draw the cells one by one
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    for index, name in enumerate(names, 1):
        png_path = out / f"{name}.png"
        render(Path(arguments.build) / "gds" / f"{name}.gds", png_path, layer_properties)
        print(f"render: [{index}/{len(names)}] {png_path}", flush=True)
    print(f"render: {len(names)} pictures written")
    return 0


if __name__ == "__main__":
    sys.exit(main())
