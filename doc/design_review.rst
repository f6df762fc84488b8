Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They read the
specification, the plan and the locked limits, and worked concrete cases by hand. The table
keeps each fault they showed, what was changed, and the run or test that now covers it. A
second reading of the plan added the last two rows.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - A chain whose stage-2 switch gates are swapped tracks instead of holding, yet passes a
       ramp INL, a free-phase sine fit and a settle bench with the clock stopped.
     - serious
     - The sine figure compares each held sample with the source voltage at the falling edge
       of phi1 found in the same run. The settle bench steps the input halfway through a
       stage-2 hold and requires that read not to move.
     - rows function and settling; fault stage2_gates_swapped
   * - A dead or flat output has zero endpoint INL and zero fit residual when the gain is free,
       and a power-up figure taken against a later sample passes a circuit that never wakes.
     - serious
     - The sine fit holds the gain between 0.6 and 1.2. The power-up bench moves the input
       while en is low and compares with a second run that keeps en high.
     - rows function and powerup; tests of tools/sampled.py (dead and inverted outputs)
   * - A settle reference taken after a long hold hides errors frozen on C2.
     - serious
     - The reference is the read at the same input at least four cycles later, for the sample
       whose hold saw the step and for the first sample at the new level. The settling fault
       is placed on the stage-2 sink.
     - row settling; fault stage2_sink_quarter; settle tests of tools/sampled.py
   * - Stage 2 at 4 uA cannot finish a 0.31 V falling step inside phi2, and vout movement after
       the switch opens couples into C2.
     - serious
     - The sink is 8 uA in four fingers. The output source was raised to 12 uA after the
       ss_cold settling case showed the coupling (doc/failures.md).
     - row settling at every corner
   * - The level window does not close with a 12 uA output follower or a narrow SF2, and the
       skewed corners are short by about 0.1 V.
     - serious
     - The window was checked at DC at tt, ss_cold and ff_hot before any transient work, and the
       levels bench prints it in every run. SF2 is wide in weak inversion and SF3 is a
       short-channel 36 um2 device. The skewed corners are crossings.
     - levels bench; rows saturation_margin, output_low and output_high at every corner;
       crossings pending
   * - A stage-1 body fault cannot move a model figure.
     - serious
     - The model fault is TG1 without its pfet. The model and that fault are not built yet.
     - pending (model, stage1_nfet_only)
   * - The offset budget does not close at the planned follower sizes.
     - serious
     - SF1 is 24 um2 and SF3 36 um2. The pfet diode is two 16 um2 units, which is below the
       planned 60 um2 because the output line carries the same current as the diode and the
       line capacitance would follow. The measured sigma stands in the results.
     - row offset_sigma (30 fixed-seed samples)
   * - Long pfet lines at 2 uA take most of the 1 us power-up budget.
     - serious
     - 1:4 mirror into an 8 uA pfet diode. The line filters added for noise have time constants
       well under 0.1 us at typical.
     - row powerup at every corner
   * - iref has no power-down state.
     - serious
     - The nfet diode always terminates iref, and the benches switch the reference with en and
       draw it from vdd, so both supply figures include it.
     - rows power and powerdown_current
   * - en against clk can leave one phase high or overlap the phases on release.
     - minor
     - en forces both phases low at the clock generator input. The power-up bench releases en
       37 ns after a clk edge. The clock generator bench releases en at eight phases of clk
       and measures the gaps.
     - rows powerup, phase_gap_release and phase_skew; whole-circuit release record pending
   * - kT/C1 referred to the input was miscounted.
     - minor
     - The noise bench measures the capacitance of each hold node at its corner and refers
       both kT/C terms through the measured gains.
     - row noise
   * - Linearity and sine figures in output volts let an error of 0.6 LSB pass, since the chain
       gain is about 0.75.
     - serious
     - tools/sampled.py divides every error against the input by the fitted gain whenever that
       gain is below one. The limits are unchanged.
     - rows linearity and function; test_ramp_bow_is_referred_to_the_input
   * - The core is never assembled, so DRC, LVS and extraction of separate cells miss a touching
       well, crossed routing or clock coupling onto hold1.
     - serious
     - The core layout must be a top cell that places and routes every block, with DRC, LVS and
       the linearity and settling rows on its extraction. It is not drawn yet.
     - pending (layout of the core)
