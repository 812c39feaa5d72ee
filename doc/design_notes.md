# Design notes

## Drawn core

Three blocks are drawn, each by one Magic Tcl script in layout/ that places the kit's device generators and wires them. `make layout` builds them into build/layout/. The IF amplifier, the test path and the bias replica loops (rapmix_bias_ref) stay schematic with estimated wire loads, as planned.

| Block | Matching | Area (µm²) | Wiring (fF) | Isolated p-wells |
|---|---|---|---|---|
| rapmix_micro | M1 alone in its well, 40 fingers of 5 µm. M2 and M3 in one row of 5 µm finger pairs in ABBA order around each drain, a dummy finger at each end | 669.1 | 203.9 | one, 191.7 µm², 64.2 µm |
| rapmix_quad | Each pair in its own well, 8 two-finger units a switch in ABBA order, dummies at the ends, pair b the mirror image of pair a | 3412.3 | 404.8 | two, 127.8 µm², 50.2 µm each |
| rapmix_bias_core | PMOS mirror as 26 single fingers, common-centroid with dummies. Core pair 1:4 in 5 µm two-finger units, D B B A B B D. Output sinks interdigitated | 2285.8 | 294.8 | none |

Most of the micro's wiring capacitance is inside the fingered devices (about 128 fF on rf), and most of the quad's is the MIM plates' fringe (69 fF from each gate to its LO pin) and 14 fF between the two gate nets. Each drawn block is signed off in its own configuration of kind analog, with one row on that block alone from a bench that runs the whole mixer around it.

## Operating point and headroom

The table comes from the headroom bench (`make headroom`, which runs `signoff sim benches/design.toml headroom --schematic` at the four corners), on the schematic with estimated wire loads, LO at rest and test mode off. The bench probes devices by name, which the extracted netlists renumber, so it runs on the schematic and outside CI. Margins are Vds − Vdsat (Vsd − |Vdsat| for PMOS) as the kit's BSIM4 model reports them, with the device current beside each.

| Node or device | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| Supply (V) | 1.80 | 1.62 | 1.62 | 1.98 |
| Input node rf (V) | 0.733 | 0.730 | 0.781 | 0.690 |
| vb_cg (V) | 1.476 | 1.445 | 1.562 | 1.448 |
| Quad common source out_p (V) | 0.921 | 0.947 | 0.896 | 0.817 |
| vlo_cm (V) | 1.566 | 1.605 | 1.613 | 1.420 |
| vpark (V) | 1.602 | 1.609 | 1.613 | 1.447 |
| IF amplifier input x_p (V) | 1.290 | 1.112 | 1.094 | 1.520 |
| vcm_ref (V) | 1.339 | 1.156 | 1.128 | 1.541 |
| Supply current (mA) | 3.44 | 3.61 | 2.34 | 2.88 |
| M1 common gate | 0.098 at 0.76 mA | 0.096 at 0.81 mA | 0.048 at 0.54 mA | 0.061 at 0.60 mA |
| M2 input diode | 0.661 | 0.629 | 0.726 | 0.647 |
| M3 mirror | 0.843 at 0.87 mA | 0.840 at 0.89 mA | 0.837 at 0.58 mA | 0.767 at 0.69 mA |
| Quad switch, pair a | 0.286 at 0.38 mA | 0.042 at 0.41 mA | 0.137 at 0.27 mA | 0.646 at 0.30 mA |
| Quad switch, pair b | 0.289 at 0.44 mA | 0.045 at 0.45 mA | 0.139 at 0.29 mA | 0.650 at 0.35 mA |
| PMOS input-current source | 0.364 at 0.66 mA | 0.329 at 0.74 mA | 0.414 at 0.46 mA | 0.342 at 0.56 mA |
| IF amplifier input pair | 0.355 | 0.410 | 0.238 | 0.311 |
| IF amplifier tail | 0.318 | 0.135 | 0.176 | 0.540 |
| IF amplifier first-stage load | 0.674 | 0.493 | 0.886 | 0.773 |
| IF amplifier output drive | 0.313 | 0.288 | 0.381 | 0.326 |
| IF amplifier output sink | 1.165 | 0.923 | 1.011 | 1.409 |
| CMFB pair | 0.498 | 0.632 | 0.337 | 0.390 |
| CMFB tail | 0.298 | 0.093 | 0.159 | 0.510 |
| Bias ib_tia sink | 0.587 at 48 µA | 0.497 at 50 µA | 0.339 at 35 µA | 0.719 at 43 µA |

Every device on the signal path is saturated at every corner. The slow-cold corner is still the thin one: vlo_cm and vpark sit at the supply, vb_cg is 1.56 V, and M1 keeps 48 mV above saturation at 0.54 mA. The rows that depend on it (cg, s11, testmode) are met there, so the case is recorded here with these figures, against the architecture's vb_cg target of 1.45 V, and is not mended further. More room would need a lower vb_cg target, which costs M1's current at ss_hot.

M3 carries 8 to 16% more than M2 (1.14 at tt, 1.10 at ss_hot, 1.08 at ss_cold, 1.16 at ff_cold) because its drain sits about 0.2 V higher on a 0.15 µm channel. The two branches then draw more on average than the PMOS sources give, and the difference flows in Rf, which puts x_p 50 mV below the output common mode at tt. A longer M2 and M3 would hold the ratio but lower gm2 and with it the input match, which S11 needs, so the effect is kept and recorded here against the review's 5% aim.

## Park states

The same bench prints the quad common source and M1's drain voltage and current under the LO (0 dBm, averaged over 30 to 60 ns) and in park state A (operating point). vpark is set so that the prediction error is centred over the corners, not so that the park state copies the LO state, because vpark clips at the supply at both slow corners and tt cannot follow them there.

| Corner | out_p under LO (V) | out_p parked (V) | M1 Vds under LO (V) | M1 Vds parked (V) | M1 under LO (mA) | M1 parked (mA) |
|---|---|---|---|---|---|---|
| tt | 1.060 | 0.915 | 0.326 | 0.183 | 0.820 | 0.762 |
| ss_hot | 1.020 | 0.904 | 0.289 | 0.175 | 0.842 | 0.799 |
| ss_cold | 1.012 | 0.867 | 0.229 | 0.087 | 0.593 | 0.525 |
| ff_cold | 0.952 | 0.811 | 0.259 | 0.120 | 0.663 | 0.596 |

The park level's offset is the length of xkr in the bias cell. The testmode bench (schematic, k = 0.900 during the sweep) gave:

| xkr length (µm) | vpark at tt (V) | vpark at ff_cold (V) | pred_err_db tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|---|
| 5 | 1.574 | 1.431 | −0.628 | +0.005 | −0.876 | −1.234 |
| 6 | 1.602 | 1.447 | −0.447 | +0.013 | −0.871 | −1.042 |
| 8 | 1.658 | 1.480 | −0.155 |  |  | −0.721 |
| 10 | 1.714 | 1.513 | +0.087 | +0.021 | −0.862 | −0.452 |
| 12 | 1.768 | 1.546 | +0.295 |  |  | −0.213 |

The slow corners are clipped and do not move with xkr, and ff_cold stays about 0.55 dB below tt at every length. With k refit at tt the errors at 6 µm become +0.46 (ss_hot), −0.42 (ss_cold) and −0.59 dB (ff_cold), the smallest worst case of the sweep, so xkr is 6 µm and k = 0.900 · 10^(0.447/20) = 0.948. With the core extracted the testmode bench then read +0.204 dB at tt, so k was fixed again there at 0.926, which gives 0.00 (tt), +0.66 (ss_hot), −0.27 (ss_cold) and −0.64 dB (ff_cold) in `make signoff`.

## Mismatch

The rows testmode_mismatch and cg_mismatch judge ten fixed-seed mismatch samples of the testmode bench at tt, ss_cold and ff_cold, with the core extracted. The prediction error stays within −1.05 to +0.08 dB, and the conversion gain within 9.37 to 14.30 dB. The gain spread follows the supply current, which in the park states moves from 1.84 to 2.95 mA over the ss_cold samples: the constant-gm core sets its current from about 67 mV across xrc, so the threshold mismatch of its 0.15 µm pair moves the whole bias, and the input stage and IF amplifier follow it. The prediction follows the same shift, because the parked gain moves with it, so no sample misses either row. A larger voltage across xrc would narrow the spread but needs the core pair at another current density than M2, and is not done.



## Noise

The nf bench with the quad parked, at tt on the schematic, with each generator's share of the output noise power at 40 MHz (ngspice .noise with a per-device summary, run on a copy of the nf bench):

| Source | Share |
|---|---|
| M3 mirror | 37.0% |
| IF amplifier input pair (both devices) | 19.6% |
| PMOS input-current sources (both) | 10.9% |
| M2 input diode | 10.1% |
| IF amplifier first-stage loads (both) | 5.4% |
| M1 common gate | 4.3% |
| The 50 Ω source | 4.3% |
| Feedback resistors (both) | 4.6% |
| vb_cg filter resistor | 0.2% |

The filter between the vb_cg loop and M1's gate took the loop from 79% of the parked output noise to under 1%. The stretch row nf (at most 15 dB) then reads 15.0 dB at tt on the schematic, and 15.10 to 15.60 dB over the corners with the core extracted (`make signoff`). M3's drain noise current passes through the parked switch into the IF amplifier without any division.

## Behavioural model

The Verilog-A model (model/rapmix.va, compiled by OpenVAF) holds the input match as rin ‖ cin, the LO port as rlo ‖ clo, the input stage's transconductance gm with a cubic term a3 and a pole fin, the quad common-source pole fcs, the commutation tanh(klo · v_lo / vsw), and the IF amplifier as a two-pole transimpedance rt (fif, qif) with a tanh output swing vsat and an output resistance rout. It has no event functions, because OpenVAF is continuous-time only.

The model bench (model/bench.py) takes every parameter from block runs at the corner being judged and none from the conversion gain. rin, cin, the LO port and the gate-to-pin LO ratio come from .ac runs with the LO at rest. The quad pole comes from the park-state admittance at the common source, and vsw from a least-squares tanh fit of the quad's current split against the gate voltage under a 50 MHz LO. rt, fif, qif and rout come from .ac runs with current injected at the amplifier's input and output, and vsat from the amplifier's own third-order product in a park-state two-tone run. gm and a3 come from a two-tone run at −25 dBm under the real LO, gm as the RF current into the quad read by ammeters. gm is taken under the LO because the quad common source, which is M1's drain, sits about 0.1 V higher than at LO rest, and that raises the gain by 0.2 to 0.6 dB. With gm from the LO-at-rest .ac the error reached −0.67 dB at ff_cold. The bench then runs the model and one transistor transient under the cg bench's conditions and prints cg_err_db.

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| cg_err_db | +0.006 | +0.312 | +0.118 | −0.007 |
| model and transistor cg (dB) | 12.82, 12.81 | 12.18, 11.87 | 12.22, 12.11 | 12.14, 12.14 |
| rin_ohm, cin_ff | 41.2, 639 | 48.6, 646 | 48.8, 660 | 40.0, 639 |
| vsw_mv | 131.7 | 196.9 | 108.3 | 103.9 |
| gm_ms | 25.6 | 21.7 | 22.3 | 27.8 |
| rt_ohm, fif_mhz | 306.9, 233 | 371.9, 182 | 343.6, 186 | 255.5, 281 |

These figures are from `signoff sim signoff/rapmix.toml model` at the four corners on the extracted core. The largest error is +0.31 dB at ss_hot, where the transistors lose about 0.3 dB more in the quad than tanh commutation and the park-state pole predict, most likely because the switches enter triode at the LO peak. The mixer's third-order product sits about 100 degrees from the in-phase position, which no memoryless cubic can hold, so a3 is fitted to its magnitude only. a3 comes out positive at both slow corners, where the park-state vsat predicts more distortion than the mixer shows under the LO. The model's IIP3 at tt is −4.54 dBm against the iip3 bench's −4.84 dBm on the transistors.

The planted fault tests/faults/tia_feedback_length.patch draws the feedback resistors 0.5 µm long instead of 3.5 µm. The model bench's rt_ohm falls from 306.9 to 110.6 Ω and both conversion gains fall to 4.0 dB at tt, while cg_err_db stays at +0.003 dB because the fit follows the circuit. Row cg catches it at every corner (3.2 to 4.0 dB).

## Sequencer bench

The sequencer bench (tb/rapmix_seq_tb.sv) runs in Verilator around a behavioural model of rapmix_test. The model decodes the park states and the mux as the cell does and gives the bias copy, A_p, A_n, B_p and B_n each a distinct reading at sense. At every tester clock the bench compares the reading, the park state, done and the four outputs with a reference that counts clocks since the state was last cleared, and it checks that no two park states or mux paths are on together. A second check follows the readings at sense and requires each step to follow the one before and to last 64 clocks. The stimulus runs four whole sequences, drops test at done and in A_n, asserts reset with test low, in B_p and at done, and forces the undefined code 7 in A_p. Each drop and reset is checked 1 ns later, so outputs that wait for a clock are caught. The bench runs once from zeroed registers and once from Verilator's random initial state with seed 5, which wakes the state register in code 7.

The Icarus reset test (tb/rapmix_seq_reset_tb.sv) gives each case its own sequencer, so every case starts from unknown registers. It counts unknown output bits after reset with test low and with test high, and unknown or high output bits at power-up without reset, with test low and tck idle low, idle high or running. It also forces every state code at power-up with tck idle. Icarus takes a case default on an unknown state, so the test also counts unknown bits in the state and counter registers after reset. The command bench seq_sim (tb/seq_sim.py) builds and runs both, bounded by cycle counts, and prints failures and unknown_outputs. The planted fault tests/faults/seq_skip_b.patch sends A_n straight to done, and the bench then counts 4196 failures.

## Sequencer flow

rapmix_seq goes through the stock OpenROAD flow on sky130_fd_sc_hd in one command bench, seq_flow, which runs the flow in its own folder on two cores and then times the routed layout one corner at a time. Yosys reads the RTL through its slang front end, and synthesis keeps the binary step code (no FSM recoding), so an undefined code still returns to idle. The flow repairs setup and hold at the slow corner (ss, 100 C, 1.60 V) and the fast corner (ff, −40 C, 1.95 V) together, with a hold margin of 0.1 ns. The constraints clock tck at 20 ns and give test, rst_n and every output 6 ns, which is 30% of the period, counted from the registers' mean clock arrival, with 0 ns for hold, 1 ns input edges, 50 fF on each output and a 5% early and late derate. Because the port budgets follow the clock tree, the flow reads the constraints again after building the tree and before its timing repair. The timing report extracts the final layout with the kit's maximum RC rules at the slow corner and its minimum rules at the fast one. The layout holds 60 cells and 30 tap cells in a 60 × 60 µm die, 597 µm² of cells at 26% of the core. The worst setup path runs from test through the output gating to mux[1] and pays both port budgets. The worst hold path runs from test to the step register.

| Figure | Slow | Fast | Worst |
|---|---|---|---|
| Setup slack (ns) | 5.14 | 7.06 | 5.14 |
| Hold slack (ns) | 0.86 | 0.26 | 0.26 |
| Routing violations |  |  | 0 |

ss_n40C_1v60 is slower than ss_100C_1v60 on this layout and gives 4.60 ns of setup slack instead of 5.14 ns.

## Test sequencer in the testmode bench

The testmode bench runs rapmix_seq itself. `make cosim` compiles rtl/rapmix_seq.sv with Verilator through ngspice's vlnggen script into build/cosim/rapmix_seq_cosim.so, and the deck loads it as a d_cosim instance. vlnggen reorders the ports of the module it wraps, so the wrapper tb/rapmix_seq_cosim.v gives it one input vector, {test, rst_n, tck}, and one output vector, {done, mux[1:0], park_sel, test_en}. ngspice maps the first node of each bracket to the vector's highest bit.

The tester clock comes from a 10 MHz pulse source with 1 ns edges through 1 kΩ, and test and rst_n through the rig's 1 kΩ. The input bridges switch at 30 and 70% of the supply with 0.2 ns delay, and the output bridges rise and fall in 0.3 ns, about a sky130_fd_sc_hd buffer's edge, into the rig's 1 kΩ ahead of rapmix_test's inputs. XSPICE's 1 ns default would have placed every control edge later than the cell library gives.

rst_n is released on a falling tck edge at 0.3 µs, so the steps start at 0.35 µs plus multiples of 6.4 µs and the park states A and B begin at 13.05 and 25.85 µs. The measuring windows sit 2.2 to 6.2 µs into each step, and measure/testmode.py refuses a record whose control pins are not at the expected code within a window. Against the stepped sources that the bench used before, the prediction error is unchanged to 0.01 dB at every corner (0.00, +0.66, −0.27 and −0.64 dB), and done reads high at the end of the record.

## Crossings

`make crossings` runs the shortest bench of each block once, outside CI, at the crossings of the specification's ranges, with the drawn core extracted and the mismatch samples left out (configuration benches/crossings.toml, which adds the corners to the sign-off configuration). Input stage: s11. Quad and the whole mixer: cg. IF amplifier: tia_loop. Bias: startup. Test path: testmode. The pred_err column was run again with the sequencer co-simulated (`signoff sim benches/crossings.toml testmode --samples 0` at the six corners) and moved by 0.01 dB at most; the other columns are from the run before, whose circuits are the same.

| Corner | Process | Supply (V) | Temp (C) | R and C | cg (dB) | s11 (dB) | pm_dm, pm_cm (deg) | tia_start (µs) | pred_err (dB) |
|---|---|---|---|---|---|---|---|---|---|
| ss_cold | ss | 1.62 | −40 | high | 12.11 | −10.33 | 81.4, 88.9 | 1.65 | −0.27 |
| ff_hot_low | ff | 1.62 | 125 | low | 12.80 | −10.59 | 85.8, 86.6 | 1.12 | +0.05 |
| ss_passive_low | ss | 1.62 | −40 | low | 11.84 | −10.43 | 70.9, 80.8 | 1.33 | −1.21 |
| ff_passive_high | ff | 1.98 | −40 | high | 12.82 | −10.42 | 83.6, 92.6 | 1.47 | −0.86 |
| tt_low | tt | 1.62 | 27 | typical |  |  |  |  | −0.04 |
| tt_high | tt | 1.98 | 27 | typical |  |  |  |  | −0.03 |

Every block works and every row holds at each crossing. The thinnest case is the test-mode prediction with slow transistors and low passives (−1.21 dB against ±1.5 dB). There the cg bench's RF-only loss is −0.61 dB against +0.36 dB at ss_cold, so the conversion gain rises against the parked gain that the prediction follows, and the prediction reads low. tt at 1.62 V no longer clips vpark (1.60 V), so the supply moves the tt error by less than 0.01 dB. The bias start-up (0.65 to 0.98 µs) and the tester-coupling settling time (5.6 to 17.3 µs) stay inside the ranges of the four corners.

## Design failures

### The kit's p-well to deep n-well diode stalls the transient
The isolated wells of M1 and the quad pairs were first modelled with `sky130_fd_pr__model__parasitic__diode_pw2dn`. Every transient with them stopped at the first step with "timestep too small". The wells are now fixed capacitors of the value that the diode model gives at the operating point, labelled as estimates. They sit in rapmix_top, because LVS refuses ideal elements in a drawn block, and since Magic extracts a p-well over deep n-well as an area capacitance of 120 aF/µm² with no perimeter term, each keeps only the diode model's value less Magic's term: 69.5 less 23.0 fF for M1's 191.7 µm² well, and 50.2 less 15.3 fF for each 127.8 µm² quad well, at the tt operating point.

### Pull-down devices invalid at the slow corner
The weak pull-downs on test and rst_n were drawn with L = 20 µm. At ss the kit's BSIM4 parameter check rejects that length, the operating point went singular and every bench failed at both slow corners. The pull-downs now use L = 10 µm, which gives about 3 µA.

### M1 starved by its own drain voltage
A diode-connected replica of M1 for vb_cg runs at Vds ≈ Vgs, while M1 in the mixer runs at about 0.15 V. Through the short-channel output conductance of a 0.15 µm device the input stage then carried 25% less than the replica's share. The bias cell now sets vb_cg by a loop that holds an M1 replica at M1's real drain voltage (on a switch replica biased from vlo_cm).

### IF amplifier could latch low at power-up
The amplifier's input common mode comes only from its outputs through Rf. With the outputs near 0 V the NMOS pair is below its range, the first stage rises and the PMOS output stage stays off. Two small bleeders pull the first stage down while the pair is off, so the output stage turns on. The startup bench starts every node of the mixer at 0 V and measures the output common mode (row tia_start).

### Start-up held up by the board's dc block
In the startup bench the IF common mode took 8 µs at tt and 16 µs at ss_cold to reach vcm_ref. The amplifier does not latch: the input stage must first charge the board's 100 nF dc block at rf to about 0.7 V, and while it does M1 draws more than the PMOS sources give, which pulls x_p and x_n down through Rf. Only the tester's 1 MHz tone needs 100 nF, so the startup bench now judges row tia_start with the application's 100 pF coupling (1.17 to 1.65 µs over the corners) and prints the settling time with the tester's 100 nF from a 40 µs record as tia_settle_tester_us (3.8 µs at ff_cold to 17.3 µs at ss_cold), which the tester procedure must wait out. Every other bench keeps 100 nF.

### Park states move the input stage's bias
With the quad parked, the on switch carries the whole branch current and its gate sat at the supply instead of vlo_cm. The quad common source moved (down at ss_cold, where M1 left saturation, up by about 0.5 V at ff_cold, where the short-channel output conductance of M1 and M3 raised the current), so the 1 MHz parked gain moved against the mixing gain, and the test-mode prediction missed at ss_cold (−1.80 dB) and ff_cold (+3.06 dB). The on gate now parks at vpark, generated in the bias cell by a replica of the on switch at the full branch current, and the off gate at vss. Where vpark clips at the supply (both slow corners), M1 at 200/0.25 µm and the quad switches at 80 µm keep the parked gain from following the stack. The errors are now within ±0.7 dB at every corner on the extracted core (Park states, above).

### vb_cg loop noise through M1's gate
The loop that drives vb_cg gave 79% of the parked output noise power at 40 MHz at tt, because M1's gate, with only 4 pF on it, passed the loop amplifier's noise straight to the input stage. A 40 kΩ res_high_po and a 6 pF MIM now sit between the loop and M1's gate (a 0.7 MHz pole), with the M1 replica ahead of the filter so that the loop still sets the level. The loop and filter now give 0.3% of that noise. The 6 pF at M1's gate is 11 Ω at 2.4 GHz, so the gate stays an RF ground (cg and s11 hold at every corner), and bias_start and tia_start still hold.

### Termination resistor refused by Magic's rules
The quad's 100 Ω termination was 5.73 × 0.5 µm. The kit's generator draws such a resistor with a 0.34 µm body, which Magic's full rules check against the 0.35 µm poly width limit (P+poly.1a). The KLayout deck passed it. The resistor is now 0.52 µm long (101 Ω).

### Bias-current copy low at ss_cold
The first drawn bias core gave 13.3 µA at the sense pin at ss_cold against the 15 µA floor of row ib_copy_ua (rapmix_bias_core configuration), because the constant-gm core's current falls to 40 µA there against 54 µA at tt. xoc was 3 × 4.57 µm, sized for 20 µA from a 58 µA core. It is now 4 × 4.125 µm, which centres the 16 to 24 µA spread over the corners in the tester's window.

### Planted M2 fault lost once the input stage was drawn
With rapmix_micro drawn, every bench simulates its extracted netlist, so the planted fault that dropped a digit from M2's width in the schematic no longer moved S11. The patch now also changes the layout script, where only the first of M2's twelve finger pairs is strapped as a diode, and the fault entry rebuilds that layout before the s11 row is run again.

### Scaled NMOS copies in the IF amplifier
A current mirror copy drawn at a different width or finger count missed its ratio by up to 20%, because the kit's model bins change with width and finger count. The amplifier's NMOS sources are repeated units of one size, and the 14:1 PMOS source mirror has a level-shift resistor so the reference device runs at the sources' Vsd.

### CMFB pair in triode at ss_cold
The PMOS first-stage loads need Vsg of about 1.2 V at ss_cold, which left the CMFB pair's drain too low. A 0.35 V lift between the CMFB pair's drain and the load gates keeps the pair saturated, with a replica on the reference side so the common mode still lands on vcm_ref.

### Model gain read at LO rest

The first fit took the input stage's transconductance from an .ac run with the LO at rest, and the model then read 0.67 dB below the transistors at ff_cold. Under the LO the quad common source, which is M1's drain, sits about 0.1 V higher than at rest, and M1's short channel turns that into current. gm is now read by ammeters at the quad's sources in a two-tone run under the real LO, and the error is +0.31 dB at worst (ss_hot).

### Synthesis recoded the step register

Yosys's FSM pass recoded rapmix_seq's 3-bit step register as one-hot (13 registers), which drops the RTL's return from the undefined code to idle. The flow now synthesises with -nofsm, which keeps the binary code and gives 9 registers.
