Design review
=============

The architecture was reviewed against the specification before any circuit was drawn, and the
plan was fixed as stated in the table. A second reading of the plan added case R1. Each case
names the bench, row or test that covers it. A case whose part is not built yet says so, and
its part is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - ss_cold, 1.62 V, LO at rest. With the quad's bodies on vss the LVT threshold rises by
       0.13 to 0.17 V, the quad common source falls below the input node and M1 leaves
       saturation.
     - high
     - Each quad pair sits in an isolated p-well tied to its common source. vlo_cm comes from a
       replica of M2, M1 and one switch at the switch current density.
     - Headroom table in the design notes; rows cg and s11 at ss_cold
   * - DR2
     - ss_cold and ss_hot, 1.62 V. M1's body effect adds 0.10 to 0.19 V, vb_cg starves its
       replica's current source, Rin rises to 67 to 90 Ω and cg loses up to 2.7 dB.
     - high
     - M1 sits in an isolated p-well tied to rf. Overdrives about 0.1 V. vb_cg at most 1.45 V
       at ss_cold.
     - Headroom table; rows cg and s11 at both slow corners
   * - DR3
     - The gain window used the whole spread and the whole test-mode limit. The RF-only losses
       (commutation, quad common-source pole, IF pole) do not cancel over corners and the 1 MHz
       test does not see them.
     - high
     - Each RF-only loss is budgeted at every corner, 1.4 dB total variation at most. The cg
       bench prints the parked 40 MHz gain beside the conversion gain.
     - Goal cg_spread_db, row testmode, figures parked_db and rf_loss_db of the cg bench
   * - DR4
     - ss_hot, 1.62 V. A PMOS source needs 0.39 to 0.45 V at 125 C and closes the IF
       amplifier's input window. A 0.1 mA source mismatch moves the input common mode by 36 mV.
     - medium
     - PMOS saturation voltage 0.25 V or less at ss_hot. vcm_ref is vdd less a PMOS
       saturation replica. The PMOS currents come from the input stage's reference.
     - Headroom table; rows tia_pm_dm, tia_pm_cm and cg at ss_hot
   * - DR5
     - Power-up with tck idle and rst_n floating. The sequencer's state register wakes at
       random and may park the quad for good.
     - medium
     - The test pin, pulled low on chip, gates every test output. rst_n is pulled low on chip.
       Undefined states decode as idle.
     - rapmix_test gates every park and mux output by test and pulls test and rst_n low.
       rapmix_seq gates its outputs by test and decodes code 7 as idle. Row seq_reset (Icarus
       power-up case without reset, test low, which must read test_en low) and row seq_bench
       (Verilator bench from a random initial state that wakes in code 7)
   * - DR6
     - A planted fault of M2 at half width does not fail s11 (Rin only reaches about 70 Ω).
     - high
     - The fault drops a digit from M2's width (a tenth).
     - Fault ``tests/faults/m2_width.patch``, which must fail row s11
   * - DR7
     - The noise estimate added only the ideal commutation term and read about 1.4 dB low.
     - medium
     - NF_DSB ≈ NF_parked + 20·log10(G_parked / CG) − 3.01 dB, with CG from a transient in the
       same deck.
     - nf bench (measure.nf)
   * - DR8
     - The LO-to-IF row judges every one of ten mismatch samples, but the plan budgeted the
       mean. The worst of ten lies about 6.7 dB below the mean.
     - medium
     - The worst of ten is budgeted at 38 dB, counting the M1 to M3 DC mismatch that the quad
       commutates to the LO frequency.
     - loif bench, ten fixed-seed samples, worst sample printed
   * - DR9
     - The model bench needs about 240 s a corner, not 150 s.
     - low
     - CI budget updated to 12 to 15 minutes on eight workers.
     - CI wall time recorded in the README (854 s with the model bench at about 2 minutes a
       corner)
   * - DR10
     - Rin of 70 Ω with 300 fF gives −13.4 dB at 2.5 GHz, not −14 dB.
     - low
     - S11 budget restated as −13 dB or better.
     - s11 bench
   * - DR11
     - Test mode, state A. A 100 Ω LO termination between the quad gates puts the supply across
       100 Ω when the gates are parked at opposite rails.
     - high
     - The termination sits across the lo_p and lo_n pins, ahead of the coupling capacitors.
       Only the 20 kΩ bias resistors reach the gates.
     - Project rows park_high, park_low and idd_park (testmode bench, both park states)
   * - R1
     - The IF amplifier can latch with its outputs low at power-up. Its input common mode
       comes only from its outputs through Rf, so with the outputs near 0 V the NMOS input pair
       is off and the second stage holds the outputs low. The startup row watched only the
       bias current.
     - high
     - Two bleeders pull the amplifier's first stage down while the input pair is off, so the
       output stage turns on. The startup bench starts every node of the mixer at 0 V and
       measures the output common mode, which must settle within 20 mV of vcm_ref in 10 µs.
     - Project row tia_start (startup bench, figure tia_settle_us), met at every corner with
       the application's 100 pF coupling (DR14)

The plan was revised for the corners, the mismatch rows and the drawn core, and read again
against the specification. Cases DR12 to DR17 come from that reading, and DR18 to DR21 from
one more reviewer who read only the specification and the revised plan.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR12
     - testmode at ss_cold (−1.80 dB) and ff_cold (+3.06 dB). Parking at the supply moves the
       quad common source away from its level under the LO, and M1's short channel turns that
       into gain, about 11 dB per volt of park level.
     - high
     - The on gate parks at vpark from the bias cell and the off gate at vss. vpark comes from a
       replica of the on switch at the full branch current, clipped at the supply. The quad
       switches are twice as wide (80 µm) and M1 is 200/0.25 µm, so the clipped corners move
       less. k fixed again at tt.
     - Row testmode at every corner; project row testmode_mismatch
   * - DR13
     - The vb_cg loop gave 79% of the parked output noise power at 40 MHz at tt, through M1's
       gate, which only 4 pF held.
     - medium
     - A 40 kΩ res_high_po and 6 pF MIM low-pass between the loop and M1's gate, with the M1
       replica ahead of it.
     - nf bench; the largest noise contributors at tt in the design notes; rows bias_start
       and tia_start
   * - DR14
     - tia_start at ss_hot (14.7 µs) and ss_cold (16.4 µs). The input stage charges the board's
       100 nF DC block at rf before the IF common mode can settle.
     - medium
     - The startup bench judges the application's 100 pF coupling and prints the settling time
       with the tester's 100 nF as a figure for the tester procedure.
     - Row tia_start; figure tia_settle_tester_us of the startup bench (17.3 µs at worst), and
       the 50 µs power-up wait of the tester procedure
   * - DR15
     - No row judged the test-mode prediction or the conversion gain part by part, although
       the prediction takes no per-part trim.
     - medium
     - Project rows with ten fixed-seed mismatch samples, every sample judged against the
       specification's limits.
     - Project rows testmode_mismatch and cg_mismatch
   * - DR16
     - The fixed well-junction capacitors inside rapmix_micro and rapmix_quad are ideal
       elements, which LVS refuses.
     - medium
     - The estimates moved to rapmix_top's wire-load list.
     - lvs of the drawn blocks
   * - DR17
     - M3 carries 10 to 15% more than M2 because its drain sits higher on a 0.15 µm channel,
       so the two phases are unequal.
     - low
     - Kept, with the effect measured and listed. A longer M2 and M3 would lower gm2 and the
       input match.
     - Headroom bench (make headroom) at every corner; the ratio is recorded in the design
       notes (1.08 to 1.16)
   * - DR18
     - vpark as vlo_cm plus the LO's full peak clips at tt and overshoots the matching level,
       and tt at 1.62 or 1.98 V moves the error by about ±1 dB with no row to see it.
     - high
     - vpark from a replica of the on switch, offset set by a sweep that centres the error
       over the corners. tt at 1.62 and 1.98 V added to the crossings.
     - Row testmode; crossings table in the design notes
   * - DR19
     - park_high judged the on gate's drop below vdd, which fails by design once vpark sits
       below the supply.
     - medium
     - park_high judges the on gate against vpark, with the same 0.1 V limit.
     - Project row park_high
   * - DR20
     - Magic extracts the isolated wells as area capacitance only, about a third of the kit's
       diode model, so S11 would read about 0.5 dB too good.
     - medium
     - rapmix_top keeps, for each drawn well, the diode model's value less Magic's term.
     - Rows s11 and cg on the extracted core
   * - DR21
     - The mismatch rows never sampled the vpark generator where it is generated. It is clipped
       at the supply at both slow corners and generated at tt and ff_cold. The 20 µs startup
       record is too short for the 100 nF tester figure.
     - low
     - The mismatch rows run at all four corners. The tester-coupling run records 40 µs.
     - Project rows testmode_mismatch and cg_mismatch; startup bench

The released design was read again against its netlists, layout scripts, benches and documents,
and the revised plan for matching and power-down by one more reviewer. Cases DR22 to DR35 and
DR39 come from those readings. DR27 and DR36 to DR38 belong to the power-down mode and the
quieter input stage, which are not built yet and stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR22
     - Mismatch sample 6 at ss_cold read S11 = −8.48 dB. Over ten samples the supply current
       moved −21 to +27% and the conversion gain spanned 9.4 to 14.3 dB at ss_cold, because
       the bias moved the whole input stage.
     - high
     - The bias was rebuilt from a mismatch table (design notes, Bias matching). The core runs
       1 µm long and feeds its current, not a gate voltage, to a half-scale replica of the
       switch, M1 and M2, whose loop sets vb_cg. Branch-current sigma 2.1 to 2.5% estimated.
     - Project rows s11_mismatch, cg_mismatch, testmode_mismatch and cg_sigma, ten samples
       at every corner
   * - DR23
     - The tester's 8.5 dB gain limit was not shown to guarantee 7 dB. ss_hot was never
       sampled and the tester's own error and test condition were not stated.
     - high
     - The tester procedure states its condition (1.8 V, 27 C) and derives the gain limit
       from the fall to the worst condition and the prediction error of each sample, with a
       tolerance factor for ten samples and the tester's ratio error.
     - ``make tester-limits`` (measure.limits), budget table in the tester procedure
   * - DR24
     - The 15 to 25 µA bias-copy window had no mismatch run behind it.
     - medium
     - The copy current is judged under ten samples against the window that the tester uses.
       The window now comes from the test condition on a seed of its own (DR41, DR48).
     - Row ib_copy_ua with samples, rapmix_bias_core configuration
   * - DR25
     - The startup bench could not fail if the bias stayed at zero current.
     - high
     - measure.settle requires the settled value to reach a floor (10 mV on core_source, 0.5 V
       on the IF common mode).
     - pytest case settle_dead (flat record at leakage level must fail); row bias_start
   * - DR26
     - The noise estimate took the source noise at the simulation temperature and referred
       both gains to the rf pin.
     - medium
     - F against the source at 290 K, both gains referred to the source EMF.
     - nf bench; pytest case with pin-to-EMF ratios of 0.45 and 0.43
   * - DR28
     - IIP3 came from one level with no slope check.
     - low
     - A second run 3 dB lower. The figure is refused unless the IM3 slopes are 3 ± 0.5 and
       the fundamental slopes 1 ± 0.1. The worse side is judged. Pin is the power at the rf pin.
     - iip3 bench; pytest cases for the slopes
   * - DR29
     - measure.loop took the first unity-gain crossing and its test expected 73.8° where a later
       crossing read about 51°.
     - low
     - The worst of all crossings, and the gain margin.
     - tia_loop and bias_loop; the two-crossing test case now expects 50.8°
   * - DR30
     - No row judged done. measure.cg skipped a missing parked record silently. measure.loif
       refused only an LO amplitude of exactly zero.
     - low
     - Row seq_done. measure.cg fails when the parked record it is given is missing.
       measure.loif refuses an LO amplitude below 63 mV, a tenth of the expected level.
     - Row seq_done; pytest cases in test_cg and test_loif
   * - DR31
     - LVS cannot see the deep n-well's tie to vdd. The bias mirror outputs used other finger
       widths than the reference. Matched rows had one dummy at each end.
     - low
     - A test reads each drawn block's extracted netlist and requires every isolated well's
       capacitance on vdd. The redrawn bias core uses one PMOS unit (20/4, 5 µm fingers) for
       every mirror device, with two dummy fingers at each end of every matched row.
     - tests/test_wells.py (case wells_untied must fail); row ib_copy_ua
   * - DR32
     - Stale documents, a sequencer area quoted from a run that does not print it, and wiring
       totals that include well and MIM-plate terms.
     - low
     - Documents corrected. seq_flow prints the cell and tap areas. Wiring is given per
       signal net.
     - README, datasheet, this table; seq_flow figures; doc/wiring.py
   * - DR33
     - The model's gm came from a whole-mixer run, and its cubic term was unbounded on the
       expansive side.
     - low
     - gm comes from an input-stage run with its drains held at the quad common-source level
       under the LO. The cubic is bounded. The design notes say which run gives each
       parameter.
     - Row model_cg; test_model
   * - DR34
     - The testmode run of sample 9 at ff_cold reached its operating point only by ngspice's
       transient fallback.
     - low
     - Examined on this revision: no testmode run, co-simulated or sample deck, needs the
       fallback. rapmix_test holds no latch and the sample deck starts in the idle step
       (design notes, Operating point of the test-mode runs).
     - testmode and testmode_samples at ff_cold, sample 9; run.log of every run
   * - DR35
     - A 3% budget from 16 µm² amplifiers still left about 5.4%, and the gain moves 0.08 to
       0.10 dB per percent, so a 0.3 dB sigma row would fail.
     - high
     - Mismatch table before sizing, every device sized to its share, a 4% budget and a 0.4 dB
       row. The core left M2's density and the replica became a separate half-scale stack.
     - Row cg_sigma; the mismatch table in the design notes
   * - DR39
     - The test-limit budget used figures that no bench produced and mixed coverages.
     - medium
     - The samples run at ss and ff at the test condition. Fall and error are taken per sample
       and together, with one tolerance factor.
     - ``make tester-limits``; the tester procedure's budget table

The matched bias was read again as a design review, with its rows against the runs' values and
its documents against the runs, and the revised Tracking, Test limits and CI-time paragraphs by
one more reviewer. Cases DR40 to DR51 come from those readings. The power-down part of DR47 and
DR51 (the wake-up bench) belongs to the power-down mode, which is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR40
     - s11_mismatch, cg_mismatch, testmode_mismatch, cg_sigma and ib_copy_ua had samples but
       no corners, so they were judged at tt only while the documents said every corner.
     - high
     - Each sampled row lists its corners. The four mismatch rows run at tt, ss_hot, ss_cold
       and ff_cold, ib_copy_ua at its test condition (DR41).
     - Rows s11_mismatch, cg_mismatch, testmode_mismatch and cg_sigma at four corners in
       values.csv of the clean-clone run
   * - DR41
     - The copy window was set at the specification's corners, while the tester sees parts at
       1.8 V and 27 C, where five of ten ff samples lay above 30 µA.
     - medium
     - The window comes from the copy at the test condition of each process (19.8 to
       32.0 µA), and the row judges the sign-off's samples there.
     - ``make tester-copy``; row ib_copy_ua with ``at = {vdd = 1.8, temp = 27}`` at tt,
       ss_hot and ff_cold
   * - DR42
     - The 1 µm core copied a current, not a gm, into the 0.15 µm replica. rin_ohm read 36.7
       to 55.8 Ω, the gain spread rose to 2.37 dB and the worst S11 to −9.74 dB.
     - high
     - The core moved to the input diode's length and finger width (120/0.15, K = 8). The
       input now follows the resistor (1.33 from highest to lowest corner): spread 1.38 dB,
       S11 −9.92 dB at worst. The 42.5 to 53 Ω window is not reached on the extracted input
       stage after three attempts (design notes, Tracking).
     - rin_ohm; rin_mismatch, s11_tight, s11_mismatch_tight and goal cg_spread_tight_db, in
       ``signoff/pending`` with their best figures
   * - DR43
     - Stale figures: xkr 4.8 µm where the notes said 6 µm, comment currents of xls and xks,
       the sensitivity table, a computed test-mode figure, the nf figures of the pending row.
     - low
     - The xkr sweep was rerun on this circuit (6.8 µm chosen, k = 0.898 fixed at tt with a
       run); the comment currents come from operating points; the sensitivity table was
       taken on the final core and stack; every quoted figure names its run.
     - Design notes (Park states, Bias matching, Bias loops); README and pending against
       values.csv
   * - DR44
     - make crossings was not rerun on the matched bias.
     - medium
     - Rerun on this revision, with the bias loops and the start-up at all six crossings.
     - ``make crossings``, recorded in the design notes (Crossings)
   * - DR45
     - S11 of −10 dB at ss_hot needs Rin of 53 Ω or less, and a gm loop set by a resistor
       makes Rin follow the resistor exactly.
     - high
     - Window 42.5 to 53 Ω at every corner and sample, the spread at 1.0 dB; no gm loop.
       Held by own rows; missed after three attempts, pending with best figures.
     - rin_mismatch, s11_tight, s11_mismatch_tight, goal cg_spread_tight_db
   * - DR46
     - A core at M2's density for its share of the matching budget needs 0.32 mA a side and
       puts the supply current at ff over the 5 mA budget.
     - medium
     - The core runs at M2's geometry but a thirteenth of its density (50 µA a side), with
       K = 8 and a 2.85 µm wide xrc for matching. Branch sigma 2.4 to 3.5% sampled.
     - Row idd (4.56 mA at ff, 1.8 V, 27 C); cg_sigma; the mismatch table
   * - DR47
     - The matched core started in 2.4 to 4.3 µs, slewing about 11 pF on mirror_gate with a
       1 µA amplifier, which leaves no room for the 5 µs wake-up.
     - medium
     - The core amplifier runs at 6 to 14 µA with 40/0.15 inputs, stabilised by xcx. start_us
       reads 0.95 to 1.17 µs at the corners and at most 1.28 µs at the crossings.
     - Row bias_start_fast (at most 2 µs); make crossings. The wake bench comes with the
       power-down mode
   * - DR48
     - A window set as mean ± 4.50 sigma of the same samples that the row judges can never
       fail, and moves with every revision.
     - medium
     - The window comes from make tester-copy on seed 2 and is recorded; the row judges the
       sign-off's own samples against it.
     - Row ib_copy_ua; tester procedure
   * - DR49
     - Every mismatch row at four corners costs about 222 CPU-minutes as the benches ran.
     - high
     - Samples run a sample deck with stepped control sources (agrees within 0.001 dB);
       steps lengthened only where paired runs at four corners moved no figure by more than
       0.02 dB; the feedback-resistor fault judged by cg_tt.
     - CI's cpu and wall time, printed by .ci/run and stated in the README
   * - DR50
     - The constant-gm core's amplifier, the vlo_cm loop and the vpark loop had no stability
       row.
     - medium
     - A loop-break bench for each. Where vpark clips at the supply the loop has no unity-gain
       crossing, and a row holds its peak return ratio below 1 there.
     - Rows core_amp_pm, vlo_pm, vpark_pm and vpark_clipped
   * - DR51
     - At the crossings bias_start read 6.22 µs and bias_pm 48.1 degrees.
     - medium
     - Faster core amplifier (DR47); the vb_cg loop's series load raised to 40 pF, three
       quarters of it to vdd. bias_pm 61.6° or more at corners and crossings, row at 55°.
     - Rows bias_pm and bias_start_fast; make crossings
