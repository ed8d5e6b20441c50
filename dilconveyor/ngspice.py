"""ngspice runner.

Each run has a folder of its own, which holds the deck, its .spiceinit and the log. ngspice runs there
in batch on one thread and reads no user init. Counts bound a run, never seconds. An .options line after
the deck's title sets the Newton iteration limits of the ngspice manual (sections DC Solution Options and
Transient Analysis Options). ITL1 bounds an operating point, ITL2 each point of a DC sweep and ITL4 each
transient time point. ngspice raises any of them below 100 to 100, so the line asks for no less. A DC
sweep has a fixed number of points, and a transient at most its stop time over ngspice's
least time step. A log longer than the line limit stops the run. Nothing here bounds a control block
that loops without printing.
"""

import math
import os
import re
import subprocess
from pathlib import Path

from dilconveyor.rendering import environment

# Settings of every run. One thread keeps the runs repeatable.
SPICEINIT = """set num_threads=1
set ngbehavior=hsa
set ng_nomodcheck
set numdgt=10
"""

# Newton iterations of one solve, ngspice's least honoured value
ITERATION_LIMITS = {"itl1": 100, "itl2": 100, "itl4": 100}

# Line that puts the limits into a deck
OPTIONS = ".options " + " ".join(f"{name}={count}" for name, count in ITERATION_LIMITS.items())

# Most lines that the log of a run may hold
MAX_LOG_LINES = 10000

# Files of a run folder
DECK = "deck.spice"
LOG = "ngspice.log"

# Log lines that report a failure. A deck line that ngspice skips with a mere warning counts too.
ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|no such command available"
                        r"|is not a valid .* line, ignored", re.I)

# Line of a figure, a plain name with an equals sign and one word
FIGURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")

# Line that gives any name a value
ASSIGNMENT_LINE = re.compile(r"^\s*([^\s=]+)\s*=\s*(.*?)\s*$")

# Templates of the decks
DECKS = environment()


class NgspiceError(RuntimeError):
    """A run or a log that cannot give its figures."""


class NgspiceMissing(NgspiceError):
    """ngspice is not on PATH."""


class RunFailed(NgspiceError):
    """A run that exited non-zero or printed an error line."""


class LogTooLong(RunFailed):
    """A run whose log grew past the line limit."""


class OutputMissing(NgspiceError):
    """A run that did not write a file that its caller reads."""


class FigureError(NgspiceError, ValueError):
    """A figure line whose value is not one finite number, or a figure printed twice."""


class MissingFigure(FigureError):
    """A figure that the log does not print."""


def render(template_name, **values):
    """Write the deck of a template."""
    return DECKS.get_template(template_name).render(**values)


def with_limits(deck):
    """Put the iteration limits on the line after the deck's title."""
    title, _, body = deck.partition("\n")
    return f"{title}\n{OPTIONS}\n{body}"


def run(deck, run_dir, outputs=(), max_lines=MAX_LOG_LINES, settings=()):
    """Run a deck in a run folder and return its log, or raise NgspiceError.

    outputs names the files, relative to the run folder, that the deck must write. settings are further
    lines of the run's .spiceinit, such as a sourcepath for the deck's .include lines.
    """
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    log_path = run_dir / LOG

    # Write the settings and the deck
    (run_dir / ".spiceinit").write_text(SPICEINIT + "".join(f"{line}\n" for line in settings))
    (run_dir / DECK).write_text(with_limits(deck))

    # Remove what an earlier run left
    for name in (*outputs, LOG):
        (run_dir / name).unlink(missing_ok=True)

    # Start ngspice on the folder's settings alone
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(run_dir.resolve()))
    try:
        process = subprocess.Popen(["ngspice", "-b", DECK], cwd=run_dir, env=environment,
                                   stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                   text=True, errors="replace")
    except FileNotFoundError:
        raise NgspiceMissing("ngspice is not on PATH") from None

    # Read the log, and stop a run that prints past the limit
    lines = []
    with process:
        for line in process.stdout:
            lines.append(line)
            if len(lines) > max_lines:
                process.kill()
                break
        status = process.wait()
    log = "".join(lines)
    log_path.write_text(log)

    # Refuse a run that failed in any way
    if len(lines) > max_lines:
        raise LogTooLong(f"ngspice printed more than {max_lines} lines in {run_dir} and was stopped "
                         f"(log in {log_path})")
    errors = [line.strip() for line in lines if ERROR_LINE.search(line)]
    if status or errors:
        said = f", first error {errors[0]!r}" if errors else ""
        raise RunFailed(f"ngspice failed in {run_dir} with exit {status}{said} (log in {log_path})")
    missing = [name for name in outputs if not (run_dir / name).is_file()]
    if missing:
        raise OutputMissing(f"ngspice wrote no {', '.join(missing)} in {run_dir} (log in {log_path})")
    return log


def finite_number(text, what):
    """Read a finite number, or raise FigureError that names what it is."""
    try:
        value = float(text)
    except ValueError:
        raise FigureError(f"{what} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise FigureError(f"{what} is not finite: {text!r}")
    return value


def read_figure(line, names=None, owner=None):
    """Read one line as (name, value), or return None for a line that is no figure.

    names lists the figures that the caller reads, and None reads every figure. A line of a plain name,
    an equals sign and one word is a figure, and so is any line that gives a listed name a value.
    owner, such as "pair nlvt", goes into the message of a figure that is not a finite number.
    """
    match = ASSIGNMENT_LINE.match(line)
    if not match:
        return None
    name, text = match.groups()

    # Leave lines that have no figure's form and that no listed name opens
    listed = names is not None and name in names
    if not listed and not FIGURE_LINE.match(line):
        return None

    # Refuse any figure whose value is not a finite number
    value = finite_number(text, name if owner is None else f"{name} of {owner}")
    if names is not None and not listed:
        return None
    return name, value


def read_figures(text, names=None):
    """Map the figures of a log by name, or raise FigureError.

    names lists the figures that the log must print once each, and None reads every figure there is.
    """
    values = {}
    for line in text.splitlines():
        figure = read_figure(line, names)
        if figure is None:
            continue
        name, value = figure
        if name in values:
            raise FigureError(f"{name} is printed twice")
        values[name] = value

    # Check that every listed figure is there
    missing = [name for name in names or () if name not in values]
    if missing:
        raise MissingFigure(f"the log prints no {', '.join(missing)}")
    return values
