"""ngspice runner and figure reader."""

import math
import re

import pytest

from conftest import ROOT
from dilconveyor import ngspice
from dilconveyor.ngspice import (ITERATION_LIMITS, FigureError, LogTooLong, MissingFigure, NgspiceMissing,
                                 OutputMissing, RunFailed, read_figure, read_figures)

# Decks and logs of the cases
CASES = ROOT / "tests" / "cases"
GOOD_DECK = CASES / "ngspice_divider_rc.spice"
GOOD_LOG = CASES / "ngspice_log_ok.txt"

# Output file that the good deck writes
OUTPUT = "divider_rc.txt"

# Figures of the good deck
FIGURES = ("out_v", "tau_us")

# Parts of the good deck, in V, Ohm and F
SUPPLY_V = 1.0
TOP_OHM = 1e3
BOTTOM_OHM = 3e3
CHARGE_OHM = 10e3
CHARGE_F = 1e-9

# Agreement asked of each figure with its hand value
DIVIDER_TOLERANCE = 1e-6
TIME_CONSTANT_TOLERANCE = 1e-3


def deck(name):
    """Read a case deck."""
    return (CASES / f"ngspice_{name}.spice").read_text()


def refused(error_class, call):
    """Check that a call raises exactly one error class, and print the refusal."""
    with pytest.raises(error_class) as caught:
        call()
    assert type(caught.value) is error_class
    print(f"  refused with {error_class.__name__}: {caught.value}")
    return caught.value


@pytest.fixture(scope="module")
def good_run(tmp_path_factory):
    """Run the good deck once and return its run folder and log."""
    folder = tmp_path_factory.mktemp("ngspice_good")
    print(f"running {GOOD_DECK.name} in {folder}", flush=True)
    return folder, ngspice.run(GOOD_DECK.read_text(), folder, outputs=[OUTPUT])


# ---- runs ----

@pytest.mark.ngspice
def test_divider_by_hand(good_run):
    """The divider's output voltage equals R_bottom / (R_top + R_bottom) of the supply."""
    _, log = good_run
    hand = SUPPLY_V * BOTTOM_OHM / (TOP_OHM + BOTTOM_OHM)
    printed = read_figures(log, FIGURES)["out_v"]
    print(f"out_v {printed:.10g} V, by hand {hand:.10g} V")
    assert printed == pytest.approx(hand, rel=DIVIDER_TOLERANCE)

    # Check that the tolerance tells the wrong formulas apart
    for wrong in (2 * hand, hand / 2, SUPPLY_V * TOP_OHM / (TOP_OHM + BOTTOM_OHM)):
        assert printed != pytest.approx(wrong, rel=DIVIDER_TOLERANCE)


@pytest.mark.ngspice
def test_time_constant_by_hand(good_run):
    """The RC charge reaches 1 - 1/e of its step after R C."""
    _, log = good_run
    hand = CHARGE_OHM * CHARGE_F * 1e6
    printed = read_figures(log, FIGURES)["tau_us"]
    print(f"tau_us {printed:.10g} us, by hand {hand:.10g} us")
    assert printed == pytest.approx(hand, rel=TIME_CONSTANT_TOLERANCE)

    # Check that the tolerance tells the wrong formulas apart
    for wrong in (2 * hand, hand / 2, hand * math.log(2)):
        assert printed != pytest.approx(wrong, rel=TIME_CONSTANT_TOLERANCE)


@pytest.mark.ngspice
def test_run_folder(good_run):
    """The run folder holds the deck with the limits after its title, the settings, the log and the output."""
    folder, log = good_run
    print(f"checking the files of {folder}")
    lines = (folder / ngspice.DECK).read_text().splitlines()
    assert lines[0] == GOOD_DECK.read_text().splitlines()[0]
    assert lines[1] == ngspice.OPTIONS
    assert "set num_threads=1" in (folder / ".spiceinit").read_text().splitlines()
    assert (folder / ngspice.LOG).read_text() == log
    assert (folder / OUTPUT).is_file()


@pytest.mark.ngspice
def test_limits_reach_ngspice(tmp_path):
    """ngspice lists the iteration limits of the .options line, which differ from its own defaults."""
    text = deck("no_output").replace("print out_v", "print out_v\noption")
    log = ngspice.run(text, tmp_path)
    listed = dict(re.findall(r"^(itl\d) \(.*\) = (\d+)\s*$", log, re.M))
    print(f"ngspice lists {listed}, the module asks for {ITERATION_LIMITS}")
    assert {name: int(count) for name, count in listed.items()} == ITERATION_LIMITS


@pytest.mark.ngspice
def test_log_case_matches_fresh_run(good_run):
    """The committed log case gives the figures of a fresh run of its deck."""
    _, log = good_run
    committed = read_figures(GOOD_LOG.read_text(), FIGURES)
    fresh = read_figures(log, FIGURES)
    print(f"committed {committed}, fresh {fresh}")
    assert committed == fresh


@pytest.mark.ngspice
def test_title_with_error_word(tmp_path):
    """A title that holds the word error is no error line."""
    text = "* divider whose title says error\n" + deck("no_output").partition("\n")[2]
    print("running a deck whose title holds the word error")
    assert read_figures(ngspice.run(text, tmp_path), ["out_v"])["out_v"] == pytest.approx(0.75)


@pytest.mark.ngspice
def test_settings_reach_spiceinit(tmp_path):
    """A sourcepath among the settings lets a deck include a file by a path relative to another folder."""
    source = tmp_path / "source"
    (source / "parts").mkdir(parents=True)
    (source / "parts" / "bottom.spice").write_text("rbottom out 0 3k\n")
    text = deck("no_output").replace("rbottom out 0 3k", ".include parts/bottom.spice")
    assert ".include parts/bottom.spice" in text
    settings = [f"setcs sourcepath = ( $sourcepath '{source}' )"]

    # Check that the include fails without the setting and reads the part with it
    print(f"running the divider with its bottom resistor in {source}, first without the sourcepath")
    refused(RunFailed, lambda: ngspice.run(text, tmp_path / "without"))
    log = ngspice.run(text, tmp_path / "with", settings=settings)
    assert settings[0] in (tmp_path / "with" / ".spiceinit").read_text().splitlines()
    assert read_figures(log, ["out_v"])["out_v"] == pytest.approx(0.75)


# ---- failed runs ----

@pytest.mark.ngspice
def test_refused_syntax(tmp_path):
    """A deck with a dot command that ngspice does not know fails with RunFailed naming the run folder."""
    print("running a deck with the dot command .bogus")
    error = refused(RunFailed, lambda: ngspice.run(deck("refused"), tmp_path))
    assert str(tmp_path) in str(error)


@pytest.mark.ngspice
def test_ignored_line(tmp_path):
    """A deck line that ngspice skips with a warning and exit 0 fails with RunFailed."""
    print("running a deck whose resistor has no value")
    refused(RunFailed, lambda: ngspice.run(deck("ignored_line"), tmp_path))


@pytest.mark.ngspice
def test_exit_code(tmp_path):
    """A run that exits non-zero without an error line fails with RunFailed."""
    print("running a deck that quits with exit 3")
    error = refused(RunFailed, lambda: ngspice.run(deck("exit_code"), tmp_path))
    assert "exit 3" in str(error)


@pytest.mark.ngspice
def test_output_missing(tmp_path):
    """A deck that writes no expected output fails with OutputMissing."""
    print(f"running a deck that writes no {OUTPUT}")
    refused(OutputMissing, lambda: ngspice.run(deck("no_output"), tmp_path, outputs=[OUTPUT]))


@pytest.mark.ngspice
def test_stale_output_removed(tmp_path):
    """An output left by an earlier run in the same folder does not pass for a new one."""
    print(f"running the good deck, then a deck that writes no {OUTPUT}, in {tmp_path}")
    ngspice.run(GOOD_DECK.read_text(), tmp_path, outputs=[OUTPUT])
    assert (tmp_path / OUTPUT).is_file()
    refused(OutputMissing, lambda: ngspice.run(deck("no_output"), tmp_path, outputs=[OUTPUT]))


def test_ngspice_missing(tmp_path, monkeypatch):
    """A PATH without ngspice fails with NgspiceMissing."""
    monkeypatch.setenv("PATH", str(tmp_path))
    print(f"running the good deck with PATH={tmp_path}")
    refused(NgspiceMissing, lambda: ngspice.run(GOOD_DECK.read_text(), tmp_path / "run"))


@pytest.mark.ngspice
def test_log_line_limit(good_run, tmp_path):
    """A log of one line past the limit stops the run with LogTooLong, and a log at the limit passes."""
    _, log = good_run
    count = len(log.splitlines(keepends=True))
    print(f"the good deck prints {count} lines; running it with limits {count} and {count - 1}")
    ngspice.run(GOOD_DECK.read_text(), tmp_path / "at_limit", max_lines=count)
    refused(LogTooLong, lambda: ngspice.run(GOOD_DECK.read_text(), tmp_path / "past_limit", max_lines=count - 1))


@pytest.mark.ngspice
def test_runaway_log_stopped(tmp_path):
    """A deck that prints 100000 lines is stopped one line past a limit of 1000, and its log says so."""
    limit = 1000
    print(f"running a deck that prints 100000 lines with a limit of {limit}")
    refused(LogTooLong, lambda: ngspice.run(deck("runaway"), tmp_path, max_lines=limit))
    assert len((tmp_path / ngspice.LOG).read_text().splitlines()) == limit + 1


# ---- figures ----

def test_read_good_log():
    """The reader maps every figure of a complete log, and the asked figures alone when given names."""
    text = GOOD_LOG.read_text()
    print(f"reading {GOOD_LOG.name}")
    assert read_figures(text, FIGURES) == {"out_v": 0.75, "tau_us": 10.0}
    assert read_figures(text) == {"out_v": 0.75, "crossing": 1.00005e-05, "tau_us": 10.0}


# Logs with one figure line garbled, and the figures asked of each
GARBLED = [
    pytest.param("nan", None, id="nan"),
    pytest.param("word", None, id="word"),
    pytest.param("nan", ["tau_us"], id="nan-not-asked"),
    pytest.param("unit", FIGURES, id="unit-asked"),
]


@pytest.mark.parametrize("case, names", GARBLED)
def test_garbled_figure(case, names):
    """A figure line whose value is not one finite number fails with FigureError."""
    path = CASES / f"ngspice_log_{case}.txt"
    print(f"reading {path.name} for {names or 'every figure'}")
    refused(FigureError, lambda: read_figures(path.read_text(), names))


def test_unit_not_asked():
    """A line of more than one word after its equals sign is no figure unless the caller asks for its name."""
    text = (CASES / "ngspice_log_unit.txt").read_text()
    print("reading the log with a unit after tau_us, asking for out_v alone")
    assert read_figures(text, ["out_v"]) == {"out_v": 0.75}


def test_missing_figure():
    """A log without an asked figure fails with MissingFigure."""
    path = CASES / "ngspice_log_missing.txt"
    print(f"reading {path.name} for {', '.join(FIGURES)}")
    error = refused(MissingFigure, lambda: read_figures(path.read_text(), FIGURES))
    assert "tau_us" in str(error)


def test_figure_twice():
    """A figure printed twice fails with FigureError."""
    text = GOOD_LOG.read_text() + "out_v = 7.5000000000e-01\n"
    print("reading the good log with out_v printed again")
    refused(FigureError, lambda: read_figures(text, FIGURES))


# Lines and what the reader makes of each
LINES = [
    pytest.param("c1_ff = 6.4559195279e+00", None, ("c1_ff", 6.4559195279), id="figure"),
    pytest.param("  mismatch_pct=-7.85e-02  ", None, ("mismatch_pct", -0.0785), id="spaces-and-sign"),
    pytest.param("v(out) = 7.5e-01", None, None, id="unlisted-vector"),
    pytest.param("v(out) = 7.5e-01", ["v(out)"], ("v(out)", 0.75), id="listed-vector"),
    pytest.param("c1_ff = 6.4e+00", ["c2_ff"], None, id="other-figure"),
    pytest.param("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000", None, None, id="prose"),
    pytest.param("crossing = 1.0e-05 targ= 1.0e-05", None, None, id="measure-line"),
]


@pytest.mark.parametrize("line, names, expected", LINES)
def test_read_line(line, names, expected):
    """The reader takes figure lines and leaves other lines."""
    print(f"reading {line!r} for {names or 'every figure'}")
    assert read_figure(line, names) == expected


def test_owner_named():
    """A garbled figure names its owner in the refusal."""
    print("reading c1_ff = 6.x of pair nlvt")
    error = refused(FigureError, lambda: read_figure("c1_ff = 6.x", None, "pair nlvt"))
    assert str(error) == "c1_ff of pair nlvt is not a number: '6.x'"
