"""Predicted and studied figures of the binding rows."""

import pytest

from dilconveyor.sizing import compare
from dilconveyor.sizing.design import candidates
from dilconveyor.sizing.fit import FitTable
from dilconveyor.sizing.compare import CompareError

# Corners of the synthetic summaries
CORNERS = ["tt_27", "ss_m40", "ff_85"]

# Orders in which a worst value can come
ORDERS = ("worst first", "worst last")

# Limits of the rows, as the sizing code reads them
LIMITS = {"quiescent_current": 2.0, "gain_error": 1.0, "offset": 15.0, "offset_corners": 15.0,
          "current_copy_error": 2.0, "rx": 50.0, "wakeup_time": 10.0}


def summary_of(value=0.5, samples=(1.0, 2.0, 3.0)):
    """A summary with one value for every row's deck, case and corner, and offset samples."""
    summary = {}
    for source in compare.SOURCES:
        for case in source.cases:
            if source.sense == "3sigma":
                for number, sample in enumerate(samples, 1):
                    summary[(source.deck, case, f"s{number}", "tt_27", source.figure)] = repr(sample)
                continue
            for corner in CORNERS:
                summary[(source.deck, case, "", corner, source.figure)] = repr(value)
    return summary


def source(row):
    return next(source for source in compare.SOURCES if source.row == row)


def predicted_of(value=0.5):
    """Predictions with one value for every figure at every corner."""
    names = {source.prediction for source in compare.SOURCES}
    return {corner: dict.fromkeys(names, value) for corner in CORNERS}


@pytest.mark.parametrize("order", ORDERS)
def test_worst_corner_in_both_orders(order):
    """The greatest wake-up and the offset farthest from zero are chosen whichever corner comes first."""
    for row, values, expected in (("wakeup_time", (9.0, 3.0), 9.0), ("offset_corners", (-4.0, 2.0), -4.0)):
        summary = summary_of(0.0)
        first, second = values if order == "worst first" else values[::-1]
        given = source(row)
        summary[(given.deck, given.cases[0], "", "tt_27", given.figure)] = repr(first)
        summary[(given.deck, given.cases[-1], "", "ff_85", given.figure)] = repr(second)
        place, value = compare.studied(summary, given, CORNERS)
        print(f"  {row} in the order {order}: {value} at {place}")
        assert value == expected


def test_three_sigma_by_hand():
    """Samples 1, 2 and 3 have a mean of 2 and a sigma of 1, so three sigma reaches 5."""
    print("checking three sigma of the samples 1, 2 and 3")
    assert compare.three_sigma([1.0, 2.0, 3.0]) == pytest.approx((5.0, 2.0, 1.0))
    assert compare.three_sigma([-3.0, -2.0, -1.0])[0] == pytest.approx(5.0)


def test_missing_corner_fails():
    """A corner that the summary lacks is an error, never a smaller worst value."""
    summary = summary_of()
    given = source("rx")
    del summary[(given.deck, "vz050", "", "ss_m40", given.figure)]
    with pytest.raises(CompareError, match="ss_m40"):
        compare.studied(summary, given, CORNERS)
    print("  a missing corner is refused")


@pytest.mark.parametrize("text", ["", "nan", "1.2.3", "inf"])
def test_garbled_value_fails(text):
    """A failed run, a NaN or an unparsed value is an error."""
    summary = summary_of()
    given = source("quiescent_current")
    summary[(given.deck, "nominal", "", "tt_27", given.figure)] = text
    with pytest.raises(CompareError):
        compare.studied(summary, given, CORNERS)
    print(f"  the value {text!r} is refused")


def test_deck_missing_from_summary_fails():
    """A summary without a row's deck is an error."""
    summary = {key: value for key, value in summary_of().items() if key[0] != "wakeup"}
    with pytest.raises(CompareError, match="make study DECK=wakeup"):
        compare.studied(summary, source("wakeup_time"), CORNERS)
    print("  a deck that never ran is refused")


@pytest.mark.parametrize("factor, verdict", [(1.0, True), (1.000001, False)])
def test_figure_just_past_its_limit_misses(factor, verdict):
    """A studied figure at its limit meets it, and one just past it misses."""
    summary = summary_of(0.0)
    given = source("quiescent_current")
    summary[(given.deck, "nominal", "", "ff_85", given.figure)] = repr(2.0 * factor)
    rows = compare.comparison_rows(summary, predicted_of(), LIMITS, CORNERS)
    row = next(row for row in rows if row[0] == "quiescent_current")
    print(f"  Iq of {2.0 * factor!r} uA against 2 uA: {'meets' if row[-1] else 'misses'}")
    assert row[-1] is verdict


def test_table_names_every_row():
    """The table has a line for every row, with the studied corner."""
    rows = compare.comparison_rows(summary_of(), predicted_of(), LIMITS, CORNERS)
    text = compare.table_text(rows, "native_nlvt_lead_zero")
    print(f"  the table has {len(rows)} rows")
    for given in compare.SOURCES:
        assert f"* - {given.row}\n" in text


def wake_summary(value="5.0"):
    """A summary with every figure of the wake-up budget at the cold corner."""
    return {("wakeup", case, "", compare.COLD, figure): value
            for case, _ in compare.WAKE_CASES for _, _, figure in compare.WAKE_STEPS}


@pytest.fixture(scope="module")
def chosen():
    fits = FitTable.read()
    return candidates(fits)[0], fits


def test_wake_budget_has_every_step(chosen):
    """The wake-up budget gives each step a predicted and a studied time from both starts."""
    design, fits = chosen
    rows = compare.wake_rows(wake_summary(), design, fits)
    print(f"  {len(rows)} steps, predicted total {rows[-1][1][0]:.3g} and {rows[-1][1][1]:.3g} us")
    assert [row[0] for row in rows] == [step[0] for step in compare.WAKE_STEPS]
    assert all(row[2] == [5.0, 5.0] for row in rows)
    assert rows[-1][1][0] > rows[0][1][0] > 0


@pytest.mark.parametrize("text", [None, "", "nan", "soon"])
def test_wake_budget_refuses_a_missing_or_garbled_time(chosen, text):
    """A wake-up time that the summary lacks or cannot parse is an error."""
    design, fits = chosen
    summary = wake_summary()
    key = ("wakeup", "from1v", "", compare.COLD, "t_slew_us")
    if text is None:
        del summary[key]
    else:
        summary[key] = text
    with pytest.raises(CompareError):
        compare.wake_rows(summary, design, fits)
    print(f"  the time {text!r} is refused")
