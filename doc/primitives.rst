Layout primitives
=================

The primitives are the parts from which the CCII+ layout of release 3 is built. There are six of
them: the matched pair, the common-centroid pair, the cascode mirror, the unit-cell array, the
N-well guard ring and the substrate guard ring. This guide shows you how each one is drawn, how you
call it from Python, which parameters it takes and what its parameter sets gave in sign-off.

Design
------

Each primitive is a Python class in its own file in ``dilconveyor/primitives/``. From its
parameters it writes two views by separate code paths.

.. list-table::
   :header-rows: 1

   * - View
     - Path
     - Made by
   * - Layout
     - ``build/gds/CELL.gds``
     - Magic Tcl from a jinja2 template, which calls Magic's sky130 device generators
   * - Netlist
     - ``build/netlist/CELL.spice``
     - The primitive's netlist writer, never extracted from the layout

Every transistor unit is a single-finger device from the kit's generator, and every capacitor
unit is one cap_mim_m3_1 from the generator. Each ratio is a count of identical units. Every row
or array has a dummy at each end. Each dummy is tied wholly to the bulk, and the generated netlist
lists it with every terminal on B, so that LVS matches it as drawn.

Every cell lies inside a closed tap ring that carries the bulk B on first metal, and a cell has
one bulk net. The ring of an nfet or MIM cell taps the substrate. The ring of a pfet cell is an n+
tap in an N-well that covers the whole cell. A thick-oxide cell gets a thick-oxide tap.

A cell is named after its values, with a dot written as p, so ``w0p9`` means 0.9 um.

Building cells
--------------

You make a cell by creating its class with its parameters, and you write both views with
``build``.

.. code-block:: python

   from dilconveyor.primitives.matched_pair import MatchedPair

   pair = MatchedPair("nfet_01v8_lvt", w=2, l=1, units_a=2, units_b=2)
   netlist_path, gds_path = pair.build("build")

The parameters are checked before anything is written. A refused parameter raises
``ParameterError``, which names the parameter. Every primitive takes ``kit``, which must be
sky130A. Transistor sizes must lie on the 5 nm grid and inside one of the device's model bins,
which are read from the kit. The devices are nfet_01v8_lvt, pfet_01v8_lvt and nfet_03v3_nvt.

``make build`` writes all the parameter sets of ``dilconveyor/sets.py``, three of each primitive
and two more of each guard ring alone, and ``make check-layout`` runs the layout checker on them.
The README describes both commands and the checker.

Matched pair
------------

The matched pair places all units of half A to the left of all units of half B in one row, with a
dummy at each end. The drains and the source run on second metal in a bundle below the row, and
the gates run on second metal above it. The bundle holds the source, drain 1, drain 2 and a second
source track, and every drain drop crosses both drain tracks, so that the two drains see the same
wiring. Each half takes its own unit count, so you may narrow a half by dropping units.

.. code-block:: python

   from dilconveyor.primitives.matched_pair import MatchedPair

   pair = MatchedPair("pfet_01v8_lvt", w=4, l=1, units_a=2, units_b=2)

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
     - Limit
   * - device
     - Transistor kind
     - One of the three devices
   * - w, l
     - Width and length of one unit in um
     - Grid and model bins
   * - units_a, units_b
     - Units of half A and of half B
     - Whole numbers of at least 1

.. list-table::
   :header-rows: 1

   * - Port
     - Function
   * - D1, G1
     - Drain and gate of half A
   * - D2, G2
     - Drain and gate of half B
   * - S
     - Common source
   * - B
     - Bulk, on the tap ring

.. list-table::
   :header-rows: 1

   * - Cell
     - Device
     - W / L (um)
     - Units per half
   * - pair_nlvt_w2_l1_u2
     - nfet_01v8_lvt
     - 2 / 1
     - 2
   * - pair_plvt_w4_l1_u2
     - pfet_01v8_lvt
     - 4 / 1
     - 2
   * - pair_nnvt_w4_l0p9_u2
     - nfet_03v3_nvt
     - 4 / 0.9
     - 2

.. image:: images/pair_nlvt_w2_l1_u2.png
   :alt: pair_nlvt_w2_l1_u2

.. image:: images/pair_plvt_w4_l1_u2.png
   :alt: pair_plvt_w4_l1_u2

.. image:: images/pair_nnvt_w4_l0p9_u2.png
   :alt: pair_nnvt_w4_l0p9_u2

Common-centroid pair
--------------------

The common-centroid pair wires like the matched pair, but interleaves the halves by a pattern of
A and B that repeats along each row. Every second repeat is mirrored, so ABAB with two repeats
gives ABABBABA. A pattern of two rows, such as ABBA/BAAB, puts the second row below the shared
bundle with its gates at the bottom, and the gate tracks of both rows are joined on third metal at
the cell's sides.

.. code-block:: python

   from dilconveyor.primitives.centroid_pair import CentroidPair

   pair = CentroidPair("nfet_03v3_nvt", w=4, l=0.9, units_a=4, units_b=4, pattern="ABBA/BAAB")

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
     - Limit
   * - device, w, l
     - As for the matched pair
     - As for the matched pair
   * - units_a, units_b
     - Units of half A and of half B
     - Both placed by the same number of repeats of the pattern
   * - pattern
     - One or two rows of A and B, split by a slash
     - Rows of equal length, whose repeats give both halves one centroid

The ports are those of the matched pair.

.. list-table::
   :header-rows: 1

   * - Cell
     - Device
     - W / L (um)
     - Units per half
     - Arrangement
   * - ccpair_nlvt_w2_l1_u2_abba
     - nfet_01v8_lvt
     - 2 / 1
     - 2
     - ABBA
   * - ccpair_plvt_w4_l1_u4_abab
     - pfet_01v8_lvt
     - 4 / 1
     - 4
     - ABABBABA
   * - ccpair_nnvt_w4_l0p9_u4_abba_baab
     - nfet_03v3_nvt
     - 4 / 0.9
     - 4
     - ABBA over BAAB

.. image:: images/ccpair_nlvt_w2_l1_u2_abba.png
   :alt: ccpair_nlvt_w2_l1_u2_abba

.. image:: images/ccpair_plvt_w4_l1_u4_abab.png
   :alt: ccpair_plvt_w4_l1_u4_abab

.. image:: images/ccpair_nnvt_w4_l0p9_u4_abba_baab.png
   :alt: ccpair_nnvt_w4_l0p9_u4_abba_baab

Cascode mirror
--------------

The mirror has one input unit and, for each output, as many units as its ratio. With the cascode
drawn, every unit has its own cascode unit in a second row, and the cascode gates are the port VC.
The mirror gates then hang on IN, the drain of the input's cascode, so that an outside bias on VC
sets the mirror drains a few UT from the rail. This is the low-voltage cascode that the CCII+
biases from its cascode bias. Without the cascode, IN is the input's diode.

Each row of units has its gate tracks above it and its terminal tracks below it on second metal.
A net that runs in more than one channel is joined by a bar on third metal at the cell's left
side.

.. code-block:: python

   from dilconveyor.primitives.cascode_mirror import CascodeMirror

   mirror = CascodeMirror("pfet_01v8_lvt", w=2, l=2, ratios=(2, 4), w_cascode=2, l_cascode=1)
   plain = CascodeMirror("nfet_01v8_lvt", w=2, l=2, ratios=(4,), cascode=False)

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
     - Limit
   * - device, w, l
     - Mirror device and the size of one unit
     - As for the matched pair
   * - ratios
     - Units of each output, one number per output
     - Whole numbers of at least 1
   * - cascode
     - Whether each unit has a cascode
     - True or False
   * - w_cascode, l_cascode
     - Size of one cascode unit
     - Needed with the cascode and refused without it, grid and model bins

.. list-table::
   :header-rows: 1

   * - Port
     - Function
   * - IN
     - Input, which takes the reference current
   * - OUT1, OUT2, ...
     - Outputs, one for each ratio
   * - VC
     - Cascode gates, biased from outside (cascoded mirrors only)
   * - S
     - Source rail
   * - B
     - Bulk, on the tap ring

.. list-table::
   :header-rows: 1

   * - Cell
     - Device
     - W / L (um)
     - Ratio
     - Cascode W / L (um)
   * - mirror_nlvt_w2_l2_r1_cascode_w2_l1
     - nfet_01v8_lvt
     - 2 / 2
     - 1 : 1
     - 2 / 1
   * - mirror_plvt_w2_l2_r2r4_cascode_w2_l1
     - pfet_01v8_lvt
     - 2 / 2
     - 1 : 2 : 4
     - 2 / 1
   * - mirror_nlvt_w2_l2_r4_plain
     - nfet_01v8_lvt
     - 2 / 2
     - 1 : 4
     - None

.. image:: images/mirror_nlvt_w2_l2_r1_cascode_w2_l1.png
   :alt: mirror_nlvt_w2_l2_r1_cascode_w2_l1

.. image:: images/mirror_plvt_w2_l2_r2r4_cascode_w2_l1.png
   :alt: mirror_plvt_w2_l2_r2r4_cascode_w2_l1

.. image:: images/mirror_nlvt_w2_l2_r4_plain.png
   :alt: mirror_nlvt_w2_l2_r4_plain

Unit-cell array
---------------

The array places rows and columns of identical units in two groups that alternate like a
checkerboard, with group 1 at the top left, so that both groups share one centroid. A ring of
dummy units surrounds them unless you leave it out. A transistor array wires like a
two-dimensional pair on the mirror's row engine. A capacitor array joins the active units' bottom
plates on one third-metal plate and runs each group's top plates on fifth-metal tracks, one for
each group over every row.

.. code-block:: python

   from dilconveyor.primitives.unit_array import UnitArray

   capacitors = UnitArray("cap_mim_m3_1", w=10, l=10, rows=3, columns=3)
   transistors = UnitArray("nfet_01v8_lvt", w=2, l=1, rows=4, columns=4)

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
     - Limit
   * - unit
     - One of the three devices, or cap_mim_m3_1
     - Known to the kit
   * - w, l
     - Size of one unit in um
     - For a transistor, grid and model bins. For a capacitor, sides inside the generator's range, which is read from the kit (2 to 30 um)
   * - rows, columns
     - Shape of the active units
     - Whole numbers, at least two units in all, both even or both odd
   * - dummy_ring
     - Whether a ring of dummy units surrounds the array
     - True or False

.. list-table::
   :header-rows: 1

   * - Port
     - Transistor array
     - Capacitor array
   * - D1, G1 or C1
     - Drain and gate of group 1
     - Top plate of group 1
   * - D2, G2 or C2
     - Drain and gate of group 2
     - Top plate of group 2
   * - S or CB
     - Common source
     - Common bottom plate
   * - B
     - Bulk, on the tap ring
     - Substrate, on the tap ring

.. list-table::
   :header-rows: 1

   * - Cell
     - Unit
     - W / L (um)
     - Shape
   * - array_mim_w10_2x2
     - cap_mim_m3_1
     - 10 / 10
     - 2 x 2 in a dummy ring
   * - array_mim_w10_3x3
     - cap_mim_m3_1
     - 10 / 10
     - 3 x 3 in a dummy ring
   * - array_nlvt_w2_l1_4x4
     - nfet_01v8_lvt
     - 2 / 1
     - 4 x 4 in a dummy ring

.. image:: images/array_mim_w10_2x2.png
   :alt: array_mim_w10_2x2

.. image:: images/array_mim_w10_3x3.png
   :alt: array_mim_w10_3x3

.. image:: images/array_nlvt_w2_l1_4x4.png
   :alt: array_nlvt_w2_l1_4x4

Guard rings
-----------

A guard ring is a closed tap ring of the width you ask for, with contact rows along its middle
from the tap to local interconnect and on to first metal. The N-well guard ring is an n+ tap in an
N-well that covers the ring and all it holds, so its inside is ready for pfets. The substrate guard
ring is a p+ tap in the substrate. Both classes share ``dilconveyor/primitives/guard_ring.py``.

A ring alone surrounds free space of the inner size you give. Its one port is B, and it holds no
device. A ring around a cell takes the cell's devices and ports. It lies 0.4 um outside the cell's
own tap ring and is strapped to it by a 1 um first-metal strap at the middle of each side, so the
cell keeps one bulk net. The enclosed cell must have its bulk in the ring's kind of bulk, so an
N-well ring encloses pfet cells and a substrate ring encloses nfet and MIM cells. Around a
thick-oxide cell the substrate ring is a thick-oxide tap too.

.. code-block:: python

   from dilconveyor.primitives.matched_pair import MatchedPair
   from dilconveyor.primitives.nwell_ring import NwellRing
   from dilconveyor.primitives.substrate_ring import SubstrateRing
   from dilconveyor.primitives.unit_array import UnitArray

   well = NwellRing(inner=(20, 10), width=1.5, contact_rows=2)
   guarded = SubstrateRing(enclose=MatchedPair("nfet_01v8_lvt", w=2, l=1, units_a=2, units_b=2),
                           width=1, contact_rows=1)
   array = NwellRing(enclose=UnitArray("pfet_01v8_lvt", w=2, l=1, rows=2, columns=2),
                     width=2, contact_rows=3)

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
     - Limit
   * - inner
     - Free space inside a ring alone, (x, y) in um
     - Each side 1 to 500 um on the 5 nm grid. Give either inner or enclose
   * - enclose
     - A primitive cell to surround
     - Its bulk must be of the ring's kind
   * - width
     - Width of the tap ring in um
     - On the 5 nm grid, at most 10 um, and at least 0.36 um per contact row plus 0.44 um
   * - contact_rows
     - Rows of contacts along the ring
     - A whole number of at least 1

Magic fills a contact area with square cuts at a fixed pitch and shifts them onto a grid of its
own. The ring therefore sizes each contact band to hold exactly the rows you ask for, and the least
width leaves each band room for that shift.

Each kind of ring has five parameter sets. Two are rings alone. The other three enclose a pair, a
cascode mirror and a unit-cell array, each at its own width and count of contact rows, and
sign-off matches each of them against its generated netlist. The pair and the mirror are sets of
their own primitives. The N-well ring's array is a 2 x 2 pfet_01v8_lvt array of 2 / 1 um units in
a dummy ring, which is no set of its own.

.. list-table::
   :header-rows: 1

   * - Cell
     - Ring
     - Inside
     - Width (um)
     - Contact rows
   * - nwell_ring_10x10_w1_c1
     - N-well
     - 10 x 10 um free
     - 1
     - 1
   * - nwell_ring_20x10_w1p5_c2
     - N-well
     - 20 x 10 um free
     - 1.5
     - 2
   * - nwell_ring_w1_c1_around_pair_plvt_w4_l1_u2
     - N-well
     - pair_plvt_w4_l1_u2
     - 1
     - 1
   * - nwell_ring_w1p5_c2_around_mirror_plvt_w2_l2_r2r4_cascode_w2_l1
     - N-well
     - mirror_plvt_w2_l2_r2r4_cascode_w2_l1
     - 1.5
     - 2
   * - nwell_ring_w2_c3_around_array_plvt_w2_l1_2x2
     - N-well
     - array_plvt_w2_l1_2x2
     - 2
     - 3
   * - sub_ring_10x10_w1_c1
     - Substrate
     - 10 x 10 um free
     - 1
     - 1
   * - sub_ring_20x10_w1p5_c2
     - Substrate
     - 20 x 10 um free
     - 1.5
     - 2
   * - sub_ring_w1_c1_around_pair_nlvt_w2_l1_u2
     - Substrate
     - pair_nlvt_w2_l1_u2
     - 1
     - 1
   * - sub_ring_w1p5_c2_around_mirror_nlvt_w2_l2_r1_cascode_w2_l1
     - Substrate
     - mirror_nlvt_w2_l2_r1_cascode_w2_l1
     - 1.5
     - 2
   * - sub_ring_w2_c3_around_array_mim_w10_2x2
     - Substrate
     - array_mim_w10_2x2
     - 2
     - 3

.. image:: images/nwell_ring_10x10_w1_c1.png
   :alt: nwell_ring_10x10_w1_c1

.. image:: images/nwell_ring_20x10_w1p5_c2.png
   :alt: nwell_ring_20x10_w1p5_c2

.. image:: images/nwell_ring_w1_c1_around_pair_plvt_w4_l1_u2.png
   :alt: nwell_ring_w1_c1_around_pair_plvt_w4_l1_u2

.. image:: images/nwell_ring_w1p5_c2_around_mirror_plvt_w2_l2_r2r4_cascode_w2_l1.png
   :alt: nwell_ring_w1p5_c2_around_mirror_plvt_w2_l2_r2r4_cascode_w2_l1

.. image:: images/nwell_ring_w2_c3_around_array_plvt_w2_l1_2x2.png
   :alt: nwell_ring_w2_c3_around_array_plvt_w2_l1_2x2

.. image:: images/sub_ring_10x10_w1_c1.png
   :alt: sub_ring_10x10_w1_c1

.. image:: images/sub_ring_20x10_w1p5_c2.png
   :alt: sub_ring_20x10_w1p5_c2

.. image:: images/sub_ring_w1_c1_around_pair_nlvt_w2_l1_u2.png
   :alt: sub_ring_w1_c1_around_pair_nlvt_w2_l1_u2

.. image:: images/sub_ring_w1p5_c2_around_mirror_nlvt_w2_l2_r1_cascode_w2_l1.png
   :alt: sub_ring_w1p5_c2_around_mirror_nlvt_w2_l2_r1_cascode_w2_l1

.. image:: images/sub_ring_w2_c3_around_array_mim_w10_2x2.png
   :alt: sub_ring_w2_c3_around_array_mim_w10_2x2

Signoff cannot match a ring alone in LVS, because it refuses a schematic that holds no device.
Those four rows stay open in ``signoff/pending`` with a reason that begins with tool. In their
place, a test compares the ports and devices of each ring's extracted netlist with its generated
netlist, and the layout checker shows that the ring is closed.

Sign-off figures
----------------

``signoff run signoff/primitives.toml`` checks every cell for DRC, LVS and extraction, and runs
the two benches of the specification on the extracted cells at tt 27 C, ss -40 C and ff 85 C. The
pair bench measures the capacitance at each drain of every pair with the gates at their sources.
This turns the lvt devices off, but the native nfet_03v3_nvt devices still conduct. The mirror
bench measures the copy error of every output at 100 nA. A guard ring around a pair or a
mirror has the ports of the cell it encloses, so the benches measure it as a pair or a mirror and
the tables list it among them. The README describes both benches.

The tables below are generated from one sign-off run, which their first sentence names. To renew
them after a change to a cell, you run the sign-off and then ``make figures RUN="..."``, with a
text that names the run, such as the commit it was made on.

.. include:: signoff_figures.rst

The cell pictures
-----------------

The pictures are drawn by KLayout in batch with the kit's layer colours. To renew them after a
change to a cell, you build the cells and run ``make images``, which calls
``doc/render_cells.py``.
