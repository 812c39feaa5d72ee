# Rapmix

Rapmix is a wideband, inductorless CMOS Gilbert micromixer downconverter for the receive path of a sub-2.5 GHz transceiver, on SKY130 1.8 V devices. The RF input is single-ended and DC-coupled. A bisymmetric class-AB micromixer stage matches it to 50 Ω and splits the RF current into two phases, an NMOS quad commutates that current with a differential LO, and a resistive-feedback transimpedance amplifier drives the IF into 1 kΩ ‖ 1 pF. A constant-gm bias holds the input's 1/gm near 50 Ω over temperature. A test path parks the quad in either static state and brings the IF or a bias-current copy to a sense pin, so a low-frequency tester can predict the conversion gain.

```
              vb_cg        vlo_cm           vcm_ref, ib_tia       ib_copy, vpark
  rapmix_bias ──┬─────────────┬────────────────┬─────────────────────┐
                │             │                │                     │
  rf ──► rapmix_micro ─out_p,out_n─► rapmix_quad ─x_p,x_n─► rapmix_tia ─► if_p, if_n
                                      ▲       ▲ gate_p, gate_n          │
  lo_p, lo_n ─────────────────────────┘       │                         ▼
  test ──────────────────────────────► rapmix_test ◄────────────────────┘ ──► sense
  test, tck, rst_n ──► rapmix_seq ──► test_en, park_sel, mux1, mux0 ─┘  ──► done
```

The IP is the analog core rapmix_top (cells/) and the test sequencer rapmix_seq (rtl/), a small synchronous state machine on the tester clock.

## Pins

| Pin | Direction | Function |
|---|---|---|
| rf | in | Single-ended RF, DC-coupled to the input node. The board supplies the DC block. |
| lo_p, lo_n | in | Differential LO, 0 dBm from 50 Ω on each phase, terminated in 100 Ω across the pins and AC-coupled to the quad gates. |
| if_p, if_n | out | Differential IF for 1 kΩ ‖ 1 pF. |
| sense | analog | Test mux output, high impedance when the mux is off. |
| test | in | Enables the test path and the sequencer. Pulled low on chip, so an open pin leaves the mixer running. |
| tck | in | Tester clock, 50 MHz at most. |
| rst_n | in | Sequencer reset, active low. Pulled low on chip. |
| done | out | High when the test sequence has ended, gated by test. |
| vdd, vss | supply | 1.62 to 1.98 V. |

rapmix_seq drives the core's test_en, park_sel, mux1 and mux0 (mux[1:0]). The sequence and what the tester reads in each step are given in the Rapmix tester procedure.

## Results

Every row is judged with the drawn core extracted: rapmix_micro, rapmix_quad and rapmix_bias_core are simulated from the netlists that Magic extracts from their layouts (capacitance only), and the IF amplifier, the test path and the bias replica loops stay schematic with estimated wire loads. Because three cells are still schematic, signoff labels these figures "on the schematic" in its own table. Corners are those of the specification (tt 1.8 V 27 C; ss_hot ss 1.62 V 125 C; ss_cold ss 1.62 V −40 C; ff_cold ff 1.98 V −40 C; resistors and capacitors high at ss, low at ff).

The figures below are this revision's clean-clone `bash .ci/run` (values.csv of `make test`). Rows with samples give the range of their ten fixed-seed mismatch samples at each corner, and cg_sigma the sigma of the ten. The rows below the locked ones are the project's own.

| Row | Unit | Limit | tt | ss_hot | ss_cold | ff_cold | Bench |
|---|---|---|---|---|---|---|---|
| cg | dB | ≥ 7 | 11.75 | 10.99 | 11.22 | 12.37 | cg |
| s11 | dB | ≤ −9 | −10.67 | −10.04 | −9.92 | −10.76 | s11 |
| testmode | dB | −1.5 to 1.5 | 0.00 | 0.45 | −0.37 | −0.39 | testmode (co-simulated sequencer), k = 0.898 |
| idd | mA | ≤ 8 | 4.01 | 3.53 | 3.53 | 4.56 | idd, 1.8 V and 27 C at each process |
| tia_pm_dm | deg | ≥ 45 | 74.9 | 78.9 | 77.6 | 73.7 | tia_loop |
| tia_pm_cm | deg | ≥ 45 | 86.3 | 86.8 | 86.8 | 85.7 | tia_loop |
| bias_start | µs | ≤ 10 | 1.04 | 1.17 | 1.05 | 0.95 | startup |
| model_cg | dB | −0.5 to 0.5 | 0.28 | 0.17 | −0.14 | 0.42 | model |
| nf | dB | ≤ 15 (stretch) | 15.96 | 17.56 | 15.04 | 15.18 | nf, estimate |
| tia_start | µs | ≤ 10 | 1.48 | 1.67 | 2.23 | 1.27 | startup |
| bias_start_fast | µs | ≤ 2 | 1.04 | 1.17 | 1.05 | 0.95 | startup |
| bias_pm | deg | ≥ 55 | 62.4 | 66.3 | 67.9 | 63.7 | bias_loop |
| vlo_pm | deg | ≥ 45 | 68.3 | 90.5 | 100.8 | 69.7 | lo_loop |
| vpark_pm | deg | ≥ 45 (tt, ff_cold) | 70.4 |  |  | 71.6 | park_loop |
| vpark_clipped | dB | ≤ 0 (ss_hot, ss_cold) |  | −42.9 | −44.3 |  | park_loop, peak return ratio |
| core_amp_pm | deg | ≥ 45 | 74.0 | 71.1 | 75.9 | 71.7 | core_loop |
| park_high | V | ≤ 0.1 | 0.005 | 0.001 | 0.001 | 0.005 | testmode |
| park_low | V | ≤ 0.1 | 0.031 | 0.044 | 0.030 | 0.023 | testmode |
| idd_park | mA | ≤ 8 | 3.98 | 4.22 | 2.65 | 3.86 | testmode |
| seq_done |  | ≥ 0.9 | 1.00 | 1.00 | 1.00 | 1.00 | testmode |
| testmode_mismatch | dB | −1.5 to 1.5 | −0.19 to 0.14 | 0.41 to 0.53 | −0.48 to −0.28 | −0.67 to −0.17 | testmode_samples, ten samples |
| cg_mismatch | dB | ≥ 7 | 11.45 to 12.01 | 10.74 to 11.26 | 10.90 to 11.66 | 11.97 to 12.68 | testmode_samples, ten samples |
| cg_sigma | dB | ≤ 0.4 | 0.17 | 0.17 | 0.25 | 0.22 | testmode_samples, sigma of ten |
| s11_mismatch | dB | ≤ −9 | −10.75 to −10.58 | −10.19 to −9.91 | −10.14 to −9.72 | −10.80 to −10.65 | s11, ten samples |
| s11_tight | dB | ≤ −10 (pending) | −10.67 | −10.04 | −9.92 | −10.76 | s11 |
| s11_mismatch_tight | dB | ≤ −10 (pending) | −10.75 to −10.58 | −10.19 to −9.91 | −10.14 to −9.72 | −10.80 to −10.65 | s11, ten samples |

lo_if, the LO-to-IF rejection (stretch, ten samples at tt, loif bench), reads 47.05 to 51.25 dB against 35 dB. iip3 reads −4.92 dBm at tt with its IM3 and fundamental slopes inside their checks. model_cg reads −0.14 (ss_cold) to +0.42 dB (ff_cold). The sequencer rows read seq_bench 0, seq_reset 0, seq_route 0, seq_setup 5.14 ns and seq_hold 0.26 ns.

The startup bench also prints the IF settling time with the tester's 100 nF coupling, which has no row and which the tester procedure waits out. The tracking targets (Rin 42.5 to 53 Ω at every corner and sample, S11 of −10 dB, a spread of 1.0 dB) are missed after three recorded attempts and stand in `signoff/pending` with their best figures (design notes, Tracking): s11_tight and s11_mismatch_tight above, rin_mismatch below, and the goal cg_spread_tight_db at 1.38 dB (the locked spread goal, at most 3 dB, is met).

### Drawn blocks

Each drawn block has its own configuration of kind analog, judged by the same `make signoff`: zero DRC errors in the kit's KLayout deck and Magic's full rules, an LVS match in netgen, and one row on the block alone from a bench that runs the whole mixer around it, on the extracted layout.

| Block | Area (µm²) | Signal wiring (fF) | Row | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|---|---|---|
| rapmix_micro | 669.1 | 138.9 | rin_ohm, real input impedance at 100 MHz (Ω) | 35 to 70 | 46.22 | 53.00 | 52.96 | 38.85 |
| | | | rin_mismatch, the same over ten samples (Ω), pending | 42.5 to 53 | 44.70 to 47.23 | 51.56 to 54.04 | 50.71 to 54.29 | 37.27 to 39.82 |
| rapmix_quad | 3412.3 | 177.1 | lo_gate_db, LO at the gates over the LO pins at 2.4 GHz (dB) | ≥ −2 | −1.27 | −1.14 | −1.15 | −1.42 |
| rapmix_bias_core | 7116.8 | 777.9 | ib_copy_ua, copy current at sense in test step 1 at 1.8 V and 27 C, ten samples (µA) | 19.8 to 32.0 | 24.79 to 26.71 | 22.18 to 23.87 (ss) | | 27.57 to 29.73 (ff) |

ib_copy_ua is judged at the tester's condition at each process, against the window that `make tester-copy` derived on its own samples (Rapmix tester procedure). Signal wiring leaves out the isolated wells' area term, the capacitance between a MIM capacitor's plates and vdd to vss (`python3 doc/wiring.py build/extracted/CELL.spice`).

The planted faults are caught. Three are entries of the main configuration, signoff/rapmix.toml: `tests/faults/m2_width.patch` (M2 at a tenth of its width in the schematic and in the layout script) fails s11 at every corner, `tests/faults/tia_feedback_length.patch` (the IF amplifier's feedback resistors 0.5 µm long instead of 3.5 µm) fails cg_tt, the conversion gain at tt, and moves the model bench's rt_ohm and both of its conversion gains, and `tests/faults/seq_skip_b.patch` (the sequencer steps from A_n straight to done) fails seq_bench. The fourth is an entry of signoff/rapmix_quad.toml: `tests/faults/quad_drain_swap.patch` (one quad drain on the wrong IF net in the layout script) fails lvs. The drawn core is shown in doc/layout.png, made by `make plot` from the built layouts.

## Commands

The main job, the sign-off of every configuration in `signoff/`, after building the layouts from their scripts:

    make signoff

The tests, pytest on the measurement code and then the same sign-off:

    make test

Both install the Python packages in `requirements.txt` (numpy, scipy, pytest) first, build the layouts with Magic, compile the sequencer for co-simulation with Verilator (ngspice's vlnggen script) and compile the Verilog-A model with OpenVAF. `.ci/run` also installs make, patch and g++ from Debian and runs `make test`. The plots and the model's long records need matplotlib, which `make plot` and `make model-records` install from `doc/requirements.txt`.

`signoff` is a tool this project needs and does not contain. It must be on PATH, with ngspice 45, Magic, netgen, KLayout, Verilator, Icarus Verilog, OpenVAF, OpenROAD and Yosys, OpenROAD-flow-scripts under `$FLOW_HOME` and the sky130A kit under `$PDK_ROOT`. Only a run whose last line reads `SIGNOFF PASS` is signed off. The keys without a colon in `signoff/pending` are the project's own list and gate nothing: the nf stretch row, the power-down mode, the redrawn input stage, the three leaves not yet drawn, the tester's gain limit and the later LO balun. The keys with a colon are rows of the configurations that are run and missed: the tracking targets (rin_mismatch, s11_tight, s11_mismatch_tight and the goal cg_spread_tight_db), each with its best figure.

pytest keeps one listed miss (xfail): when a test-mode state change falls exactly on a measuring window's edge, the one time step that straddles it leaks into that window's amplitude. On the 10 µs steps of the stepped sources it was off by 0.02 mV against a 0.01 mV bound. On the sequencer's 6.4 µs steps the leak is 0.008 mV at most, so the case now passes (XPASS) and stays listed. The sequencer changes state 0.2 µs after each window ends.

While designing:

| Command | Does |
|---|---|
| `make sim-cg CORNER=ss_hot` | one bench at one corner |
| `make layout` | the three layouts, into build/layout/ |
| `make extract` | the three layouts extracted by `signoff extract` into build/extracted/, which tests/test_wells.py and doc/wiring.py read |
| `make headroom` | operating points and margins at the four corners, on the schematic (the bench probes devices by name) |
| `make crossings` | the shortest bench of each block, the start-up and the four bias loop benches at the crossings of the ranges, outside CI; it ends with status 1 where a row meets a crossing it was not meant for (design notes, Crossings) |
| `make tester-copy` | the bias copy with ten mismatch samples of its own (seed 2) at tt, ss and ff at the tester's condition, and measure.limits, which writes the tester's bias-copy window into build/tester-limits/copy.md; then the same samples at the specification's four corners for the record (outside CI, about 3 minutes on eight workers) |
| `make tester-limits` | the testmode sample deck with ten samples of seed 2 at tt, ss_hot, ss_cold, ff_cold and at the tester's condition for ss and ff, the bias copy as above, and measure.limits, which writes the tester's gain limit and bias-copy window into build/tester-limits/limits.md (outside CI) |
| `make cosim` | the sequencer compiled by Verilator for the testmode bench's d_cosim instance |
| `make sim-seq_sim` | the sequencer's bench and reset test, printing failures and unknown_outputs |
| `make sim-seq_flow` | the sequencer through the OpenROAD flow, printing route_violations, the worst slacks and the cell and tap areas |
| `make model` | the Verilog-A model compiled by OpenVAF into build/model/rapmix.osdi |
| `make sim-model CORNER=ss_hot` | the model bench at one corner: block runs, fit, model run and the transistor reference |
| `make model-records` | the model's long records at tt, their table in build/model/records and the three model plots in doc/ |
| `make plot` | doc/layout.png from the built layouts with KLayout, and the datasheet's S11 and test-mode plots from the last `make signoff` |

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | One subcircuit a block, and rapmix_top with the wire load and well estimates |
| layout/ | One Magic Tcl script a drawn block |
| benches/ | ngspice decks, one a bench, the shared source and load rig, and the configurations for the headroom, crossings and tester-limit runs |
| measure/ | Python measurements on numpy and scipy, run as the benches' post scripts |
| signoff/ | Copy of the locked limits, the configurations and the pending list |
| tests/ | pytest; cases/ for the project's own inputs, faults/ for planted bugs |
| model/ | The Verilog-A model, its decks, fit, command bench and long records |
| rtl/ | The test sequencer rapmix_seq in SystemVerilog |
| tb/ | The sequencer's Verilator bench, its Icarus reset test, the command bench that runs both, and the wrapper that the testmode bench co-simulates |
| flow/ | The sequencer's OpenROAD flow configuration, constraints and the command bench that runs it |
| doc/ | Datasheet, tester procedure, design review, design notes, plots and their scripts, and wiring.py, which tabulates the extracted wiring by net |

## Test-mode scale factor

The prediction's one constant k = 0.898 was fixed at tt on the extracted core of this revision, as the conversion gain over the prediction without k. With k = 0.933 and the park offset xkr at 6.8 µm the sample deck read `pred_err_db = 0.332` at tt, so k = 0.933 · 10^(−0.332/20). It is set once in `measure/testmode.py` and is not trimmed per part or per corner.

## Release run

`signoff run --release` was last run on the revision before the matched bias, where every configuration ended with SIGNOFF PASS. It was not run again on this revision, whose pending list is not empty (the tracking targets, the nf stretch row and the parts of the plan not built yet), so a release run would end open.

## CI time

The clean-clone `bash .ci/run` of this revision's final commit, with an empty HOME on an 8-core machine, took 1103 s (18.4 minutes) of wall time and 130.8 CPU-minutes, both printed by .ci/run, inside the budgets of 30 minutes and 150 CPU-minutes. The CPU time varies with the load on the host: the run before it, of the same circuits, benches and configurations (only documents differ), took 1396 s and 164.3 CPU-minutes, and the first run of this revision, before the sample deck's and loif's records were shortened, 1604 s and 192.5 CPU-minutes. The margin of 19 CPU-minutes is therefore smaller than that variation (design notes, CI time).
