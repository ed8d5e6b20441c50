CCII+ design notes
==================

These notes give the sizes of the CCII+ and the figures that the sizing code predicts for them at
the 15 corners of the specification. The sizing study of the next step simulates the stages that
these sizes describe, and the schematic takes its sizes from the same table. The topology follows
the plan, sections 4.1 to 4.3.

The design
----------

The block is a two-stage loop. Two complementary input pairs drive the high-impedance node G
through a folded cascode, and G drives a class-AB output stage whose current reaches X. Z gets a
copy of both output devices.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - devices
     - role
   * - M1, M4 and M2, M3
     - The native pair and the second pair, each with its tail. The first candidate's second pair is
       a wide pfet lvt pair. MB11 steers its tail into the native pair's tail near the top of the
       range, where the pfet pair runs out of headroom.
   * - M5 to M8
     - Folding pfet sources and the nfet folding mirror, each with its cascode (MK7 to MK10).
   * - M11, M15, M15D
     - M11 and M15 share the gate G. M11 feeds the push mirror M9, M10 and M13. M15 steers the
       source MB14 away from the diode M15D of the pull mirror M12 and M14. As G rises, the push
       current grows and the pull current falls, so one node drives both.
   * - MK1 to MK6
     - One long narrow diode for each device kind biases the cascodes of the X and Z branches and
       of the fold, so that every mirror drain sits a few UT above its rail.
   * - MB, MS, MP
     - A self-cascode reference and its bias lines, a start-up on each line that injects current
       while the line's current is missing, and the power-down switches.
   * - CC, CCR, CCB
     - The first candidate's lead zero at G. Two triode nfets, each gated by its own replica,
       form the resistor in series with CC, which returns to the nfet bias line.

Every ratio of a mirror, tail or fold is a count of identical units (design review, finding F1).
A bias current is a whole number of 25 nA reference units.

Device fit
----------

``make fit`` sweeps each unit device of the design in ngspice at every corner, with VDS at 0.5 V,
and fits the EKV interpolation of the drain current from 1 nA to 300 nA. Its weak-inversion limit
is the relation of the plan, I_D = I_S exp((V_G - n V_S - V_TO)/(n U_T)). The fit gives the specific
current I_S per square, V_TO and the slope factor n of each unit. It also gives lambda, the slope of
ln(I_D) against VDS from 0.3 V to 0.7 V at about 40 nA. The table dilconveyor/sizing/fit_table.csv is
generated, and each ngspice run has its own run folder and one thread.

Sizing rules
------------

``make sizes`` sizes three candidates from the budgets of the plan, section 4.3, and the fit at
tt 27 C.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - candidate
     - what it answers
   * - native_plvt_lead_zero
     - The first candidate of the sizing study, a native and a wide pfet lvt input pair with the
       lead zero at G.
   * - native_nlvt_lead_zero
     - The other input stage of the plan, section 4.4, question 1, with the nfet lvt pair folded
       into the top like the native pair.
   * - native_plvt_indirect
     - The other compensation of question 2, with CC from X into the source of the folding
       cascode MK10.

The sizing code applies these rules.

* Each input pair and the folding mirror get the gate area that keeps their share of the offset
  sigma, their transconductance over Gm times the sigma of their threshold difference.
* Each folding pfet carries the whole tail and a quarter of it, so that the branches still carry
  current when the steered tail doubles the native pair's current. The folding pfets sit on a
  bias line of their own, whose larger unit gives them more gate area at the same count.
* The class-AB stage idles at the budget's 40 nA and pulls down with a peak of 300 nA. The ratio of
  M15 to M11 sets the idle current, whatever the corner.
* The output mirrors, M11 and M15 are small units, so that the mirror poles lie well above the
  crossover.
* The lead zero puts the crossover on the integrator at X, f_u = Gm R gm / (2 pi C_X), and the zero
  at f_u / 3. This needs CC = 3 Gm gm / (4 pi^2 f_u^2 C_X). Each triode half is a count of units
  beside one replica unit, so that R = 2 UT / (I_replica x count).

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
       lines charge at once on the start-up's 2 uA, then G charges on the tails, X slews on the
       class-AB peak and settles into 5 mV from 4 n UT of input error.
   * - start-up on a ramp
     - The block starts once VDD carries its largest diode and a saturated device beside it, and
       then wakes as from X at 0 V. The figure is max(0, t_exit - t_end).

.. include:: ccii_sizing.rst

What the prediction misses
--------------------------

Every binding row of the specification and the project's rows copy_error_vz and startup_ramp
meet their limits at their predicted worst corners for all three candidates, in the tables above.
These are predictions of hand models, and the sizing study must confirm them by simulation.

The tables above show these misses.

* The stretch row current_copy_error_mc misses by far. The small output mirrors that keep the
  crossover's margin give each copy a mismatch several times the row's 10 nA point, as the design
  review's finding L1 foresaw.
* The input Gm spreads more than the budget's 1.5 to 1 over the corners. The native pair's slope
  factor is lower than the pfet pair's, so the current that MB11 steers into it raises Gm.
* The phase margin stays below the budget's 45 degrees for all three candidates, and the crossover
  stays below 600 kHz at the typical and slow corners. With the lead zero, the folding mirror's
  doublet and the pole of the pull mirror take most of the margin. The folding mirror's gate area
  is what holds its share of the offset, so the two figures trade against each other (finding F5).

The models leave out the following, which the study measures.

* The copy error with Z at X holds only the output conductance, so it predicts no error there.
* CC returns to the nfet bias line, which the fit puts within 0.03 V of G's operating point at
  tt 27 C, ss -40 C and ff 85 C. The design review's correction to F4 found a line 0.17 to 0.2 V
  below G best, so the study chooses the return line.
* The wake-up budget starts every line from 0 V and assumes that the start-up delivers its 2 uA at
  every corner.
* The reference current follows the specific current per square only as far as the reference
  holds its inversion level. The fit's I_S and V_TO are each less certain than their product for a
  unit that stays in weak inversion over the whole sweep.
