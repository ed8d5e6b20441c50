# dilconveyor-primitives

dilconveyor-primitives draws SKY130 analog layout primitives from Python and builds blocks from
them. The first block is a 1.0 V rail-to-rail CCII+ current conveyor that reads out
compute-in-memory columns in a duty-cycled sensor ASIC. Release 1 carries six primitives from
Python to a signed-off layout: the matched pair, the common-centroid pair, the cascode mirror, the
unit-cell array, the N-well guard ring and the substrate guard ring. A layout checker reads every
built layout for its dummies, centroids and tap rings.

## Design

Each primitive is one Python file in dilconveyor/primitives/. From its parameters it writes a
layout through Magic's sky130 device generators and, by a separate code path, the netlist that LVS
compares with. The user guide doc/primitives.rst describes each primitive with its Python call,
parameters, ports, parameter sets, a picture of each cell and the sign-off figures.

The sizing code in dilconveyor/sizing/ sizes the CCII+ from the budgets of the plan and a fit of
the kit's devices at the 15 corners, and predicts its figures there. The sizing study in studies/
simulates the block's stages and the whole block at the 15 corners, from cells of kit devices in
studies/cells/. The design notes doc/ccii_design.rst give the chosen design, its sizes, and the
predicted and the studied figure of each row.

Every ngspice run of the device fit and of the tests goes through dilconveyor/ngspice.py, which gives
each run a folder of its own, one thread and iteration limits by count, and reads the figures that a
run prints.

## Setting up

You need Python 3.11, Magic, netgen, ngspice and the sky130A kit under `$PDK_ROOT`. You also need
the `signoff` command, which judges what the project builds. Only a run whose last line is
SIGNOFF PASS is signed off.

| command | what it does |
|---|---|
| `make` | installs the Python packages, builds every layout and netlist from source, runs `signoff run` on each configuration and prints signoff/pending |
| `make test` | runs the tests |
| `make build` | builds every layout and netlist into build/ |
| `make fit` | sweeps every unit device in ngspice at the 15 corners of signoff/ccii.limits.toml and writes the fitted table dilconveyor/sizing/fit_table.csv |
| `make sizes` | sizes the CCII+ candidates from the fit, writes dilconveyor/sizing/sizes.csv and doc/ccii_sizing.rst, and prints the worst corner of each predicted figure beside its bar |
| `make study` | runs the sizing study's decks at their corners, checks every run's figures, writes studies/summary.csv and the study's tables in doc/, and compares each binding row with its prediction. `DECK=name` runs one deck and `JOBS=n` sets the runs at once |
| `make check-layout` | checks the dummies, centroids and tap rings of every layout in build/gds |
| `make signoff` | runs the sign-off and prints the open items |
| `make images` | draws the cell pictures of the user guide from build/gds |
| `make figures RUN="..."` | writes the sign-off figures of the user guide from the last sign-off run, which RUN names |

The package runs in place from this folder. `make` installs only what it imports and pytest. It
imports jinja2 and klayout to draw the cells, and numpy and scipy to fit the devices of the sizing
code.

## Layout checker

The layout checker in dilconveyor/check/ reads each GDS with klayout.db and trusts nothing that
the generator wrote. A unit is a gate, which is poly over diffusion, or a capacitor, which is one
capm shape. A unit belongs to the net that its poly or top plate reaches through the contacts,
vias and metals to a port label, and it is a dummy when all its terminals lie on the bulk B.
Units whose heights overlap form a row.

| message | when |
|---|---|
| dummy missing | an end of a row has no dummy, or, in a cell of three rows or more, an end of a column |
| centroid offset | in a common-centroid cell (named ccpair_ or array_, or a guard ring around one, named ..._around_ccpair_ or ..._around_array_), the area-weighted centroids of the units on G1 and G2, or on C1 and C2, lie more than 1 nm apart |
| guard ring open | the cell has no tap shape, a tap shape is not a closed loop, or units lie outside every closed tap loop |

The ring check reads only the tap layer, so a cut in the tap that local interconnect or metal
bridges is still open. It gives the place of each cut. A matched pair places its halves side by
side by design, so the checker prints their distance but does not judge it. A missing or
unreadable file, a cell without port labels or without B, a cell with neither units nor tap, and a
label on no conductor are errors. `make check-layout` prints a line for each cell and exits
non-zero on any finding or error.

## Sign-off

signoff/primitives.toml lists all 22 cells of release 1 and includes the specification's locked
limits in signoff/primitives.limits.toml. Two benches hold the rows of the specification, and three
planted faults hold the layout checker.

The bench benches/pair_caps.spice drives each drain of every pair cell with 1 V AC at 1 MHz while
the other drain is at AC ground, with the gates at the sources and the drains at half the supply.
The native nfet_03v3_nvt cells still conduct in this bias. It prints both drain capacitances and
pair_caps.mismatch_pct once for each pair cell. A guard ring around a pair has the pair's ports and
counts as a pair cell, so the bench measures the six pairs and the two rings around a pair.

The bench benches/mirror.spice feeds each mirror 100 nA at IN and holds every output at the
voltage of IN. A replica cascode of 2 / 1 um, diode-connected at 100 nA with its source 0.15 V
from the rail, sets VC, so that the mirror drains sit about 0.15 V from their rail. It prints
mirror.ratio_error_pct once for every output. A guard ring around a mirror counts as a mirror
cell, so the bench measures the three mirrors and the two rings around a mirror, seven outputs in
all. The row has no mismatch samples, and every unit of a mirror is identical and sees the same
drain voltage, so the figure shows only wiring and extraction faults. It reads at numerical noise
on a sound cell.

| fault | patch | what the checker must print |
|---|---|---|
| removed_dummy | tests/faults/removed_dummy.patch, the matched pair without its right dummy | dummy missing |
| offset_centroid | tests/faults/offset_centroid.patch, every B unit of a pair 0.1 um off its slot | centroid offset |
| ring_gap | tests/faults/ring_gap.patch, every tap ring cut 5 nm wide across its bottom side, with the local interconnect and first metal still bridging the cut | guard ring open |

The figures of each cell from the latest recorded run, with the run named, are in the user
guide doc/primitives.rst.

## Releases

The plan builds the project in five releases. Each item that is not built yet has a row in
signoff/pending, and the table gives the release that builds it.

| release | what it builds | state | rows in signoff/pending |
|---|---|---|---|
| 1 | the six primitives at three parameter sets each, the layout checker with its three planted faults, and the pair and mirror benches | built | the four rings alone in LVS |
| 2 | the device fit and the sizing code, the CCII+ schematic with its bias, start-up and power-down, the benches at 15 corners and over mismatch, the project's own rows, the three planted faults, the crossings run, the 500-sample Monte Carlo run, and the CACE datasheet with its plain-ngspice runner | the fit, the sizing code and the sizing study built | brief:ccii:study:\*, brief:ccii:cell, brief:ccii:spec:\*, brief:ccii:own:\*, brief:ccii:fault:\*, brief:ccii:bench:startup_vdd_ramp, brief:ccii:crossings, brief:ccii:mc500, brief:ccii:cace_datasheet, brief:ccii:datasheet_runner |
| 3 | the CCII+ layout from the primitives, the datasheet re-run on its extracted netlist, and the views: the xschem symbol, the LEF, the Verilog-A model with its test against the extracted Rx and gain error, and the generated datasheet | not started | brief:ccii:layout, brief:ccii:datasheet_extracted, brief:ccii:view:\* |
| 4 | the compute-in-memory read-out: the cells with their latches, the 8-cell column, the pattern sweep at the corner words, the monotonicity check, the duty-cycled read and the copy across Z's range | not started | brief:cim:\* |
| 5 | the next phase: the column and cell-array layout, the 16-row column and the two-supply variant at 1.2 V | not started | brief:next:\* |

## Open items

signoff/pending lists, a row each with its reason, every row, cell and fault of the specification
that is not built or not met yet. CI prints it after every run. Keys that begin with brief: name
items that no configuration holds yet. The four rings alone stay open in LVS, because signoff
refuses a schematic without devices, and the user guide says what checks them instead. The design
review's findings and the cases of the second review are tabled in doc/design_review.rst.
