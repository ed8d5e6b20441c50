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

Release 1, the primitives, is done. Release 2, the CCII+ schematic and datasheet, is under way. Its
step 1 fits the devices and adds the sizing code, step 2 is the sizing study, and step 3 draws the
schematic and runs its benches. Release 3 brings the CCII+ layout and release 4 the
compute-in-memory read-out, as the plan, section 9, sets out. When the test of a finding comes in a
later release or step, the last column names it.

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

Third and fourth rounds
-----------------------

In the third round one reviewer read the plan's answers to the second review and worked probes at
several corners. The reviewer found three faults, T1 to T3. The fourth round ran feasibility probes
of a rough transistor sketch of the CCII+. The first probe found five faults, F1 to F5, and a second
found two more, F6 and F7, and an error in the fix of F4.

.. list-table::
   :header-rows: 1
   :widths: 7 28 13 28 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - T1
     - A cascode bias from a two-diode stack puts M12's drain 0.37 to 0.45 V up. Between Z at
       0.35 V and X at 0.5 V the nfet branch moves 2.40 % at ss -40 C and 2.57 % at fs -40 C,
       about 10 % at the row's 10 nA point, and the stack needs 1.26 V at ss -40 C.
     - Binding row copy_error_vz (the project's own)
     - One long, narrow diode for each device kind at 50 to 100 times the cascodes' current
       density. A probe gave 0.06 to 0.11 % over Z's range and at most 1.5 % across X from 0.2 to
       0.8 V. Each mirror output has its own cascode with the gates as a port, and the wake-up
       budget adds about 1.1 us for the cascode gate lines at ss -40 C.
     - The mirror cells of release 1 with a cascode gate port. The sizing study of release 2,
       step 2, simulates the cascoded X and Z branches with their bias and the copy error at Vz of
       0.35, 0.5 and 0.65 V. The copy_error_vz row runs at all corners in release 2, step 3
       (schematic and benches). The study's decks branches, branch_range and rows ran it
       (design notes, question 5).
   * - T2
     - With the Z cascodes biased from Y, M14 sits 0.15 V off target at Z = 0.35 V, and
       I14 - I12 is -1.32 nA at tt 27 C and -1.61 nA at ss -40 C, 13 to 16 % at 10 nA. The plan's
       sentence on the error ignored the idle term, which puts an uncascoded Z at 40 nA idle
       1.9 nA off at 0.15 V.
     - Binding row copy_error_vz (the project's own)
     - The candidate is dropped and the plan's sentence corrected. The sizing code predicts the
       copy error with the idle and the signal term both.
     - The sizing code's copy error at Vz - Vx of 0 and plus and minus 0.15 V at each corner, with
       its tests, in release 2, step 1 (``make sizes``). In step 3 its Rx and copy error are
       compared with the iz_ix bench at tt 27 C, and the copy_error_vz row runs at all corners.
   * - T3
     - On a 1 ms ramp a working block settles about 100 us before the ramp ends, so
       t_exit - t_end is negative, and signoff fails a figure that meets its maximum only by being
       negative.
     - Binding row startup_ramp (the project's own)
     - The startup bench prints max(0, t_exit - t_end), and the end of the window when Vx never
       settles.
     - Three test cases of the bench's measurement (early settling prints 0, settling 10.1 us
       after the ramp fails, no settling fails), and the startup_ramp row with ramps of 1 us and
       1 ms at all corners. Both come with the startup bench in release 2, step 3.
   * - F1
     - At ss -40 C folding pfets of W = 8 um mirrored from a 4 um diode carry 100 nA instead of
       200 nA. The fold node falls to 0.65 V, the native pair goes into triode at Vy = 0.8 V, and
       the gain error is 89 %.
     - Binding row gain_error
     - Every ratio is set with repeated identical units, as the plan, section 3, states.
     - The sizing code gives every ratio as a count of identical units, in release 2, step 1
       (``make sizes``). In step 3 a test holds the schematic's sizes to the sizing table, and the
       gain_error row runs at all corners.
   * - F2
     - With the native and nfet lvt pair the gain error is 1.65 % at Vy = 0.795 V at sf 85 C,
       where the native pair sits in triode with 5 mV of Vds.
     - Binding row gain_error
     - The sizing study starts from the native and pfet lvt pair, which held 0.18 % at all 15
       corners in the probe.
     - The sizing code's input Gm over Vy from 0.2 to 0.8 V in release 2, step 1. The input range
       and Gm spread of each candidate in the sizing study (step 2), and the gain_error row at all
       corners (step 3). The study's decks input_range_nlvt, input_range_plvt and rows
       ran it (design notes, question 1).
   * - F3
     - A 0.1 mV step on Y starts a 500 kHz limit cycle at tt 27 C. A loop bench broken at the
       X-side input gate reports 120 degrees of margin, but broken at the M11 and M15 gates the
       loop crosses near 8 MHz with negative margin.
     - Binding row wakeup_time, stretch row peaking
     - The lead zero at G is the first candidate, and the loop bench opens every loop at once.
     - The sizing code's unity-gain frequency and phase margin estimate in release 2, step 1. The
       compensation table of the sizing study (step 2), with every loop opened at once and a
       10 mV step at all corners. The wakeup_time and peaking rows in step 3. The study's decks
       loop and step ran it (design notes, question 2).
   * - F4
     - The wake-up at ss -40 C takes over 39 us. With a 0.6 MOhm lead zero CC is 1.8 to 3.2 pF,
       the nfet cascode gate line takes 7 us on the reference's current, and an ideal clamp on G
       still leaves 15 to 21 us.
     - Binding row wakeup_time
     - A charge budget for every node that moves after the PD edge (the plan, section 4.3). The
       start-up devices inject a strong current while the reference current is missing, and the
       class-AB peak is 300 nA or more. The lead-zero R of 1 to 3 MOhm that was to keep CC small
       is replaced by the correction.
     - The sizing code's wake-up at ss -40 C as a charge budget node by node, in release 2, step 1
       (``make sizes``). The sizing study simulates the wake-up node by node against that budget
       (step 2, the plan, section 4.4, question 6), and the wakeup_time row runs at all corners in
       step 3. The study's deck wakeup ran it, with the budget term by term (design
       notes, question 6).
   * - F4 correction
     - A larger R does not shrink CC, since a zero at f_u / 3 needs
       CC = 3 Gm gm / (4 pi^2 f_u^2 C_X) whatever R is. With R of 2 MOhm and CC of 0.59 pF the
       wake-up took 11.6 to 11.8 us at tt 27 C and ff 85 C, with a copy error of 2.6 to 4.4 %.
     - Binding row wakeup_time
     - The lead zero returns to a bias line 0.17 to 0.2 V below G's operating point, so that CC
       holds little charge, and a clamp keeps G from falling to ground while X is pulled down. The
       probe then woke in 9.39 and 9.80 us at ss -40 C. With kit devices for all but the
       reference, only the seventh probe woke within 10 us, at the five corners it ran (9.55 us
       worst), so this row stays the one most at risk.
     - As for F4.
   * - F5
     - Over 30 samples at tt 27 C the offset sigma is 4.1 mV and mean plus 3 sigma 12.9 mV, which
       passes only with L = 8 um folding and mirror devices. Those devices cut the phase margin
       from 46 to 59 degrees down to 21 to 33 degrees.
     - Binding row offset
     - The sizing code predicts the offset sigma with the fold and cascode terms, and the study
       shows the offset and the phase margin at one set of sizes.
     - The sizing code's offset sigma in release 2, step 1 (``make sizes``). The offset sigma at
       the sizes of the compensation table in the sizing study (step 2), and the offset row with
       40 samples in step 3. The study's decks offset and loop ran it (design notes,
       question 2).
   * - F6
     - A 0.42/20 um triode nfet returned to the bias line gives 1.83, 26 and 0.88 MOhm at
       tt 27 C, ss -40 C and ff 85 C, and the loop is unstable at ss -40 C. Five in series
       returned to ground add 0.35 pF of channel capacitance, and the margin falls to 17 to 29
       degrees.
     - Binding row wakeup_time, stretch row peaking
     - The review chose none. A later probe found two triode nfets of 4/0.5 um, each with its gate
       from its own replica referred to its own end, and a 25 nA sink that takes the second
       replica's current out of G. They gave about 1.3 MOhm, 37 to 47 degrees and a wake-up
       within 10.2 us for 50 nA, at the three corners that probe ran.
     - The lead-zero resistor of kit devices with its value at each corner, in the compensation
       table of the sizing study (release 2, step 2). The wakeup_time and peaking rows in step 3. The
       study's deck zero_resistor ran it (design notes, question 2).
   * - F7
     - The wake-up fixes raise the X-branch idle current from 52 to 77 nA, and the copy error with
       Z at 0.65 V rises to 2.29 % at tt 27 C and 2.94 % at ff 85 C. At 64 nA the copy holds but
       the wake-up takes 10.3 us.
     - Binding row copy_error_vz (the project's own)
     - The review chose none and named the output resistance of the cascoded branches as the
       lever. A later probe widened the pfet cascodes to 32/4 um and took the pfet mirror to
       L = 3 um, for 1.36 % at tt 27 C and 1.70 % at ff 85 C, at 6 to 7 degrees of margin per
       size change. At fs 85 C the later probes still gave 2.76 %.
     - The copy error with Z at 0.35 and 0.65 V beside the wake-up at the same sizes, in the
       sizing study (release 2, step 2). The copy_error_vz and wakeup_time rows at all corners in
       step 3. The study's decks rows and wakeup ran it (design notes, questions 5 and 6).
