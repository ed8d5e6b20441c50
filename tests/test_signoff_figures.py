"""Sign-off figure tables of the user guide."""

import json
import os
import re
import shutil
import subprocess
import sys

import pytest

from conftest import ROOT, TIMEOUT_S
from dilconveyor.datasheet.primitives import (OPEN, RunError, main, mirror_outputs, pair_figures, pair_names,
                                               read_corners, shown_status)
from dilconveyor.primitives.cascode_mirror import CascodeMirror
from dilconveyor.primitives.guard_ring import GuardRing
from dilconveyor.primitives.pair import Pair
from dilconveyor.sets import PARAMETER_SETS

# Case run folder, a report written for the tests beside bench logs of a sign-off run, the tables
# expected of it and the text that names it
CASES = ROOT / "tests" / "cases"
CASE = CASES / "signoff_run"
EXPECTED = CASES / "signoff_run_figures.rst"
RUN = "the case run in tests/cases/signoff_run"

# Guard rings of the case run around a pair and around a mirror
RING_PAIR = "sub_ring_w1_c1_around_pair_nlvt_w2_l1_u2"
RING_MIRROR = "sub_ring_w1p5_c2_around_mirror_nlvt_w2_l2_r1_cascode_w2_l1"

# Cells of the case run, a bare one for each table and a ring around a pair and a mirror
CASE_NAMES = ("pair_nlvt_w2_l1_u2", "mirror_plvt_w2_l2_r2r4_cascode_w2_l1", "sub_ring_10x10_w1_c1",
              RING_PAIR, RING_MIRROR)
CASE_CELLS = [cell for cell in PARAMETER_SETS if cell.name in CASE_NAMES]

# Files of the case run that the defects change
PAIR_LOG = "spec/pair_caps/{corner}/run.log"
PAIR_DECK = "spec/pair_caps/{corner}/run.sp"
MIRROR_LOG = "spec/mirror/{corner}/run.log"


@pytest.fixture
def run_dir(tmp_path):
    """Copy the case run into a folder of its own."""
    folder = tmp_path / "run"
    shutil.copytree(CASE, folder)
    return folder


def generate(capsys, run_dir, out, run=RUN, cells=CASE_CELLS):
    """Run the generator on a run folder and return its exit code, output and error lines."""
    code = main(["--run-dir", str(run_dir), "--run", run, "--out", str(out)], cells=cells)
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def edit_report(change):
    """Return an edit that changes the case's report.json."""

    def edit(run_dir):
        path = run_dir / "report.json"
        report = json.loads(path.read_text())
        change(report)
        path.write_text(json.dumps(report))

    return edit


def edit_text(relative, pattern, replacement, corner="tt_27"):
    """Return an edit that changes the first match of a pattern in one file of the case run."""

    def edit(run_dir):
        path = run_dir / relative.format(corner=corner)
        text = path.read_text()
        changed = re.sub(pattern, replacement, text, count=1, flags=re.M)
        assert changed != text, f"{pattern!r} does not occur in {path}"
        path.write_text(changed)

    return edit


def remove(relative):
    """Return an edit that removes a file or folder of the case run."""

    def edit(run_dir):
        path = run_dir / relative
        if path.is_dir():
            shutil.rmtree(path)
        else:
            path.unlink()

    return edit


def both(first, second):
    """Return an edit made of two edits."""

    def edit(run_dir):
        first(run_dir)
        second(run_dir)

    return edit


def items(report, check):
    """Return the items of one check of a report."""
    return report["checks"][check]["items"]


def item(report, check, name):
    """Return the item of one cell in one check of a report."""
    return next(entry for entry in items(report, check) if entry["name"] == name)


def test_case_tables(capsys, run_dir, tmp_path):
    """The case run gives the expected tables, line by line."""
    out = tmp_path / "figures.rst"
    code, printed, error = generate(capsys, run_dir, out)
    print(printed, end="")
    assert code == 0, error
    assert error == ""

    # Compare every line with the expected file
    written = out.read_text(encoding="utf-8").splitlines()
    expected = EXPECTED.read_text(encoding="utf-8").splitlines()
    print(f"checking {len(written)} written lines against {len(expected)} expected lines")
    for number, (got, wanted) in enumerate(zip(written, expected), 1):
        assert got == wanted, f"line {number}"
    assert len(written) == len(expected)

    # Check that the file has the usual mode
    umask = os.umask(0)
    os.umask(umask)
    assert out.stat().st_mode & 0o777 == 0o666 & ~umask


def test_report_order_ignored(capsys, run_dir, tmp_path):
    """The report's items in reverse order give the same tables, in the order of the parameter sets."""
    print("checking the case run with every check's items reversed")
    edit_report(lambda report: [items(report, check).reverse() for check in ("drc", "lvs", "pex")])(run_dir)
    out = tmp_path / "figures.rst"
    code, _, error = generate(capsys, run_dir, out)
    assert code == 0, error
    assert out.read_text(encoding="utf-8") == EXPECTED.read_text(encoding="utf-8")


# Items and the status that the tables show for each
STATUS_CASES = [
    pytest.param({"status": "pass"}, "pass", id="pass"),
    pytest.param({"status": "fail"}, "fail", id="fail"),
    pytest.param({"status": "error"}, "error", id="error"),
    pytest.param({"status": "fail", "pending": "tool: a reason"}, OPEN, id="fail-open"),
    pytest.param({"status": "error", "pending": "tool: a reason"}, OPEN, id="error-open"),
    pytest.param({"status": "pass", "pending": "tool: a reason"}, "pass", id="pass-with-reason"),
]


@pytest.mark.parametrize("entry, shown", STATUS_CASES)
def test_status_shown(entry, shown):
    """An item shows its status as signoff printed it, and open for a failure on the open list."""
    print(f"checking that {entry} shows as {shown}")
    assert shown_status(dict(entry, name=CASE_NAMES[0]), "lvs") == shown


@pytest.mark.parametrize("entry", [{"status": "passed"}, {"status": ""}, {}], ids=["garbled", "empty", "missing"])
def test_status_refused(entry):
    """An item with a garbled or missing status is refused."""
    print(f"checking that {entry} is refused")
    with pytest.raises(RunError) as caught:
        shown_status(dict(entry, name=CASE_NAMES[0]), "drc")
    print(f"  refused: {caught.value}")


# Defects made in a copy of the case run, and a part of the error line each must give
DEFECTS = [
    pytest.param(remove(""), "no such run folder", id="missing-run-folder"),
    pytest.param(remove("report.json"), "report.json: no such file", id="missing-report"),
    pytest.param(lambda run_dir: (run_dir / "report.json").write_text('{"checks": {"drc"'),
                 "not JSON", id="garbled-report"),
    pytest.param(edit_report(lambda report: report.pop("verdict")), "gives no signoff verdict", id="missing-verdict"),
    pytest.param(edit_report(lambda report: report.update(version=16)), "gives no signoff version",
                 id="garbled-version"),
    pytest.param(edit_report(lambda report: report["checks"].pop("pex")),
                 "the pex check has no items", id="missing-check"),
    pytest.param(edit_report(lambda report: items(report, "lvs").remove(item(report, "lvs", "pair_nlvt_w2_l1_u2"))),
                 "the lvs check has no item for pair_nlvt_w2_l1_u2", id="missing-cell"),
    pytest.param(edit_report(lambda report: items(report, "drc").append(item(report, "drc", "sub_ring_10x10_w1_c1"))),
                 "lists sub_ring_10x10_w1_c1 twice", id="cell-twice"),
    pytest.param(edit_report(lambda report: item(report, "pex", "sub_ring_10x10_w1_c1").update(name="sub_ring_nokit")),
                 "lists sub_ring_nokit, which is no cell", id="unknown-cell"),
    pytest.param(edit_report(lambda report: item(report, "drc", "pair_nlvt_w2_l1_u2").update(status="passed")),
                 "unknown status 'passed'", id="garbled-status"),
    pytest.param(edit_report(lambda report: report["figures"].pop("pair_nlvt_w2_l1_u2.area_um2")),
                 "no figure pair_nlvt_w2_l1_u2.area_um2", id="missing-area"),
    pytest.param(edit_report(lambda report: report["figures"].pop("sub_ring_10x10_w1_c1.wiring_fF")),
                 "no figure sub_ring_10x10_w1_c1.wiring_fF", id="missing-wiring"),
    pytest.param(edit_report(lambda report: report["figures"].update({"pair_nlvt_w2_l1_u2.wiring_fF": "13.2x"})),
                 "is not a finite number", id="garbled-figure"),
    pytest.param(remove(PAIR_LOG.format(corner="tt_27")), "tt_27/run.log: no such file", id="missing-pair-log"),
    pytest.param(remove(PAIR_DECK.format(corner="ss_m40")), "ss_m40/run.sp: no such file", id="missing-pair-deck"),
    pytest.param(remove(MIRROR_LOG.format(corner="ss_m40")), "ss_m40/run.log: no such file", id="missing-mirror-log"),
    pytest.param(remove("spec/pair_caps/ff_85"), "no such corner folder of the pair_caps bench",
                 id="missing-pair-corner"),
    pytest.param(remove("spec/mirror/tt_27"), "no such corner folder of the mirror bench", id="missing-mirror-corner"),
    pytest.param(edit_text(PAIR_LOG, r"^c1_ff = (\d)\.", r"c1_ff = \1.x", "ss_m40"),
                 "c1_ff of pair nlvt is not a number", id="pair-garbled-number"),
    pytest.param(edit_text(PAIR_LOG, r"^(pair nlvt\n(?:.*\n){3})", r"\1\1", "ff_85"),
                 "pair nlvt is printed twice", id="pair-twice"),
    pytest.param(edit_text(PAIR_LOG, r"^pair nlvt\n(?:.*\n){3}", ""),
                 "pair nlvt has no c1_ff, c2_ff, mismatch_pct", id="pair-missing"),
    pytest.param(edit_text(PAIR_LOG, r"^mismatch_pct = .*\n", "", "ff_85"),
                 "pair nlvt has no mismatch_pct", id="pair-figure-missing"),
    pytest.param(edit_text(PAIR_DECK, r"^foreach pair .*$", "foreach item nlvt"),
                 "no foreach loop", id="deck-without-loop"),
    pytest.param(edit_text(PAIR_DECK, r"^foreach pair nlvt ringnlvt$", "foreach pair nlvt", "ff_85"),
                 f"the bench does not measure {RING_PAIR}", id="deck-without-ring-pair"),
    pytest.param(edit_text(PAIR_LOG, r"^pair ringnlvt\n(?:.*\n){3}", "", "ss_m40"),
                 "pair ringnlvt has no c1_ff, c2_ff, mismatch_pct", id="ring-pair-missing"),
    pytest.param(edit_text(PAIR_DECK, r"pair_nlvt_w2_l1_u2$", "pair_plvt_w4_l1_u2", "ss_m40"),
                 "measures pair_plvt_w4_l1_u2, which is no pair cell", id="deck-other-cell"),
    pytest.param(both(edit_text(PAIR_DECK, r"^foreach pair nlvt ringnlvt$", "foreach pair nlvt ringnlvt again"),
                      edit_text(PAIR_DECK, r"^(xnlvt_a .*)$", r"\1\nxagain_a d1 0 d2 0 0 0 pair_nlvt_w2_l1_u2")),
                 "two pairs instantiate the same cell", id="deck-cell-twice"),
    pytest.param(edit_text(MIRROR_LOG, r"^ratio_error_pct = (\d)\.", r"ratio_error_pct = \1.x", "ff_85"),
                 "is not a number", id="mirror-garbled-number"),
    pytest.param(edit_text(MIRROR_LOG, r"^mirror \S+ OUT2\n.*\n", ""),
                 "no ratio_error_pct for mirror_plvt_w2_l2_r2r4_cascode_w2_l1 OUT2", id="mirror-output-missing"),
    pytest.param(edit_text(MIRROR_LOG, r"^mirror sub_ring_\S+ OUT1\n.*\n", "", "ff_85"),
                 f"no ratio_error_pct for {RING_MIRROR} OUT1", id="ring-mirror-output-missing"),
    pytest.param(edit_text(MIRROR_LOG, r"^mirror sub_ring_(\S+) OUT1$", r"mirror \1 OUT1"),
                 "which no mirror cell has", id="mirror-output-unknown"),
    pytest.param(edit_text(MIRROR_LOG, r"^(mirror \S+ OUT1\n.*\n)", r"\1\1", "ss_m40"),
                 "is printed twice", id="mirror-output-twice"),
]


@pytest.mark.parametrize("defect, message", DEFECTS)
def test_defect_refused(capsys, run_dir, tmp_path, defect, message):
    """A run with one defect fails with one error line and writes no file."""
    defect(run_dir)
    out = tmp_path / "figures.rst"
    code, _, error = generate(capsys, run_dir, out)
    print(f"checking that the defect gives an error with {message!r}")
    print(f"  {error}", end="")
    assert code == 1
    assert len(error.splitlines()) == 1 and error.startswith("error: ")
    assert message in error
    assert not out.exists()


def test_rings_counted():
    """A guard ring around a pair counts as a pair cell and one around a mirror as a mirror cell, and no other ring."""
    pairs = pair_names(PARAMETER_SETS)
    mirrors = {name for name, _ in mirror_outputs(PARAMETER_SETS)}
    rings = [cell for cell in PARAMETER_SETS if isinstance(cell, GuardRing)]
    print(f"checking {len(rings)} rings: {len(pairs)} pair cells and {len(mirrors)} mirror cells in all")
    for ring in rings:
        kind = "pair" if ring.name in pairs else "mirror" if ring.name in mirrors else "neither"
        print(f"  {ring.name}: {kind}")
        assert (ring.name in pairs) == isinstance(ring.enclose, Pair)
        assert (ring.name in mirrors) == isinstance(ring.enclose, CascodeMirror)
    assert {RING_PAIR, "nwell_ring_w1_c1_around_pair_plvt_w4_l1_u2"} <= set(pairs)
    assert {RING_MIRROR, "nwell_ring_w1p5_c2_around_mirror_plvt_w2_l2_r2r4_cascode_w2_l1"} <= mirrors


def test_pair_cell_not_measured(run_dir):
    """A pair cell that the bench does not measure is refused."""
    names = ["pair_nlvt_w2_l1_u2", RING_PAIR, "pair_plvt_w4_l1_u2"]
    print(f"checking that the case bench is refused for {', '.join(names)}")
    with pytest.raises(RunError) as caught:
        pair_figures(run_dir, "tt_27", names)
    print(f"  refused: {caught.value}")
    assert "the bench does not measure pair_plvt_w4_l1_u2" in str(caught.value)


# Limits files that give no usable corners
LIMITS_CASES = [
    pytest.param(None, "cannot read its corners", id="missing-file"),
    pytest.param('[[corner]\nname = "tt_27"\n', "cannot read its corners", id="garbled-toml"),
    pytest.param('kind = "analog"\n', "do not hold tt_27", id="no-corner"),
    pytest.param('[[corner]]\nname = "ss_m40"\n', "do not hold tt_27", id="no-typical-corner"),
    pytest.param('[[corner]]\nprocess = "tt"\n', "cannot read its corners", id="corner-without-name"),
]


@pytest.mark.parametrize("text, message", LIMITS_CASES)
def test_corners_refused(tmp_path, text, message):
    """A limits file that is missing, garbled or without the typical corner is refused."""
    limits = tmp_path / "primitives.limits.toml"
    if text is not None:
        limits.write_text(text)
    with pytest.raises(RunError) as caught:
        read_corners(limits)
    print(f"checking a limits file that gives no usable corners: {caught.value}")
    assert message in str(caught.value)


@pytest.mark.parametrize("run", ["", "  ", "first line\nsecond line"], ids=["empty", "blank", "two-lines"])
def test_run_text_refused(capsys, run_dir, tmp_path, run):
    """A run text that is empty or longer than one line is refused."""
    out = tmp_path / "figures.rst"
    code, _, error = generate(capsys, run_dir, out, run=run)
    print(f"checking that the run text {run!r} is refused: {error}", end="")
    assert code == 1 and "--run must name the run" in error
    assert not out.exists()


def test_missing_output_folder(capsys, run_dir, tmp_path):
    """An output folder that does not exist is refused."""
    out = tmp_path / "nofolder" / "figures.rst"
    code, _, error = generate(capsys, run_dir, out)
    print(f"checking that a missing output folder is refused: {error}", end="")
    assert code == 1 and "no such output folder" in error
    assert not out.parent.exists()


def test_failure_keeps_old_file(capsys, run_dir, tmp_path):
    """A failing run leaves an earlier file as it was and leaves no temporary file."""
    out = tmp_path / "figures.rst"
    out.write_text("earlier tables\n")
    remove(MIRROR_LOG.format(corner="ff_85"))(run_dir)
    code, _, error = generate(capsys, run_dir, out)
    print(f"checking that the earlier file stays: {error}", end="")
    assert code == 1
    assert out.read_text() == "earlier tables\n"
    assert sorted(path.name for path in tmp_path.iterdir()) == ["figures.rst", "run"]


def test_command_needs_every_cell(tmp_path):
    """The command, with all the parameter sets, refuses the case run, which lacks most cells."""
    out = tmp_path / "figures.rst"
    command = [sys.executable, "-m", "dilconveyor.datasheet.primitives",
               "--run-dir", str(CASE), "--run", RUN, "--out", str(out)]
    print(f"running {' '.join(command)}", flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, stdin=subprocess.DEVNULL,
                            timeout=TIMEOUT_S)
    print(f"  exit {result.returncode}: {result.stderr}", end="")
    assert result.returncode == 1
    assert len(result.stderr.splitlines()) == 1
    assert "the drc check has no item for pair_plvt_w4_l1_u2" in result.stderr
    assert not out.exists()
