"""Sizing study runner and its check."""

import dataclasses

import pytest

from conftest import ROOT
from dilconveyor.sizing import study
from dilconveyor.sizing.corners import Corner, read_corners
from dilconveyor.sizing.study import Limit, Outcome, Run, StudyError

# Inputs of the tests
CASES = ROOT / "tests" / "cases" / "study"
MANIFEST = CASES / "divider.toml"
TWO_DECKS = CASES / "two_decks.toml"

# Figures of the divider and their values in the case quarter, in V and uA
FIGURES = ("out_v", "supply_ua")
QUARTER = {"out_v": 0.75, "supply_ua": 250.0}

# Place of every run in the messages of the check
WHERE = "deck divider case quarter corner tt_27"


def divider(**changes):
    """Read the divider deck of the manifest, with fields changed."""
    return dataclasses.replace(study.read_manifest(MANIFEST)[0], **changes)


def log(name):
    """Read a log case."""
    return (CASES / f"log_{name}.txt").read_text()


def checked(deck, outcomes):
    """Check outcomes and print the problems found."""
    rows, problems = study.check([deck], outcomes)
    print(f"  the check found {len(problems)} problems{': ' if problems else ''}{'; '.join(problems)}")
    return rows, problems


def refused(call, *words):
    """Check that a call raises StudyError naming each word, and print the refusal."""
    with pytest.raises(StudyError) as caught:
        call()
    print(f"  refused: {caught.value}")
    for word in words:
        assert word in str(caught.value)


# ---- logs ----

def test_good_log_passes():
    """A log that prints every figure once passes with its values."""
    deck = divider(cases=(("quarter", {"rtop": 1000}),))
    print("checking the good log of the case quarter")
    rows, problems = checked(deck, {Run("divider", "quarter", 0, "tt_27"): Outcome(log("ok"))})
    assert problems == []
    assert {row.figure: row.value for row in rows} == QUARTER


# Log cases that fail, and the word that the message holds
BAD_LOGS = [
    pytest.param("missing", "supply_ua", id="missing-figure"),
    pytest.param("twice", "twice", id="figure-twice"),
    pytest.param("nan", "not finite", id="nan"),
    pytest.param("garbled", "1.2.3", id="garbled-number"),
    pytest.param("unparsed", "out_v: 0.75", id="unparsed-line"),
]


@pytest.mark.parametrize("name, word", BAD_LOGS)
def test_bad_log_fails(name, word):
    """A log with a figure missing, twice, not finite, garbled or not parsed fails the check."""
    deck = divider(cases=(("quarter", {"rtop": 1000}),))
    print(f"checking the log case {name}")
    rows, problems = checked(deck, {Run("divider", "quarter", 0, "tt_27"): Outcome(log(name))})
    assert len(problems) == 1
    assert WHERE in problems[0] and word in problems[0]
    assert all(row.verdict == study.FAILED for row in rows)


def test_failed_run_fails():
    """A run that ngspice failed fails the check, however its log looks."""
    deck = divider(cases=(("quarter", {"rtop": 1000}),))
    print("checking a run that failed")
    _, problems = checked(deck, {Run("divider", "quarter", 0, "tt_27"): Outcome(None, "ngspice failed")})
    assert problems == [f"{WHERE}: ngspice failed"]


# Runs left out of the results, by the field that they share
LEFT_OUT = [
    pytest.param("corner", "ss_27", id="corner"),
    pytest.param("case", "even", id="case"),
    pytest.param("sample", 2, id="sample"),
]


@pytest.mark.parametrize("field, value", LEFT_OUT)
def test_missing_result_fails(field, value):
    """A results set without one corner, case or sample fails the check and names each run left out."""
    deck = divider(corners=("tt_27", "ss_27"), samples=2)
    runs = study.plan(deck)
    outcomes = {run: Outcome(log("ok").replace("250", "166.667")) for run in runs if getattr(run, field) != value}
    print(f"checking {len(outcomes)} of {len(runs)} runs, without {field} {value}")
    _, problems = checked(deck, outcomes)
    assert problems == [f"{run.where()}: no result" for run in runs if getattr(run, field) == value]
    assert len(problems) == len(runs) - len(outcomes) > 0


def test_unplanned_result_fails():
    """A result that the manifest does not plan fails the check."""
    deck = divider(cases=(("quarter", {"rtop": 1000}),))
    outcomes = {Run("divider", "quarter", 0, corner): Outcome(log("ok")) for corner in ("tt_27", "ff_85")}
    print("checking a result at ff_85, which the deck does not run")
    _, problems = checked(deck, outcomes)
    assert problems == ["deck divider case quarter corner ff_85: a result that the manifest does not plan"]


# ---- manifest ----

# Manifest cases that fail, and the words that the refusal holds
BAD_MANIFESTS = [
    pytest.param("missing_key", ("divider", "has no figures"), id="missing-key"),
    pytest.param("missing_deck", ("no_such_deck.spice", "does not exist"), id="missing-deck"),
    pytest.param("unknown_corner", ("unknown corners tt_99",), id="unknown-corner"),
    pytest.param("row_differs", ("supply_ua", "quiescent_current", "2.5"), id="row-differs"),
]


@pytest.mark.parametrize("name, words", BAD_MANIFESTS)
def test_bad_manifest_fails(name, words):
    """A manifest without a key, with a missing deck, an unknown corner or a changed row limit is refused."""
    print(f"reading the manifest {name}.toml")
    refused(lambda: study.read_manifest(CASES / f"{name}.toml"), *words)


def test_manifest_reads():
    """The divider's manifest gives its cases, figures and limits, the row limit from the limits file."""
    deck = study.read_manifest(MANIFEST)[0]
    print(f"read {deck}")
    assert deck.cases == (("even", {"rtop": 3000}), ("quarter", {"rtop": 1000}))
    assert deck.figures == FIGURES
    assert deck.limits == {"out_v": Limit(0.6, None, "budget"), "supply_ua": Limit(None, 2.0, "quiescent_current")}


# ---- limits ----

# Values against a max of 2 and a min of 45, just past and just within
JUDGED = [
    pytest.param(Limit(None, 2.0, "gain_error"), 2.0 * (1 + 1e-6), study.MISSED, id="past-max"),
    pytest.param(Limit(None, 2.0, "gain_error"), 2.0 * (1 - 1e-6), study.MET, id="within-max"),
    pytest.param(Limit(None, 2.0, "gain_error"), 2.0, study.MET, id="at-max"),
    pytest.param(Limit(45.0, None, "budget"), 45.0 * (1 - 1e-6), study.MISSED, id="past-min"),
    pytest.param(Limit(45.0, None, "budget"), 45.0 * (1 + 1e-6), study.MET, id="within-min"),
    pytest.param(Limit(-15.0, 15.0, "offset_corners"), -15.0 * (1 + 1e-6), study.MISSED, id="past-both"),
]


@pytest.mark.parametrize("limit, value, verdict", JUDGED)
def test_limit_edge(limit, value, verdict):
    """A figure just past its limit is a miss with a negative margin, one just within is met."""
    said, margin = limit.judge(value)
    print(f"  {value!r} against {limit.text()}: {said}, margin {margin:.3g}")
    assert said == verdict
    assert (margin >= 0) == (verdict == study.MET)


# ---- header ----

def test_header_capacitor_corner():
    """A corner with the high capacitor corner puts the high resistor and capacitor files in the header."""
    corner = read_corners()["ss_27"]
    lines = study.header(corner, {"rtop": 1000})
    print("\n".join(f"  {line}" for line in lines))
    includes = [line for line in lines if line.startswith(".include")]
    assert any(line.endswith("/parameters_cap_high.spice") for line in includes)
    assert any(line.endswith("/rescap/res_high__cap_high.spice") for line in includes)
    assert not any("_nom" in line or "typical" in line for line in includes)
    assert any(line.endswith("/parameters_fet_ss.spice") for line in includes)
    assert lines[-3:] == [".temp 27", ".param vdd=1", ".param rtop=1000"]


def test_header_mismatch_sample():
    """A sample takes the mismatch section of its process with its seed."""
    corner = read_corners()["tt_27"]
    lines = study.header(corner, {}, seed=7)
    print("\n".join(f"  {line}" for line in lines))
    assert ".param MC_MM_SWITCH=1" in lines
    assert ".option seed=7" in lines
    assert ".param MC_MM_SWITCH=0" in study.header(corner, {})


def test_header_unpaired_passives_fail():
    """A corner whose resistor and capacitor corners the kit does not pair is refused."""
    corner = Corner("tt_capped", "tt", 27.0, 1.0, "nom", "high")
    print("writing the header of typical resistors with high capacitors")
    refused(lambda: study.header(corner, {}), "res_typical__cap_high")


# ---- runs ----

def run_study(tmp_path, manifest, *options):
    """Run the study command on a manifest with its outputs in a temporary folder."""
    arguments = ["--build", str(tmp_path / "build"), "--manifest", str(manifest), "--summary",
                 str(tmp_path / "summary.csv"), "--notes", str(tmp_path / "notes.rst"), "--jobs", "1", *options]
    print(f"running the study with {' '.join(arguments)}", flush=True)
    return study.main(arguments)


def summary_rows(tmp_path):
    """Read the written summary as lists of fields, after its two header lines."""
    lines = (tmp_path / "summary.csv").read_text().splitlines()
    assert lines[0] == study.SUMMARY_HEADER
    assert lines[1] == ",".join(study.COLUMNS)
    return [line.split(",") for line in lines[2:]]


@pytest.mark.ngspice
def test_divider_end_to_end(tmp_path):
    """The divider runs through ngspice in both cases, with its cell from the root, and its figures are judged."""
    assert run_study(tmp_path, MANIFEST) == 0
    rows = summary_rows(tmp_path)
    for row in rows:
        print("  " + ",".join(row))
    assert rows == [
        ["divider", "even", "", "tt_27", "out_v", "0.5", "min 0.6", "miss"],
        ["divider", "even", "", "tt_27", "supply_ua", "166.667", "max 2", "miss"],
        ["divider", "quarter", "", "tt_27", "out_v", "0.75", "min 0.6", "met"],
        ["divider", "quarter", "", "tt_27", "supply_ua", "250.0", "max 2", "miss"],
    ]

    # Check the run folder and the tables
    folder = tmp_path / "build" / "divider" / "quarter" / "tt_27"
    deck = (folder / "deck.spice").read_text().splitlines()
    assert ".param rtop=1000" in deck and ".temp 27" in deck
    assert any(line.startswith("setcs sourcepath") for line in (folder / ".spiceinit").read_text().splitlines())
    notes = (tmp_path / "notes.rst").read_text()
    assert notes.startswith(study.NOTES_HEADER)
    assert "     - 0.5 (miss)" in notes and "     - 0.75\n" in notes
    assert "Made by ``make study`` (deck divider)." in notes


@pytest.mark.ngspice
def test_missing_figure_fails_the_command(tmp_path):
    """A figure that the deck never prints makes the command fail and the summary say so."""
    manifest = tmp_path / "manifest.toml"
    manifest.write_text(MANIFEST.read_text().replace('"supply_ua"]', '"supply_ua", "ground_v"]'))
    assert run_study(tmp_path, manifest) == 1
    failed = [row for row in summary_rows(tmp_path) if row[-1] == study.FAILED]
    print(f"  {len(failed)} rows failed")
    assert len(failed) == 6


@pytest.mark.ngspice
def test_one_deck_keeps_the_others(tmp_path):
    """A run of one deck keeps the other deck's rows, and fails where the other deck has none."""
    assert run_study(tmp_path, TWO_DECKS) == 0
    first = summary_rows(tmp_path)
    samples = [row for row in first if row[0] == "divider_mm"]
    print(f"  the mismatch deck gave {[(row[2], row[4], row[5]) for row in samples]}")
    assert [row[2] for row in samples] == ["s1", "s1", "s2", "s2"]

    # Rerun the mismatch deck alone, then the divider alone on a summary without the mismatch deck
    assert run_study(tmp_path, TWO_DECKS, "--deck", "divider_mm") == 0
    assert summary_rows(tmp_path) == first
    kept = "\n".join(",".join(row) for row in first if row[0] == "divider")
    (tmp_path / "summary.csv").write_text(f"{study.SUMMARY_HEADER}\n{','.join(study.COLUMNS)}\n{kept}\n")
    assert run_study(tmp_path, TWO_DECKS, "--deck", "divider") == 1
