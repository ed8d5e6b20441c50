"""Shared fixtures: the build, the extraction and ngspice runs."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

# Root of the repository
ROOT = Path(__file__).resolve().parent.parent

# Put the repository on the import path. A plain `pytest` run, unlike `python3 -m pytest`, leaves it out.
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from dilconveyor import ngspice  # noqa: E402
from dilconveyor.sets import PARAMETER_SETS  # noqa: E402

# Tools that a marked test needs
TOOLS = {
    "magic": "needs Magic, which draws the cells",
    "ngspice": "needs ngspice, which runs the benches",
    "signoff": "needs signoff, which extracts the cells",
}

# Sign-off configuration of the primitives
CONFIG = "signoff/primitives.toml"

# Supply of the benches in V
SUPPLY_V = 1.8

# Longest time that one tool run may take, in s
TIMEOUT_S = 300


def pytest_configure(config):
    """Register one marker for each tool."""
    for tool, meaning in TOOLS.items():
        config.addinivalue_line("markers", f"{tool}: {meaning}; the test fails when it is missing")


def need(tool):
    """Fail the running test when a tool is not on PATH."""
    if shutil.which(tool) is None:
        pytest.fail(f"{tool} is not on PATH, and this check cannot run without it")


@pytest.fixture(autouse=True)
def require_tools(request):
    """Fail a marked test whose tool is missing, rather than skip it."""
    for tool in TOOLS:
        if request.node.get_closest_marker(tool):
            need(tool)


def run_tool(command, cwd, label):
    """Run a command, fail on a non-zero exit and return its output."""
    print(f"{label}: running {' '.join(str(part) for part in command)}", flush=True)
    try:
        result = subprocess.run(command, cwd=cwd, capture_output=True, text=True,
                                stdin=subprocess.DEVNULL, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        pytest.fail(f"{label}: no answer within {TIMEOUT_S} s")
    if result.returncode:
        pytest.fail(f"{label}: exit {result.returncode}\n{result.stdout}{result.stderr}")
    return result.stdout + result.stderr


@pytest.fixture(scope="session")
def built_cells():
    """Build the cells of the parameter sets into build/ when their files are missing or stale."""
    need("magic")
    names = [cell.name for cell in PARAMETER_SETS]

    # Compare the cell files with the newest source
    outputs = [ROOT / "build" / "gds" / f"{name}.gds" for name in names]
    outputs += [ROOT / "build" / "netlist" / f"{name}.spice" for name in names]
    sources = [path for path in (ROOT / "dilconveyor").rglob("*") if path.suffix in (".py", ".j2")]
    newest = max(path.stat().st_mtime for path in sources)
    if all(path.is_file() and path.stat().st_mtime >= newest for path in outputs):
        print(f"build: the {len(names)} cells are up to date", flush=True)
        return names

    # Build every cell
    print(run_tool([sys.executable, "-m", "dilconveyor.build"], ROOT, "build"), end="", flush=True)
    missing = [str(path) for path in outputs if not path.is_file()]
    if missing:
        pytest.fail(f"build: wrote no {', '.join(missing)}")
    print(f"build: built {len(names)} cells", flush=True)
    return names


@pytest.fixture(scope="session")
def extracted(built_cells):
    """Extract every built cell with signoff and return its netlist path by cell name."""
    need("signoff")
    paths = {name: ROOT / "build" / "extracted" / f"{name}.spice" for name in built_cells}

    # Remove old netlists so that a stale one cannot pass
    for path in paths.values():
        path.unlink(missing_ok=True)

    # Extract the cells
    print(run_tool(["signoff", "extract", CONFIG, *built_cells], ROOT, "extract"), end="", flush=True)
    missing = [str(path) for path in paths.values() if not path.is_file()]
    if missing:
        pytest.fail(f"extract: wrote no {', '.join(missing)}")
    print(f"extract: extracted {len(paths)} cells", flush=True)
    return paths


@pytest.fixture(scope="session")
def spice_deck():
    """Return a function that puts the kit's models, the supply and cell netlists into a deck."""
    root = os.environ.get("PDK_ROOT", "")
    library = Path(root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not root or not library.is_file():
        pytest.fail(f"PDK_ROOT does not lead to the kit's model library {library}")

    def compose(text, netlists):
        """Keep the deck's title line first and its body after the added lines."""
        title, _, body = text.partition("\n")
        header = [f".lib {library} tt", f".param vdd={SUPPLY_V}"]
        header += [f".include {path}" for path in netlists]
        return "\n".join([title, *header, body])

    return compose


@pytest.fixture(scope="session")
def run_ngspice():
    """Return a function that runs a deck in ngspice in a folder of its own and returns the log."""
    need("ngspice")

    def run(deck, run_dir):
        """Run the deck in its run folder and fail the test on any failure of the run."""
        print(f"ngspice: running {run_dir}", flush=True)
        try:
            return ngspice.run(deck, run_dir)
        except ngspice.NgspiceError as error:
            pytest.fail(f"ngspice: {error}")

    return run
