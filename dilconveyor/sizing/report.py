"""Predicted figures of the CCII+ candidates over the corners, and their worst corners."""

import math
from dataclasses import dataclass

from dilconveyor.sizing import predict
from dilconveyor.sizing.design import SizingError

# Order in which a tie keeps the first corner
SENSES = ("max", "min", "abs")


@dataclass(frozen=True)
class Figure:
    """One predicted figure, the row or budget it answers and its bar."""

    name: str
    unit: str
    row: str
    sense: str
    limit: float | None
    source: str


# Rows of the specification and the project's own rows, with the bars of the plan, section 2.
# The specification's bars are read from its limits file; these are the names they answer.
FIGURES = (
    Figure("quiescent_current_ua", "uA", "quiescent_current", "max", None, "specification"),
    Figure("gain_error_pct", "%", "gain_error", "max", None, "specification"),
    Figure("offset_3sigma_mv", "mV", "offset", "abs", None, "specification"),
    Figure("offset_mv", "mV", "offset_corners", "abs", None, "specification"),
    Figure("copy_error_pct", "%", "current_copy_error", "max", None, "specification"),
    Figure("rx_kohm", "kOhm", "rx", "max", None, "specification"),
    Figure("wakeup_us", "us", "wakeup_time", "max", None, "specification"),
    Figure("copy_error_vz_pct", "%", "copy_error_vz", "max", 2.0, "project"),
    Figure("startup_us", "us", "startup_ramp", "max", 10.0, "project"),
    Figure("copy_error_3sigma_pct", "%", "current_copy_error_mc", "max", None, "specification"),
    Figure("input_gm_least_us", "uS", "input Gm over Vy", "min", None, "none"),
    Figure("input_gm_spread", "", "input Gm spread", "max", 1.5, "budget"),
    Figure("unity_gain_khz", "kHz", "unity-gain frequency", "min", 600.0, "budget"),
    Figure("phase_margin_deg", "deg", "phase margin", "min", 45.0, "budget"),
)


def worst(values, sense):
    """Return the corner and value that are worst in a sense, the first corner on a tie."""
    if sense not in SENSES:
        raise SizingError(f"unknown sense {sense!r} (known: {', '.join(SENSES)})")
    if not values:
        raise SizingError("no corner to choose from")
    for corner, value in values.items():
        if value is None or not math.isfinite(value):
            raise SizingError(f"{corner} has no finite value ({value!r})")
    key = {"max": lambda item: item[1], "min": lambda item: -item[1], "abs": lambda item: abs(item[1])}[sense]
    best = None
    for item in values.items():
        if best is None or key(item) > key(best):
            best = item
    return best


def meets(value, sense, limit):
    """Tell whether a value meets its bar: at most for max and abs, at least for min."""
    if limit is None:
        return None
    if sense == "min":
        return value >= limit
    if sense == "abs":
        return abs(value) <= limit
    return value <= limit


def corner_figures(design, corner):
    """Every predicted figure of one candidate at one corner."""
    sigma, _ = predict.offset_sigma(design, corner)
    offset = predict.systematic_offset(design, corner)
    _, totals, _ = predict.wakeup(design, corner)
    sweep = predict.input_gm_sweep(design, corner)
    frequency, margin = predict.crossover(design, corner)
    gain, _ = predict.gain_error(design, corner)
    return {
        "quiescent_current_ua": predict.quiescent_current(design, corner) * 1e6,
        "gain_error_pct": gain,
        "offset_3sigma_mv": (abs(offset) + 3 * sigma) * 1e3,
        "offset_mv": offset * 1e3,
        "copy_error_pct": predict.worst_copy_error(design, corner, -offset),
        "rx_kohm": predict.rx(design, corner) / 1e3,
        "wakeup_us": predict.greatest((total["total"] for total in totals.values()), "wake-up time") * 1e6,
        "copy_error_vz_pct": predict.greatest((predict.worst_copy_error(design, corner, swing)
                                               for swing in (predict.Z_SWING, -predict.Z_SWING)), "copy error"),
        "startup_us": predict.greatest((predict.startup(design, corner, ramp) for ramp in predict.RAMPS),
                                       "start-up time") * 1e6,
        "copy_error_3sigma_pct": 3 * predict.copy_sigma(design, corner),
        "input_gm_least_us": predict.least((stage["gm"] for _, stage in sweep), "input Gm") * 1e6,
        "input_gm_greatest_us": predict.greatest((stage["gm"] for _, stage in sweep), "input Gm") * 1e6,
        "unity_gain_khz": frequency / 1e3,
        "phase_margin_deg": margin,
    }


def predictions(design, fits, corners):
    """Figures of one candidate at every corner, with the spread of Gm over all of them."""
    table = {name: corner_figures(design, predict.at_corner(fits, name)) for name in corners}
    least = predict.least((row["input_gm_least_us"] for row in table.values()), "input Gm")
    for row in table.values():
        row["input_gm_spread"] = row["input_gm_greatest_us"] / least
    return table


def summary(table, limits):
    """Worst corner of each figure beside its bar, as rows of (figure, corner, value, limit, verdict)."""
    rows = []
    for figure in FIGURES:
        corner, value = worst({name: row[figure.name] for name, row in table.items()}, figure.sense)
        limit = limits.get(figure.row, figure.limit)
        verdict = meets(value, figure.sense, limit)
        rows.append((figure, corner, value, limit, verdict))
    return rows
