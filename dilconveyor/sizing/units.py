"""Unit devices of the CCII+."""

from dataclasses import dataclass

# Transistor kinds of the block
NLVT = "nfet_01v8_lvt"
PLVT = "pfet_01v8_lvt"
NATIVE = "nfet_03v3_nvt"


@dataclass(frozen=True, order=True)
class Unit:
    """One unit transistor, repeated to set every ratio."""

    device: str
    width: float
    length: float

    @property
    def squares(self):
        return self.width / self.length

    @property
    def area(self):
        return self.width * self.length

    @property
    def label(self):
        return f"{self.device} {self.width:g}/{self.length:g}"


# Current sinks and sources of the bias lines, and the folding mirror
BIAS_N = Unit(NLVT, 2.0, 4.0)
BIAS_P = Unit(PLVT, 4.0, 4.0)

# Folding sources and the diode of their own line, large for the offset
FOLD_P = Unit(PLVT, 4.0, 8.0)

# Long narrow diodes of the reference and of the low-voltage cascode bias
DIODE_N = Unit(NLVT, 0.42, 8.0)
DIODE_P = Unit(PLVT, 0.42, 8.0)

# Cascodes of the fold and of the X and Z branches. The folding pfet cascodes are long, so that the
# folding sources keep their drop with the cascode line's diode, and the X and Z pfet cascodes are
# wide, so that M13 keeps its drain voltage with Z at 0.65 V (design review, finding F7).
CASCODE_N = Unit(NLVT, 2.0, 1.0)
CASCODE_P = Unit(PLVT, 2.0, 1.0)
CASCODE_FOLD_P = Unit(PLVT, 2.0, 4.0)
CASCODE_OUTPUT_P = Unit(PLVT, 8.0, 4.0)

# Cascodes of the native pair's drains, and the devices that hand its tail over near the top
CASCODE_NATIVE_N = Unit(NLVT, 2.0, 0.5)
HANDOVER_N = Unit(NLVT, 1.0, 1.0)

# Input pairs
PAIR_NATIVE = Unit(NATIVE, 4.0, 0.9)
PAIR_P = Unit(PLVT, 4.0, 2.0)
PAIR_N = Unit(NLVT, 2.0, 2.0)

# Class-AB output stage, small so that its mirror poles lie well above the crossover. The drivers
# are wide, so that G sits low enough for the lead zero's replicas at the cold corners, and the
# pfet mirror is long for the copy with Z away from X (finding F7).
DRIVER_N = Unit(NLVT, 4.0, 0.5)
OUTPUT_N = Unit(NLVT, 1.0, 1.0)
OUTPUT_P = Unit(PLVT, 1.0, 3.0)

# Lead-zero resistor and its replicas
ZERO_N = Unit(NLVT, 4.0, 0.5)

# Power-down switches
SWITCH_N = Unit(NLVT, 1.0, 0.15)
SWITCH_P = Unit(PLVT, 4.0, 0.35)

# Units of the start-up: the kick's short nfet, the line followers and pull-backs, and the kick
# capacitor
KICK_N = Unit(NLVT, 0.42, 1.0)
FOLLOWER_P = Unit(PLVT, 1.0, 2.0)
PULLBACK_N = Unit(NLVT, 2.0, 0.5)
KICK_CAPACITOR = Unit("cap_mim_m3_1", 5.0, 5.0)

# Every unit, which the device fit covers. The drivers share the zero's geometry, so each distinct
# unit appears once.
UNITS = tuple(dict.fromkeys((
    BIAS_N, BIAS_P, FOLD_P, DIODE_N, DIODE_P, CASCODE_N, CASCODE_P, CASCODE_FOLD_P, CASCODE_OUTPUT_P,
    CASCODE_NATIVE_N, HANDOVER_N,
    PAIR_NATIVE, PAIR_P, PAIR_N, DRIVER_N, OUTPUT_N, OUTPUT_P, ZERO_N, SWITCH_N, SWITCH_P,
    KICK_N, FOLLOWER_P, PULLBACK_N,
)))
