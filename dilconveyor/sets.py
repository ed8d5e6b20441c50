"""Parameter sets of the primitives."""

from dilconveyor.primitives.cascode_mirror import CascodeMirror
from dilconveyor.primitives.centroid_pair import CentroidPair
from dilconveyor.primitives.matched_pair import MatchedPair
from dilconveyor.primitives.nwell_ring import NwellRing
from dilconveyor.primitives.substrate_ring import SubstrateRing
from dilconveyor.primitives.unit_array import UnitArray

# Three sets of each drawn primitive, and two more of each guard ring alone
PARAMETER_SETS = [
    MatchedPair("nfet_01v8_lvt", w=2, l=1, units_a=2, units_b=2),
    MatchedPair("pfet_01v8_lvt", w=4, l=1, units_a=2, units_b=2),
    MatchedPair("nfet_03v3_nvt", w=4, l=0.9, units_a=2, units_b=2),
    CentroidPair("nfet_01v8_lvt", w=2, l=1, units_a=2, units_b=2, pattern="ABBA"),
    CentroidPair("pfet_01v8_lvt", w=4, l=1, units_a=4, units_b=4, pattern="ABAB"),
    CentroidPair("nfet_03v3_nvt", w=4, l=0.9, units_a=4, units_b=4, pattern="ABBA/BAAB"),
    CascodeMirror("nfet_01v8_lvt", w=2, l=2, ratios=(1,), w_cascode=2, l_cascode=1),
    CascodeMirror("pfet_01v8_lvt", w=2, l=2, ratios=(2, 4), w_cascode=2, l_cascode=1),
    CascodeMirror("nfet_01v8_lvt", w=2, l=2, ratios=(4,), cascode=False),
    UnitArray("cap_mim_m3_1", w=10, l=10, rows=2, columns=2),
    UnitArray("cap_mim_m3_1", w=10, l=10, rows=3, columns=3),
    UnitArray("nfet_01v8_lvt", w=2, l=1, rows=4, columns=4),
    NwellRing(inner=(10, 10), width=1, contact_rows=1),
    NwellRing(inner=(20, 10), width=1.5, contact_rows=2),
    NwellRing(enclose=MatchedPair("pfet_01v8_lvt", w=4, l=1, units_a=2, units_b=2), width=1, contact_rows=1),
    NwellRing(enclose=CascodeMirror("pfet_01v8_lvt", w=2, l=2, ratios=(2, 4), w_cascode=2, l_cascode=1),
              width=1.5, contact_rows=2),
    NwellRing(enclose=UnitArray("pfet_01v8_lvt", w=2, l=1, rows=2, columns=2), width=2, contact_rows=3),
    SubstrateRing(inner=(10, 10), width=1, contact_rows=1),
    SubstrateRing(inner=(20, 10), width=1.5, contact_rows=2),
    SubstrateRing(enclose=MatchedPair("nfet_01v8_lvt", w=2, l=1, units_a=2, units_b=2), width=1, contact_rows=1),
    SubstrateRing(enclose=CascodeMirror("nfet_01v8_lvt", w=2, l=2, ratios=(1,), w_cascode=2, l_cascode=1),
                  width=1.5, contact_rows=2),
    SubstrateRing(enclose=UnitArray("cap_mim_m3_1", w=10, l=10, rows=2, columns=2), width=2, contact_rows=3),
]
