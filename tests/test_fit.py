"""Weak-inversion device fit."""

import math
import re

import numpy as np
import pytest
from scipy.optimize import brentq

from conftest import ROOT, need
from dilconveyor.ngspice import RunFailed
from dilconveyor.sizing.corners import Corner, CornerFileError, UnknownCorner, corner, read_corners
from dilconveyor.sizing.fit import (DEFAULT_TABLE, DRAIN_SWEEP, FIT_DRAIN_V, GATE_SWEEP, MIN_POINTS,
                                    RMS_LIMIT_PCT, DeviceFit, FitError, FitTable, Sweep, fit_sweep, label,
                                    main, nearest_step, parse_sweep, run_sweep)
from dilconveyor.sizing.units import NATIVE, NLVT, PLVT, UNITS, Unit

# Sweep outputs of the cases: a cut of a real run, and two copies with one line missing or garbled
CASES = ROOT / "tests" / "cases"
GOOD_SWEEP = CASES / "fit_sweep_ok.txt"
MISSING_SWEEP = CASES / "fit_sweep_missing.txt"
GARBLED_SWEEP = CASES / "fit_sweep_garbled.txt"

# Unit of the cases
CASE_UNIT = Unit(NLVT, 2.0, 1.0)

# The one corner at which the tests run ngspice
TYPICAL = "tt_27"

# Unit of each device that the architecture's probe read
PROBED = {NLVT: Unit(NLVT, 2.0, 1.0), PLVT: Unit(PLVT, 2.0, 1.0), NATIVE: Unit(NATIVE, 4.0, 0.9)}

# Gate voltages at 100 nA and VDS = 0.5 V from the probe at tt 27 C (architecture, section 3), in V
PROBE_CURRENT_A = 100e-9
PROBE_GATE_V = {NLVT: 0.41, PLVT: 0.39, NATIVE: -0.11}
PROBE_TOLERANCE_V = 0.02

# Bias points and tolerances of the comparisons with ngspice
BETWEEN_CURRENT_A = 30e-9
CURRENT_TOLERANCE = 0.05
GM_CURRENT_A = 10e-9
GM_TOLERANCE = 0.15

# Made-up truth of the synthetic sweeps
TRUTH = DeviceFit(NLVT, 2.0, 1.0, TYPICAL, 27.0, 400e-9, 0.47, 1.33, 0.0, 0.0)
TYPICAL_CORNER = Corner(TYPICAL, "tt", 27.0, 1.0)


def synthetic_sweep(gate, current):
    """Make a sweep of the case unit with the same currents at every drain voltage."""
    drains = tuple(float(value) for value in np.arange(DRAIN_SWEEP[0], DRAIN_SWEEP[1] + 1e-9, DRAIN_SWEEP[2]))
    current = np.tile(np.asarray(current, dtype=float), (len(drains), 1))
    name = label(CASE_UNIT)
    return Sweep(np.asarray(gate, dtype=float), drains,
                 {f"i_{name}": current, f"gm_{name}": current / (TRUTH.slope * TRUTH.thermal_voltage)})


def sampled(inside, outside=(0.3e-9, 0.6e-9, 400e-9, 1e-6)):
    """Make gate and current samples of the truth at given currents inside and outside the window."""
    current = np.sort(np.concatenate([inside, outside]))
    return TRUTH.gate_voltage(current), current


# ---- ngspice at the typical corner ----

@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    """Fit every unit at tt_27 through the command line and return the table, its sweep and its path."""
    need("ngspice")
    folder = tmp_path_factory.mktemp("fit")
    out = folder / "fit_table.csv"
    print(f"fitting {len(UNITS)} units at {TYPICAL} in {folder}", flush=True)
    assert main(["--build", str(folder / "runs"), "--out", str(out), "--corners", TYPICAL, "--workers", "2"]) == 0
    sweep = parse_sweep((folder / "runs" / TYPICAL / "sweep.txt").read_text())
    return FitTable.read(out), sweep, out


@pytest.fixture(scope="module")
def between(tmp_path_factory):
    """Sweep the probed units at tt_27 on gate steps halfway between those of the fit."""
    need("ngspice")
    start, stop, step = GATE_SWEEP
    gate = (start + step / 2, stop - step / 2, step)
    folder = tmp_path_factory.mktemp("between")
    print(f"sweeping the probed units between the fit's gate steps in {folder}", flush=True)
    return run_sweep(PROBED.values(), corner(TYPICAL), folder, gate=gate, drain=DRAIN_SWEEP)


@pytest.mark.ngspice
@pytest.mark.parametrize("device", sorted(PROBED))
def test_current_between_samples(typical, between, device):
    """The fit's I_D agrees with ngspice within 5 % at a gate voltage halfway between two sweep steps."""
    table, _, _ = typical
    unit = PROBED[device]
    fit = table.get(unit, corner=TYPICAL)
    current = between.column(f"i_{label(unit)}", FIT_DRAIN_V)
    step = nearest_step(current, BETWEEN_CURRENT_A)
    gate = between.gate[step]

    # Check that the point lies halfway between two steps of the fit
    offset = (gate - GATE_SWEEP[0]) / GATE_SWEEP[2] % 1
    assert offset == pytest.approx(0.5, abs=1e-6)

    fitted = float(fit.current(gate))
    error = fitted / current[step] - 1
    print(f"  {device} at {gate:.4f} V: ngspice {current[step] * 1e9:.3f} nA, fit {fitted * 1e9:.3f} nA, "
          f"{100 * error:+.2f} %")
    assert abs(error) <= CURRENT_TOLERANCE


@pytest.mark.ngspice
@pytest.mark.parametrize("device", sorted(PROBED))
def test_transconductance(typical, device):
    """I_D / (n U_T) agrees with ngspice's gm near 10 nA closely enough to tell a factor 2 or n^2."""
    table, sweep, _ = typical
    unit = PROBED[device]
    fit = table.get(unit, corner=TYPICAL)
    current = sweep.column(f"i_{label(unit)}", FIT_DRAIN_V)
    step = nearest_step(current, GM_CURRENT_A)
    spice_gm = sweep.column(f"gm_{label(unit)}", FIT_DRAIN_V)[step]
    fitted = float(fit.transconductance(current[step]))
    error = fitted / spice_gm - 1
    print(f"  {device} at {current[step] * 1e9:.2f} nA: ngspice gm {spice_gm * 1e9:.3f} nS, "
          f"I_D / (n U_T) {fitted * 1e9:.3f} nS with n {fit.slope:.3f}, {100 * error:+.2f} %")
    assert abs(error) <= GM_TOLERANCE

    # Check that the tolerance tells the wrong formulas apart
    for wrong in (2 * fitted, fitted * fit.slope ** 2, fitted / 2):
        assert abs(wrong / spice_gm - 1) > GM_TOLERANCE


@pytest.mark.ngspice
@pytest.mark.parametrize("device", sorted(PROBED))
def test_gate_voltage_against_probe(typical, device):
    """The fitted gate voltage at 100 nA lies within 20 mV of the architecture's probe reading."""
    table, _, _ = typical
    fit = table.get(PROBED[device], corner=TYPICAL)
    gate = float(fit.gate_voltage(PROBE_CURRENT_A))
    print(f"  {device}: {gate:.4f} V at 100 nA, probe {PROBE_GATE_V[device]:.2f} V")
    assert abs(gate - PROBE_GATE_V[device]) <= PROBE_TOLERANCE_V


@pytest.mark.ngspice
def test_committed_table_matches_fresh_fit(typical):
    """The committed table's tt_27 rows equal, byte for byte, a fresh fit at tt_27."""
    _, _, out = typical
    fresh = [line for line in out.read_text().splitlines() if f",{TYPICAL}," in line]
    committed = [line for line in DEFAULT_TABLE.read_text().splitlines() if f",{TYPICAL}," in line]
    print(f"comparing {len(fresh)} fresh rows with {len(committed)} committed rows at {TYPICAL}")
    assert len(fresh) == len(UNITS)
    assert committed == fresh, "the committed table is stale; run make fit"


@pytest.mark.ngspice
def test_failed_run_names_folder(tmp_path):
    """A run that ngspice refuses fails with FitError naming the run folder, caused by the runner's RunFailed."""
    wrong = Corner(TYPICAL, "nokit", 27.0, 1.0)
    print(f"running a sweep at the made-up process nokit in {tmp_path}")
    with pytest.raises(FitError, match=re.escape(str(tmp_path))) as caught:
        run_sweep(UNITS[:1], wrong, tmp_path)
    print(f"  refused: {caught.value}")
    assert isinstance(caught.value.__cause__, RunFailed)


# ---- corners ----

def test_corners_read():
    """The configuration gives the 15 corners with their process, temperature and supply."""
    corners = read_corners()
    print(f"read {len(corners)} corners: {', '.join(corners)}")
    assert len(corners) == 15
    assert corners[TYPICAL] == TYPICAL_CORNER
    assert corner("ss_m40") == Corner("ss_m40", "ss", -40.0, 1.0)


def test_unknown_corner():
    """A corner that the configuration lacks fails with a message naming it."""
    print("asking for corner tt_99")
    with pytest.raises(UnknownCorner, match=r"^corner tt_99 is not in signoff/ccii\.limits\.toml$"):
        corner("tt_99")


def test_unknown_corner_on_command_line(tmp_path, capsys):
    """The command line refuses a corner that the configuration lacks, before any run."""
    status = main(["--build", str(tmp_path / "runs"), "--out", str(tmp_path / "table.csv"), "--corners", "tt_99"])
    said = capsys.readouterr().err
    print(f"exit {status}: {said.strip()}")
    assert status == 1
    assert "corner tt_99 is not in signoff/ccii.limits.toml" in said
    assert not (tmp_path / "table.csv").exists()


CORNER_DEFECTS = [
    pytest.param('name = "tt_27"\nprocess = "tt"', 'name = "tt_27"\nprocess = "nokit"', id="unknown-process"),
    pytest.param('name = "tt_m40"', 'name = "tt_27"', id="corner-twice"),
    pytest.param('temp = 85', 'temp = "hot"', id="garbled-temperature"),
    pytest.param('vdd = 1.0', 'supply = 1.0', id="missing-supply"),
]


@pytest.mark.parametrize("text, replacement", CORNER_DEFECTS)
def test_corner_file_refused(tmp_path, text, replacement):
    """A configuration with a corner missing or garbled fails."""
    good = (ROOT / "signoff" / "ccii.limits.toml").read_text()
    assert text in good
    path = tmp_path / "limits.toml"
    path.write_text(good.replace(text, replacement, 1))
    with pytest.raises(CornerFileError) as caught:
        read_corners(path)
    print(f"  refused: {caught.value}")


# ---- sweep output ----

def test_parse_good_sweep():
    """The cut of a real sweep parses into every drain block and gate step."""
    sweep = parse_sweep(GOOD_SWEEP.read_text())
    name = label(CASE_UNIT)
    print(f"parsed {len(sweep.drains)} drain blocks of {len(sweep.gate)} gate steps")
    assert sweep.drains == pytest.approx((0.3, 0.5, 0.7))
    assert len(sweep.gate) == 101
    assert sorted(sweep.columns) == [f"gm_{name}", f"i_{name}"]


def test_fit_good_sweep():
    """The cut of a real sweep fits within the limit and reads near the probe."""
    fit = fit_sweep(parse_sweep(GOOD_SWEEP.read_text()), CASE_UNIT, TYPICAL_CORNER)
    gate = float(fit.gate_voltage(PROBE_CURRENT_A))
    print(f"fit: I_S {fit.specific_current * 1e9:.2f} nA per square, V_TO {fit.threshold:.4f} V, "
          f"n {fit.slope:.4f}, lambda {fit.channel_modulation:.3f} /V, rms {fit.rms_error_pct:.2f} %, "
          f"{gate:.4f} V at 100 nA")
    assert fit.rms_error_pct <= RMS_LIMIT_PCT
    assert abs(gate - PROBE_GATE_V[NLVT]) <= PROBE_TOLERANCE_V


@pytest.mark.parametrize("path, line", [(MISSING_SWEEP, 145), (GARBLED_SWEEP, 155)], ids=["missing", "garbled"])
def test_defective_case_refused(path, line):
    """A sweep output with a missing or a garbled line fails with FitError naming that line."""
    print(f"parsing {path.name}")
    with pytest.raises(FitError, match=rf"^line {line}:") as caught:
        parse_sweep(path.read_text())
    print(f"  refused: {caught.value}")


def without_line(number):
    """Make a defect that removes one line."""
    return lambda lines: lines[:number - 1] + lines[number:]


def with_field(number, field, text):
    """Make a defect that replaces one field of a line."""
    def change(lines):
        fields = lines[number - 1].split()
        fields[field] = text
        return lines[:number - 1] + ["  ".join(fields)] + lines[number:]
    return change


def without_field(number):
    """Make a defect that drops the last field of a line."""
    def change(lines):
        return lines[:number - 1] + [" ".join(lines[number - 1].split()[:-1])] + lines[number:]
    return change


def with_text(number, old, new):
    """Make a defect that replaces text in a line."""
    def change(lines):
        assert old in lines[number - 1]
        return lines[:number - 1] + [lines[number - 1].replace(old, new, 1)] + lines[number:]
    return change


def with_line_twice(number):
    """Make a defect that repeats one line."""
    return lambda lines: lines[:number] + lines[number - 1:]


# Defects made in the good sweep, whose last line is 306, and the words that the refusal must hold
SWEEP_DEFECTS = [
    pytest.param(without_line(2), "no grid line", id="missing-grid-line"),
    pytest.param(with_text(2, "0.1", "x"), "line 2", id="garbled-grid-line"),
    pytest.param(with_text(2, "0.005", "0"), "line 2", id="zero-grid-step"),
    pytest.param(without_line(3), "line 3", id="missing-column-names"),
    pytest.param(with_text(3, "gm_nlvt", "gm_other"), "line 3", id="unpaired-column"),
    pytest.param(without_line(306), "line 306", id="missing-last-line"),
    pytest.param(with_line_twice(306), "line 307", id="extra-line"),
    pytest.param(with_line_twice(150), "line 151", id="repeated-line"),
    pytest.param(without_field(150), "line 150", id="short-line"),
    pytest.param(with_field(150, 3, "nan"), "line 150", id="nan"),
    pytest.param(with_field(150, 1, "0.3"), "line 150", id="line-out-of-place"),
]


@pytest.mark.parametrize("defect, said", SWEEP_DEFECTS)
def test_sweep_defect_refused(defect, said):
    """The parser fails on a sweep output with its grid, names or one line missing, garbled or extra."""
    lines = GOOD_SWEEP.read_text().splitlines()
    assert len(lines) == 306
    bad = "\n".join(defect(lines)) + "\n"
    with pytest.raises(FitError, match=re.escape(said)) as caught:
        parse_sweep(bad)
    print(f"  refused: {caught.value}")


# ---- fit ----

def test_synthetic_truth_recovered():
    """A sweep made from the model itself gives back its I_S, V_TO and n."""
    gate = np.arange(-0.2, 1.0, 0.005)
    fit = fit_sweep(synthetic_sweep(gate, TRUTH.current(gate)), CASE_UNIT, TYPICAL_CORNER)
    print(f"recovered I_S {fit.specific_current * 1e9:.4f} nA, V_TO {fit.threshold:.5f} V, n {fit.slope:.5f}")
    assert fit.specific_current == pytest.approx(TRUTH.specific_current, rel=1e-4)
    assert fit.threshold == pytest.approx(TRUTH.threshold, abs=1e-5)
    assert fit.slope == pytest.approx(TRUTH.slope, rel=1e-5)
    assert fit.rms_error_pct < 1e-3


def test_inverse_of_current():
    """gate_voltage() undoes current() at a source above the rail and another number of squares."""
    gate = TRUTH.gate_voltage(37e-9, source=0.1, squares=5.0)
    print(f"37 nA at {float(gate):.5f} V")
    assert float(TRUTH.current(gate, source=0.1, squares=5.0)) == pytest.approx(37e-9, rel=1e-9)


def test_flat_sweep_does_not_converge():
    """A sweep whose current does not follow the gate fails with FitError."""
    gate, current = sampled(np.geomspace(1.5e-9, 250e-9, 40))
    current[(current > 1e-9) & (current < 300e-9)] = 20e-9
    print("fitting 40 samples all at 20 nA")
    with pytest.raises(FitError, match="did not converge") as caught:
        fit_sweep(synthetic_sweep(gate, current), CASE_UNIT, TYPICAL_CORNER)
    print(f"  refused: {caught.value}")


def test_noisy_sweep_refused():
    """A sweep with 50 % noise on each sample fails with FitError."""
    generator = np.random.default_rng(7)
    inside = np.geomspace(2e-9, 150e-9, 60)
    gate, current = sampled(inside)
    noisy = current * np.where((current > 1e-9) & (current < 300e-9), generator.uniform(0.5, 1.5, current.size), 1)
    print("fitting 60 samples with 50 % noise")
    with pytest.raises(FitError, match="did not converge|rms") as caught:
        fit_sweep(synthetic_sweep(gate, noisy), CASE_UNIT, TYPICAL_CORNER)
    print(f"  refused: {caught.value}")


@pytest.mark.parametrize("rms, refused", [(RMS_LIMIT_PCT + 0.3, True), (RMS_LIMIT_PCT - 0.3, False)],
                         ids=["just-past", "just-within"])
def test_rms_limit(rms, refused):
    """A sweep that the model misses by just over the rms limit fails, and one just under passes."""
    # Scale the samples alternately by exp(d) and exp(-d) for the asked rms error
    def missed(size):
        return 100 * math.sqrt((math.expm1(size) ** 2 + math.expm1(-size) ** 2) / 2) - rms
    size = brentq(missed, 0.0, 1.0)
    gate, current = sampled(np.geomspace(2e-9, 150e-9, 60))
    signs = np.where(np.arange(current.size) % 2, 1.0, -1.0)
    inside = (current > 1e-9) & (current < 300e-9)
    shaken = current * np.where(inside, np.exp(size * signs), 1.0)
    print(f"fitting 60 samples scaled by exp(+-{size:.5f}) for {rms:g} % rms")
    sweep = synthetic_sweep(gate, shaken)
    if refused:
        with pytest.raises(FitError, match="rms") as caught:
            fit_sweep(sweep, CASE_UNIT, TYPICAL_CORNER)
        print(f"  refused: {caught.value}")
    else:
        fit = fit_sweep(sweep, CASE_UNIT, TYPICAL_CORNER)
        print(f"  accepted at {fit.rms_error_pct:.3f} % rms")
        assert RMS_LIMIT_PCT - 0.5 < fit.rms_error_pct <= RMS_LIMIT_PCT


@pytest.mark.parametrize("count, refused", [(MIN_POINTS - 1, True), (MIN_POINTS, False)],
                         ids=["one-short", "just-enough"])
def test_point_count_limit(count, refused):
    """A window with one point fewer than the limit fails, and one with just enough fits."""
    gate, current = sampled(np.geomspace(1.5e-9, 250e-9, count))
    sweep = synthetic_sweep(gate, current)
    print(f"fitting {count} points in the window, limit {MIN_POINTS}")
    if refused:
        with pytest.raises(FitError, match=f"{count} sample points") as caught:
            fit_sweep(sweep, CASE_UNIT, TYPICAL_CORNER)
        print(f"  refused: {caught.value}")
    else:
        assert fit_sweep(sweep, CASE_UNIT, TYPICAL_CORNER).slope == pytest.approx(TRUTH.slope, rel=1e-4)


@pytest.mark.parametrize("outside, said", [((400e-9, 1e-6), "below 1 nA"), ((0.3e-9, 0.6e-9), "above 300 nA")],
                         ids=["no-low-end", "no-high-end"])
def test_window_not_reached(outside, said):
    """A sweep that does not reach past both ends of the window fails."""
    gate, current = sampled(np.geomspace(1.5e-9, 250e-9, 40), outside)
    with pytest.raises(FitError, match=said) as caught:
        fit_sweep(synthetic_sweep(gate, current), CASE_UNIT, TYPICAL_CORNER)
    print(f"  refused: {caught.value}")


def test_window_left_and_entered_again():
    """A sweep whose current leaves the window and comes back fails."""
    gate, current = sampled(np.geomspace(1.5e-9, 250e-9, 40))
    current[np.argmin(np.abs(current - 30e-9))] = 0.5e-9
    with pytest.raises(FitError, match="comes back") as caught:
        fit_sweep(synthetic_sweep(gate, current), CASE_UNIT, TYPICAL_CORNER)
    print(f"  refused: {caught.value}")


@pytest.mark.parametrize("currents, expected", [((30e-9, 45e-9), 1), ((45e-9, 30e-9), 0)],
                         ids=["rising", "falling"])
def test_nearest_step_both_orders(currents, expected):
    """The step nearest 40 nA on a log scale is found whichever way the samples run."""
    print(f"nearest 40 nA among {currents}")
    assert nearest_step(currents, 40e-9) == expected


def test_nearest_step_refuses_nonpositive():
    """A current that is not positive leaves no log-scale distance and fails."""
    with pytest.raises(FitError):
        nearest_step((30e-9, 0.0), 40e-9)


def test_channel_modulation():
    """lambda is the slope of ln(I_D) over VDS from 0.3 to 0.7 V at the step nearest 40 nA."""
    gate, current = sampled(np.geomspace(1.5e-9, 250e-9, 40))
    sweep = synthetic_sweep(gate, current)
    name = f"i_{label(CASE_UNIT)}"
    modulation = 0.3
    for drain in sweep.drains:
        sweep.columns[name][sweep.block(drain)] *= math.exp(modulation * (drain - FIT_DRAIN_V))
    fit = fit_sweep(sweep, CASE_UNIT, TYPICAL_CORNER)
    print(f"lambda {fit.channel_modulation:.6f} /V for {modulation} /V")
    assert fit.channel_modulation == pytest.approx(modulation, rel=1e-9)


# ---- table ----

def test_committed_table_complete():
    """The committed table holds a converged row for every unit at every corner."""
    table = FitTable.read()
    corners = read_corners()
    print(f"checking {len(table.rows())} rows for {len(UNITS)} units at {len(corners)} corners")
    for unit in UNITS:
        for name in corners:
            assert table.get(unit, corner=name).rms_error_pct <= RMS_LIMIT_PCT
    assert len(table.rows()) == len(UNITS) * len(corners)


def test_table_round_trip(tmp_path):
    """Writing a read table gives the same bytes."""
    path = tmp_path / "table.csv"
    FitTable.read().write(path)
    print(f"wrote {path}")
    assert path.read_bytes() == DEFAULT_TABLE.read_bytes()


def table_lines():
    """Return the lines of the committed table."""
    return DEFAULT_TABLE.read_text().splitlines()


def header_garbled():
    """Change the generated-file line."""
    lines = table_lines()
    lines[0] = lines[0].replace("Generated", "Written")
    return lines


def column_missing():
    """Drop the last column."""
    lines = table_lines()
    return [",".join(line.split(",")[:-1]) if index >= 2 else line for index, line in enumerate(lines)]


def number_garbled():
    """Garble a number of the third row."""
    lines = table_lines()
    lines[5] = lines[5].replace(".", ".x", 1)
    return lines


@pytest.mark.parametrize("make, said", [(header_garbled, "line 1"), (column_missing, "line 3"),
                                        (number_garbled, "line 6")],
                         ids=["not-generated", "missing-column", "garbled-number"])
def test_table_defect_refused(tmp_path, make, said):
    """A table that is not the generated one, lacks a column or holds a garbled number fails."""
    path = tmp_path / "table.csv"
    path.write_text("\n".join(make()) + "\n")
    with pytest.raises(FitError, match=said) as caught:
        FitTable.read(path)
    print(f"  refused: {caught.value}")


def test_missing_geometry():
    """A geometry that the table lacks fails with the make fit hint."""
    with pytest.raises(FitError, match=r"^no fit for nfet_01v8_lvt W=3 L=1 at tt_27; run make fit$") as caught:
        FitTable.read().get(NLVT, 3.0, 1.0, TYPICAL)
    print(f"  refused: {caught.value}")
