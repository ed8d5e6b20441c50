Design review findings
======================

The design review of the plan looked for faults in three kinds of case. The O findings concern
ordinary operation of the CCII+, the L findings concern limits, errors and mode changes, and the B
findings concern the budgets. The plan was fixed for every finding, and each finding names the test
or run that must hold the fix. This page gives you one row for each finding, so that you can see
which case fails, how much it matters, what changed and where it is tested.

Reading the table
-----------------

The severity column uses three levels. A binding row must hold at all 15 corners on the extracted
netlist. A stretch row is printed and gates nothing. A finding that blocks a release stops that
release until its fix is in.

The current work is release 1, the primitives. Its first step draws the matched pair and the
common-centroid pair. Step 2 adds the cascode mirror, the unit-cell array and the centroid and dummy
checks, and step 3 adds the two guard rings and the ring check. Release 2 brings the CCII+ schematic
and datasheet, release 3 the CCII+ layout and release 4 the compute-in-memory read-out, as the plan,
section 9, sets out. When the test of a finding comes in a later release, the last column names
that release.

Where the review groups several ids in one finding, each id has its own row. The first row of the
group gives the fix and the test, and the other rows point back to it.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 7 28 13 28 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - O1
     - The wake-up takes about 12.7 us at ss -40 C, and the compensation capacitor that a lead
       zero needs makes G slew for 10.8 us on its own.
     - Binding row wakeup_time
     - A class-AB output in which M15 drives the M12 and M14 gate, a unity-gain frequency near
       600 kHz, and a wake-up budget of 7 us at ss -40 C made of reference start, G slew, X slew
       and settling.
     - The wakeup_time row at all corners, and a table in the design notes that adds the four
       wake-up terms at ss -40 C. Both come in release 2 (CCII schematic and datasheet).
   * - O2
     - A planted schematic fault such as M1 at half width cannot pass through the layout
       generator, and no primitive draws the M9, M10 and M13 mirror.
     - Blocks release 3
     - The pairs take a unit count per side (release 1, step 1). The mirror takes several
       integer-ratio outputs with the cascode optional (release 1, step 2). The layout generator
       stops with a message on a device it cannot map (release 3).
     - A test applies each fault patch, runs ``make build`` and finds the changed device in the
       extracted netlist with LVS still clean. It comes in release 3 (CCII layout).
   * - O3
     - A power-down clamp on X would overwrite the wake-up bench's start value, and a dead bias
       leaves the wake-up measurement void.
     - Binding row wakeup_time
     - X and Z are high impedance in power-down. The bench holds X through a bench switch until
       the PD edge and prints Vx there. The control block prints the window end of 49 us when Vx
       never settles.
     - The wakeup bench's vx_start_v print and the startup_removed fault, in release 2 (CCII
       schematic and datasheet).
   * - O4
     - Output conductance makes the copy fail at its 10 nA point once Vx and Vz differ by 3.4 mV
       at 150 nA of idle current, while offset_corners allows 15 mV.
     - Binding row current_copy_error
     - Class-AB idle currents of a few tens of nA, long devices in the X and Z branches, a
       systematic offset below 2 mV at every corner, and sizing code that models the term.
     - The current_copy_error row, and the sizing code's prediction compared with the iz_ix
       bench at one point, in release 2 (CCII schematic and datasheet).
   * - O5
     - One deck cannot serve both signoff and CACE, because their decks differ in models,
       placeholders and outputs.
     - Blocks release 2
     - The benches are the single source, and a committed script generates the CACE templates
       from them.
     - A test runs one bench both ways at tt 27 C and compares the figure, in release 2 (CCII
       schematic and datasheet).
   * - L1
     - With class-A idle currents, mismatch puts the copy error near 110 % (one sigma) at 10 nA,
       and no binding row samples mismatch on the copy.
     - Stretch row current_copy_error_mc
     - The class-AB output of O1 cuts the idle term, and a stretch row prints the copy error over
       40 mismatch samples. The corner row stays as the specification gives it.
     - The current_copy_error_mc row, in release 2 (CCII schematic and datasheet).
   * - L2
     - The wake-up misses 10 us at ss -40 C.
     - Binding row wakeup_time
     - As for O1.
     - As for O1.
   * - L3
     - Signoff refuses the primitives' configuration, because it has no binding bench row.
     - Blocks release 1
     - The locked primitives limits give the corners tt 27 C, ss -40 C and ff 85 C and two
       binding rows on the extracted cells, pair_drain_cap_mismatch and mirror_ratio_error.
     - ``signoff run signoff/primitives.toml`` in CI, in release 1. The mirror_ratio_error row
       has mirror cells to measure once step 2 draws the cascode mirror.
   * - L4
     - A planted schematic fault cannot pass through the layout generator.
     - Blocks release 3
     - As for O2.
     - As for O2.
   * - L5
     - A dead bias voids the wake-up run, and a clamp on X loses its slow case.
     - Binding row wakeup_time
     - As for O3.
     - As for O3.
   * - B1
     - The wake-up budget cannot reach 10 us at ss -40 C with class-A currents.
     - Binding row wakeup_time
     - As for O1.
     - As for O1.
   * - B2
     - The primitives' sign-off can never pass.
     - Blocks release 1
     - As for L3.
     - As for L3.
   * - B3
     - With the input Gm spreading 3 to 1, the compensation for 45 degrees at ff 85 C leaves
       151 kHz of bandwidth at ss -40 C.
     - Stretch rows bandwidth and peaking
     - A constant-Gm input stage steers an idle pair's tail current into the active pair, with a
       spread budget of 1.5 to 1.
     - The bandwidth and peaking rows at all corners, and a loop-gain study in the design notes,
       in release 2 (CCII schematic and datasheet).
   * - B4
     - PSRR at 10 kHz is 34.8 dB at ss -40 C.
     - Stretch row psrr
     - 75 MOhm or more on the pfet at G, by its length or a cascode.
     - The psrr row at all corners, in release 2 (CCII schematic and datasheet).
   * - B5
     - Leaking pfets draw 10.5 nA in power-down at ff 85 C.
     - Stretch row powerdown_current
     - A series power-down switch in every path from VDD.
     - The powerdown_current row at all corners, in release 2 (CCII schematic and datasheet).

Cases from the second review of the plan
----------------------------------------

Three more cases come from the second review of the plan. Each one rests on the plan's own numbers.
None of the CCII or the read-out is built yet, so no simulation of these cases is possible now, and
none has been run. Until its test exists, each case stands in signoff/pending under the key named
with it.

Start-up on a supply ramp
~~~~~~~~~~~~~~~~~~~~~~~~~

When you ramp VDD from 0 V to 1.0 V with PD tied low, the block sees no PD edge. A self-biased
generator also has a stable state at zero current, and it can stay there.

The plan, section 7, lists nine benches, and only the wake-up bench runs a transient. That bench
starts with VDD at 1.0 V and PD high and drops PD at 1 us. A start-up device that fires on the PD
falling edge passes it, and the startup_removed fault still fails, so both look right. The other
eight benches solve an operating point or sweep from one. There the simulator's solver chooses
between the two states of the generator, not the circuit, so a generator that stays dead on a supply
ramp can pass every row.

The start-up device must therefore act on missing bias current rather than on the PD edge. It then
starts the generator however VDD and PD arrive, and removing it fails the ramp as well as the
wake-up row.

Release 2 (CCII schematic and datasheet) adds a transient bench that ramps VDD once fast and once
slowly with PD low, at all 15 corners, and checks that Vx settles within 1 % of Vy. The two ramps
add 30 transient runs, so the bench's run time belongs in the CCII's share of the CI budget. Its key
is brief:ccii:bench:startup_vdd_ramp.

Copy error while Z moves
~~~~~~~~~~~~~~~~~~~~~~~~

The current_copy_error row holds Z at 0.5 V, where Vz equals Vx. In the read-out, Z charges the
integration capacitor, so Vz moves away from Vx during every read.

The plan, section 4.2, gives the copy error from output conductance as
-I0 (Vx - Vz)(1/VA,n + 1/VA,p). With the class-AB idle current of 40 nA and 0.25 /V plus 0.15 /V,
the error is 40 nA x 0.4 /V = 16 nA for each volt of Vx - Vz. A 10 nA column that charges the
capacitor from 0.5 V to 0.8 V meets an error of 16 nA/V x 0.3 V = 4.8 nA, or 48 %, at the end of the
ramp. The error lowers the output current, and because it grows along the ramp, the charge collected
up to 0.8 V falls about 27 % short of what an exact copy collects in the same time. To stay within
2 % of a 10 nA column, the error must stay below 0.2 nA, so Vz must stay within
0.2 nA / 16 nA/V = 12.5 mV of Vx. If the capacitor starts at 0 V, M14 has no drain voltage and
cannot sink its idle current. Z then delivers nearly all of M13's current, several times the column
current, until Vz rises past M14's saturation voltage.

The read-out must state Z's voltage range, and the copy error must hold 2 % across it. You can meet
this in one of two ways. Either the integrator holds Z at 0.5 V, or the Z output stage raises its
output resistance. Over a 0.3 V swing, 2 % of 10 nA needs 0.3 V / 0.2 nA = 1.5 GOhm at Z, which is
24 times the 62.5 MOhm that 16 nA/V gives. A new Z stage changes the CCII schematic and layout, so
make the choice before release 2 fixes the Z branch.

The rz bench of release 2 sweeps Vz from 0.4 V to 0.6 V and prints Rz, which gives an early reading
of this term, but it gates nothing. The copy error across Z's stated range is benched in release 4
(compute-in-memory read-out). Its key is brief:cim:copy_error_over_vz.

Wake-up charge in the integration capacitor
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

X is high impedance in power-down, so during a long sleep the 1 pF bit line leaks down towards 0 V
through the cells. On wake-up X drives it back to 0.5 V, and M13 copies the charging current into
Z's capacitor as if it were column current.

Recharging 1 pF by 0.5 V takes 1 pF x 0.5 V = 0.5 pC. The plan gives no integration time. If a read
integrates 100 nA, the largest current of the copy row, for 10 us, it collects
100 nA x 10 us = 1 pC, so the wake-up charge is half of full scale. The charging current leaves X in
the same direction as a read current, so the error adds to the result. Its size follows how far the
bit line fell, and so the length of the sleep.

The read-out must keep the wake-up transient out of the integration. Hold the capacitor at its reset
voltage with a switch until X has settled, which the wakeup_time row bounds at 10 us, and only then
start to integrate. The switch must sink Z's copy of the slewing current while it holds.

Release 4 (compute-in-memory read-out) runs the duty-cycled read bench with the same input pattern
after a short and after a long sleep and compares the two results. Its key is
brief:cim:wakeup_charge.
