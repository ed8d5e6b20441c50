CCII+ design notes
==================

These notes give the design of the CCII+ that the sizing study chose, the figures that the sizing
code predicts for it, and the figures that the study simulated at the 15 corners of the
specification. The topology follows the plan, sections 4.1 to 4.3, and the study answers the six
questions of its section 4.4. The schematic of the next step takes its sizes from the same table.

The design
----------

The block is a two-stage loop. Two input pairs drive the high-impedance node G through a folded
cascode, and G drives a class-AB output stage whose current reaches X. Z gets a copy of both output
devices.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - devices
     - role
   * - M1, M4 and M2, M3
     - The native pair and the nfet lvt pair, each with its tail, both folded into the top. MB11
       draws the nfet lvt pair's tail into the native pair's tail near the bottom of the range,
       where the nfet lvt pair runs out of headroom.
   * - M5 to M8
     - Folding pfet sources and the nfet folding mirror, each with its cascode (MK7 to MK10).
   * - M11, M15, M15D
     - M11 and M15 share the gate G. M11 feeds the push mirror M9, M10 and M13. M15 steers the
       source MB14 away from the diode M15D of the pull mirror M12 and M14, and MK11 cascodes
       M15D like the mirror's outputs. As G rises, the push current grows and the pull current
       falls, so one node drives both.
   * - MK1 to MK6
     - One long narrow diode for each device kind biases the cascodes of the X and Z branches and
       of the fold, so that every mirror drain sits a few UT from its rail.
   * - MB, MS, MP
     - A self-cascode reference and its bias lines, a kick and a comparator on each line that act
       while the reference current is missing, and the power-down switches.
   * - CC, CCR, CCB
     - The lead zero at G. Two triode nfets, each gated by its own replica, form the resistor in
       series with CC, which returns to ground.

Every ratio of a mirror, tail or fold is a count of identical units (design review, finding F1).
A bias current is a whole number of 25 nA reference units.

The chosen parts
----------------

The sizing study chose these parts. The table of sizes below, from ``make sizes``, gives every
device with its unit and count, and the study's cells in studies/cells/ draw the same devices. A
test holds the cells to the table.

.. list-table::
   :header-rows: 1
   :widths: 20 50 30

   * - part
     - choice
     - devices
   * - input stage
     - The native pair with an nfet lvt pair (question 1). The native pair with a pfet lvt pair,
       where the plan started, misses the gain error at sf 27 C and sf 85 C.
     - M1 to M4, MB9 to MB11, MB20, MB21
   * - compensation
     - The lead zero at G, with CC of 4.05 pF returned to ground and two triode halves of 30
       units beside replicas of 4 units (question 2). The class-AB pull peak is 200 nA, because a
       larger MB14 raises the crossover.
     - CC, CCR1, CCR2, CCB1, CCB2, MB17 to MB19, MB27 to MB29
   * - power-down switches
     - A long pfet switch on the bias rail and a short one on the output rail. Pull-downs hold the
       nfet lines, the pull mirror's gate and the reference's nodes low. G floats and keeps its
       level on CC (question 3).
     - MP1 to MP5, MP7 to MP10
   * - reference
     - A self-cascode reference of long nfets against a pair of 1 to 16 units, on its own pfet
       diode, with a diode for each line (question 4).
     - MB1 to MB8, MB22 to MB26
   * - start-up
     - A kick that pulls the reference's pfet diode low while the self-cascode's gate is low, and
       on each line a comparator that drives a follower while the line carries less
       than the reference copy (question 4).
     - MS1 to MS17, CS1
   * - cascode bias
     - One long narrow diode for each kind at 25 nA. The pfet cascodes of X and Z are 32/4 um, and
       M9, M10 and M13 are 1/3 um (question 5).
     - MK1 to MK6, MK11, MB15, MB16

Device fit
----------

``make fit`` sweeps each transistor unit of the design in ngspice at every corner, with VDS at
0.5 V, and fits the EKV interpolation of the drain current from 1 nA to 300 nA. Its weak-inversion
limit is the relation of the plan, I_D = I_S exp((V_G - n V_S - V_TO)/(n U_T)). The fit gives the
specific current I_S per square, V_TO and the slope factor n of each unit. It also gives lambda,
the slope of ln(I_D) against VDS from 0.3 V to 0.7 V at about 40 nA. The table
dilconveyor/sizing/fit_table.csv is generated, and each ngspice run has its own run folder and one
thread.

Sizing rules
------------

``make sizes`` sizes three candidates from the budgets of the plan, section 4.3, the fit at
tt 27 C and the choices of the sizing study.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - candidate
     - what it answers
   * - native_nlvt_lead_zero
     - The study's choice, a native and an nfet lvt input pair with the lead zero at G.
   * - native_plvt_lead_zero
     - The first candidate of the plan, a native and a wide pfet lvt input pair with the lead
       zero at G.
   * - native_plvt_indirect
     - The other compensation of question 2, with CC from X into the source of the folding
       cascode MK10.

The sizing code applies these rules.

* Each input pair and the folding mirror get the gate area that keeps their share of the offset
  sigma, their transconductance over Gm times the sigma of their threshold difference.
* Each folding pfet carries the whole tail and a quarter of it, so that the branches still carry
  current when the steered tail doubles a pair's current. The folding pfets sit on a bias line of
  their own, whose larger unit gives them more gate area at the same count.
* The class-AB stage idles at the budget's 40 nA and pulls down with a peak of 200 nA. The ratio of
  M15 to M11 sets the idle current, whatever the corner.
* The output mirrors are small units, so that the mirror poles lie well above the crossover.
* The lead zero's resistor is two triode halves, each a count of units beside its replica's units,
  so that R = 2 UT / (I_replica x ratio). The study set the ratio and CC, because the budget's rule
  of a zero at f_u / 3 left too little margin once the loop's other poles were simulated.
* The steering device MB11 has as many units as both devices of a pair, so that it takes the tail
  over while the tail still has a few UT across it.
* The sinks MB19 and MB27 take the replicas' current back out of the resistor through the diode
  MB29, which a pfet bias unit feeds. Sinks on the nfet line would leave the difference of the two
  bias lines, up to a fifth of the unit at the fast corners, flowing into G as an offset.

Predictions
-----------

The predictions are hand models evaluated with the fit at each corner. They are not simulations.

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - figure
     - model
   * - bias currents
     - The reference holds its unit at a fixed inversion level, so every bias current follows the
       specific current per square of that unit over the corners.
   * - input Gm
     - Each pair's tail is solved with the EKV model, with the tail's own headroom and the steering
       device. Gm is the gate slope of each pair.
   * - Rx
     - 1 / (Gm R_G gm), with gm from G to the current into X by both output paths.
   * - copy error
     - M14 and M13 copy M12 and M10 under equal cascodes, so only the cascodes' drains differ, by
       Vz - Vx. Each branch moves by the slope of its mirror device, times UT, times the change of
       its cascode's log current, which holds lambda and the weak-inversion saturation term. Both
       the idle current and the signal current of each branch enter.
   * - copy error sigma
     - The threshold sigma of M12 and M14 and of M10 and M13, and of their cascodes through the
       mirror's drain slope, at 10 nA into X.
   * - offset sigma
     - The two pairs weighted by their share of Gm, the folding sources and mirror by their
       transconductance over Gm, and the folding cascodes, whose threshold moves the folding node.
   * - gain error
     - One over one plus the loop gain at each Vy, plus the slope over Vy of the offset that G's
       voltage against the folding mirror's diode gives. A pair in triode lowers R_G and raises that
       slope (design review, finding F2).
   * - crossover and margin
     - The loop gain with every loop opened, with the poles of both output mirrors, the doublet of
       the folding mirror and G's own capacitance.
   * - wake-up
     - A charge budget, C dV / I for every node that moves after the PD edge. The bias and cascode
       lines charge at once on the start-up's 2 uA, then G's own capacitance charges on the tails,
       X slews on the class-AB peak and settles into 5 mV from 4 n UT of input error. CC keeps G's
       level through power-down in this model.
   * - start-up on a ramp
     - The block starts once VDD carries its largest diode and a saturated device beside it, CC
       charges to G's level on the tails, and the block then wakes as from X at 0 V. The figure is
       max(0, t_exit - t_end).

The sizing study
----------------

The study runs plain ngspice decks in studies/ at the 15 corners. Each deck answers one question
of the plan, section 4.4, with the cells of studies/cells/, which hold kit devices only. A deck may
hold ideal sources and loads around a stage, such as ideal bias lines or an ideal second stage
that closes the loop. The whole block is the cell ``ccii`` of studies/cells/ccii.spice.

You run the study with ``make study``. It runs every deck at each of its corners and cases in a run
folder of its own, build/study/DECK/CASE/CORNER, with one thread for each ngspice run, and shares
the runs among the machine's cores. ``make study DECK=wakeup`` runs one deck again and keeps the
other decks' figures, and ``JOBS=2`` sets the number of runs at once. The whole study of 400 runs took
11 minutes with 7 runs at once on this machine.

The runner puts the models of each corner after the deck's title, with the high MIM corner at ss
and the low one at ff, and the mismatch models with a fixed seed for each sample. The check in
dilconveyor/sizing/study.py reads each run's log. A failed run, a missing figure, a figure printed
twice or not as one finite number, and a missing corner, case or sample make it fail. A figure
that misses its limit is listed but does not fail the check, because the study reports misses.
A limit that names a row of the specification is read from the specification's own file.

``make study`` writes studies/summary.csv, the tables of doc/ccii_study.rst below, and the
comparison of doc/ccii_compare.rst and doc/ccii_wake_budget.rst. The summary is committed, and its
first line names the command that made it. Every table below names its deck, and each figure in
the text names its deck and corner.

.. list-table::
   :header-rows: 1
   :widths: 20 10 70

   * - deck
     - question
     - what it runs
   * - input_range_nlvt, input_range_plvt
     - 1
     - One input stage candidate with ideal bias lines, closed by an ideal second stage. Vy sweeps
       from 0 to 1 V in 5 mV steps.
   * - loop
     - 2
     - The whole block broken at the gates of M11 and M15, which every loop passes. A large
       inductor closes the loop for DC, and a copy of the output stage loads G.
   * - step
     - 2
     - The whole block, a 10 mV step on Y.
   * - zero_resistor
     - 2
     - The lead-zero cell with ideal lines and G held at 0.3, 0.4 and 0.5 V.
   * - output_poles
     - 2
     - The output stage's capacitance at G and the poles of its mirrors and cascodes at idle.
   * - offset
     - 2
     - The whole block at tt 27 C over 40 mismatch samples with fixed seeds.
   * - bias_wake, supply
     - 3
     - The bias cells from power-down, and the whole block's supply current with PD low and high.
   * - reference, reference_no_startup, startup
     - 4
     - The bias cells and the whole block on a VDD ramp of 1 us and 1 ms with PD tied low, and the
       bias cells without their start-up devices.
   * - branches, branch_range
     - 5
     - The output stage with ideal lines, G driven by an ideal servo that holds X, Ix swept and Z
       held at 0.35, 0.5 and 0.65 V, or X swept from 0.2 to 0.8 V.
   * - rows
     - 5
     - The whole block: offset, gain error, Rx and copy error with Z held at 0.35, 0.5 and 0.65 V.
   * - wakeup
     - 6
     - The whole block from power-down, X held at 0 V or 1 V until PD falls at 1 us, with the time
       after the edge at which each line and G settle.

Question 1: the input range
---------------------------

The native pair covers the bottom of the range and an nfet lvt pair the top, both folded into the
top nodes. MB11 hands the nfet lvt pair's tail to the native pair near the bottom. Near the top the
native pair's source rises to its drains at the hot corners, so the cascodes MK12 and MK13 keep its
drains apart from the fold, and MB28, MB29 and MB32 hand its tail over to the nfet lvt pair
through the mirror MB33 to MB36.

* The native and nfet lvt stage holds the gain error within 0.007 % at every corner with an ideal
  second stage (``make study``, deck input_range_nlvt, ss_m40 and fs_m40). In the whole block the
  gain error is 0.42 % at worst (deck rows, fs_m40), with the handover between 0.35 and 0.49 V
  (deck input_range_nlvt, sf_85 and fs_m40).
* The native and pfet lvt stage, where the plan started, misses the row at sf 27 C with 1.39 % and
  at sf 85 C with 4.06 % (deck input_range_plvt), where the pfet tail and the native pair both run
  out of headroom near Vy = 0.8 V. The kit's sf corner is a fast nfet and a slow pfet for these
  devices, so the review's probe did not foresee it (finding F2).
* The input Gm stays within 1.17 to 1 over Vy at each corner, but it spreads from 1.13 uS
  (ff_85) to 2.01 uS (sf_m40) over the corners, 1.78 to 1, against the budget's 1.5 to 1 (deck
  input_range_nlvt).

.. include:: ccii_study.rst
   :start-after: .. study question 1
   :end-before: .. end of study question 1

Question 2: the compensation
----------------------------

The lead zero at G sets the loop. The loop deck breaks the block at the gates of M11 and M15,
which every loop through the output stage passes, so the margin holds the local loops of the fold
and of the zero too (finding F3).

* The phase margin is 34.7 to 41.7 degrees (``make study``, deck loop, ff_m40 and ss_85), below
  the budget's 45 degrees at every corner. The crossover is 256 to 393 kHz (ss_85 and ff_m40),
  below the budget's 600 kHz.
* A 10 mV step on Y overshoots by 36 to 52 % and settles into 2 % of the step in 2.3 to 4.9 us
  (deck step, ss_85, ss_m40, tt_m40 and fs_85).
* The resistor of kit devices holds 0.32 to 0.39 MOhm with G at 0.4 V, 1.22 to 1 over the corners,
  with at least 129 mV across the replicas' feeds (deck zero_resistor, ff_m40, ss_85 and fs_m40).
  With CC of 3.61 to 4.57 pF over the MIM corners, the zero lies at 89 to 137 kHz.
* The offset over 40 mismatch samples at tt 27 C has a mean of 0.47 mV and a sigma of 4.61 mV, so
  the mean plus three sigma is 14.3 mV against the row's 15 mV (deck offset). That is the margin
  at these sizes (finding F5).
* The output stage puts 60 to 63 fF on G. Its push mirror's pole lies at 3.3 to 5.2 MHz and its
  pfet cascode's at 3.8 to 8.0 MHz (deck output_poles, fs_85 and sf_m40).

The rule of a zero at f_u / 3 gave too little margin once the fold's and the output stage's poles
were simulated. In scratch runs outside the study, which the repository does not keep, a CC of
1 pF left 10 degrees at tt 27 C, and CC returned to the nfet bias line, as the correction to F4
proposes, left -7 to 2 degrees. CC therefore returns to ground. The class-AB pull peak is 200 nA,
because with a 300 nA source M15's idle transconductance raised the crossover into the fold's
poles.

.. include:: ccii_study.rst
   :start-after: .. study question 2
   :end-before: .. end of study question 2

Question 3: power-down
----------------------

PD opens MP1 on the bias rail and MP2 on the output rail, and the pull-downs hold the nfet lines,
the pull mirror's gate and the reference's nodes low. X and Z are then at high impedance. G has no
pull-down, so that CC keeps its level for a short sleep.

* The whole block draws at most 2.52 nA at ff 85 C, inside the budget's 5 nA, and 6.91 nA at
  fs 85 C, inside the stretch row's 10 nA but over the budget (``make study``, deck supply). The
  bias cells alone draw 5.15 nA at fs 85 C (deck bias_wake).
* MP1 is a long pfet, 4/4 um, because a short pfet lvt leaks far more than the whole budget at the
  fast hot corners.

.. include:: ccii_study.rst
   :start-after: .. study question 3
   :end-before: .. end of study question 3

Question 4: the reference and its start-up
------------------------------------------

The start-up acts on missing current and never on the PD edge. A kick pulls the reference's pfet
diode low while the self-cascode's gate is low, and CS1 holds the kick up while the switched rail
rises. A comparator on each line then drives a follower into the line while the line carries less
than the reference copy.

* The reference starts at all 15 corners on ramps of 1 us and 1 ms with PD tied low. Its unit is
  19.5 to 32.7 nA over the corners, 25.3 nA at tt 27 C (``make study``, deck reference, ss_m40 and
  ff_85), so the spread is -23 % to +29 %.
* Without its start-up devices the reference stays in its zero-current state at every corner, at
  most 2.2 nA of leakage at fs 85 C (deck reference_no_startup). This is the state that the fault
  "bias start-up device removed" must show.
* Once the reference runs, the start-up draws at most 0.47 nA, except 2.65 nA of follower
  leakage at fs 85 C (deck reference, ramp of 1 us).
* The bias lines settle 9.5 to 13.4 us after a 1 us ramp (deck reference) and 9.6 to 15 us after
  the PD edge (deck bias_wake), not the plan's well under 1 us. The kick overshoots the reference,
  which then relaxes with a time constant of 3 to 4 us on its own nodes' capacitance.
* The whole block settles after a 1 ms ramp before the ramp ends at 14 corners. After a 1 us ramp
  it takes 13.8 to 38 us (deck startup, sf_85 and ss_m40), so the startup_ramp row misses at every
  corner. At fs -40 C Vx never enters the 5 mV band on either ramp, because the block's systematic
  offset there is -5.7 mV (deck rows).

.. include:: ccii_study.rst
   :start-after: .. study question 4
   :end-before: .. end of study question 4

Question 5: the Z range
-----------------------

The X and Z branches are cascoded alike, with one long narrow diode for each device kind as the
cascode bias (finding T1). The pfet cascodes are 32/4 um, so that M13 keeps about 0.15 V with Z at
0.65 V, and the pfet mirror is 1/3 um (finding F7).

* In the whole block the copy error is 0.71 to 1.37 % with Z at 0.35 V and at 0.65 V
  (``make study``, deck rows, ss_27 and fs_85), inside the project's 2 % row, and at most 0.043 %
  with Z at 0.5 V (deck rows, fs_m40).
* The output stage alone gives at most 1.26 % with Z at either end (deck branches). The branch's
  idle current stays within 1 % across X from 0.2 to 0.8 V, 33.7 to 46.4 nA over the corners
  (deck branch_range).
* The gain error at Vy of 0.2 and 0.8 V lies inside the rows deck's sweep, 0.2 % at ss -40 C and
  0.02 % at ff 85 C (deck rows).
* The push peak is 366 to 509 nA and the pull peak 196 to 213 nA (deck branches), below the
  budget's 300 nA that question 2 traded for margin.

.. include:: ccii_study.rst
   :start-after: .. study question 5
   :end-before: .. end of study question 5

Question 6: the wake-up
-----------------------

The wakeup deck holds X at 0 V or at 1 V until PD falls at 1 us, and prints the time after the
edge at which each line and G last leave 10 mV of their final value. The wake-up misses its 10 us
at every corner, from 14.0 us (``make study``, deck wakeup, sf_85) to 39.1 us (ss_m40). At
fs -40 C Vx never enters the 5 mV band, because of the -5.7 mV offset there.

The budget below sets the predicted time of each step at ss -40 C beside the simulated one. The
bias lines take 5.4 to 13 us instead of the predicted 0.2 to 1.7 us, because the reference relaxes
slowly after its kick, and the nfet cascode line moves until X settles. The largest step is G. Power-down leaves G at a few mV, so after the lines
are up G charges CC's 4 pF to its level on the tails' current, and X only leaves its start value
when G arrives. The hand model counts G's own capacitance alone, and so predicts 9.3 us at worst.

.. include:: ccii_wake_budget.rst

These attempts, in scratch runs outside the study that the repository does not keep, did not
bring the wake-up within 10 us, and each is kept out of the design.

* A start-up that pushes the pfet bias and folding lines with a sink halved the lines' time in the
  bias cells alone, but in the whole block it started a limit cycle of the folding line at
  sf 27 C and slowed the wake-up at most other corners.
* CC returned to the nfet bias line, so that G and the line rise together, left the loop unstable.
* A follower that precharges G to about 60 mV below its level cut the wake-up at ss -40 C from 33
  to 21 us, but raised the gain error at ff 85 C from 0.81 to 1.89 %.
* A start-up on each cascode gate line changed no time and drew 50 nA more.
* Folding cascodes MK7 and MK8 of 8 units instead of 2 lowered the offset at fs -40 C from -5.7 to
  -3.2 mV, so that Vx could enter the band there, but cost 7 to 10 degrees of margin.

The adaptive tail of question 6 and findings F8 to F11 is not built. Its sense offset at plus and
minus three sigma and the tables that it needs stand open in signoff/pending.

.. include:: ccii_study.rst
   :start-after: .. study question 6
   :end-before: .. end of study question 6

Predicted and studied rows
--------------------------

The table sets the worst predicted corner of each binding row of the specification and of the
project's rows copy_error_vz and startup_ramp beside the worst simulated one. ``make study`` writes
it from the summary and the predictions.

.. include:: ccii_compare.rst

The studied rows that miss are wakeup_time and startup_ramp. The predictions differ from the
study where a model leaves a term out.

* The wake-up and the start-up miss by far more than predicted, because the hand model's lines
  charge on 2 uA at once and G keeps its level, where the study's lines relax for 10 us and G
  starts from ground.
* The offset's prediction of 23.6 mV lies above the 14.3 mV simulated over 40 samples.
* Rx is far larger than predicted at fs -40 C, 20 kOhm against 0.7 kOhm. The zero cell alone puts
  55 nS on G there with G at 0.4 V (deck zero_resistor), which lowers R_G, and the hand model of
  R_G leaves it out. No prediction models the systematic offset of -5.7 mV at the same corner.

What stays open
---------------

These items of the study stand in signoff/pending with their figures.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - item
     - figure
   * - wake-up
     - 14.0 to 39.1 us, and never within 5 mV at fs -40 C, against 10 us
   * - start-up on a 1 us ramp
     - 13.8 to 38 us, and never at fs -40 C, against 10 us
   * - phase margin and crossover
     - 34.7 to 41.7 degrees and 256 to 393 kHz, against the budget's 45 degrees and 600 kHz
   * - input Gm spread
     - 1.78 to 1 over the corners, against the budget's 1.5 to 1
   * - pull peak
     - 196 to 213 nA, against the budget's 300 nA
   * - bias lines
     - 9.6 to 15 us after the PD edge, against well under 1 us
   * - power-down current
     - 6.91 nA at fs 85 C, against the budget's 5 nA
   * - start-up current once running
     - 2.65 nA at fs 85 C, where the start-up should draw nothing
   * - adaptive tail
     - not built (question 6, findings F8 to F11)

Sizes and predictions
---------------------

The tables below are those of ``make sizes``: the device fit at three corners, the sizes of the
chosen candidate, and the predicted figures of every candidate.

.. include:: ccii_sizing.rst
