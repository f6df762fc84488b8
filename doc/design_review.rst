Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They read the
specification, the plan and the locked limits, and worked concrete cases by hand. The table
keeps each fault they showed, what was changed, and the run or test that now covers it. A
second reading of the plan added the two rows after the first eleven. A second round, after
the first circuit met every row at three corners on the schematic, read the circuit as built
against the corners, the layout and the extraction, and added the rows from the missing slow
and hot corner on. A third round, once every binding row stood on the extraction, ran the
extracted circuit outside the project's benches and read the plan for the pseudo-differential
version and the integration views. It added the next nine rows, of which the last five are for
the pseudo-differential version. A fourth round read the cost of the
margins against the pseudo-differential budget and the plan for a drain node held without a
spare current, and added the last seven rows.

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
     - levels bench; rows saturation_margin, output_low and output_high at every corner; the
       crossing configuration at sf_cold and fs_hot; make crossings
   * - A stage-1 body fault cannot move a model figure.
     - serious
     - The model fault is TG1 without its pfet. The model takes each stage's transfer from a
       clocked simulation of that stage, so it sees the switch limit. With the fault, the model
       bench at tt read an endpoint INL of 78 mV on the model's 1024-sample ramp (working copy,
       extraction of the patched layout).
     - row linearity_model; fault stage1_nfet_only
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
     - rows powerup, phase_gap_release and phase_skew; the whole circuit released at eight
       phases of clk by make releases (doc/crossings.md)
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
     - The top cell vetsample places and routes every block. Every bench that instantiates it
       simulates its flat extraction, with the wiring between blocks and the clock channel.
     - DRC and LVS of the top cell in the drawn-core configuration; every row on its extraction
   * - The slow and hot corner is missing: at ss, 1.71 V and 105 C the first circuit read
       3.61 mV on the sine figure and 3.11 mV on settling.
     - serious
     - ss_hot is the fourth locked corner. The bias line and first-stage fixes below brought
       both figures under their limits there.
     - every row at ss_hot in the whole sign-off run
   * - The bias lines remember the signal. A full-scale step kicked vbp1 and vbn2 by 3 to 4 mV,
       and each line recovered through its long-channel filter switch with a time constant of
       65 ns at tt and up to 150 ns hot, so the held output crept for four samples.
     - serious
     - Larger line capacitors cut the kick but broke the power-up row. The lines now pass wide
       switches (W 4.2 L 1 on vbp1 and vbn2, W 1.26 L 1 on vbp3) into the original gate
       capacitors and recover in a few ns (pfet lines) or about 25 ns (vbn2). The settle bench
       prints each line's spread over its reads.
     - rows settling and function at every corner; row line_excursion of the project at every
       corner; doc/failures.md
   * - The stage-1 output node sets the delay from the source to the held sample.
     - serious
     - An AC probe of the tracking chain split the delay at ss_hot into 0.22 ns for the source,
       0.70 ns for the follower node and 0.28 ns for the switch and C1, and a run with the lines
       frozen showed 0.4 ns more from the line kick. More follower current (40 uA) gained only
       0.13 mV at 14 uW more power and was not kept. Smaller source units would need a smaller
       pfet diode, whose area sets part of the offset, so the units were kept and the line
       recovery was mended instead.
     - rows function at every corner and offset_sigma (30 fixed-seed samples)
   * - At sf_cold the top of the level window closed: 40.5 mV of stage-1 source margin and vout
       at 1.559 V for a 0.6 V input.
     - serious
     - SF1 at L 0.18 lowers Vsg1 by about 50 mV. The stage-2 sink keeps the least margin at
       fs_hot, and a pfet-threshold tracking bias was not needed.
     - rows saturation_margin and output_high of the crossing configuration at sf_cold and
       fs_hot
   * - The circuit faults stop being caught once stage 2 is drawn, because their patches change
       only the schematic while the benches simulate the extraction.
     - serious
     - Each circuit fault patches the same slip into the layout script as well, and its build
       remakes the GDS. The patched layouts match their patched schematics in LVS.
     - faults stage2_sink_quarter, stage2_gates_swapped and stage1_nfet_only
   * - Listing the drawn top cell would hide the blocks from the stand-in sine bench.
     - withdrawn
     - A whole sign-off run of the first circuit with the top cell listed beside its blocks
       gave the same figures and no complaint, since the stand-in is judged only where logic
       is.
     - the sign-off run with the top cell listed
   * - A shared device row would cut across block cells and leave a block without its own
       sources in its LVS.
     - serious
     - Each block draws its own source or sink units in one row with a dummy at each end. Only
       the reference and mirror units share a row, inside the bias block.
     - LVS of every block in the drawn-core configuration
   * - Extraction adds the n-well capacitance of SF1 and SF3 and the coupling into hold2, which
       the schematic never had.
     - serious
     - Both well capacitances (12 fF on the stage-1 follower node, 22 fF on vout) were added to
       the schematic estimates before drawing. A vss guard runs along hold2 from TG2 through C2
       to the SF3 gate, and the extraction of stage 2 alone gave 0.31 fF from the stage-2
       follower node to hold2.
     - row settling on the extraction at every corner, and the row settling of the drawn-core
       configuration
   * - At fs_hot the sine figure read 3.55 mV and settling 3.25 mV, from the same delay and line
       tail as ss_hot.
     - serious
     - The bias line fix.
     - rows function and settling of the crossing configuration at fs_hot
   * - The sine margin at ff_hot is small, and a dummy gated by vin beside a follower would both
       load vin and become a device in LVS.
     - minor
     - Every dummy finger of SF1 and SF3 has its gate on the follower's own source net.
     - row function on the extraction at ff_hot; LVS of stage 1 and the output follower
   * - CI time was budgeted without extraction, DRC, LVS and fault rebuilds.
     - minor
     - The whole sign-off of every configuration was timed on 8 cores.
     - CI (time in the README)
   * - The settle figure read low at ss_cold. Its reference for the first sample after the
       rising step was the read whose own hold saw the falling step, lifted 0.87 mV in the
       direction of the error, so 2.46 mV of error read as 1.59 mV.
     - serious
     - The settle bench holds each level for six samples, and tools/sampled.py refuses a
       reference read whose next sample has another input.
     - rows settling and settling_margin; settle tests of tools/sampled.py (a disturbed
       reference is refused, a long plateau reads the true error)
   * - Settling at ss_cold had 0.54 mV of real margin. After a rising step vout was still moving
       when phi2 fell, and its movement coupled back into C2 through SF3's gate.
     - serious
     - SF2 draws from a drain node of its own with a reservoir, which also damps the rising
       approach of stage 2 and the output follower. See doc/failures.md.
     - row settling_margin (2 mV) at every corner on the extraction; pd_settling in
       signoff/vetsample_pd.toml, whose settle bench steps antiphase and common mode
   * - Supply ripple reached the held output 21 to 24 dB below the input, mostly through SF2's
       drain on vdd, and no row covered it.
     - serious
     - The supply bench and the row supply_rejection (30 dB). SF2's drain node no longer
       follows vdd. The bias lines follow the supply more closely and TG1's hold1 junction in the
       vdd well is halved. After those three attempts the row is missed on the extraction by 0.2
       to 1.8 dB and stands in signoff/pending (doc/failures.md).
     - row supply_rejection; pd_supply in signoff/vetsample_pd.toml (unmet, in signoff/pending)
   * - An SF2 with its body on its own source breaks the level window at ss_cold and sf_cold.
     - serious
     - SF2 keeps its body on vss. The second harmonic was attacked through TG1, and the
       attempts are in doc/failures.md.
     - rows output_high and saturation_margin, the crossing rows; the sfdr attempts in
       doc/failures.md
   * - The pseudo-differential offset limit was referred to the input while its estimate was at
       the output.
     - serious
     - pd_offset_sigma is judged at the outputs, as offset_sigma, at 4 mV.
     - pd_offset_sigma in signoff/vetsample_pd.toml
   * - A power-up figure taken on the difference cannot see a late bias line, which moves both
       channels alike.
     - serious
     - pd_powerup takes each output against its own reference sample and prints the
       difference beside it.
     - pd_powerup in signoff/vetsample_pd.toml
   * - The planned two-channel rows need about 375 us of two-channel transient, 12 to 16
       minutes on 8 cores on top of today's sign-off.
     - serious
     - SFDR from 64 samples, no mismatch SFDR run, the supply row at one differential input,
       and a whole CI run timed before the rows are kept.
     - the timed whole CI run recorded in the README
   * - An abstract with pins on every label and obstruction only over drawn metal lets chip
       wiring cross hold1 and hold2.
     - serious
     - Pins only for the ports, obstruction on metal 1 to metal 5 over the whole outline, and a
       test of the project's own that reads the abstract. A metal-5 plane on vss over both hold
       arrays is drawn in the top cell and is in its extraction.
     - the lef check of both top cells in signoff/vetsample_core.toml; tests/test_abstract.py,
       which runs tools/abstract.py on both built abstracts
   * - Some planned pseudo-differential limits could not fail or could not pass: pd_linearity at
       3 mV passes a dead channel, pd_supply at zero input reads exactly zero, antiphase steps
       cancel the line kick, and doubled switch loads push the phase skew past 0.1 ns.
     - minor
     - pd_linearity at 1 mV, pd_supply at +0.4 V, the pd settle bench also steps common mode,
       and variant bias and clock cells where the rows need them.
     - pd_linearity, pd_supply, pd_line_excursion and the pd clock rows in
       signoff/vetsample_pd.toml, with the variant cells vetsample_bias_pd and vetsample_clocks_pd
   * - The stage-2 drain node is held by a pfet shunt that takes the 8 uA that SF2 does not use.
       Each channel draws 60 uA, so two channels on one bias block draw about 245 uW against
       the pseudo-differential budget of 230 uW.
     - serious
     - An nfet cascode that carries SF2's own current holds the node, on a line from the bias
       block. The shunt, its feed and the reservoir are gone.
     - power_budget (at most 125 uW at tt); pd_power in signoff/vetsample_pd.toml
   * - The kick of a full-scale step on vbn2 reads 7.53 mV at fs_hot on the extraction, 6% from
       the 8 mV line row, and no configuration judges the line row at the crossings.
     - minor
     - line_excursion joins the crossing configuration.
     - line_excursion in signoff/vetsample_crossings.toml at sf_cold and fs_hot; pd_line_excursion
       and the pd clock rows at fs_hot in signoff/vetsample_pd_crossings.toml
   * - A cascode gate line that copies the old node level needs 1.80 V at ss_cold and 1.71 V,
       above the supply before its feed has any room.
     - serious
     - The cascode's body is its own source in an isolated p-well, and the line is a long pfet
       diode that puts the node at 0.85 to 0.96 V. The level sum is in doc/failures.md for
       every corner run, and the feed and the cascode have shadow devices in the headroom
       bench.
     - saturation_margin at every corner and at sf_cold and fs_hot; the levels bench
   * - Full obstruction over the whole outline walls the pins in, and the sign-off's abstract
       check and a pin-count test both pass such an abstract.
     - serious
     - Each port pin on the outline's edge on its own layer, obstruction on li1 and metal 1 to
       metal 5 over the rest, and a test of the project's own that checks that each pin
       touches the edge with no obstruction on its layer between them.
     - the lef check of the top cell in signoff/vetsample_core.toml; tests/test_abstract.py,
       which fails on an extra pin, a walled-in pin, a pin under obstruction of its own layer
       and a missing metal-5 obstruction
   * - The new line has no release budget. Parked at vss, it must climb about 1.5 V on its feed
       once vbp1 has settled, which takes 0.42 us at 1 uA for a cascode gate alone.
     - serious
     - The line is parked at vdd, 0.15 to 0.5 V above its level, and released down through the
       level diode, so its 4 pF capacitor needs no feed current at release.
     - powerup at every corner; make releases at tt, ss_cold and sf_cold
   * - Ripple reaches the line through its feed, whose gate falls about 1% short of the supply,
       and through the cascode's gate-drain capacitance, not only through the cascode's output
       conductance.
     - minor
     - A 4 pF line capacitor holds the line, and the supply figure before and after is printed
       in doc/failures.md.
     - supply_rejection at every corner
   * - The power estimate left out the line, and a line fed by a whole pfet unit breaks the
       125 uW row.
     - minor
     - The feed is a quarter unit at 1 uA, since its current sets only a level.
     - power_budget
