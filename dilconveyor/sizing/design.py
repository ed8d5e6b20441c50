"""CCII+ candidates sized from the budgets of the plan."""

import math
from dataclasses import dataclass

from dilconveyor.sizing import ekv
from dilconveyor.sizing.units import (
    BIAS_N, BIAS_P, CASCODE_FOLD_P, CASCODE_N, CASCODE_NATIVE_N, CASCODE_OUTPUT_P, CASCODE_P, DIODE_N,
    DIODE_P, DRIVER_N, FOLD_P, FOLLOWER_P, HANDOVER_N, KICK_CAPACITOR, KICK_N, OUTPUT_N, OUTPUT_P, PAIR_N,
    PAIR_NATIVE, PAIR_P, PULLBACK_N, SWITCH_N, SWITCH_P, ZERO_N,
)

# Corner at which the budgets hold
TYPICAL = "tt_27"

# Budgets of the plan, section 4.3, at tt 27 C
UNIT_CURRENT = 25e-9
TAIL_CURRENT = 100e-9
IDLE_CURRENT = 40e-9
UNITY_GAIN_FREQUENCY = 600e3
LOAD = 1e-12
SUPPLY = 1.0

# Peak of the class-AB pull-down. The budget's 300 nA gives the pull side so much transconductance at
# idle that the loop of the sizing study (deck loop) crosses too high for its margin, so the study
# chose 200 nA.
PULL_PEAK = 200e-9

# Offset sigma shares of the input pairs and the folding mirror, in V. The mirror gets the larger
# share because its gate area sets the pole of its diode.
PAIR_SHARE = 2.0e-3
MIRROR_SHARE = 2.0e-3

# Mismatch sigma(VT) = A / sqrt(W L m) of the plan, section 3, in V um
MISMATCH = {"nfet_01v8_lvt": 5.5e-3, "pfet_01v8_lvt": 10.9e-3, "nfet_03v3_nvt": 6.0e-3 * 1.37}

# Gate capacitance per area, in F/um2, from the oxide thickness of each kind
OXIDE = {"nfet_01v8_lvt": 8.4e-15, "pfet_01v8_lvt": 8.4e-15, "nfet_03v3_nvt": 4.6e-15}

# MIM capacitance per area of cap_mim_m3_1, in F/um2
MIM_DENSITY = 2e-15

# Start-up injection into each bias line while its current is missing, as in the probes of the
# design review's fourth round
INJECTION = 2e-6

# Class-AB ratios: M10 to M9, and M12 and M14 to their diode M15D
PUSH_RATIO = 1
PULL_RATIO = 1

# Units of M11, whose share of G against M15 sets the idle current
DRIVER_UNITS = 2

# Units of each cascode: the fold's, and the wider ones of the X and Z branches, whose pfet units
# keep M10 and M13 at their drain voltage with Z at the top of its range (finding F7)
CASCODE_UNITS_N = 4
CASCODE_UNITS_FOLD_P = 2
CASCODE_UNITS_OUTPUT_N = 8
CASCODE_UNITS_OUTPUT_P = 4

# Units of the pfet cascode bias diode. Its slope factor is large, so it runs at a lower density
# than the nfet diode to keep the mirror drains near 5 UT.
CASCODE_DIODE_UNITS_P = 2

# Units of the native pair's cascodes, and of the device that takes the native tail near the top
# of the range against the two that carry it while the pair has headroom
NATIVE_CASCODE_UNITS = 32
HANDOVER_UNITS = 128

# Units of the steering device MB11, as many as both devices of a pair, so that it takes the tail
# over while the tail still has a few UT across it
STEERING_UNITS = 16

# Lead zero of the sizing study (deck loop): each triode half is this many units beside its
# replica's units, and CC is a square MIM capacitor of this side in um. CC returns to ground.
ZERO_UNITS = 30
ZERO_REPLICA_UNITS = 4
CAPACITOR_SIDE = 45.0

# Input-stage and compensation candidates of the plan, section 4.4
INPUT_STAGES = ("native_plvt", "native_nlvt")
COMPENSATIONS = ("lead_zero", "indirect")


class SizingError(ValueError):
    """A candidate that the sizing code does not know, or cannot size."""


@dataclass(frozen=True)
class Device:
    """One device of the schematic, drawn as count identical units."""

    name: str
    role: str
    unit: object
    count: int
    current: float | None = None
    supply: bool = False

    @property
    def squares(self):
        return self.unit.squares * self.count

    @property
    def area(self):
        return self.unit.area * self.count

    @property
    def gate_capacitance(self):
        return OXIDE[self.unit.device] * self.area


@dataclass(frozen=True)
class Capacitor:
    """The compensation capacitor CC, a square cap_mim_m3_1."""

    name: str
    role: str
    capacitance: float

    @property
    def side(self):
        return math.sqrt(self.capacitance / MIM_DENSITY)


@dataclass(frozen=True)
class Design:
    """A sized candidate: its devices, its capacitor and the resistor of its zero."""

    input_stage: str
    compensation: str
    devices: tuple
    capacitor: Capacitor
    zero_resistance: float | None

    @property
    def name(self):
        return f"{self.input_stage}_{self.compensation}"

    def device(self, name):
        for device in self.devices:
            if device.name == name:
                return device
        raise SizingError(f"{self.name} has no device {name}")

    def named(self, prefix):
        return [device for device in self.devices if device.name.startswith(prefix)]


def units_for_sigma(unit, weight, share):
    """Count of units that keeps weight x sigma(delta VT) of a matched pair within a share."""
    least_area = (math.sqrt(2) * MISMATCH[unit.device] * weight / share) ** 2
    return max(1, math.ceil(least_area / unit.area - 1e-9))


def count_of(current):
    """Count of bias units for a current, which must be a whole number of them."""
    count = current / UNIT_CURRENT
    if abs(count - round(count)) > 1e-6 or round(count) < 1:
        raise SizingError(f"{current * 1e9:g} nA is not a whole count of {UNIT_CURRENT * 1e9:g} nA units")
    return round(count)


def input_devices(input_stage):
    """Size the input pairs, their tails and the tail steering."""
    native = units_for_sigma(PAIR_NATIVE, 1.0, PAIR_SHARE)
    tail = count_of(TAIL_CURRENT)
    devices = [
        Device("M1", "native input, gate at Y", PAIR_NATIVE, native, TAIL_CURRENT / 2),
        Device("M4", "native input, gate at X", PAIR_NATIVE, native, TAIL_CURRENT / 2),
        Device("MB9", "tail of M1 and M4", BIAS_N, tail, TAIL_CURRENT),
    ]
    if input_stage == "native_plvt":
        pair = units_for_sigma(PAIR_P, 1.0, PAIR_SHARE)
        devices += [
            Device("M2", "pfet input, gate at Y", PAIR_P, pair, TAIL_CURRENT / 2),
            Device("M3", "pfet input, gate at X", PAIR_P, pair, TAIL_CURRENT / 2),
            Device("MB10", "tail of M2 and M3", BIAS_P, tail, TAIL_CURRENT, supply=True),
            Device("MB11", "steers the M2 and M3 tail away near the top, gate at MB20", PAIR_P, STEERING_UNITS,
                   0.0),
            Device("MB20", "diode of the steering gate, one unit of M2 at a higher density", PAIR_P, 1,
                   UNIT_CURRENT, supply=True),
            Device("MB21", "feeds MB20", BIAS_N, 1, UNIT_CURRENT),
            Device("MB12", "diode of the steered current", BIAS_N, tail, 0.0),
            Device("MB13", "adds the steered current to the M1 and M4 tail", BIAS_N, tail, 0.0),
        ]
    elif input_stage == "native_nlvt":
        pair = units_for_sigma(PAIR_N, 1.0, PAIR_SHARE)
        devices += [
            Device("M2", "nfet input, gate at Y", PAIR_N, pair, TAIL_CURRENT / 2),
            Device("M3", "nfet input, gate at X", PAIR_N, pair, TAIL_CURRENT / 2),
            Device("MB10", "tail of M2 and M3", BIAS_N, tail, TAIL_CURRENT),
            Device("MB11", "draws the M2 and M3 tail out of the M1 and M4 tail near the bottom, gate at MB20",
                   PAIR_N, STEERING_UNITS, 0.0),
            Device("MB20", "diode of the steering gate, one unit of M2 at a higher density", PAIR_N, 1,
                   UNIT_CURRENT),
            Device("MB21", "feeds MB20", BIAS_P, 1, UNIT_CURRENT, supply=True),
            Device("MK12", "cascode of M1, gate at the switched rail", CASCODE_NATIVE_N, NATIVE_CASCODE_UNITS),
            Device("MK13", "cascode of M4, gate at the switched rail", CASCODE_NATIVE_N, NATIVE_CASCODE_UNITS),
            Device("MB28", "carries the M1 and M4 tail while M1 has headroom, gate at its drain", HANDOVER_N, 2),
            Device("MB29", "carries the M1 and M4 tail while M4 has headroom, gate at its drain", HANDOVER_N, 2),
            Device("MB32", "takes the M1 and M4 tail as their source nears their drains", HANDOVER_N,
                   HANDOVER_UNITS),
            Device("MB33", "diode of the taken tail", BIAS_P, 1, 0.0, supply=True),
            Device("MB34", "copies the taken tail", BIAS_P, 1, 0.0, supply=True),
            Device("MB35", "diode of the copy", BIAS_N, 1, 0.0),
            Device("MB36", "adds the copy to the M2 and M3 tail", BIAS_N, 1, 0.0),
        ]
    else:
        raise SizingError(f"unknown input stage {input_stage!r} (known: {', '.join(INPUT_STAGES)})")
    return devices


def fold_devices(input_stage):
    """Size the folding sources, the folding mirror and their cascodes.

    The folding pfets must still feed the branches when the steered tail doubles the current of
    M1 and M4, so each carries the whole tail plus a quarter of it. They sit on a line of their own
    with a larger unit, whose area holds their share of the offset at that current.
    """
    if input_stage == "native_plvt":
        top = TAIL_CURRENT + TAIL_CURRENT / 4
        branch = top - TAIL_CURRENT / 2
        bottom = branch + TAIL_CURRENT / 2
    else:
        top = 2 * TAIL_CURRENT + TAIL_CURRENT / 4
        branch = top - TAIL_CURRENT
        bottom = branch
    mirror = units_for_sigma(BIAS_N, 2 * bottom / (2 * TAIL_CURRENT), MIRROR_SHARE)
    return [
        Device("M5", "folding source, Y side", FOLD_P, count_of(top), top, supply=True),
        Device("M6", "folding source, X side", FOLD_P, count_of(top), top, supply=True),
        Device("MB22", "diode of the folding line", FOLD_P, 1, UNIT_CURRENT, supply=True),
        Device("MB23", "feeds MB22", BIAS_N, 1, UNIT_CURRENT),
        Device("M7", "folding mirror diode side", BIAS_N, mirror, bottom),
        Device("M8", "folding mirror output to G", BIAS_N, mirror, bottom),
        Device("MK7", "cascode of M5", CASCODE_FOLD_P, CASCODE_UNITS_FOLD_P, branch),
        Device("MK8", "cascode of M6, drain at G", CASCODE_FOLD_P, CASCODE_UNITS_FOLD_P, branch),
        Device("MK9", "cascode of M7, drain at the mirror gate", CASCODE_N, CASCODE_UNITS_N, branch),
        Device("MK10", "cascode of M8, drain at G", CASCODE_N, CASCODE_UNITS_N, branch),
    ]


def output_devices():
    """Size the class-AB output stage, its cascodes and the cascode bias.

    M15 steers the bias current of MB14 away from the diode M15D as G rises, while M11 on the same
    gate feeds M9, so the pull-down and the push-up move in opposite senses from one node.
    """
    source = PULL_PEAK / PULL_RATIO
    diode_idle = IDLE_CURRENT / PULL_RATIO
    driver_idle = IDLE_CURRENT / PUSH_RATIO
    steer_idle = source - diode_idle
    steer_units = round(DRIVER_UNITS * steer_idle / driver_idle)
    return [
        Device("M9", "diode of the push mirror", OUTPUT_P, 1, driver_idle, supply=True),
        Device("M10", "pushes into X", OUTPUT_P, PUSH_RATIO, IDLE_CURRENT, supply=True),
        Device("M13", "pushes into Z, copy of M10", OUTPUT_P, PUSH_RATIO, IDLE_CURRENT, supply=True),
        Device("M11", "gate at G, feeds M9", DRIVER_N, DRIVER_UNITS, driver_idle),
        Device("M12", "pulls from X", OUTPUT_N, PULL_RATIO, IDLE_CURRENT),
        Device("M14", "pulls from Z, copy of M12", OUTPUT_N, PULL_RATIO, IDLE_CURRENT),
        Device("M15", "gate at G, steers MB14 away from M15D", DRIVER_N, steer_units, steer_idle),
        Device("M15D", "diode of the pull mirror, gate of M12 and M14", OUTPUT_N, 1, diode_idle),
        Device("MB14", "class-AB source of M15 and M15D", BIAS_P, count_of(source), source, supply=True),
        Device("MK3", "cascode of M10", CASCODE_OUTPUT_P, CASCODE_UNITS_OUTPUT_P, IDLE_CURRENT),
        Device("MK4", "cascode of M13", CASCODE_OUTPUT_P, CASCODE_UNITS_OUTPUT_P, IDLE_CURRENT),
        Device("MK5", "cascode of M12", CASCODE_N, CASCODE_UNITS_OUTPUT_N, IDLE_CURRENT),
        Device("MK6", "cascode of M14", CASCODE_N, CASCODE_UNITS_OUTPUT_N, IDLE_CURRENT),
        Device("MK11", "cascode of M15D, so that its drain sits where M12's does", CASCODE_N,
               CASCODE_UNITS_OUTPUT_N, diode_idle),
        Device("MK1", "nfet cascode bias diode", DIODE_N, 1, UNIT_CURRENT),
        Device("MK2", "pfet cascode bias diode", DIODE_P, CASCODE_DIODE_UNITS_P, UNIT_CURRENT, supply=True),
        Device("MB15", "feeds MK1", BIAS_P, 1, UNIT_CURRENT, supply=True),
        Device("MB16", "feeds MK2", BIAS_N, 1, UNIT_CURRENT),
        Device("MP2", "switch of the output rail (M9, M10, M13)", SWITCH_P, 2),
        Device("MP3", "holds the M12 and M14 gate low in power-down", SWITCH_N, 1),
    ]


def bias_devices():
    """Size the reference, its lines, the start-up and the power-down switches, as the sizing study drew them.

    The reference is a self-cascode of long nfets, MB1 in triode and MB2 saturated, across which the
    pair MB3 against the 16 units of MB4 sets a difference of gate voltages. MB1 then sits at a fixed
    inversion level, so the unit current follows the specific current per square of its units. It
    runs on its own pfet diode MB26, and each line has a diode of its own fed from the reference.
    The start-up kicks the reference while its current is missing, and a comparator on each line
    drives a follower into the line while the line's current is missing.
    """
    half = UNIT_CURRENT / 2
    return [
        Device("MP1", "switch of the bias rail, long against leakage", BIAS_P, 2),
        Device("MB26", "pfet diode of the reference", BIAS_P, 1, UNIT_CURRENT, supply=True),
        Device("MB6", "feeds the reference pair", BIAS_P, 1, UNIT_CURRENT, supply=True),
        Device("MB24", "feeds the self-cascode", BIAS_P, 1, UNIT_CURRENT, supply=True),
        Device("MB3", "reference pair, unit side", BIAS_N, 1, UNIT_CURRENT),
        Device("MB4", "reference pair, wide side", BIAS_N, 16, UNIT_CURRENT),
        Device("MB2", "self-cascode of the reference, saturated, units in series", DIODE_N, 12, UNIT_CURRENT),
        Device("MB1", "self-cascode of the reference, triode, units in series", DIODE_N, 6, UNIT_CURRENT),
        Device("MB25", "feeds the pfet bias line diode", BIAS_N, 1, UNIT_CURRENT),
        Device("MB5", "pfet bias line diode", BIAS_P, 1, UNIT_CURRENT, supply=True),
        Device("MB8", "feeds the nfet bias line diode", BIAS_P, 1, UNIT_CURRENT, supply=True),
        Device("MB7", "nfet bias line diode", BIAS_N, 1, UNIT_CURRENT),
        Device("MB23", "feeds the folding line diode", BIAS_N, 1, UNIT_CURRENT),
        Device("MB22", "diode of the folding line", FOLD_P, 1, UNIT_CURRENT, supply=True),
        Device("MS11", "kick, off in power-down", DIODE_P, 1),
        Device("MS10", "kick, off once the self-cascode's gate rises", DIODE_P, 1),
        Device("MS12", "releases the kick once the pair carries current", DIODE_N, 1),
        Device("MS13", "kicks the reference's pfet diode low", KICK_N, 1),
        Device("CS1", "holds the kick up while the switched rail rises", KICK_CAPACITOR, 1),
        Device("MS5", "reference copy against the nfet bias line, units in series", BIAS_P, 2, half, supply=True),
        Device("MS4", "replica of the nfet bias line diode, units in series", BIAS_N, 2, half),
        Device("MS6", "lifts the nfet bias line while its current is missing", DIODE_N, 1),
        Device("MS7", "lifts the nfet cascode line while the nfet bias line's current is missing", DIODE_N, 1),
        Device("MS2", "reference copy against the folding line, units in series", BIAS_N, 2, half),
        Device("MS1", "replica of the folding line diode, units in series", FOLD_P, 2, half, supply=True),
        Device("MS9", "lowers the folding line while its current is missing", FOLLOWER_P, 4),
        Device("MS8", "lowers the pfet cascode line while the folding line's current is missing", FOLLOWER_P, 1),
        Device("MS16", "pulls the folding line back up", PULLBACK_N, 2),
        Device("MS15", "reference copy against the pfet bias line, units in series", BIAS_N, 2, half),
        Device("MS14", "replica of the pfet bias line diode, units in series", BIAS_P, 2, half, supply=True),
        Device("MS3", "lowers the pfet bias line while its current is missing", FOLLOWER_P, 4),
        Device("MS17", "pulls the pfet bias line back up", PULLBACK_N, 2),
        Device("MP8", "holds the kick low in power-down", SWITCH_N, 1),
        Device("MP9", "holds the nfet comparison low in power-down", SWITCH_N, 1),
        Device("MP4", "holds the nfet bias line low in power-down", SWITCH_N, 1),
        Device("MP5", "holds the nfet cascode line low in power-down", SWITCH_N, 1),
        Device("MP7", "holds the reference pair's gate low in power-down", SWITCH_N, 1),
        Device("MP10", "holds the self-cascode's gate low in power-down", SWITCH_N, 1),
    ]


def loop_parameters(devices, fit):
    """Return Gm1, the G-to-X transconductance and the X capacitance at the typical corner."""
    named = {device.name: device for device in devices}

    # Input transconductance with both tails in their pairs
    pairs = (("M1", "MB9"), ("M2", "MB10"))
    input_gm = 0.0
    for pair, tail in pairs:
        device = named[pair]
        input_gm += ekv.transconductance(fit(device.unit), device.squares, named[tail].current / 2)

    # Transconductance from G to the current into X
    driver, steer = named["M11"], named["M15"]
    push = PUSH_RATIO * ekv.transconductance(fit(driver.unit), driver.squares, driver.current)
    pull = PULL_RATIO * ekv.transconductance(fit(steer.unit), steer.squares, steer.current)

    # Load on X with the X-side input gates
    load = LOAD + named["M4"].gate_capacitance + named["M3"].gate_capacitance
    return input_gm, push + pull, load


def compensation_devices(compensation, devices, fit):
    """Size CC and the lead-zero resistor, or CC of the indirect compensation for the budget's crossover."""
    if compensation == "lead_zero":

        # Take R and CC from the sizing study, where the rule of the budget left too little margin
        thermal = fit(ZERO_N).thermal_voltage
        ratio = ZERO_UNITS / ZERO_REPLICA_UNITS
        zero = [
            Device("CCR1", "lead-zero resistor, half at G", ZERO_N, ZERO_UNITS),
            Device("CCR2", "lead-zero resistor, half at CC", ZERO_N, ZERO_UNITS),
            Device("CCB1", "replica of CCR1, referred to G", ZERO_N, ZERO_REPLICA_UNITS, UNIT_CURRENT),
            Device("CCB2", "replica of CCR2, referred to the middle node", ZERO_N, ZERO_REPLICA_UNITS,
                   UNIT_CURRENT),
            Device("MB17", "feeds CCB1", BIAS_P, 1, UNIT_CURRENT, supply=True),
            Device("MB18", "feeds CCB2", BIAS_P, 1, UNIT_CURRENT, supply=True),
            Device("MB19", "takes the current of CCB2 out of the middle node", BIAS_N, 1, UNIT_CURRENT),
            Device("MB27", "takes the current of CCB1 out of G", BIAS_N, 1, UNIT_CURRENT),
            Device("MB37", "copies a pfet bias unit for the sinks MB19 and MB27", BIAS_P, 1, UNIT_CURRENT,
                   supply=True),
            Device("MB38", "diode of the sinks MB19 and MB27", BIAS_N, 1, UNIT_CURRENT),
        ]
        capacitor = Capacitor("CC", "lead-zero capacitor, returned to ground",
                              MIM_DENSITY * CAPACITOR_SIDE ** 2)
        return zero, capacitor, 2 * thermal / (UNIT_CURRENT * ratio)
    if compensation == "indirect":

        # Feed X back into the low-impedance source of MK10, so that CC sets the crossover
        input_gm, _, _ = loop_parameters(devices, fit)
        capacitance = input_gm / (2 * math.pi * UNITY_GAIN_FREQUENCY)
        capacitor = Capacitor("CC", "indirect capacitor from X to the source of MK10", capacitance)
        return [], capacitor, None
    raise SizingError(f"unknown compensation {compensation!r} (known: {', '.join(COMPENSATIONS)})")


def size(fits, input_stage="native_plvt", compensation="lead_zero"):
    """Size one candidate from the budgets and the fit at the typical corner."""
    if input_stage not in INPUT_STAGES:
        raise SizingError(f"unknown input stage {input_stage!r} (known: {', '.join(INPUT_STAGES)})")
    if compensation not in COMPENSATIONS:
        raise SizingError(f"unknown compensation {compensation!r} (known: {', '.join(COMPENSATIONS)})")

    # Look up each unit at the typical corner
    def fit(unit):
        return fits.get(unit.device, unit.width, unit.length, TYPICAL)

    devices = input_devices(input_stage) + fold_devices(input_stage) + output_devices() + bias_devices()
    zero, capacitor, resistance = compensation_devices(compensation, devices, fit)
    return Design(input_stage, compensation, tuple(devices + zero), capacitor, resistance)


def candidates(fits):
    """Size every candidate that the sizing study simulates."""
    return [
        size(fits, "native_nlvt", "lead_zero"),
        size(fits, "native_plvt", "lead_zero"),
        size(fits, "native_plvt", "indirect"),
    ]
