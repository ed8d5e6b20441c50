"""Kit devices and their size checks."""

import math
import os
import re
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

# Grid of the kit's layout and of Magic's device generators
GRID_UM = 0.005


class ParameterError(ValueError):
    """A parameter that the kit or the primitive cannot take."""

    def __init__(self, parameter, message):
        super().__init__(f"{parameter}: {message}")
        self.parameter = parameter


@dataclass(frozen=True)
class Device:
    """One transistor kind of the kit, as the primitives use it."""

    name: str
    short: str
    polarity: str
    thick_oxide: bool

    @property
    def model(self):
        return f"sky130_fd_pr__{self.name}"


DEVICES = {
    "nfet_01v8_lvt": Device("nfet_01v8_lvt", "nlvt", "n", False),
    "pfet_01v8_lvt": Device("pfet_01v8_lvt", "plvt", "p", False),
    "nfet_03v3_nvt": Device("nfet_03v3_nvt", "nnvt", "n", True),
}


# The one kit that the primitives draw for
KIT = "sky130A"


def check_kit(kit):
    """Refuse any kit but the one the primitives draw for."""
    if kit != KIT:
        raise ParameterError("kit", f"unknown kit {kit!r}; the primitives draw only for {KIT}")


def pdk_root():
    """Return the kit folder, or stop when it is missing."""
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise ParameterError("PDK_ROOT", "is not set")
    kit = Path(root) / KIT
    if not kit.is_dir():
        raise ParameterError("PDK_ROOT", f"has no {KIT} folder: {root}")
    return kit


@lru_cache(maxsize=None)
def model_bins(device_name):
    """Read the (lmin, lmax, wmin, wmax) bins of a device from the kit, in um."""
    path = pdk_root() / "libs.tech" / "combined" / "continuous" / "models_fet.spice"
    if not path.is_file():
        raise ParameterError("PDK_ROOT", f"has no model file {path}")
    text = path.read_text()

    # Find the model that the device's subcircuit calls
    subcircuit = re.search(
        r"^\.subckt\s+sky130_fd_pr__%s\s.*?^M\S+\s+\S+\s+\S+\s+\S+\s+\S+\s+(\S+)" % re.escape(device_name),
        text, re.S | re.M | re.I)
    if not subcircuit:
        raise ParameterError("device", f"{device_name} has no subcircuit in {path}")
    model = subcircuit.group(1)

    # Read every bin of that model
    bins = []
    pattern = r"^\.model\s+%s\.\d+\s+\w+\s*\n((?:\+.*\n)+)" % re.escape(model)
    for block in re.finditer(pattern, text, re.M | re.I):
        values = dict(re.findall(r"(\w+)\s*=\s*(\S+)", block.group(1)))
        try:
            bins.append(tuple(float(values[key]) * 1e6 for key in ("lmin", "lmax", "wmin", "wmax")))
        except KeyError as missing:
            raise ParameterError("device", f"{model} has a bin without {missing}") from None
    if not bins:
        raise ParameterError("device", f"{model} has no bins in {path}")
    return tuple(bins)


def format_size(value):
    """Write a size in um with every digit that the 5 nm grid needs."""
    return f"{value:.3f}".rstrip("0").rstrip(".")


def on_grid(value):
    """Tell whether a size in um lies on the layout grid."""
    steps = value / GRID_UM
    return abs(steps - round(steps)) < 1e-6


def check_device(device_name, width, length, kit=KIT):
    """Return the device for a name and size, or raise ParameterError."""
    check_kit(kit)
    if device_name not in DEVICES:
        known = ", ".join(sorted(DEVICES))
        raise ParameterError("device", f"unknown device {device_name!r} (known: {known})")
    device = DEVICES[device_name]

    # Check the layout grid
    for parameter, value in (("w", width), ("l", length)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise ParameterError(parameter, f"must be a positive number of um, not {value!r}")
        if not on_grid(value):
            raise ParameterError(parameter, f"{value} um is off the {GRID_UM} um grid")

    # Check the model bins, which ngspice takes with both ends included
    tolerance = 1e-9
    bins = model_bins(device_name)
    for lmin, lmax, wmin, wmax in bins:
        if lmin - tolerance <= length <= lmax + tolerance and wmin - tolerance <= width <= wmax + tolerance:
            return device
    lengths = (min(b[0] for b in bins), max(b[1] for b in bins))
    widths = (min(b[2] for b in bins), max(b[3] for b in bins))
    if not lengths[0] - tolerance <= length <= lengths[1] + tolerance:
        raise ParameterError("l", f"{length} um is outside the model bins of {device_name} "
                                  f"({lengths[0]:g} to {lengths[1]:g} um)")
    raise ParameterError("w", f"{width} um is outside the model bins of {device_name} "
                              f"({widths[0]:g} to {widths[1]:g} um) at l = {length} um")
