Design review
=============

1. Plan review
--------------

The plan was reviewed before design work by reviewers who had only the
specification, the locked rows, the plan and the reference paper. Each finding
below came with a failing case, and the plan was changed as stated. The last
column names what covers the finding in this project. An entry marked
*pending* stands in signoff/pending until the part is built.

The review's findings are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - serious
     - The model's direct gain left out the IF source follower, whose gain of
       about 0.82 alone exceeds the 1.5 dB agreement limit.
     - Both model gains carry the follower gain from its operating point,
       the switching factor and the input roll-off.
     - model_direct and model_predicted at every corner (model bench), and
       tests/test_model.py, a known follower gain carried into both gains.
   * - R2
     - serious
     - Rail-to-rail quad gates crossing near mid-rail leave both switches of a
       pair off, because the common source sits about one V_GS below VDD.
       The CG drain starves and gain falls while static headroom passes.
     - Make-before-break drivers overlap the high states of GP and GN. Delta
       is read from replayed switch currents, with the both-off time beside
       it.
     - mixer and testmode benches print Delta and the both-off time, and the
       mixer bench prints the least CG and switch V_ds - V_dsat over the LO
       cycle at every corner.
   * - R3
     - serious
     - One NAND or NOR per phase forces only one rail, so one LOPOL state
       follows an idle LO chain with the quad gates mid-rail.
     - A 2:1 CMOS mux per phase forces either rail from TEST and LOPOL. The
       testmode and s11 benches hold the LO source at 0 V.
     - lopol_flip, testmode_yield, if_offset and s11 with the LO at 0 V and
       both LOPOL states. The planted fault tests/faults/swapped_mux_select
       is caught by testmode_yield.
   * - R4
     - serious
     - Device probes vanish from a drawn core, so headroom, Delta and the
       model inputs would fail to run once the core is extracted.
     - No device probes in the circuit. Benches replay net voltages on bare
       kit devices of the same sizes (benches/replay.sp).
     - oppoint, testmode and mixer read the replay devices, and every row of
       signoff/laimix.toml runs on the extracted core.
   * - R5
     - serious
     - The replica loop and the LO self-bias loops closed inside one cell, so
       no bench could open them.
     - Each loop closes in cells/laimix.sp through two ports of its cell
       (VBO and VBL, LOP_Y and LOP_FB, LON_Y and LON_FB).
     - replica_stability and lo_bias_stability at every corner (loops
       bench, laimix_open).
   * - R6
     - serious
     - A weak LO driver moves the switching factor by only 0.05 dB, so the
       planned second circuit fault would fail no row.
     - The second circuit fault draws the replica load at a quarter of a core
       load instead of an eighth, which fails headroom at ss_cold.
     - [[fault]] tests/faults/replica_quarter_load.patch with fails =
       "spec:headroom" in signoff/laimix.toml.
   * - R7
     - serious
     - lopol_flip read as arg(G_high / G_low) prints -179.99 on a correct
       design and fails its lower limit.
     - The bench prints (arg G_high - arg G_low) mod 360.
     - tests/test_switching.py, phase difference at 179.9 and 180.1 degrees
       in both orders.
   * - R8
     - serious
     - The offset budget used one LOPOL state, but the row takes the worse
       one, and the sink term flips sign with LOPOL.
     - Worse-state statistic, loads of at least 300 um2 each, offset cut by
       area.
     - if_offset, 30 samples at ss_cold (loads now 400 um2), and the model
       bench's 1000-sample estimate printed beside the 30 transistor samples.
   * - R9
     - minor
     - An IF pole of 150 MHz loses 1.6 dB at 100 MHz, not 1 dB.
     - The IF pole must stay above 200 MHz at ss_cold.
     - Project row if_pole (testmode bench) at every corner, and the model
       bench's IF sweep with its loss at 100 MHz.
   * - R10
     - serious
     - With the kit's lvt PMOS threshold the load gate VBL can fall to the
       OTA's output floor at ss, where the loads saturate.
     - Stack restated with the kit's thresholds, OTA output stage in weak
       inversion.
     - oppoint prints VBL and its margin above the replayed OTA output
       V_dsat at every corner. make crossings runs it at ss with res low,
       cold and hot.
   * - R11
     - serious
     - The mixer deck's operating point had the LO chain idle and the
       CG-sink stack collapsed, and runs read -66 dB or drifted.
     - The mixer deck starts from the TEST = 1 operating point and releases
       TEST with a 100 ps edge. The extraction fails when the RF DC or the IF
       common mode drifts in the window.
     - mixer bench, and tests/test_spectrum.py (common-mode and offset drift
       refused).
   * - R12
     - minor
     - An extracted core costs about four times the schematic's time a point.
     - Windows kept as short as coherence allows.
     - CI wall time in the README, for the schematic and for the extracted
       core.
   * - R13
     - serious
     - Dividing by the source setting instead of the pin voltage reads 5 to
       6 dB low.
     - Gain is IFP - IFN over RFP - RFN, each read over its own whole
       periods.
     - tests/test_spectrum.py, a known 2:1 divider between source and pin.
   * - R14
     - minor
     - The model's operating-point gain left out the CG and switch output
       conductances.
     - The direct expression includes them, and the model is held to the
       configured netlist's gain.
     - model_direct at every corner, and tests/test_model.py, the stack's
       output conductance against an AC run at ss_cold.

2. Second review
----------------

A second reading of the plan against the specification found two cases at the
crossing of fast transistors, -40 C and high resistors, where the plan allowed
a load position x = V_ov / V_ds of 1.1. Both hold for the plan as written. The
design already clears them, as the runs named below show (extracted core,
made by make crossings and kept in runs/crossings).

The two cases are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - S1
     - serious
     - At x = 1.1 and a 0.51 V drop the loads sit 2.3 mV from saturation,
       about one sigma of the replica load's threshold mismatch, so about one
       part in ten would saturate and lose the IF common mode. Mismatch was
       sampled only at ss_cold.
     - Hold x at 1.2 or more at that crossing and sample mismatch there.
       With 160 / 2.5 um loads the design reads x = 1.45 at 1.98 V and
       1.44 at 1.62 V, and the least of 30 mismatch samples is 1.37.
     - oppoint and testmode with 30 samples at ff_cold_reshigh and
       ff_cold_reshigh_lowv: load_x, IF DC and the worse-state offset.
   * - S2
     - serious
     - The replica loop's margin is least where its load gain 1/(x - 1) is
       highest, at that crossing and not at ss_cold, and a two-pole estimate
       puts it near 27 degrees. The stability row ran only at the three
       locked corners.
     - Compensate for 45 degrees at that crossing and run the loops bench
       there. The design reads 63 degrees at 1.98 V.
     - loops bench at ff_cold_reshigh and ff_cold_reshigh_lowv.

3. Review of the first cut
--------------------------

The first cut was reviewed as netlists and waveforms and rerun at the three
corners, and the changed plan was read once more against the next step. The
findings and what covers each are listed in the following table. The figures
of the failing cases are those of the reviews, on the first-cut schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R15
     - serious
     - In mixing mode with no LO both quad gates settled at 0 V after a
       supply ramp, so all four switches were off and the input was
       unmatched. The startup row read only bias nets, and the mixer bench
       started from the TEST = 1 operating point.
     - With no LO the LO buffer rests with both gates high, the static end
       of make-before-break. Both gates low never occurs from the end of a
       1 us supply ramp on.
     - Project row idle_gates (idle bench, lower gate over VDD from the end
       of a 1 us supply ramp with no LO, every corner). The startup bench reads
       the RF nodes, the common sources and the IF common mode with the LO
       absent, and lorange mixes from the idle state.
   * - R16
     - serious
     - At ss_cold with an LO of 0.15 V peak per side the first inverter's
       gain was about 1, the gates drifted low and the mixer stopped mixing.
     - The buffer mixes make-before-break from 0.15 to 0.6 V peak per side
       at every corner.
     - lorange bench and the project rows gain_lo150 and gain_lo600 (gain of
       at least 10 dB at both LO levels, every corner), with the both-off
       time beside each gain.
   * - R17
     - serious
     - Powered up with the LO running, the core was still unbiased 400 ns
       after the ramp, and ss_cold took about 4 us. The row passed because it
       read only bias nets.
     - The figure covers the core nets with the LO present and absent. An
       inverter on the replica drain holds a pull-down on VBL until the
       replica load carries its current.
     - startup row at every corner over the bias nets, RF nodes, common
       sources and IF common mode.
   * - R18
     - minor
     - Replay devices in a sampled deck took mismatch draws ahead of the
       mixer's, so adding them moved the sampled offsets.
     - The sampled benches (oppoint, testmode) run the mixer deck without
       replay devices, and the replay in a companion deck fed with the
       recorded net voltages. Replay figures carry the replay devices' own
       draws.
     - runs/replay_independence.md (make replay_record): the 30 IF offset
       samples at ss_cold, with and without the replay, are the same.
   * - R19
     - minor
     - The IF pole was near 210 MHz at ff_hot on the schematic, close to the
       200 MHz bar before any wiring was drawn.
     - The IF pole bar holds at every corner on the extracted core.
     - Project row if_pole (testmode bench, RF nodes to IF pins) at every
       corner, and in the crossing records of make crossings.
   * - R20
     - serious
     - A row-end dummy sharing diffusion with a real device, gate on VSS,
       would be kept by LVS, so the clean core would fail and the layout
       fault could never turn a pass into a fail.
     - Dummies that the schematic does not list have drain, gate and source
       on one rail, on their own diffusion.
     - lvs of laimix_core passes, and the layout fault
       tests/faults/quad_dummy_on_gp.patch fails lvs.
   * - R21
     - serious
     - With the LO present the LO ripple on CSP, VBL and the IF common mode
       was wider than the 1 % band, so every net read as settling at the end
       of the window.
     - Each net is averaged over whole LO periods before the 1 % test, the LO
       input bias is the mean of the two self-biased nodes, and each segment
       takes its final value and time origin from its own event.
     - startup bench at every corner.
   * - R22
     - serious
     - An LO-present transient costs about 90 ms of CPU a nanosecond, so a
       20 us window would pass signoff's run limit.
     - Only the LO-absent ramp runs a long window. The LO-present ramp runs a
       short window at the 611 MHz band's LO, and a net not settled in it
       voids the run.
     - startup bench run time, recorded in the README with the CI wall time.

4. Review of the built specification
------------------------------------

The built specification was reviewed with the core drawn and extracted. The
findings and what covers each are listed in the following table; the failing
cases are those of the review.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R23
     - minor
     - The mixer and model benches read gain from 25 ns after TEST was
       released, while VBL settles with a time constant near 100 ns, so their
       gains could read about 0.1 dB high.
     - The mixer deck runs to 225 ns and the gain is read over the last two
       IF periods (125 to 225 ns). The gain over the two periods before
       (25 to 125 ns) is read too, and a run whose two windows differ by
       0.05 dB or more is void (benches/mixer_post.py). The model is judged
       on the settled figure.
     - mixer bench figures gain_1430_settling_db and gain_611_settling_db,
       model bench figure transistor_settling_db, at every corner of CI;
       tests/test_record.py plants a drifting record, which is refused.
   * - R24
     - minor
     - runs/crossings and runs/replay_independence.md were made before the
       reference drop moved to 0.42 V.
     - Both rerun on the final circuits with all four blocks drawn and
       extracted.
     - make crossings, make replay_record; each record names its netlists.
   * - R25
     - minor
     - The model's yield estimate read the IF offset about 30 % narrower than
       the 30 transistor samples: it modelled sinks, loads and followers only.
     - The common-gate devices and the switches are added with sensitivities
       from the operating point, and the estimate takes the worse of the two
       LOPOL states, as the samples do. The replica's OTA and the sinks'
       mirror move both sides together and are named as common-mode in the
       datasheet. At ss_cold the estimate's sigma is 5.13 mV against the
       samples' 5.35 mV, 4 % narrower, with all four blocks extracted.
     - model bench figures yield_offset_sigma_mv and
       samples30_offset_sigma_mv, printed side by side at every corner.
   * - R26
     - serious
     - CI on a clean clone took 33.6 minutes on 8 cores with the core alone
       extracted; the start-up bench's three runs took about 25 minutes each.
     - The start-up bench is a command bench that runs its four segments
       (ramp with the LO absent, ramp with the LO present, LO removed, LO
       restored) side by side, one thread each, and prints the worst beside
       each segment's figure. .ci/run prints its CPU time.
     - .ci/run's time line; README section 5 gives the core-minutes and wall
       time of each configuration from one named run.
   * - R27
     - minor
     - cells/laimix_load.sp explained its size by a 0.45 V drop, and the
       README listed runs/iip3_attempts.md twice.
     - Corrected.
     - Reading of cells/laimix_load.sp and README section 7.
   * - R34
     - minor
     - After a 20 ns supply ramp both gates were still low at its end, but
       the documents claimed idle_gates after any ramp.
     - The claim names the idle bench's 1 us ramp.
     - Datasheet section 5, README section 2.

5. Review of the plan beyond the specification
----------------------------------------------

The plan of the image-reject mode (laimix_ir) was reviewed before its first
cut. The findings and what covers each in this project are listed in the
following table; the failing cases are those of the review. The rows named
here are those of signoff/laimix_ir.toml, and a row that the first cut does
not meet stands in signoff/pending with its best figure.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R28
     - serious
     - A four-stage LO polyphase straight at LOP/LON leaves about 40 mV at
       each phase chain's input at ss_cold with 0.15 V at the pins, where
       laimix's own chain stops mixing.
     - laimix_lobuf_iq amplifies the LO on each side ahead of its polyphase,
       linearly (doc/failures.rst, notes 23 and 24), and a phase amplifier
       after each polyphase output lifts the LO again ahead of its chain.
     - irlodrive bench (ir_lo_drive, least amplitude at LOIP, LOIN, LOQP and
       LOQN at 508, 591, 1410 and 1532 MHz) and irmixer bench (ir_lorange),
       at every corner.
   * - R29
     - serious
     - An SB transmission gate in one path only costs 3 to 13 dB of image
       rejection through its series resistance.
     - laimix_ifpoly_iq carries a straight and a crossed switch pair in both
       paths, the I path's held straight, so both paths see the same
       resistance.
     - irr bench (ir_irr, ir_irr_sb) at every corner, irryield bench
       (ir_irr_yield) over 30 samples at ss_cold.
   * - R30
     - serious
     - An image read a few MHz away from the row's IF misreads the filter.
     - The irr bench reads the wanted and the image tone in separate runs at
       exactly the same IF, over whole periods of every tone
       (benches/image.py).
     - tests/test_image.py: an ideal receiver of known filter response
       (tests/decks/ideal_image_reject.sp) reads within 0.2 dB of its
       formula, and the image read at a 25 MHz IF differs by more than 1 dB.
   * - R31
     - serious
     - The gain budget counted 6 dB of polyphase combining where a passive
       polyphase gives at most 3 dB, and DC gain after the followers breaks
       the offset row.
     - The IF polyphase's impedance rises from stage to stage, and the output
       stage has no DC gain after the followers.
     - irmixer bench (ir_gain_1430 at ff_hot), irtestmode bench (ir_offset
       over 30 samples at ss_cold).
   * - R32
     - minor
     - Four polyphase stages with poles on the band edges hold only 30 to
       33.5 dB over the RC spread of the corners and crossings.
     - The IF polyphase's poles are spread from about 15 to 130 MHz.
     - irr bench at every corner; the crossings of laimix_ir are not run at
       the first cut.
   * - R33
     - minor
     - Two phase chains driven 3 % apart in amplitude came out 0.8 to 1.2
       degrees apart at ss_cold.
     - The LO polyphase drives the four chains through four matched phase
       amplifiers, whose outputs lie 180 to 510 mV over the corners and LO
       range on the schematic (irlodrive runs of the CI run of c30997d),
       well above the levels of the failing case, and the 1.5 degree
       LO budget covers amplitude matching.
     - irryield bench (ir_irr_yield, 30 mismatch samples at ss_cold).
