# dilconveyor-primitives

dilconveyor-primitives draws SKY130 analog layout primitives from Python and builds blocks from
them. The first block is a 1.0 V rail-to-rail CCII+ current conveyor that reads out
compute-in-memory columns in a duty-cycled sensor ASIC. This release carries the first two
primitives, the matched pair and the common-centroid pair, from Python to a signed-off layout.

## Design

Each primitive is one Python file. From its parameters it writes two views by separate code paths.

| view | path | made by |
|---|---|---|
| layout | build/gds/CELL.gds | Magic Tcl from a jinja2 template, which calls Magic's sky130 device generators |
| netlist | build/netlist/CELL.spice | the primitive's netlist writer, never extracted from the layout |

A pair cell places its units in rows with one dummy at each end of every row. Every unit is a
single-finger device from the kit's generator. The drains and the source run on second metal in
a bundle beside the row, and the gates run on second metal beyond it. The bundle holds the source,
drain 1, drain 2 and a second source track, and every drain drop crosses both drain tracks, so that
the two drains see the same wiring. A tap ring in first metal carries the bulk, and each dummy is
tied wholly to it.

| port | function |
|---|---|
| D1, G1 | drain and gate of half A |
| D2, G2 | drain and gate of half B |
| S | common source |
| B | bulk, on the tap ring (the N-well for a pfet pair) |

## Setting up

You need Python 3.11, Magic, netgen, ngspice and the sky130A kit under `$PDK_ROOT`. You also need
the `signoff` command, which judges what the project builds. Only a run whose last line is
SIGNOFF PASS is signed off.

| command | what it does |
|---|---|
| `make` | installs the Python packages, builds every layout and netlist from source, runs `signoff run` on each configuration and prints signoff/pending |
| `make test` | runs the tests |
| `make build` | builds every layout and netlist into build/ |
| `make signoff` | runs the sign-off and prints the open items |

The package runs in place from this folder. `make` installs only what it imports (jinja2 and
klayout) and pytest. The plan's stack also names numpy and scipy, which come with the sizing code
of release 2, since nothing imports them yet.

## Using the primitives

```python
from dilconveyor.primitives.matched_pair import MatchedPair
from dilconveyor.primitives.centroid_pair import CentroidPair

pair = MatchedPair("nfet_01v8_lvt", w=2, l=1, units_a=2, units_b=2)
centroid = CentroidPair("nfet_03v3_nvt", w=4, l=0.9, units_a=4, units_b=4, pattern="ABBA/BAAB")
netlist_path, gds_path = pair.build("build")
```

Each half takes its own unit count. The matched pair places all of A to the left of all of B, so
it also builds with unequal halves. The common-centroid pair repeats its pattern along each row,
and a pattern of two rows puts the second row below the shared bundle. The parameters are checked
before anything is written.

| parameter | limit |
|---|---|
| kit | sky130A only |
| device | nfet_01v8_lvt, pfet_01v8_lvt or nfet_03v3_nvt |
| w, l | on the 5 nm grid and inside one of the device's model bins, read from the kit |
| units_a, units_b | whole numbers of at least 1 |
| pattern | one or two rows of A and B of equal length, which place both unit counts with the same number of repeats |

A refused parameter raises `ParameterError`, which names the parameter.

## Cells

The parameter sets are listed in dilconveyor/sets.py. A cell is named after its values.

| cell | primitive | device | W / L (um) | units per half | pattern |
|---|---|---|---|---|---|
| pair_nlvt_w2_l1_u2 | matched pair | nfet_01v8_lvt | 2 / 1 | 2 | AABB |
| pair_plvt_w4_l1_u2 | matched pair | pfet_01v8_lvt | 4 / 1 | 2 | AABB |
| pair_nnvt_w4_l0p9_u2 | matched pair | nfet_03v3_nvt | 4 / 0.9 | 2 | AABB |
| ccpair_nlvt_w2_l1_u2_abba | common-centroid pair | nfet_01v8_lvt | 2 / 1 | 2 | ABBA |
| ccpair_plvt_w4_l1_u2_abab | common-centroid pair | pfet_01v8_lvt | 4 / 1 | 2 | ABAB |
| ccpair_nnvt_w4_l0p9_u4_abba_baab | common-centroid pair | nfet_03v3_nvt | 4 / 0.9 | 4 | ABBA over BAAB |

## Sign-off

signoff/primitives.toml lists all 18 cells of release 1 and includes the specification's locked
limits in signoff/primitives.limits.toml. The bench benches/pair_caps.spice drives each drain
of every pair cell with 1 V AC at 1 MHz while the other drain is at AC ground, with the gates at
the sources and the drains at half the supply. It prints both drain capacitances and
pair_caps.mismatch_pct once for each pair cell.

The results below come from `signoff run signoff/primitives.toml` on this release's build, read
from the runs in build/signoff/primitives/spec/pair_caps. The limit of pair_drain_cap_mismatch is
at most 2 %.

| cell | C(D1) at tt 27 C (fF) | C(D2) at tt 27 C (fF) | worst mismatch over tt 27 C, ss -40 C and ff 85 C (%) |
|---|---|---|---|
| pair_nlvt_w2_l1_u2 | 6.456 | 6.461 | 0.081 |
| pair_plvt_w4_l1_u2 | 8.471 | 8.478 | 0.076 |
| pair_nnvt_w4_l0p9_u2 | 9.456 | 9.461 | 0.052 |
| ccpair_nlvt_w2_l1_u2_abba | 6.477 | 6.462 | 0.239 |
| ccpair_plvt_w4_l1_u2_abab | 8.571 | 8.577 | 0.074 |
| ccpair_nnvt_w4_l0p9_u4_abba_baab | 17.155 | 17.160 | 0.029 |

## Open items

signoff/pending lists, a row each with its reason, every row, cell and fault of the specification
that is not built or not met yet. CI prints it after every run. Keys that begin with brief: name
items that no configuration holds yet. The design review's findings and the cases of the second
review are tabled in doc/design_review.rst.
