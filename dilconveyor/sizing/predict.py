"""CCII+ figures predicted at each corner from the sizes and the device fit."""

import cmath
import math
from dataclasses import dataclass

from scipy.optimize import brentq

from dilconveyor.sizing import ekv
from dilconveyor.sizing.design import (
    INJECTION, LOAD, PULL_RATIO, PUSH_RATIO, SUPPLY, TYPICAL, MISMATCH, SizingError,
)
from dilconveyor.sizing.units import BIAS_N, BIAS_P, DIODE_N, FOLD_P

# Operating point of every row, in V
REFERENCE_INPUT = 0.5

# Z away from X for the copy_error_vz row, in V
Z_SWING = 0.15

# Input currents of the copy rows, in A, both signs
COPY_CURRENTS = tuple(sign * value * 1e-9 for value in (10, 20, 30, 50, 70, 100) for sign in (1, -1))

# Vy of the gain error and input Gm sweeps, in V
INPUT_SWEEP = tuple(round(0.2 + 0.02 * step, 3) for step in range(31))

# Wake-up band, 1 % of Vy, and the X start values of the wakeup bench
WAKE_BAND = 0.005
WAKE_STARTS = (0.0, 1.0)

# Gain error printed where X runs out of headroom, in %
HEADROOM_LOST = 100.0

# Input error, in n UT of the native pair, below which X settles linearly after its slew
LINEAR_RANGE = 4

# Ramps of the startup_ramp row, in s
RAMPS = (1e-6, 1e-3)

# Search range of the crossover, in Hz
CROSSOVER_RANGE = (1e2, 1e9)


def greatest(values, what):
    """Return the greatest of some figures, refusing a NaN, which max() keeps only when it comes first."""
    values = list(values)
    if not values:
        raise SizingError(f"no {what} to choose from")
    if any(math.isnan(value) for value in values):
        raise SizingError(f"a {what} is not a number: {values!r}")
    return max(values)


def least(values, what):
    """Return the least of some figures, refusing a NaN."""
    return -greatest((-value for value in values), what)


@dataclass(frozen=True)
class Corner:
    """The fitted units at one corner, with the current scale of the reference."""

    name: str
    fits: object
    scale: float

    def fit(self, unit):
        return self.fits.get(unit.device, unit.width, unit.length, self.name)


def reference_scale(fits, corner):
    """Return the reference current at a corner over that at the typical corner.

    The self-cascode reference holds its unit at a fixed inversion level, so its current follows
    the specific current per square of that unit.
    """
    here = fits.get(DIODE_N.device, DIODE_N.width, DIODE_N.length, corner).specific_current
    typical = fits.get(DIODE_N.device, DIODE_N.width, DIODE_N.length, TYPICAL).specific_current
    return here / typical


def at_corner(fits, corner):
    """Set up one corner."""
    return Corner(corner, fits, reference_scale(fits, corner))


def current(design, corner, name):
    """Design current of a device at a corner."""
    return design.device(name).current * corner.scale


def gate_of(corner, device, current_value):
    """Gate voltage of a device at a current, from its own rail."""
    return ekv.gate_voltage(corner.fit(device.unit), device.squares, current_value)


def gate_slope(corner, device, gate, source, drain):
    """Gate transconductance of a device at a bias, by a central difference."""
    step = 1e-4
    fit = corner.fit(device.unit)
    upper = ekv.drain_current(fit, device.squares, gate + step, source, drain)
    lower = ekv.drain_current(fit, device.squares, gate - step, source, drain)
    return (upper - lower) / (2 * step)


def cascode_lines(design, corner):
    """Voltages of the nfet and the pfet cascode lines, from their rails."""
    nfet, pfet = design.device("MK1"), design.device("MK2")
    return (gate_of(corner, nfet, current(design, corner, "MK1")),
            gate_of(corner, pfet, current(design, corner, "MK2")))


def cascode_source(design, corner, name, line, branch_current):
    """Voltage under a cascode of a line, from its rail."""
    device = design.device(name)
    voltage = ekv.source_voltage(corner.fit(device.unit), device.squares, line, branch_current)
    if voltage <= 0:
        raise ekv.BiasError(f"{name} at {corner.name} leaves its mirror device no drain voltage ({voltage:.3f} V)")
    return voltage


def class_ab(design, corner, input_current):
    """Currents of M11, M10 and M12 for a current into X."""
    source = current(design, corner, "MB14")
    share = design.device("M15").count / design.device("M11").count
    driver = (PULL_RATIO * source - input_current) / (PULL_RATIO * share + PUSH_RATIO)
    pull = PULL_RATIO * (source - share * driver)
    push = PUSH_RATIO * driver
    if pull < 0:
        pull, push = 0.0, -input_current
        driver = push / PUSH_RATIO
    if push < 0:
        raise SizingError(f"{input_current * 1e9:g} nA into X is beyond the pull-down peak at {corner.name}")
    return driver, push, pull


def fold_nodes(design, corner):
    """Voltages of the top and bottom folding nodes, and of the two cascode lines."""
    nfet_line, pfet_line = cascode_lines(design, corner)
    branch = current(design, corner, "MK8")
    top = SUPPLY - cascode_source(design, corner, "MK8", pfet_line, branch)
    bottom = cascode_source(design, corner, "MK10", nfet_line, branch)
    return top, bottom, nfet_line, pfet_line


def input_stage(design, corner, input_voltage):
    """Solve the tails at one Vy, and return the Gm of each pair and the nodes of the input stage."""
    top, bottom, _, _ = fold_nodes(design, corner)
    native, second, steer = design.device("M1"), design.device("M2"), design.device("MB11")
    native_fit, second_fit, steer_fit = corner.fit(native.unit), corner.fit(second.unit), corner.fit(steer.unit)
    thermal = native_fit.thermal_voltage
    second_tail = current(design, corner, "MB10")

    # Solve the common source of the second pair, with the steering device beside it
    steer_diode = design.device("MB20")
    steer_level = gate_of(corner, steer_diode, current(design, corner, "MB20"))
    if design.input_stage == "native_plvt":
        steer_gate = SUPPLY - steer_level

        def balance(node):
            pair = 2 * ekv.drain_current(second_fit, second.squares, node - input_voltage, 0.0, node - bottom)
            steered = ekv.drain_current(steer_fit, steer.squares, node - steer_gate)
            return pair + steered - second_tail * -math.expm1(-(SUPPLY - node) / thermal)

        node = brentq(balance, 0.0, SUPPLY - 1e-9, xtol=1e-9)
        steered = ekv.drain_current(steer_fit, steer.squares, node - steer_gate)
        second_gm = gate_slope(corner, second, node - input_voltage, 0.0, node - bottom)
        second_margin = SUPPLY - node
    else:

        def balance(node):
            pair = 2 * ekv.drain_current(second_fit, second.squares, input_voltage, node, top)
            steered = ekv.drain_current(steer_fit, steer.squares, steer_level, node)
            return pair + steered - second_tail * -math.expm1(-node / thermal)

        node = brentq(balance, 1e-9, top, xtol=1e-9)
        steered = ekv.drain_current(steer_fit, steer.squares, steer_level, node)
        second_gm = gate_slope(corner, second, input_voltage, node, top)
        second_margin = node
    second_current = second_tail * (1 - math.exp(-second_margin / thermal)) - steered

    # Solve the common source of the native pair, whose tail takes the steered current too
    native_tail = current(design, corner, "MB9") + steered

    def native_balance(source):
        pair = 2 * ekv.drain_current(native_fit, native.squares, input_voltage, source, top)
        return pair - native_tail * -math.expm1(-source / thermal)

    source = brentq(native_balance, 1e-9, top, xtol=1e-9)
    native_gm = gate_slope(corner, native, input_voltage, source, top)
    return {
        "native_gm": native_gm, "second_gm": second_gm, "gm": native_gm + second_gm,
        "native_source": source, "native_drain": top - source, "second_node": node,
        "second_margin": second_margin, "native_current": native_tail, "second_current": second_current,
        "top": top, "bottom": bottom,
    }


def output_conductance(fit, current_value, mirror_drain, cascode_drain):
    """Output conductance of a cascoded branch in S: I x slope(mirror) x UT x slope(cascode)."""
    return current_value * ekv.output_slope(fit["mirror"], mirror_drain) * fit["mirror"].thermal_voltage \
        * ekv.output_slope(fit["cascode"], cascode_drain)


def branch_fits(corner, design, mirror, cascode):
    return {"mirror": corner.fit(design.device(mirror).unit), "cascode": corner.fit(design.device(cascode).unit)}


def resistance_at_g(design, corner, stage, gate_of_g):
    """Resistance at G from both cascoded folding branches."""
    top, bottom = stage["top"], stage["bottom"]
    branch = current(design, corner, "MK8")

    # Conductance at the top folding node, X side: M6 and the drain of M4
    source_fit, native_fit = corner.fit(design.device("M6").unit), corner.fit(design.device("M4").unit)
    native_half = stage["native_current"] / 2
    upper_node = current(design, corner, "M6") * ekv.output_slope(source_fit, SUPPLY - top) \
        + native_half * ekv.output_slope(native_fit, stage["native_drain"])

    # Conductance at the bottom folding node, X side: M8, and M3 where it folds there
    mirror_fit = corner.fit(design.device("M8").unit)
    lower_node = (branch + stage["second_current"] / 2 if design.input_stage == "native_plvt" else branch) \
        * ekv.output_slope(mirror_fit, bottom)
    if design.input_stage == "native_plvt":
        second_fit = corner.fit(design.device("M3").unit)
        lower_node += stage["second_current"] / 2 * ekv.output_slope(second_fit, stage["second_node"] - bottom)
    else:
        second_fit = corner.fit(design.device("M3").unit)
        upper_node += stage["second_current"] / 2 * ekv.output_slope(second_fit, top - stage["second_node"])

    # Divide each by its cascode's gain
    upper = cascoded(upper_node, corner.fit(design.device("MK8").unit), branch, top - gate_of_g)
    lower = cascoded(lower_node, corner.fit(design.device("MK10").unit), branch, gate_of_g - bottom)
    return 1 / (upper + lower)


def cascoded(node_conductance, cascode, branch_current, drain):
    """Output conductance of a cascode over a node of some conductance, in S.

    It falls to the node's conductance times UT x slope(cascode) while the node is stiff against the
    cascode's source transconductance I/UT, and rises to the cascode's own conductance when it is not.
    """
    own = branch_current * ekv.output_slope(cascode, drain)
    source = branch_current / cascode.thermal_voltage
    return node_conductance * own / (node_conductance + source + own)


def output_gm(design, corner, driver_current):
    """Transconductance from G to the current into X, by the push and the pull paths."""
    driver, steer = design.device("M11"), design.device("M15")
    share = steer.count / driver.count
    push = PUSH_RATIO * ekv.transconductance(corner.fit(driver.unit), driver.squares, driver_current)
    pull = PULL_RATIO * ekv.transconductance(corner.fit(steer.unit), steer.squares, share * driver_current)
    return push, pull


def x_branches(design, corner):
    """Drain voltages of M10 and M12 under their cascodes at the idle current."""
    nfet_line, pfet_line = cascode_lines(design, corner)
    _, push, pull = class_ab(design, corner, 0.0)
    nfet_drain = cascode_source(design, corner, "MK5", nfet_line, pull)
    pfet_drain = cascode_source(design, corner, "MK3", pfet_line, push)
    return nfet_drain, pfet_drain


def rx(design, corner):
    """Rx in Ohm at Ix = 0 and Vy = 0.5 V."""
    stage = input_stage(design, corner, REFERENCE_INPUT)
    driver, push, pull = class_ab(design, corner, 0.0)
    gate = gate_of(corner, design.device("M11"), driver)
    gain = stage["gm"] * resistance_at_g(design, corner, stage, gate) * sum(output_gm(design, corner, driver))
    return 1 / gain


def copy_error(design, corner, z_minus_x, input_current, x_voltage=REFERENCE_INPUT):
    """Copy error Iz/Ix - 1 from output conductance, with the idle and the signal term both.

    M14 copies M12 and M13 copies M10 under equal cascodes, so only the cascodes' drains differ, by
    Vz - Vx. Each branch moves by slope(mirror) x UT x the change of the cascode's log current.
    """
    _, push, pull = class_ab(design, corner, input_current)
    nfet_line, pfet_line = cascode_lines(design, corner)
    z_voltage = x_voltage + z_minus_x

    # Change of the pull copy in M14
    nfet = branch_fits(corner, design, "M14", "MK6")
    nfet_drain = cascode_source(design, corner, "MK6", nfet_line, pull) if pull > 0 else 0.0
    pull_change = 0.0
    if pull > 0:
        cascode = nfet["cascode"]
        log_change = cascode.channel_modulation * z_minus_x \
            + ekv.saturation_log(cascode, z_voltage - nfet_drain) - ekv.saturation_log(cascode, x_voltage - nfet_drain)
        pull_change = pull * ekv.output_slope(nfet["mirror"], nfet_drain) * nfet["mirror"].thermal_voltage * log_change

    # Change of the push copy in M13
    pfet = branch_fits(corner, design, "M13", "MK4")
    pfet_drain = cascode_source(design, corner, "MK4", pfet_line, push)
    cascode = pfet["cascode"]
    log_change = -cascode.channel_modulation * z_minus_x \
        + ekv.saturation_log(cascode, SUPPLY - pfet_drain - z_voltage) \
        - ekv.saturation_log(cascode, SUPPLY - pfet_drain - x_voltage)
    push_change = push * ekv.output_slope(pfet["mirror"], pfet_drain) * pfet["mirror"].thermal_voltage * log_change

    # Iz = I14 - I13, so a sink that grows and a source that shrinks both raise Iz
    return (pull_change - push_change) / input_current


def worst_copy_error(design, corner, z_minus_x):
    """Worst abs copy error over the currents of the row, in %."""
    return greatest((abs(copy_error(design, corner, z_minus_x, value)) for value in COPY_CURRENTS), "copy error") * 100


def copy_sigma(design, corner):
    """Copy error sigma from mismatch at the 10 nA points of the row, the worst of both, in %."""
    drains = x_branches(design, corner)
    return greatest((copy_sigma_at(design, corner, value, drains) for value in (10e-9, -10e-9)), "copy error sigma")


def copy_sigma_at(design, corner, input_current, drains):
    """Copy error sigma from mismatch at one input current, with the X branches' drains, in %."""
    _, push, pull = class_ab(design, corner, input_current)
    nfet_drain, pfet_drain = drains
    variance = 0.0
    for mirror, cascode, branch, drain in (("M14", "MK6", pull, nfet_drain), ("M13", "MK4", push, pfet_drain)):
        mirror_device, cascode_device = design.device(mirror), design.device(cascode)
        mirror_fit = corner.fit(mirror_device.unit)
        slope = branch and ekv.transconductance(mirror_fit, mirror_device.squares, branch) / branch
        own = pair_sigma(mirror_device) * slope
        cascode_term = pair_sigma(cascode_device) * ekv.output_slope(mirror_fit, drain)
        variance += (branch * own) ** 2 + (branch * cascode_term) ** 2
    return math.sqrt(variance) / abs(input_current) * 100


def pair_sigma(device):
    """Sigma of the threshold difference of two equal devices, in V."""
    return math.sqrt(2) * MISMATCH[device.unit.device] / math.sqrt(device.area)


def offset_sigma(design, corner):
    """Offset sigma in V, with the pairs, the folding halves and their cascodes."""
    stage = input_stage(design, corner, REFERENCE_INPUT)
    gm = stage["gm"]
    terms = {
        "native pair": pair_sigma(design.device("M1")) * stage["native_gm"] / gm,
        "second pair": pair_sigma(design.device("M2")) * stage["second_gm"] / gm,
    }

    # Folding sources and mirror, each by its transconductance over Gm
    for name in ("M5", "M7"):
        device = design.device(name)
        device_gm = ekv.transconductance(corner.fit(device.unit), device.squares, current(design, corner, name))
        terms[f"folding {name}"] = pair_sigma(device) * device_gm / gm

    # Folding cascodes, whose threshold moves the folding node
    top_slope = ekv.output_slope(corner.fit(design.device("M5").unit), SUPPLY - stage["top"])
    bottom_slope = ekv.output_slope(corner.fit(design.device("M7").unit), stage["bottom"])
    terms["cascode MK7"] = pair_sigma(design.device("MK7")) * current(design, corner, "M5") * top_slope / gm
    terms["cascode MK9"] = pair_sigma(design.device("MK9")) * current(design, corner, "M7") * bottom_slope / gm
    return math.sqrt(sum(value ** 2 for value in terms.values())), terms


def systematic_offset(design, corner):
    """Offset in V from the G voltage against the diode side of the folding mirror."""
    stage = input_stage(design, corner, REFERENCE_INPUT)
    driver, _, _ = class_ab(design, corner, 0.0)
    gate = gate_of(corner, design.device("M11"), driver)
    diode = gate_of(corner, design.device("M7"), current(design, corner, "M7"))
    return (gate - diode) / (stage["gm"] * resistance_at_g(design, corner, stage, gate))


def gain_error(design, corner):
    """Worst incremental gain error 1 / (1 + loop gain) over Vy, in %, and the Vy where it lies."""
    driver, push, pull = class_ab(design, corner, 0.0)
    gate = gate_of(corner, design.device("M11"), driver)
    nfet_drain, pfet_drain = x_branches(design, corner)
    nfet = branch_fits(corner, design, "M12", "MK5")
    pfet = branch_fits(corner, design, "M10", "MK3")
    diode = gate_of(corner, design.device("M7"), current(design, corner, "M7"))
    points = []
    for value in INPUT_SWEEP:
        stage = input_stage(design, corner, value)
        resistance = resistance_at_g(design, corner, stage, gate)

        # Stop at the first Vy that leaves an X cascode without drain voltage, where X no longer follows
        try:
            x_conductance = output_conductance(nfet, pull, nfet_drain, value - nfet_drain) \
                + output_conductance(pfet, push, pfet_drain, SUPPLY - pfet_drain - value)
        except ekv.BiasError:
            return HEADROOM_LOST, value
        loop = stage["gm"] * resistance * sum(output_gm(design, corner, driver)) / x_conductance
        offset = (gate - diode) / (stage["gm"] * resistance)
        points.append((value, 1 / (1 + loop), offset))
    return worst_step(points)


def worst_step(points):
    """Worst gain error between neighbouring points of (Vy, loss, offset), in %, and the Vy between them.

    Each step adds the slope of the offset to the larger loss, which a handover or a pair in triode
    gives. The first step is kept on a tie.
    """
    worst = (0.0, None)
    for (value, loss, offset), (next_value, next_loss, next_offset) in zip(points, points[1:]):
        error = 100 * (max(loss, next_loss) + abs((next_offset - offset) / (next_value - value)))
        if error > worst[0]:
            worst = (error, (value + next_value) / 2)
    return worst


def input_gm_sweep(design, corner):
    """Input Gm in S at each Vy of the sweep, with the native pair's share."""
    return [(value, input_stage(design, corner, value)) for value in INPUT_SWEEP]


def handover(sweep):
    """Vy where the native pair's share of Gm first crosses one half, or None."""
    previous = None
    for value, stage in sweep:
        share = stage["native_gm"] / stage["gm"]
        if previous is not None and (previous[1] - 0.5) * (share - 0.5) <= 0 and previous[1] != share:
            return previous[0] + (0.5 - previous[1]) * (value - previous[0]) / (share - previous[1])
        previous = (value, share)
    return None


def node_capacitances(design):
    """Capacitance of X, of G and of each mirror gate, in F."""
    load = LOAD + design.device("M4").gate_capacitance + design.device("M3").gate_capacitance
    gate = design.device("M11").gate_capacitance + design.device("M15").gate_capacitance
    gate += sum(device.gate_capacitance for device in design.named("CCR1")) / 2
    push = sum(design.device(name).gate_capacitance for name in ("M9", "M10", "M13"))
    pull = sum(design.device(name).gate_capacitance for name in ("M15D", "M12", "M14"))
    fold = design.device("M7").gate_capacitance + design.device("M8").gate_capacitance
    return {"x": load, "g": gate, "push": push, "pull": pull, "fold": fold}


def zero_resistance(design, corner):
    """Resistance of the lead-zero pair at a corner, 2 UT / (I replica x ratio)."""
    if design.zero_resistance is None:
        return None
    ratio = design.device("CCR1").count / design.device("CCB1").count
    thermal = corner.fit(design.device("CCR1").unit).thermal_voltage
    return 2 * thermal / (current(design, corner, "CCB1") * ratio)


def loop_gain(design, corner, frequency, parts):
    """Loop gain with every loop opened, as a complex number at a frequency."""
    omega = 2 * math.pi * frequency
    s = 1j * omega
    capacitance = parts["capacitances"]

    # Mirror poles on the two output paths and the doublet of the folding mirror
    push = parts["push_gm"] / (1 + s / parts["push_pole"])
    pull = parts["pull_gm"] / (1 + s / parts["pull_pole"])
    fold = (1 + s / (2 * parts["fold_pole"])) / (1 + s / parts["fold_pole"])
    if design.compensation == "lead_zero":
        branch = parts["zero_resistance"] + 1 / (s * design.capacitor.capacitance)
        impedance = 1 / (1 / branch + s * capacitance["g"] + 1 / parts["resistance_at_g"])
        return parts["gm"] * fold * impedance * (push + pull) / (s * capacitance["x"])

    # Indirect: CC carries X back into the low-impedance folding node, which sets the crossover
    integrator = 1 / (s * design.capacitor.capacitance)
    output = parts["push_gm"] + parts["pull_gm"]
    second = output * design.capacitor.capacitance / (capacitance["x"] * (capacitance["g"] + design.capacitor.capacitance))
    return parts["gm"] * fold * integrator / (1 + s / second)


def loop_parts(design, corner):
    """Small-signal parts of the loop at Vy = 0.5 V and Ix = 0."""
    stage = input_stage(design, corner, REFERENCE_INPUT)
    driver, push, pull = class_ab(design, corner, 0.0)
    gate = gate_of(corner, design.device("M11"), driver)
    push_gm, pull_gm = output_gm(design, corner, driver)
    capacitance = node_capacitances(design)
    diode, fold = design.device("M15D"), design.device("M7")
    return {
        "gm": stage["gm"], "push_gm": push_gm, "pull_gm": pull_gm, "capacitances": capacitance,
        "resistance_at_g": resistance_at_g(design, corner, stage, gate),
        "zero_resistance": zero_resistance(design, corner),
        "push_pole": ekv.transconductance(corner.fit(design.device("M9").unit), design.device("M9").squares, driver)
        / capacitance["push"],
        "pull_pole": ekv.transconductance(corner.fit(diode.unit), diode.squares, pull / PULL_RATIO) / capacitance["pull"],
        "fold_pole": ekv.transconductance(corner.fit(fold.unit), fold.squares, current(design, corner, "M7"))
        / capacitance["fold"],
    }


def crossover(design, corner):
    """Unity-gain frequency in Hz and phase margin in degrees."""
    parts = loop_parts(design, corner)

    def excess(log_frequency):
        return math.log(abs(loop_gain(design, corner, 10 ** log_frequency, parts)))

    low, high = (math.log10(value) for value in CROSSOVER_RANGE)
    if excess(low) <= 0 or excess(high) >= 0:
        raise SizingError(f"{design.name} at {corner.name}: the loop gain does not cross unity "
                          f"between {CROSSOVER_RANGE[0]:g} and {CROSSOVER_RANGE[1]:g} Hz")
    frequency = 10 ** brentq(excess, low, high, xtol=1e-9)

    # Read the margin as the phase of -L
    margin = math.degrees(cmath.phase(-loop_gain(design, corner, frequency, parts)))
    return frequency, margin


def settling(frequency, margin, band_ratio):
    """Time for a two-pole loop of this crossover and margin to settle into a band, from a unit step."""
    omega = 2 * math.pi * frequency
    second = omega * math.tan(math.radians(margin)) if margin < 89.9 else float("inf")
    if second == float("inf") or margin <= 0:
        if margin <= 0:
            return float("inf")
        return -math.log(band_ratio) / omega
    natural = math.sqrt(omega * second)
    damping = 0.5 * math.sqrt(second / omega)
    if damping < 1:
        return -math.log(band_ratio * math.sqrt(1 - damping ** 2)) / (damping * natural)
    slow = natural * (damping - math.sqrt(damping ** 2 - 1))
    return -math.log(band_ratio) / slow


def line_capacitances(design):
    """Gate capacitance on each bias line, in F."""
    lines = {"pfet bias": [], "pfet folding": [], "nfet bias": [], "nfet cascode": [], "pfet cascode": []}
    for device in design.devices:
        if device.name.startswith("MS") or device.name.startswith("MP"):
            continue
        if device.unit == BIAS_P and device.name not in ("MB12", "MB13", "MB33", "MB34", "MB35", "MB36"):
            lines["pfet bias"].append(device)
        elif device.unit == FOLD_P:
            lines["pfet folding"].append(device)
        elif device.unit == BIAS_N and device.name not in ("M7", "M8", "MB3", "MB4", "MB12", "MB13", "MB33", "MB34",
                                                            "MB35", "MB36"):
            lines["nfet bias"].append(device)
        elif device.name.startswith("MK") and device.unit.device == "nfet_01v8_lvt":
            lines["nfet cascode"].append(device)
        elif device.name.startswith("MK"):
            lines["pfet cascode"].append(device)
    return {name: sum(device.gate_capacitance for device in devices) for name, devices in lines.items()}


def wakeup(design, corner):
    """Wake-up budget in s, node by node, from each X start value."""
    nfet_line, pfet_line = cascode_lines(design, corner)
    pfet_bias = gate_of(corner, design.device("MB5"), current(design, corner, "MB5"))
    nfet_bias = gate_of(corner, design.device("MB7"), current(design, corner, "MB7"))
    folding = gate_of(corner, design.device("MB22"), current(design, corner, "MB22"))
    levels = {"pfet bias": pfet_bias, "pfet folding": folding, "nfet bias": nfet_bias, "nfet cascode": nfet_line,
              "pfet cascode": pfet_line}
    lines = {name: capacitance * levels[name] / INJECTION for name, capacitance in line_capacitances(design).items()}

    # Charge G on the tails' current. CC returns to ground and holds G through power-down, so only
    # G's own capacitance charges from ground.
    driver, _, pull = class_ab(design, corner, 0.0)
    gate = gate_of(corner, design.device("M11"), driver)
    capacitance = node_capacitances(design)
    tails = current(design, corner, "MB9") + current(design, corner, "MB10")
    terms = {f"{name} line": value for name, value in lines.items()}
    terms["G"] = capacitance["g"] * gate / tails

    # Slew X on the class-AB peaks, then settle into the band
    top = fold_nodes(design, corner)[0]
    push_peak = PUSH_RATIO * ekv.drain_current(corner.fit(design.device("M11").unit),
                                               design.device("M11").squares, top - 0.1)
    pull_peak = PULL_RATIO * current(design, corner, "MB14")
    frequency, margin = crossover(design, corner)
    native = corner.fit(design.device("M1").unit)
    settle = settling(frequency, margin, WAKE_BAND / (LINEAR_RANGE * native.slope * native.thermal_voltage))
    totals = {}
    for start in WAKE_STARTS:
        peak = push_peak if start < REFERENCE_INPUT else pull_peak
        slew = capacitance["x"] * abs(REFERENCE_INPUT - start) / peak
        totals[start] = {"slew": slew, "settle": settle,
                         "total": greatest(lines.values(), "bias line time") + terms["G"] + slew + settle}
    return terms, totals, {"pfet bias": pfet_bias, "nfet bias": nfet_bias}


def startup(design, corner, ramp):
    """Settling after a VDD ramp with PD low, max(0, t_exit - t_end), in s.

    The block starts once VDD carries its largest diode and a saturated device beside it, and then
    wakes as from X at 0 V.
    """
    _, totals, levels = wakeup(design, corner)
    thermal = corner.fit(design.device("MB5").unit).thermal_voltage
    least_supply = greatest(levels.values(), "diode level") + 4 * thermal
    start = ramp * least_supply / SUPPLY

    # Charge CC to G's level on the tails' current, which only the first start does
    driver, _, _ = class_ab(design, corner, 0.0)
    gate = gate_of(corner, design.device("M11"), driver)
    tails = current(design, corner, "MB9") + current(design, corner, "MB10")
    charge = design.capacitor.capacitance * gate / tails if design.compensation == "lead_zero" else 0.0
    return max(0.0, start + charge + totals[0.0]["total"] - ramp)


def quiescent_current(design, corner):
    """Supply current with PD low, in A."""
    return sum(device.current for device in design.devices if device.supply) * corner.scale
