"""Magic runner."""

import subprocess
from pathlib import Path

from dilconveyor.devices import pdk_root
from dilconveyor.rendering import environment

# Templates of the Tcl scripts
TEMPLATES = environment()


def microns(nanometres):
    """Write a length in nm as Magic's um."""
    return f"{nanometres / 1000:.3f}um"


TEMPLATES.filters["um"] = microns

# Line that every template prints last
DONE = "MAGIC-SCRIPT-DONE"


class MagicError(RuntimeError):
    """A Magic run that did not finish its script."""


def render(template_name, **values):
    """Write the Tcl of a template."""
    return TEMPLATES.get_template(template_name).render(done=DONE, **values)


def run(script, run_dir):
    """Run a Tcl script in Magic, in a run folder of its own."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    script_path = run_dir / "script.tcl"
    script_path.write_text(script)
    rcfile = pdk_root() / "libs.tech" / "magic" / "sky130A.magicrc"
    if not rcfile.is_file():
        raise MagicError(f"the kit has no Magic start-up file {rcfile}")

    # Run Magic without a display
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), script_path.name]
    try:
        result = subprocess.run(command, cwd=run_dir, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise MagicError("magic is not on PATH") from None
    log = result.stdout + result.stderr
    (run_dir / "magic.log").write_text(log)

    # Check that the script ran to its end
    errors = [line for line in log.splitlines() if line.startswith("MAGIC-SCRIPT-ERROR")]
    if errors:
        raise MagicError(f"{errors[0]} (log in {run_dir / 'magic.log'})")
    if result.returncode != 0 or DONE not in log:
        raise MagicError(f"magic stopped before the end of its script, exit {result.returncode} "
                         f"(log in {run_dir / 'magic.log'})")
    return log
