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
     - Project row tia_start (startup bench, figure tia_settle_us). Met at tt and ff_cold.
       Pending at ss_hot and ss_cold, where the time goes to charging the board's 100 nF DC
       block at rf, not to a latch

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
     - The mismatch rows at tt and ss_cold never sample the vpark generator, which is clipped
       there. The 20 µs startup record is too short for the 100 nF tester figure.
     - low
     - The mismatch rows also run at ff_cold. The tester-coupling run records 40 µs.
     - Project rows testmode_mismatch and cg_mismatch; startup bench
