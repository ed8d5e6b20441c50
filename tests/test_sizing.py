"""Tests of the CCII+ sizing code and its predictions."""

import math

import pytest

from conftest import ROOT
from dilconveyor.devices import check_device
from dilconveyor.sizing import __main__ as sizes_command
from dilconveyor.sizing import design as sizing
from dilconveyor.sizing import predict, report
from dilconveyor.sizing.corners import CornerFileError
from dilconveyor.sizing.fit import FitError, FitTable
from dilconveyor.sizing.units import BIAS_N, BIAS_P, FOLD_P, UNITS

# Corner of the hand calculations
CORNER = "tt_27"

# Pairs of devices that must match, unit for unit
MATCHED = (("M1", "M4"), ("M2", "M3"), ("M5", "M6"), ("M7", "M8"), ("M10", "M13"), ("M12", "M14"),
           ("MK3", "MK4"), ("MK5", "MK6"), ("MK7", "MK8"), ("MK9", "MK10"))

# Tolerance of a weak-inversion hand calculation against the EKV prediction. It catches a factor
# of 2 and a swapped term.
HAND_TOLERANCE = 0.25

# Orders of the both-order tests of the worst-pickers
ORDERS = ("worst first", "worst last")

# Limits file whose offset rows have unequal bounds, the greater first in one row and last in the other
BOUNDS_CASE = ROOT / "tests" / "cases" / "limits_bounds.toml"


@pytest.fixture(scope="module")
def fits():
    return FitTable.read()


@pytest.fixture(scope="module")
def designs(fits):
    return sizing.candidates(fits)


# Candidate whose input stage the hand calculations describe, the pfet lvt pair entering the fold at
# its mirror
HAND_CANDIDATE = "native_plvt_lead_zero"


@pytest.fixture(scope="module")
def first(designs):
    return next(design for design in designs if design.name == HAND_CANDIDATE)


@pytest.fixture(scope="module")
def corner(fits):
    return predict.at_corner(fits, CORNER)


def weak_inversion_gm(fit, current):
    """gm = I / (n UT)."""
    return current / (fit.slope * fit.thermal_voltage)


def slope(fit, drain):
    """lambda + exp(-V/UT) / (UT (1 - exp(-V/UT)))."""
    thermal = fit.thermal_voltage
    return fit.channel_modulation + math.exp(-drain / thermal) / (thermal * (1 - math.exp(-drain / thermal)))


def test_rx_against_hand_calculation(first, corner):
    print("checking Rx at tt 27 C against a weak-inversion hand calculation")
    stage = predict.input_stage(first, corner, predict.REFERENCE_INPUT)
    driver, _, _ = predict.class_ab(first, corner, 0.0)
    gate = predict.gate_of(corner, first.device("M11"), driver)
    fit = corner.fit

    # Input Gm: half of each pair's current over n UT
    input_gm = weak_inversion_gm(fit(first.device("M1").unit), stage["native_current"] / 2) \
        + weak_inversion_gm(fit(first.device("M2").unit), stage["second_current"] / 2)

    # Resistance at G: each folding node's conductance times UT x slope of its cascode
    branch = predict.current(first, corner, "MK8")
    upper_node = predict.current(first, corner, "M6") * slope(fit(first.device("M6").unit), 1.0 - stage["top"]) \
        + stage["native_current"] / 2 * slope(fit(first.device("M4").unit), stage["native_drain"])
    lower_node = (branch + stage["second_current"] / 2) * slope(fit(first.device("M8").unit), stage["bottom"]) \
        + stage["second_current"] / 2 * slope(fit(first.device("M3").unit), stage["second_node"] - stage["bottom"])
    upper_cascode, lower_cascode = fit(first.device("MK8").unit), fit(first.device("MK10").unit)
    conductance = upper_node * upper_cascode.thermal_voltage * slope(upper_cascode, stage["top"] - gate) \
        + lower_node * lower_cascode.thermal_voltage * slope(lower_cascode, gate - stage["bottom"])

    # G to X: M11 through M9 and M10, and M15 through M15D and M12
    share = first.device("M15").count / first.device("M11").count
    output_gm = sizing.PUSH_RATIO * weak_inversion_gm(fit(first.device("M11").unit), driver) \
        + sizing.PULL_RATIO * weak_inversion_gm(fit(first.device("M15").unit), share * driver)

    hand = conductance / (input_gm * output_gm)
    predicted = predict.rx(first, corner)
    print(f"Rx predicted {predicted:.1f} Ohm, by hand {hand:.1f} Ohm")
    assert predicted == pytest.approx(hand, rel=HAND_TOLERANCE)


def hand_copy_error(design, corner, z_minus_x, input_current):
    """(Iz - Ix) / Ix = (Vz - Vx)(I14 g14 + I13 g13) / Ix, with g = slope(mirror) UT slope(cascode) at X."""
    _, push, pull = predict.class_ab(design, corner, input_current)
    nfet_drain, pfet_drain = predict.x_branches(design, corner)
    fit = corner.fit
    vx = predict.REFERENCE_INPUT
    nfet = slope(fit(design.device("M14").unit), nfet_drain) * fit(design.device("M14").unit).thermal_voltage \
        * slope(fit(design.device("MK6").unit), vx - nfet_drain)
    pfet = slope(fit(design.device("M13").unit), pfet_drain) * fit(design.device("M13").unit).thermal_voltage \
        * slope(fit(design.device("MK4").unit), 1.0 - pfet_drain - vx)
    return z_minus_x * (pull * nfet + push * pfet) / input_current


@pytest.mark.parametrize("input_current", [10e-9, -10e-9])
@pytest.mark.parametrize("z_minus_x", [0.15, -0.15])
def test_copy_error_against_hand_calculation(first, corner, z_minus_x, input_current):
    print(f"checking the copy error at Vz - Vx = {z_minus_x:+.2f} V and Ix = {input_current * 1e9:+.0f} nA")
    predicted = predict.copy_error(first, corner, z_minus_x, input_current)
    hand = hand_copy_error(first, corner, z_minus_x, input_current)
    print(f"predicted {predicted * 100:+.3f} %, by hand {hand * 100:+.3f} %")
    assert predicted == pytest.approx(hand, rel=HAND_TOLERANCE)

    # Check the sense: Z above X raises Iz, so the error has the sign of (Vz - Vx) Ix
    assert math.copysign(1, predicted) == math.copysign(1, z_minus_x * input_current)


def test_copy_error_is_zero_with_z_at_x(first, corner):
    print("checking that equal branches copy exactly with Z at X")
    assert predict.copy_error(first, corner, 0.0, 10e-9) == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("input_current", [-100e-9, -10e-9, 0.0, 10e-9, 100e-9])
def test_class_ab_delivers_the_input_current(first, corner, input_current):
    print(f"checking that I12 - I10 = Ix at {input_current * 1e9:+.0f} nA")
    _, push, pull = predict.class_ab(first, corner, input_current)
    assert pull - push == pytest.approx(input_current, abs=1e-15)
    assert push >= 0 and pull >= 0


def test_class_ab_refuses_beyond_the_peak(first, corner):
    print("checking that a current beyond the pull-down peak fails")
    peak = sizing.PULL_RATIO * predict.current(first, corner, "MB14")
    with pytest.raises(sizing.SizingError, match="beyond the pull-down peak"):
        predict.class_ab(first, corner, peak * 1.01)


def test_settling_of_a_single_pole():
    print("checking the settling time of a loop with 90 degrees against -ln(band) / omega")
    assert predict.settling(1e6, 90.0, 0.01) == pytest.approx(-math.log(0.01) / (2 * math.pi * 1e6))


def test_settling_without_margin_never_ends():
    print("checking that a loop without margin never settles")
    assert predict.settling(1e6, 0.0, 0.01) == float("inf")


def test_gain_error_reports_lost_headroom(first, corner, monkeypatch):
    print("checking that a Vy beyond the X branch's headroom prints the lost-headroom figure")
    monkeypatch.setattr(predict, "INPUT_SWEEP", (0.5, 0.99))
    assert predict.gain_error(first, corner) == (predict.HEADROOM_LOST, 0.99)


@pytest.mark.parametrize("pair", MATCHED)
def test_matched_devices_share_their_units(designs, pair):
    print(f"checking that {pair[0]} and {pair[1]} are the same units in every candidate")
    for design in designs:
        left, right = (design.device(name) for name in pair)
        assert (left.unit, left.count) == (right.unit, right.count)


def test_every_unit_is_fitted_and_in_the_bins(designs):
    print("checking that every transistor unit is in the fit's list and inside the model bins")
    for design in designs:
        for device in design.devices:
            assert isinstance(device.count, int) and device.count >= 1
            if device.unit.device == "cap_mim_m3_1":
                continue
            assert device.unit in UNITS, f"{design.name} {device.name}"
            check_device(device.unit.device, device.unit.width, device.unit.length)


def test_bias_currents_are_whole_units():
    print("checking that a bias current off the unit count fails")
    assert sizing.count_of(100e-9) == 4
    with pytest.raises(sizing.SizingError, match="whole count"):
        sizing.count_of(110e-9)


@pytest.mark.parametrize("stage, compensation", [("nokit_pair", "lead_zero"), ("native_plvt", "nokit_zero")])
def test_unknown_candidate_fails(fits, stage, compensation):
    print(f"checking that the candidate {stage} with {compensation} fails")
    with pytest.raises(sizing.SizingError, match="unknown"):
        sizing.size(fits, stage, compensation)


def test_corner_outside_the_configuration_fails(fits):
    print("checking that a corner outside the configuration fails")
    with pytest.raises(FitError, match="tt_99; run make fit"):
        predict.at_corner(fits, "tt_99")


@pytest.mark.parametrize("sense, values, expected", [
    ("max", {"a": 1.0, "b": 2.0}, ("b", 2.0)),
    ("max", {"a": 2.0, "b": 1.0}, ("a", 2.0)),
    ("min", {"a": 1.0, "b": 2.0}, ("a", 1.0)),
    ("min", {"a": 2.0, "b": 1.0}, ("b", 1.0)),
    ("abs", {"a": -3.0, "b": 2.0}, ("a", -3.0)),
    ("abs", {"a": 2.0, "b": -3.0}, ("b", -3.0)),
    ("max", {"a": 1.0, "b": 1.0}, ("a", 1.0)),
    ("min", {"a": 1.0, "b": 1.0}, ("a", 1.0)),
    ("abs", {"a": 3.0, "b": -3.0}, ("a", 3.0)),
    ("abs", {"a": -3.0, "b": 3.0}, ("a", -3.0)),
])
def test_worst_corner_in_both_orders(sense, values, expected):
    print(f"checking the worst corner of {values} in the sense {sense}")
    assert report.worst(values, sense) == expected


@pytest.mark.parametrize("values, sense", [({}, "max"), ({"a": float("nan")}, "max"), ({"a": None}, "min"),
                                            ({"a": 1.0}, "largest")])
def test_worst_corner_of_bad_input_fails(values, sense):
    print(f"checking that the worst corner of {values} in the sense {sense} fails")
    with pytest.raises(sizing.SizingError):
        report.worst(values, sense)


@pytest.mark.parametrize("value, sense, expected", [
    (2.0, "max", True), (2.001, "max", False), (600.0, "min", True), (599.9, "min", False),
    (-15.0, "abs", True), (-15.01, "abs", False), (15.01, "abs", False),
])
def test_bar_just_past_its_limit(value, sense, expected):
    limit = {"max": 2.0, "min": 600.0, "abs": 15.0}[sense]
    print(f"checking {value} against the bar {limit} in the sense {sense}")
    assert report.meets(value, sense, limit) is expected


def test_limits_are_read_from_the_specification():
    print("checking the bars read from the specification's limits")
    limits = sizes_command.read_limits()
    assert limits["quiescent_current"] == 2.0
    assert limits["offset"] == 15.0
    assert limits["wakeup_time"] == 10.0


def test_limits_file_without_a_row_fails(tmp_path):
    print("checking that a limits file without the rx row fails")
    path = tmp_path / "limits.toml"
    text = sizes_command.DEFAULT.read_text()
    path.write_text(text.replace('name = "rx"', 'name = "rx_elsewhere"'))
    with pytest.raises(CornerFileError, match="no bar for the row rx"):
        sizes_command.read_limits(path)


def test_garbled_limits_file_fails(tmp_path):
    print("checking that a garbled limits file fails")
    path = tmp_path / "limits.toml"
    path.write_text("[[spec]\nname = \n")
    with pytest.raises(CornerFileError, match="cannot read"):
        sizes_command.read_limits(path)


def test_missing_fit_table_fails(tmp_path, capsys):
    print("checking that make sizes without a fit table fails with a message")
    status = sizes_command.main(["--fit", str(tmp_path / "none.csv"), "--sizes", str(tmp_path / "s.csv"),
                                 "--notes", str(tmp_path / "n.rst")])
    assert status == 1
    assert "run make fit" in capsys.readouterr().err


def test_generated_files_are_current(tmp_path):
    print("checking that the committed sizes and notes equal a fresh make sizes")
    sizes, notes = tmp_path / "sizes.csv", tmp_path / "notes.rst"
    assert sizes_command.main(["--sizes", str(sizes), "--notes", str(notes)]) == 0
    assert sizes.read_text() == sizes_command.SIZES_TABLE.read_text(), "run make sizes"
    assert notes.read_text() == sizes_command.NOTES.read_text(), "run make sizes"


def test_bias_line_devices_carry_their_unit_count(designs):
    print("checking that every device on a bias line carries its count of unit currents")
    for design in designs:
        for device in design.devices:
            on_line = device.unit in (BIAS_P, BIAS_N, FOLD_P) and not device.name.startswith(("MS", "MP")) \
                and device.name not in ("M7", "M8", "MB3", "MB4", "MB12", "MB13", "MB33", "MB34", "MB35", "MB36")
            if on_line:
                assert device.current == pytest.approx(device.count * sizing.UNIT_CURRENT), \
                    f"{design.name} {device.name}"


def test_gain_error_worst_point_in_both_orders(first, fits, monkeypatch):
    print("checking that the worst gain error is the same whichever way the sweep runs")
    corner = predict.at_corner(fits, "sf_85")
    sweep = (0.6, 0.7, 0.78, 0.8)
    monkeypatch.setattr(predict, "INPUT_SWEEP", sweep)
    forward = predict.gain_error(first, corner)
    monkeypatch.setattr(predict, "INPUT_SWEEP", tuple(reversed(sweep)))
    backward = predict.gain_error(first, corner)
    print(f"forward {forward}, backward {backward}")
    assert forward[0] == pytest.approx(backward[0], rel=1e-9)
    assert forward[1] == pytest.approx(backward[1])


def in_order(worse, better, order):
    """Two values with the worse one first or last."""
    return (worse, better) if order == "worst first" else (better, worse)


@pytest.mark.parametrize("order", ORDERS)
def test_worst_copy_error_in_both_orders(monkeypatch, order):
    print(f"checking the worst copy error over the row's currents, {order}")
    currents = (10e-9, -10e-9, 20e-9)
    errors = (-0.03, 0.01, 0.02) if order == "worst first" else (0.01, 0.02, -0.03)
    monkeypatch.setattr(predict, "COPY_CURRENTS", currents)
    monkeypatch.setattr(predict, "copy_error",
                        lambda design, corner, z_minus_x, value: dict(zip(currents, errors))[value])
    assert predict.worst_copy_error(None, None, 0.15) == pytest.approx(3.0)


@pytest.mark.parametrize("order", ORDERS)
def test_copy_sigma_in_both_orders(monkeypatch, order):
    print(f"checking the copy error sigma over the 10 nA points, {order}")
    sigmas = dict(zip((10e-9, -10e-9), in_order(0.4, 0.1, order)))
    calls = []

    def x_branches(design, corner):
        calls.append(corner)
        return 0.2, 0.2

    monkeypatch.setattr(predict, "x_branches", x_branches)
    monkeypatch.setattr(predict, "copy_sigma_at", lambda design, corner, value, drains: sigmas[value])
    assert predict.copy_sigma(None, None) == 0.4

    # Check that the X branches are solved once for both points
    assert len(calls) == 1


@pytest.mark.parametrize("points, expected", [
    ([(0.2, 0.05, 0.0), (0.3, 0.01, 0.0), (0.4, 0.01, 0.0)], (5.0, 0.25)),
    ([(0.4, 0.01, 0.0), (0.3, 0.01, 0.0), (0.2, 0.05, 0.0)], (5.0, 0.25)),
    ([(0.2, 0.01, 0.002), (0.3, 0.01, 0.0), (0.4, 0.01, 0.0)], (3.0, 0.25)),
    ([(0.4, 0.01, 0.0), (0.3, 0.01, 0.0), (0.2, 0.01, 0.002)], (3.0, 0.25)),
    ([(0.2, 0.02, 0.0), (0.3, 0.01, 0.0), (0.4, 0.02, 0.0)], (2.0, 0.25)),
    ([(0.4, 0.02, 0.0), (0.3, 0.01, 0.0), (0.2, 0.02, 0.0)], (2.0, 0.35)),
])
def test_gain_error_worst_step_in_both_orders(points, expected):
    print(f"checking the worst gain error step of {points}")
    error, value = predict.worst_step(points)
    assert error == pytest.approx(expected[0])
    assert value == pytest.approx(expected[1])


@pytest.mark.parametrize("order", ORDERS)
def test_wakeup_waits_for_the_slowest_line(first, corner, monkeypatch, order):
    print(f"checking that the wake-up total waits for the slowest bias line, {order}")
    names = ("pfet bias", "pfet folding", "nfet bias", "nfet cascode", "pfet cascode")
    slowest = names[0] if order == "worst first" else names[-1]

    # Load one line a million times more than the others
    monkeypatch.setattr(predict, "line_capacitances",
                        lambda design: {name: 1e-9 if name == slowest else 1e-15 for name in names})
    terms, totals, _ = predict.wakeup(first, corner)
    expected = terms[slowest + " line"]
    for start, total in totals.items():
        line = total["total"] - terms["G"] - total["slew"] - total["settle"]
        print(f"line time from {start:g} V: {line * 1e6:.3f} us, {slowest} line {expected * 1e6:.3f} us")
        assert line == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("order", ORDERS)
def test_startup_waits_for_the_higher_diode(first, corner, monkeypatch, order):
    print(f"checking that the start-up waits for the higher diode level, {order}")
    levels = dict(zip(("pfet bias", "nfet bias"), in_order(0.6, 0.3, order)))
    total = 5e-6
    monkeypatch.setattr(predict, "wakeup", lambda design, corner: ({}, {0.0: {"total": total}}, levels))
    thermal = corner.fit(first.device("MB5").unit).thermal_voltage
    ramp = 1e-6

    # Add the first charge of CC to G's level on the tails
    driver, _, _ = predict.class_ab(first, corner, 0.0)
    gate = predict.gate_of(corner, first.device("M11"), driver)
    tails = predict.current(first, corner, "MB9") + predict.current(first, corner, "MB10")
    charge = first.capacitor.capacitance * gate / tails
    expected = ramp * (0.6 + 4 * thermal) / sizing.SUPPLY + charge + total - ramp
    assert predict.startup(first, corner, ramp) == pytest.approx(expected, rel=1e-12)


def test_startup_after_a_slow_ramp_is_zero(first, corner, monkeypatch):
    print("checking that a ramp slower than the wake-up leaves no start-up time")
    monkeypatch.setattr(predict, "wakeup",
                        lambda design, corner: ({}, {0.0: {"total": 5e-6}}, {"pfet bias": 0.6, "nfet bias": 0.3}))
    assert predict.startup(first, corner, 1e-3) == 0.0


def stub_figures(monkeypatch, order):
    """Replace every figure that a corner's row reads by chosen values, the worst first or last."""

    # Stub the starts, swings and ramps, and a Gm sweep whose greatest comes first or last
    totals = dict(zip(predict.WAKE_STARTS, ({"total": value} for value in in_order(4e-6, 2e-6, order))))
    swings = dict(zip((predict.Z_SWING, -predict.Z_SWING), in_order(1.5, 0.5, order)))
    startups = dict(zip(predict.RAMPS, in_order(3e-6, 1e-6, order)))
    gms = (3e-6, 2e-6, 1e-6) if order == "worst first" else (1e-6, 2e-6, 3e-6)
    monkeypatch.setattr(predict, "wakeup", lambda design, corner: ({}, totals, {}))
    monkeypatch.setattr(predict, "worst_copy_error", lambda design, corner, swing: swings.get(swing, 0.1))
    monkeypatch.setattr(predict, "startup", lambda design, corner, ramp: startups[ramp])
    monkeypatch.setattr(predict, "input_gm_sweep",
                        lambda design, corner: [(value, {"gm": gm}) for value, gm in zip((0.2, 0.5, 0.8), gms)])

    # Stub the figures without a choice
    monkeypatch.setattr(predict, "offset_sigma", lambda design, corner: (1e-3, {}))
    monkeypatch.setattr(predict, "systematic_offset", lambda design, corner: 1e-3)
    monkeypatch.setattr(predict, "crossover", lambda design, corner: (1e6, 60.0))
    monkeypatch.setattr(predict, "gain_error", lambda design, corner: (0.5, 0.5))
    monkeypatch.setattr(predict, "quiescent_current", lambda design, corner: 1e-6)
    monkeypatch.setattr(predict, "rx", lambda design, corner: 1e4)
    monkeypatch.setattr(predict, "copy_sigma", lambda design, corner: 0.1)


@pytest.mark.parametrize("order", ORDERS)
def test_corner_row_takes_the_worst_in_both_orders(monkeypatch, order):
    print(f"checking the worst start, swing and ramp and the extreme Gm of a corner's row, {order}")
    stub_figures(monkeypatch, order)
    row = report.corner_figures(None, None)
    assert row["wakeup_us"] == pytest.approx(4.0)
    assert row["copy_error_vz_pct"] == 1.5
    assert row["startup_us"] == pytest.approx(3.0)
    assert row["input_gm_least_us"] == pytest.approx(1.0)
    assert row["input_gm_greatest_us"] == pytest.approx(3.0)


@pytest.mark.parametrize("order", ORDERS)
def test_gm_spread_divides_by_the_least_corner(monkeypatch, order):
    print(f"checking that the Gm spread divides by the least Gm of all corners, {order}")
    rows = {"a": {"input_gm_least_us": 1.0, "input_gm_greatest_us": 3.0},
            "b": {"input_gm_least_us": 2.0, "input_gm_greatest_us": 4.0}}
    corners = ["a", "b"] if order == "worst first" else ["b", "a"]
    monkeypatch.setattr(predict, "at_corner", lambda fits, name: name)
    monkeypatch.setattr(report, "corner_figures", lambda design, corner: dict(rows[corner]))
    table = report.predictions(None, None, corners)
    assert table["a"]["input_gm_spread"] == 3.0
    assert table["b"]["input_gm_spread"] == 4.0


def test_limit_takes_the_greater_bound():
    print("checking that a row with unequal bounds takes the greater one as its bar, in both orders")
    limits = sizes_command.read_limits(BOUNDS_CASE)
    assert limits["offset"] == 15.0
    assert limits["offset_corners"] == 15.0


@pytest.mark.parametrize("values", [(float("nan"), 1.0), (1.0, float("nan")), ()],
                         ids=["nan first", "nan last", "empty"])
def test_pickers_refuse_nan_and_nothing(values):
    print(f"checking that the greatest and least of {values} are refused")
    with pytest.raises(sizing.SizingError):
        predict.greatest(values, "figure")
    with pytest.raises(sizing.SizingError):
        predict.least(values, "figure")


@pytest.mark.parametrize("values", [(1.0, 3.0, 2.0), (3.0, 2.0, 1.0), (1.0, 2.0, 3.0)])
def test_pickers_in_any_order(values):
    print(f"checking the greatest and least of {values}")
    assert predict.greatest(values, "figure") == 3.0
    assert predict.least(values, "figure") == 1.0
