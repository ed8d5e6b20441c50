# dilconveyor-primitives

dilconveyor-primitives draws SKY130 analog layout primitives from Python and builds blocks from
them. The first block is a 1.0 V rail-to-rail CCII+ current conveyor that reads out
compute-in-memory columns in a duty-cycled sensor ASIC. This release carries four primitives from
Python to a signed-off layout: the matched pair, the common-centroid pair, the cascode mirror and
the unit-cell array. A layout checker reads every built layout for its dummies and centroids.

## Design

Each primitive is one Python file in dilconveyor/primitives/. From its parameters it writes two
views by separate code paths.

| view | path | made by |
|---|---|---|
| layout | build/gds/CELL.gds | Magic Tcl from a jinja2 template, which calls Magic's sky130 device generators |
| netlist | build/netlist/CELL.spice | the primitive's netlist writer, never extracted from the layout |

Every transistor unit is a single-finger device from the kit's generator, and every capacitor
unit is one cap_mim_m3_1 from the generator. Each ratio is a count of identical units. Every row
or array has a dummy at each end. Each dummy is tied wholly to the bulk, and the generated netlist
lists it with every terminal on B, so that LVS matches it as drawn. A tap ring carries the bulk B
on first metal, and a cell has one substrate net.

### Pairs

A pair cell places its units in one or two rows. The drains and the source run on second metal in
a bundle beside the row, and the gates run on second metal beyond it. The bundle holds the source,
drain 1, drain 2 and a second source track, and every drain drop crosses both drain tracks, so that
the two drains see the same wiring. A pattern of two rows puts the second row below the shared
bundle. The matched pair places all of A to the left of all of B. The common-centroid pair repeats
its pattern along each row and mirrors every second repeat, so that ABAB with two repeats gives
ABABBABA.

| port | function |
|---|---|
| D1, G1 | drain and gate of half A |
| D2, G2 | drain and gate of half B |
| S | common source |
| B | bulk, on the tap ring (the N-well for a pfet pair) |

### Cascode mirror

The mirror has one input unit and, for each output, as many units as its ratio. With the cascode
drawn, every unit has its own cascode unit in a second row, and the cascode gates are the port VC.
The mirror gates then hang on IN, the drain of the input's cascode, so that an outside bias on VC
sets the mirror drains a few UT from the rail. This is the low-voltage cascode that the CCII+
biases from its cascode bias, and it keeps X and Z their range. Without the cascode, IN is the
input's diode.

The mirror and the transistor array share one row engine. Each row of units has its gate tracks
above it and its terminal tracks below it on second metal, and a net that runs in more than one
channel is joined by a bar on third metal at the cell's left side.

| port | function |
|---|---|
| IN | input, which takes the reference current |
| OUT1, OUT2, ... | outputs, one for each ratio |
| VC | cascode gates, biased from outside (cascoded mirrors only) |
| S | source rail |
| B | bulk, on the tap ring (the N-well for a pfet mirror) |

### Unit-cell array

The array places rows and columns of identical units in two groups that alternate like a
checkerboard, so that both groups share one centroid. A ring of dummy units surrounds them. A
transistor array wires like a two-dimensional pair. A capacitor array joins the active units'
bottom plates on one third-metal plate and runs each group's top plates on fifth-metal tracks,
one for each group over every row.

| port | transistor array | capacitor array |
|---|---|---|
| D1, G1 / C1 | drain and gate of group 1 | top plate of group 1 |
| D2, G2 / C2 | drain and gate of group 2 | top plate of group 2 |
| S / CB | common source | common bottom plate |
| B | bulk, on the tap ring | substrate, on the tap ring |

## Setting up

You need Python 3.11, Magic, netgen, ngspice and the sky130A kit under `$PDK_ROOT`. You also need
the `signoff` command, which judges what the project builds. Only a run whose last line is
SIGNOFF PASS is signed off.

| command | what it does |
|---|---|
| `make` | installs the Python packages, builds every layout and netlist from source, runs `signoff run` on each configuration and prints signoff/pending |
| `make test` | runs the tests |
| `make build` | builds every layout and netlist into build/ |
| `make check-layout` | checks the dummies and centroids of every layout in build/gds |
| `make signoff` | runs the sign-off and prints the open items |

The package runs in place from this folder. `make` installs only what it imports (jinja2 and
klayout) and pytest. The plan's stack also names numpy and scipy, which come with the sizing code
of release 2, since nothing imports them yet.

## Using the primitives

```python
from dilconveyor.primitives.cascode_mirror import CascodeMirror
from dilconveyor.primitives.centroid_pair import CentroidPair
from dilconveyor.primitives.matched_pair import MatchedPair
from dilconveyor.primitives.unit_array import UnitArray

pair = MatchedPair("nfet_01v8_lvt", w=2, l=1, units_a=2, units_b=2)
centroid = CentroidPair("nfet_03v3_nvt", w=4, l=0.9, units_a=4, units_b=4, pattern="ABBA/BAAB")
mirror = CascodeMirror("pfet_01v8_lvt", w=2, l=2, ratios=(2, 4), w_cascode=2, l_cascode=1)
plain = CascodeMirror("nfet_01v8_lvt", w=2, l=2, ratios=(4,), cascode=False)
capacitors = UnitArray("cap_mim_m3_1", w=10, l=10, rows=3, columns=3)
netlist_path, gds_path = mirror.build("build")
```

Each half of a pair takes its own unit count, so a half may be narrowed by dropping units. The
parameters are checked before anything is written, and a refused parameter raises
`ParameterError`, which names the parameter.

| parameter | primitive | limit |
|---|---|---|
| kit | all | sky130A only |
| device | pairs, mirror | nfet_01v8_lvt, pfet_01v8_lvt or nfet_03v3_nvt |
| unit | array | one of the three devices, or cap_mim_m3_1 |
| w, l, w_cascode, l_cascode | all | on the 5 nm grid and inside one of the device's model bins, read from the kit; a capacitor's sides inside the generator's range, also read from the kit (2 to 30 um) |
| units_a, units_b | pairs | whole numbers of at least 1 |
| pattern | common-centroid pair | one or two rows of A and B of equal length, which place both unit counts with the same number of repeats and give both halves one centroid |
| ratios | mirror | one whole number of at least 1 for each output |
| cascode | mirror | True, which needs w_cascode and l_cascode, or False, which takes neither |
| rows, columns | array | whole numbers, at least two units in all, both even or both odd so that the groups share one centroid |
| dummy_ring | array | True or False |

## Cells

The parameter sets are listed in dilconveyor/sets.py. A cell is named after its values.

| cell | primitive | unit | W / L (um) | units | arrangement |
|---|---|---|---|---|---|
| pair_nlvt_w2_l1_u2 | matched pair | nfet_01v8_lvt | 2 / 1 | 2 per half | AABB |
| pair_plvt_w4_l1_u2 | matched pair | pfet_01v8_lvt | 4 / 1 | 2 per half | AABB |
| pair_nnvt_w4_l0p9_u2 | matched pair | nfet_03v3_nvt | 4 / 0.9 | 2 per half | AABB |
| ccpair_nlvt_w2_l1_u2_abba | common-centroid pair | nfet_01v8_lvt | 2 / 1 | 2 per half | ABBA |
| ccpair_plvt_w4_l1_u4_abab | common-centroid pair | pfet_01v8_lvt | 4 / 1 | 4 per half | ABABBABA |
| ccpair_nnvt_w4_l0p9_u4_abba_baab | common-centroid pair | nfet_03v3_nvt | 4 / 0.9 | 4 per half | ABBA over BAAB |
| mirror_nlvt_w2_l2_r1_cascode_w2_l1 | cascode mirror | nfet_01v8_lvt | 2 / 2, cascodes 2 / 1 | 1 : 1 | cascoded |
| mirror_plvt_w2_l2_r2r4_cascode_w2_l1 | cascode mirror | pfet_01v8_lvt | 2 / 2, cascodes 2 / 1 | 1 : 2 : 4 | cascoded, two outputs |
| mirror_nlvt_w2_l2_r4_plain | cascode mirror | nfet_01v8_lvt | 2 / 2 | 1 : 4 | plain |
| array_mim_w10_2x2 | unit-cell array | cap_mim_m3_1 | 10 / 10 | 2 x 2 | checkerboard in a dummy ring |
| array_mim_w10_3x3 | unit-cell array | cap_mim_m3_1 | 10 / 10 | 3 x 3 | checkerboard in a dummy ring |
| array_nlvt_w2_l1_4x4 | unit-cell array | nfet_01v8_lvt | 2 / 1 | 4 x 4 | checkerboard in a dummy ring |

## Layout checker

The layout checker in dilconveyor/check/ reads each GDS with klayout.db and trusts nothing that
the generator wrote. A unit is a gate, which is poly over diffusion, or a capacitor, which is one
capm shape. A unit belongs to the net that its poly or top plate reaches through the contacts,
vias and metals to a port label, and it is a dummy when all its terminals lie on the bulk B.
Units whose heights overlap form a row.

| message | when |
|---|---|
| dummy missing | an end of a row has no dummy, or, in a cell of three rows or more, an end of a column |
| centroid offset | in a common-centroid cell (named ccpair_ or array_), the area-weighted centroids of the units on G1 and G2, or on C1 and C2, lie more than 1 nm apart |

A matched pair places its halves side by side by design, so the checker prints their distance
but does not judge it. A missing or unreadable file, a cell without port labels or without B, and
a label on no conductor are errors. `make check-layout` prints a line for each cell and exits
non-zero on any finding or error.

## Sign-off

signoff/primitives.toml lists all 18 cells of release 1 and includes the specification's locked
limits in signoff/primitives.limits.toml. Two benches hold the rows of the specification, and two
planted faults hold the layout checker.

The bench benches/pair_caps.spice drives each drain of every pair cell with 1 V AC at 1 MHz while
the other drain is at AC ground, with the gates at the sources and the drains at half the supply.
It prints both drain capacitances and pair_caps.mismatch_pct once for each pair cell.

The bench benches/mirror.spice feeds each mirror 100 nA at IN and holds every output at the
voltage of IN. A replica cascode of 2 / 1 um, diode-connected at 100 nA with its source 0.15 V
from the rail, sets VC, so that the mirror drains sit about 0.15 V from their rail. It prints
mirror.ratio_error_pct once for every output. The row has no mismatch samples, and every unit of a
mirror is identical and sees the same drain voltage, so the figure shows only wiring and
extraction faults. It reads at numerical noise on a sound cell.

| fault | patch | what the checker must print |
|---|---|---|
| removed_dummy | tests/faults/removed_dummy.patch, the matched pair without its right dummy | dummy missing |
| offset_centroid | tests/faults/offset_centroid.patch, every B unit of a pair 0.1 um off its slot | centroid offset |

### Results

The results below come from `signoff run signoff/primitives.toml` in the run of .ci/run on this
release's commit, read from build/signoff/primitives/spec. The limit of pair_drain_cap_mismatch
is at most 2 % and that of mirror_ratio_error at most 1 %.

| cell | C(D1) at tt 27 C (fF) | C(D2) at tt 27 C (fF) | worst mismatch over tt 27 C, ss -40 C and ff 85 C (%) |
|---|---|---|---|
| pair_nlvt_w2_l1_u2 | 6.456 | 6.461 | 0.081 |
| pair_plvt_w4_l1_u2 | 8.471 | 8.478 | 0.076 |
| pair_nnvt_w4_l0p9_u2 | 9.456 | 9.461 | 0.052 |
| ccpair_nlvt_w2_l1_u2_abba | 6.477 | 6.462 | 0.239 |
| ccpair_plvt_w4_l1_u4_abab | 16.404 | 16.404 | 0.003 |
| ccpair_nnvt_w4_l0p9_u4_abba_baab | 17.155 | 17.160 | 0.029 |

| cell | output | worst ratio error over tt 27 C, ss -40 C and ff 85 C (%) |
|---|---|---|
| mirror_nlvt_w2_l2_r1_cascode_w2_l1 | OUT1 | 2.9e-9 |
| mirror_plvt_w2_l2_r2r4_cascode_w2_l1 | OUT1 | 4.6e-9 |
| mirror_plvt_w2_l2_r2r4_cascode_w2_l1 | OUT2 | 2.9e-9 |
| mirror_nlvt_w2_l2_r4_plain | OUT1 | 1.1e-9 |

## Open items

signoff/pending lists, a row each with its reason, every row, cell and fault of the specification
that is not built or not met yet. CI prints it after every run. Keys that begin with brief: name
items that no configuration holds yet. The design review's findings and the cases of the second
review are tabled in doc/design_review.rst.
