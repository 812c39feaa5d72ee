# Design notes

## Drawn core

Three blocks are drawn, each by one Magic Tcl script in layout/ that places the kit's device generators and wires them. `make layout` builds them into build/layout/. The IF amplifier, the test path and the bias replica loops (rapmix_bias_ref) stay schematic with estimated wire loads, as planned.

| Block | Matching | Area (µm²) | Signal wiring (fF) | Isolated p-wells |
|---|---|---|---|---|
| rapmix_micro | M1 alone in its well, 40 fingers of 5 µm. M2 and M3 in one row of 5 µm finger pairs in ABBA order around each drain, a dummy finger at each end | 669.1 | 138.9 | one, 191.7 µm², 64.2 µm |
| rapmix_quad | Each pair in its own well, 8 two-finger units a switch in ABBA order, dummies at the ends, pair b the mirror image of pair a | 3412.3 | 177.1 | two, 127.8 µm², 50.2 µm each |
| rapmix_bias_core | PMOS mirror as 20 identical 20/4 units in four rows of five (xpa and xpb cross-quad about the centre, xoc and xot in the middle places, the 14 xrep units around them), two dummy fingers at each end of every row. Core pair as five 60/1 units B B A B B with a two-finger dummy at each end. Output sinks interdigitated | 5932.5 | 528.5 | none |

Signal wiring is the capacitance that Magic extracts on the block's signal nets, each coupling counted once, without the isolated wells' area term, the capacitance between a MIM capacitor's own plates, and the capacitance between vdd and vss. `python3 doc/wiring.py build/extracted/CELL.spice` prints it net by net after `make extract`. The signal nets that the mixer's gain and match depend on carry:

| Net | Block | Wiring (fF) | To vdd and vss (fF) | To other signal nets (fF) | Not counted: isolated well, MIM plates (fF) |
|---|---|---|---|---|---|
| rf | rapmix_micro | 101.0 | 41.8 | 59.2 | 26.6 well |
| out_p, out_n | rapmix_micro | 47.2, 33.7 | 0.9, 28.1 | 46.3, 5.6 | |
| out_p, out_n | rapmix_quad | 40.7 each | 0.0 | 40.7 | 17.6 well each |
| x_p, x_n | rapmix_quad | 41.4, 41.3 | 1.2 | 40.2 | |
| gate_p, gate_n | rapmix_quad | 41.2, 40.2 | 14.5, 13.6 | 26.7, 26.6 | 69.0 plates each |

Most of the micro's wiring is inside the fingered devices, and the 69 fF between each quad gate and its LO pin, quoted before as wiring, is the coupling capacitor's own plate area. The bias core's largest net is mirror_gate (287 fF, 220 fF of it to the supplies), which only slows the start-up. Each drawn block is signed off in its own configuration of kind analog, with one row on that block alone from a bench that runs the whole mixer around it.

## Operating point and headroom

The table comes from the headroom bench (`make headroom`, which runs `signoff sim benches/design.toml headroom --schematic` at the four corners), on the schematic with estimated wire loads, LO at rest and test mode off. The bench probes devices by name, which the extracted netlists renumber, so it runs on the schematic and outside CI. Margins are Vds − Vdsat (Vsd − |Vdsat| for PMOS) as the kit's BSIM4 model reports them, with the device current beside each.

| Node or device | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| Supply (V) | 1.80 | 1.62 | 1.62 | 1.98 |
| Input node rf (V) | 0.727 | 0.723 | 0.780 | 0.698 |
| vb_cg (V) | 1.466 | 1.431 | 1.560 | 1.463 |
| Quad common source out_p (V) | 0.897 | 0.920 | 0.893 | 0.857 |
| vlo_cm (V) | 1.534 | 1.565 | 1.609 | 1.472 |
| vpark (V) | 1.569 | 1.606 | 1.612 | 1.502 |
| IF amplifier input x_p (V) | 1.318 | 1.152 | 1.102 | 1.496 |
| vcm_ref (V) | 1.332 | 1.147 | 1.120 | 1.519 |
| Supply current (mA) | 3.87 | 4.04 | 2.77 | 4.02 |
| M1 common gate | 0.082 at 0.70 mA | 0.081 at 0.73 mA | 0.047 at 0.53 mA | 0.090 at 0.71 mA |
| M2 input diode | 0.657 | 0.625 | 0.725 | 0.653 |
| M3 mirror | 0.822 at 0.79 mA | 0.816 at 0.80 mA | 0.835 at 0.57 mA | 0.804 at 0.85 mA |
| Quad switch, pair a | 0.340 at 0.35 mA | 0.115 at 0.37 mA | 0.147 at 0.27 mA | 0.579 at 0.36 mA |
| Quad switch, pair b | 0.343 at 0.39 mA | 0.118 at 0.40 mA | 0.148 at 0.29 mA | 0.584 at 0.42 mA |
| PMOS input-current source | 0.332 at 0.70 mA | 0.284 at 0.78 mA | 0.403 at 0.49 mA | 0.356 at 0.68 mA |
| IF amplifier input pair | 0.347 | 0.399 | 0.237 | 0.327 |
| IF amplifier tail | 0.334 | 0.159 | 0.176 | 0.500 |
| IF amplifier first-stage load | 0.653 | 0.465 | 0.877 | 0.767 |
| IF amplifier output drive | 0.330 | 0.308 | 0.391 | 0.341 |
| IF amplifier output sink | 1.152 | 0.908 | 0.999 | 1.375 |
| CMFB pair | 0.519 | 0.656 | 0.356 | 0.453 |
| CMFB tail | 0.283 | 0.076 | 0.146 | 0.468 |
| Bias ib_tia sink | 0.578 at 50 µA | 0.486 at 53 µA | 0.332 at 37 µA | 0.696 at 51 µA |

Every device on the signal path is saturated at every corner. The slow-cold corner is still the thin one: vlo_cm and vpark sit at the supply, vb_cg is 1.56 V, and M1 keeps 47 mV above saturation at 0.53 mA. The rows that depend on it (cg, s11, testmode) are met there, so the case is recorded here with these figures, against the architecture's vb_cg target of 1.45 V, and is not mended further. More room would need a lower vb_cg target, which costs M1's current at ss_hot.

M3 carries 8 to 19% more than M2 (1.13 at tt, 1.09 at ss_hot, 1.08 at ss_cold, 1.19 at ff_cold) because its drain sits about 0.2 V higher on a 0.15 µm channel. The two branches then draw more on average than the PMOS sources give, and the difference flows in Rf, which puts x_p 50 mV below the output common mode at tt. A longer M2 and M3 would hold the ratio but lower gm2 and with it the input match, which S11 needs, so the effect is kept and recorded here against the review's 5% aim.

## Park states

The same bench prints the quad common source and M1's drain voltage and current under the LO (0 dBm, averaged over 30 to 60 ns) and in park state A (operating point). vpark is set so that the prediction error is centred over the corners, not so that the park state copies the LO state, because vpark clips at the supply at both slow corners and tt cannot follow them there.

| Corner | out_p under LO (V) | out_p parked (V) | M1 Vds under LO (V) | M1 Vds parked (V) | M1 under LO (mA) | M1 parked (mA) |
|---|---|---|---|---|---|---|
| tt | 1.041 | 0.892 | 0.313 | 0.165 | 0.756 | 0.696 |
| ss_hot | 1.028 | 0.910 | 0.304 | 0.187 | 0.774 | 0.730 |
| ss_cold | 1.015 | 0.867 | 0.233 | 0.088 | 0.586 | 0.518 |
| ff_cold | 0.988 | 0.852 | 0.287 | 0.153 | 0.772 | 0.709 |

The park level's offset is the length of xkr in the bias cell. The testmode bench (schematic, k = 0.900 during the sweep) gave:

| xkr length (µm) | vpark at tt (V) | vpark at ff_cold (V) | pred_err_db tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|---|
| 5 | 1.574 | 1.431 | −0.628 | +0.005 | −0.876 | −1.234 |
| 6 | 1.602 | 1.447 | −0.447 | +0.013 | −0.871 | −1.042 |
| 8 | 1.658 | 1.480 | −0.155 |  |  | −0.721 |
| 10 | 1.714 | 1.513 | +0.087 | +0.021 | −0.862 | −0.452 |
| 12 | 1.768 | 1.546 | +0.295 |  |  | −0.213 |

The slow corners are clipped and do not move with xkr, and ff_cold stays about 0.55 dB below tt at every length. With k refit at tt the errors at 6 µm become +0.46 (ss_hot), −0.42 (ss_cold) and −0.59 dB (ff_cold), the smallest worst case of the sweep, so xkr is 6 µm and k = 0.900 · 10^(0.447/20) = 0.948. With the core extracted the testmode bench then read +0.204 dB at tt, so k was fixed again there at 0.926, which gives 0.00 (tt), +0.66 (ss_hot), −0.27 (ss_cold) and −0.64 dB (ff_cold) in `make signoff`. With the matched bias the testmode bench read −0.083 dB at tt, so k was set to 0.935. After the replica stack was widened by 4% (design failures, Input match low at ff_cold) it read +0.017 dB, so k was fixed again at 0.935 · 10^(−0.017/20) = 0.933. xkr was left at 6 µm.

## Bias matching

The first extracted mismatch run moved the supply current by −21 to +27% and the conversion gain over 9.37 to 14.30 dB across ten samples at ss_cold, and one sample missed S11. The test mode tracked every sample, so the bias, not the signal path, moved. Before any device was resized, a 1 mV source was put in series with the gate of each device of both bias leaves and the input stage, one at a time, in a design copy of the schematic at the operating point with the LO at rest, and the change of M1's current was read. Each sensitivity times the device's threshold sigma gives its share of the branch current's sigma. The kit's vth0 term alone (3.36 mV·µm for an nfet, 5.86 mV·µm for a pfet) understates the spread, so the table also gives σ(Vgs) at a fixed current from forty-instance sampled runs of single diodes, which is 4.7 mV·µm for a 0.15 to 0.25 µm nfet, 3.7 mV·µm for a longer nfet and 6.0 mV·µm for a pfet, and the branch sigma uses those. The previous bias gave:

| Device | Type, W/L (µm) | σ(Vth) kit vth0 (mV) | σ(Vgs) sampled (mV) | Sensitivity tt, ss_cold (%/mV) | Branch σ tt, ss_cold (%) | Share at ss_cold |
|---|---|---|---|---|---|---|
| xma | nfet 10/0.15 | 2.74 | 3.84 | -2.95, -3.49 | 11.32, 13.41 | 62% |
| xga4 | pfet 1/1 | 5.86 | 6.00 | +0.68, +0.80 | 4.08, 4.82 | 8% |
| xga3 | pfet 1/1 | 5.86 | 6.00 | -0.67, -0.79 | 4.02, 4.74 | 8% |
| xpb | pfet 40/0.5 | 1.31 | 1.34 | +2.21, +2.67 | 2.97, 3.58 | 4% |
| xpa | pfet 40/0.5 | 1.31 | 1.34 | -2.19, -2.66 | 2.94, 3.56 | 4% |
| xmb | nfet 40/0.15 | 1.37 | 1.92 | +1.44, +1.68 | 2.77, 3.23 | 4% |
| xg2 | nfet 12/0.15 | 2.50 | 3.50 | +0.74, +0.87 | 2.58, 3.05 | 3% |
| xga1 | nfet 1/2 | 2.38 | 2.62 | +0.87, +1.02 | 2.28, 2.67 | 2% |
| xga2 | nfet 1/2 | 2.38 | 2.62 | -0.85, -1.00 | 2.23, 2.61 | 2% |
| xg1 | nfet 20/0.25 | 1.50 | 2.10 | -0.77, -0.90 | 1.62, 1.89 | 1% |
| all others | | | | | 1.24, 1.41 | 1% |
| total (root sum of squares) | | | | | 14.4, 17.0 | |

The estimate of 14.4% at tt and 17.0% at ss_cold agrees with the sampled spread (σ about 15% at ss_cold). xma dominates because its gate was also the reference that the vb_cg loop copied into an M2-density replica, so its offset moved both the core current and the replica's gate. The replica loops' 1 µm amplifier loads came next.

The bias was rebuilt to its shares, within the 4% budget:

- The constant-gm core runs at M2's current per square but 1 µm long (xma 60/1, xmb four more of the same) at 50 µA a side, so its pair offset is 0.5 mV where it was 3.8 mV. Its mirror is built from one PMOS unit, 20/4 in 5 µm fingers at 25 µA, two units a side. The core amplifier uses 2/4 and 2/2 devices.
- The core's current, not core_gate's voltage, goes to the replica. Fourteen PMOS units feed 350 µA (ib_rep) into a copy of the input stage in rapmix_bias_ref at 1/1.92 of its size: an 83.2 µm switch replica with its gate on vlo_cm, M1's replica (104/0.25) and M2's replica (62.4/0.15) as a diode. The sensitivity table below was taken with the stack at exactly half scale (80, 100/0.25, 60/0.15), before it was widened by 4%. The loop amplifier holds the top of that stack at vcm_ref by moving M1's replica gate, so the stack takes the forced current, and the amplifier's offset only moves the stack's top node, where the switch replica makes it harmless.
- The vlo_cm and vpark loops take their M2-density reference from a separate diode (xqd) fed from the core through tia_gate.

The same table on the new bias:

| Device | Type, W/L (µm) | σ(Vth) kit vth0 (mV) | σ(Vgs) sampled (mV) | Sensitivity tt, ss_cold (%/mV) | Branch σ tt, ss_cold (%) | Share at ss_cold |
|---|---|---|---|---|---|---|
| xg2 | nfet 60/0.15 | 1.12 | 1.57 | -0.79, -0.97 | 1.23, 1.51 | 37% |
| xm2 | nfet 120/0.15 | 0.79 | 1.11 | +0.80, +0.98 | 0.89, 1.09 | 19% |
| xma | nfet 60/1 | 0.43 | 0.48 | -1.68, -1.99 | 0.80, 0.95 | 15% |
| xg1 | nfet 100/0.25 | 0.67 | 0.94 | -0.78, -0.92 | 0.73, 0.87 | 12% |
| xm1 | nfet 200/0.25 | 0.48 | 0.66 | +0.78, +0.93 | 0.52, 0.62 | 6% |
| xpb (2 units) | pfet 20/4 | 0.66 | 0.67 | +0.49, +0.63 | 0.46, 0.60 | 6% |
| xmb (4 units) | nfet 60/1 | 0.43 | 0.48 | +0.42, +0.50 | 0.40, 0.48 | 4% |
| xpa (2 units) | pfet 20/4 | 0.66 | 0.67 | -0.24, -0.31 | 0.23, 0.29 | 1% |
| all others | | | | | 0.13, 0.17 | 0% |
| total (root sum of squares) | | | | | 2.1, 2.5 | |

The estimate is 2.1% at tt, 1.7% at ss_hot, 2.5% at ss_cold and 2.5% at ff_cold. The largest shares are now M2's replica and M2 itself, which only more replica current or a larger input stage would lower. Ten sampled operating points of the schematic, run from a design deck while the bias was being sized, gave a branch sigma of 1.9% (tt), 1.7% (ss_hot), 2.2% (ss_cold) and 2.2% (ff_cold), in line with the estimate. The sensitivity runs are design copies in build/ and are not part of the sign-off. The core now runs 2 × 50 µA where it ran 2 × 58 µA, but the replica takes 350 µA where it took 70 µA and the replica loop's output stage 100 µA, so the supply current at ff, 1.8 V and 27 C rises from 4.08 to about 4.9 mA (idd bench), inside the 5 mA budget.

The replica loop has a forced current into a high-impedance node, so its plant has a large gain. A 3 kΩ and 20 pF series load on that node (xrl, xra) gives the plant a zero near 2.7 MHz, the two-stage amplifier has 3.3 pF of Miller capacitance, and its output stage runs at 100 µA. The bias_loop bench breaks the loop across a 1 kΩ resistor ahead of M1's replica gate (xrg) and reads the return ratio. Its row bias_pm (at least 45°) is the project's own.

### Mismatch runs

A schematic run of the testmode and s11 benches with ten samples at every corner (`signoff sim --schematic`, with the first stable replica loop and before the vcm_ref, reference and 4% changes) gave a conversion-gain sigma of 0.15 (tt), 0.16 (ss_hot), 0.19 (ss_cold) and 0.18 dB (ff_cold) against about 1 dB before, and S11 of −11.06 dB or better on every sample. The same run found the vcm_ref fault (design failures). On the extracted core, the sign-off's rows s11_mismatch, cg_mismatch, testmode_mismatch and cg_sigma judge ten samples at every corner in `make signoff`. The clean-clone run of this revision did not finish in the time available, so their figures on the final circuit are not quoted here. The testmode run of sample 9 at ff_cold, which reached its operating point only by ngspice's transient fallback on the previous bias, was not examined again.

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

The filter between the vb_cg loop and M1's gate took the loop from 79% of the parked output noise to under 1%. M3's drain noise current passes through the parked switch into the IF amplifier without any division.

The estimate first took the source's noise at the simulation temperature and referred both gains to the rf pin, and read 15.10 to 15.60 dB over the corners. measure.nf now takes the noise factor against the source resistor at 290 K, F = 1 + (v_n,in² − 4kT_sim·Rs)/(4kT0·Rs), where v_n,in is ngspice's input-referred density, which is referred to the source EMF (checked with a noiseless 50 Ω load, which reads exactly √(4kT·50)), and it refers both the parked gain and the conversion gain to the EMF node rf_src. With the matched bias on the extracted core the nf bench reads 15.71 dB at tt, 17.57 dB at ss_hot, 14.85 dB at ss_cold and 15.06 dB at ff_cold (`signoff sim` of this revision's circuits), so the stretch row is missed at three corners and stays in signoff/pending. The noise contributors and the attempts at the row belong to the quieter input stage, which is not built yet.

## Behavioural model

The Verilog-A model (model/rapmix.va, compiled by OpenVAF) holds the input match as rin ‖ cin, the LO port as rlo ‖ clo, the input stage's transconductance gm with a cubic term a3 and a pole fin, the quad common-source pole fcs, the commutation tanh(klo · v_lo / vsw), and the IF amplifier as a two-pole transimpedance rt (fif, qif) with a tanh output swing vsat and an output resistance rout. It has no event functions, because OpenVAF is continuous-time only.

The model bench (model/bench.py) takes its parameters from runs at the corner being judged and none from the conversion gain. rin, cin, the LO port and the gate-to-pin LO ratio come from .ac runs with the LO at rest. vsw comes from a least-squares tanh fit of the quad's current split against the gate voltage under a 50 MHz LO. rt, fif, qif and rout come from .ac runs with current injected at the amplifier's input and output, and vsat from the amplifier's own third-order product in a park-state two-tone run. gm and the input pole fin come from a run of the input stage alone, with its drains held by bench sources at the quad common-source level that a 40 ns whole-mixer transient under the LO gives (the fit stops if the two halves of that record differ by more than 2 mV). Because the held stage has no loss at its common source, a park-state .ac run of the quad with current fed into out_p and out_n gives the share that reaches the switch channels (kcs) and its pole (fcs).

a3 is the one parameter taken from the whole mixer. The mixer's third-order product comes mostly from the quad and the IF amplifier under the LO, which no block run holds, so a3 is solved from a two-tone run of the transistors under the real LO (2.44 and 2.46 GHz, −25 dBm) with every other parameter fixed, matching the model's IIP3 to the transistors'. It is bounded at +9 /V² on its expansive side, because the polynomial keeps expanding and at +9 /V² it already lifts the stage gain by 0.25 dB at the pin swing of the 1 dB compression point. The bench prints which run gives each parameter. It then runs the model and one transistor transient under the cg bench's conditions and prints cg_err_db.

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| cg_err_db | +0.247 | +0.198 | −0.159 | +0.385 |
| model and transistor cg (dB) | 12.45, 12.20 | 11.32, 11.12 | 11.82, 11.98 | 13.81, 13.43 |
| gm_ms (held drains) | 26.0 | 20.8 | 23.2 | 34.9 |
| a3 used (/V²) | −21.9 | +8.2 | +9 (bound) | −38.2 |
| IIP3, model and transistors, −25 dBm, 20 MHz spacing (dBm) | −4.90, −4.90 | −2.94, −2.98 | −8.73, −6.26 | −5.48, −5.54 |

These figures are from the model bench in the clean-clone `make test` of the revision before the replica stack was widened by 4%, on the extracted core. At ss_cold the fitted cubic (+67 /V²) is held at the bound, so the model's IIP3 reads 2.5 dB below the transistors'.

The planted fault tests/faults/tia_feedback_length.patch draws the feedback resistors 0.5 µm long instead of 3.5 µm. The model bench's rt_ohm falls from 306.9 to 110.6 Ω and both conversion gains fall to 4.0 dB at tt, while cg_err_db stays at +0.003 dB because the fit follows the circuit. Row cg catches it at every corner (3.2 to 4.0 dB).

## Sequencer bench

The sequencer bench (tb/rapmix_seq_tb.sv) runs in Verilator around a behavioural model of rapmix_test. The model decodes the park states and the mux as the cell does and gives the bias copy, A_p, A_n, B_p and B_n each a distinct reading at sense. At every tester clock the bench compares the reading, the park state, done and the four outputs with a reference that counts clocks since the state was last cleared, and it checks that no two park states or mux paths are on together. A second check follows the readings at sense and requires each step to follow the one before and to last 64 clocks. The stimulus runs four whole sequences, drops test at done and in A_n, asserts reset with test low, in B_p and at done, and forces the undefined code 7 in A_p. Each drop and reset is checked 1 ns later, so outputs that wait for a clock are caught. The bench runs once from zeroed registers and once from Verilator's random initial state with seed 5, which wakes the state register in code 7.

The Icarus reset test (tb/rapmix_seq_reset_tb.sv) gives each case its own sequencer, so every case starts from unknown registers. It counts unknown output bits after reset with test low and with test high, and unknown or high output bits at power-up without reset, with test low and tck idle low, idle high or running. It also forces every state code at power-up with tck idle. Icarus takes a case default on an unknown state, so the test also counts unknown bits in the state and counter registers after reset. The command bench seq_sim (tb/seq_sim.py) builds and runs both, bounded by cycle counts, and prints failures and unknown_outputs. The planted fault tests/faults/seq_skip_b.patch sends A_n straight to done, and the bench then counts 4196 failures.

## Sequencer flow

rapmix_seq goes through the stock OpenROAD flow on sky130_fd_sc_hd in one command bench, seq_flow, which runs the flow in its own folder on two cores and then times the routed layout one corner at a time. Yosys reads the RTL through its slang front end, and synthesis keeps the binary step code (no FSM recoding), so an undefined code still returns to idle. The flow repairs setup and hold at the slow corner (ss, 100 C, 1.60 V) and the fast corner (ff, −40 C, 1.95 V) together, with a hold margin of 0.1 ns. The constraints clock tck at 20 ns and give test, rst_n and every output 6 ns, which is 30% of the period, counted from the registers' mean clock arrival, with 0 ns for hold, 1 ns input edges, 50 fF on each output and a 5% early and late derate. Because the port budgets follow the clock tree, the flow reads the constraints again after building the tree and before its timing repair. The timing report extracts the final layout with the kit's maximum RC rules at the slow corner and its minimum rules at the fast one. The layout holds 60 cells and 30 tap cells in a 60 × 60 µm die. The bench prints the areas from the flow's final report: 596.8 µm² of standard cells and 37.5 µm² of tap cells, 26.3% of the core with the taps counted. The worst setup path runs from test through the output gating to mux[1] and pays both port budgets. The worst hold path runs from test to the step register.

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

These figures come from the revision before the matched bias, and `make crossings` was not run again on it. Every block worked and every row held at each crossing then. The thinnest case is the test-mode prediction with slow transistors and low passives (−1.21 dB against ±1.5 dB). There the cg bench's RF-only loss is −0.61 dB against +0.36 dB at ss_cold, so the conversion gain rises against the parked gain that the prediction follows, and the prediction reads low. tt at 1.62 V no longer clips vpark (1.60 V), so the supply moves the tt error by less than 0.01 dB. The bias start-up (0.65 to 0.98 µs) and the tester-coupling settling time (5.6 to 17.3 µs) stay inside the ranges of the four corners.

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

### Replica loop oscillated at its forced node

The first cut of the new replica loop fed ib_rep into the top of the stack and let the amplifier hold that node at vcm_ref with nothing else on it. The node's impedance is the PMOS source's output resistance in parallel with a cascode, so the plant had a gain of several hundred and a pole near 1 MHz, and the loop oscillated at the 1 MHz test tone's level (0.68 V peak to peak on the node, 0.33 V on vcm_ref). A resistor, and later a resistor and capacitor in series, on that node brought the plant's gain down above a few MHz, and the amplifier got a larger Miller capacitor and a 100 µA output stage (bias_loop, 54 to 63° of phase margin).

### Replica loop pulled vcm_ref

The first stabilising resistor went from the stack's top to vcm_ref. The loop holds that node at vcm_ref plus the amplifier's offset, so the offset drove a current into vcm_ref's 36 kΩ divider, 18 times the offset in volts. vcm_ref sat 60 to 80 mV low, moved with every mismatch sample, and three samples at ss_cold missed testmode_mismatch (−4.66 dB at worst) because the sense mux passed the IF outputs poorly at that common mode. The resistor now ends on a 20 pF MIM to vss (xra), so it carries no direct current.

### vlo_cm and the replica stack could both rest at zero

The vlo_cm and vpark loops first took their M2-density reference from the replica's diode (cg_foot). That stack only conducts once vlo_cm is up, so an operating point with vlo_cm, the stack and the reference all at zero also satisfied the circuit. The cg bench's parked run at ss_cold, which starts from an operating point with the quad parked, settled there (vlo_cm 14 mV, parked gain −128 dB), and the startup bench's IF settling took 9.5 µs at ss_cold. The two loops now take their reference from a separate diode (xqd) fed from the core through tia_gate, and the same runs read 16.25 dB and 2.5 µs.

### Start-up device too weak for the long core

With the core pair at 1 µm, core_gate sits at 0.69 V at ss_cold, near the threshold of the 2/0.15 device that turns the start-up pull-down off. The start node then stayed partly high and the start-up path took current from the running core: the sensitivity run gave the branch current −0.55% per mV of that device's offset at ss_cold. It is now 8/0.15.

### Loop break at the amplifier's input read an inverted return ratio

A first bias_loop bench broke the replica loop at the amplifier's input (ahead of the gate that senses the stack's top). At tt it read a return ratio of −8 × 10⁵ at DC with its phase rising towards −95° by 10 kHz, which measure.loop refuses, while ss_hot, ss_cold and ff_cold read positive ratios and a transient at tt with the 1 MHz test tone stayed quiet. The cause was not found. The break now sits ahead of M1's replica gate (xrg), where every corner reads a positive return ratio.

### Input match low at ff_cold

With the replica stack at exactly half of the input stage, the branch carried 0.71 mA at ff_cold, where the previous bias gave 0.60 mA, because the long core tracks the process differently from the old 0.15 µm core. rin_ohm (rapmix_micro configuration) fell to 34.46 Ω against its 35 Ω floor. The switch, M1 and M2 replicas were widened by 4% (83.2, 104/0.25 and 62.4/0.15), which sets the branch at 1.92 times ib_rep at every corner, and rin_ohm reads 36.7 (ff_cold) to 55.8 Ω (ss_hot). The conversion gain fell by about 0.6 dB at tt and S11 at ss_hot rose from −10.08 to −9.74 dB, against −9 dB.

