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

Every row is judged with the drawn core extracted: rapmix_micro, rapmix_quad and rapmix_bias_core are simulated from the netlists that Magic extracts from their layouts (capacitance only), and the IF amplifier, the test path and the bias replica loops stay schematic with estimated wire loads. Because three cells are still schematic, signoff labels these figures "on the schematic" in its own table. Each value was printed by the named bench in `make signoff` (`signoff run signoff/rapmix.toml`) of this revision, at the corners of the specification (tt 1.8 V 27 C; ss_hot ss 1.62 V 125 C; ss_cold ss 1.62 V −40 C; ff_cold ff 1.98 V −40 C; resistors and capacitors high at ss, low at ff).

| Row | Unit | Limit | tt | ss_hot | ss_cold | ff_cold | Bench |
|---|---|---|---|---|---|---|---|
| cg | dB | ≥ 7 | 12.81 | 11.87 | 12.11 | 12.14 | cg |
| s11 | dB | ≤ −9 | −10.79 | −10.49 | −10.33 | −10.76 | s11 |
| iip3 | dBm | ≥ −8 | −4.84 |  |  |  | iip3 |
| testmode | dB | −1.5 to 1.5 | 0.00 | 0.66 | −0.27 | −0.64 | testmode |
| idd | mA | ≤ 8 | 3.61 | 3.04 | 3.04 | 4.08 | idd |
| tia_pm_dm | deg | ≥ 45 | 79.61 | 88.05 | 81.38 | 73.77 | tia_loop |
| tia_pm_cm | deg | ≥ 45 | 88.63 | 89.26 | 88.87 | 85.03 | tia_loop |
| bias_start | µs | ≤ 10 | 0.77 | 0.91 | 0.79 | 0.70 | startup |
| tia_start | µs | ≤ 10 | 1.27 | 1.42 | 1.65 | 1.17 | startup |
| park_high | V | ≤ 0.1 | 0.002 | 0.000 | 0.000 | 0.002 | testmode |
| park_low | V | ≤ 0.1 | 0.032 | 0.044 | 0.030 | 0.023 | testmode |
| idd_park | mA | ≤ 8 | 3.52 | 3.58 | 2.32 | 3.04 | testmode |
| testmode_mismatch | dB | −1.5 to 1.5 | −0.24 to 0.08 |  | −1.01 to 0.08 | −1.05 to −0.39 | testmode, 10 samples |
| cg_mismatch | dB | ≥ 7 | 10.82 to 14.30 |  | 9.37 to 13.92 | 9.57 to 13.89 | testmode, 10 samples |
| nf | dB | ≤ 15 (stretch) | 15.21 | 15.60 | 15.10 | 15.10 | nf (estimate) |
| lo_if | dB | ≥ 35 (stretch) | 44.16 worst of 10 |  |  |  | loif |
| model_cg | dB | −0.5 to 0.5 | 0.01 | 0.31 | 0.12 | −0.01 | model, Verilog-A model less transistors |
| seq_bench | failures | ≤ 0 | 0 |  |  |  | seq_sim, one logic corner |
| seq_reset | unknown bits | ≤ 0 | 0 |  |  |  | seq_sim, one logic corner |
| seq_route | violations | ≤ 0 | 0 |  |  |  | seq_flow |
| seq_setup | ns | ≥ 0 | 5.14 |  |  |  | seq_flow, worst of ss_100C_1v60 and ff_n40C_1v95 |
| seq_hold | ns | ≥ 0 | 0.26 |  |  |  | seq_flow, worst of ss_100C_1v60 and ff_n40C_1v95 |

The goal cg_spread_db (highest less lowest conversion gain) is 0.94 dB against at most 3 dB. The idd row runs each process at 1.8 V and 27 C. The project's own rows are tia_start, the IF amplifier's power-up from 0 V on every node with the application's 100 pF RF coupling; park_high, park_low and idd_park, the quad gate levels against vpark and vss and the supply current in the park states; and testmode_mismatch and cg_mismatch, the test-mode prediction and the conversion gain of ten fixed-seed mismatch samples at tt, ss_cold and ff_cold, every sample judged. The stretch row nf is missed by 0.1 to 0.6 dB. It is an estimate from .noise with the quad parked, because ngspice has no periodic noise analysis.

The startup bench also prints the IF settling time with the tester's 100 nF coupling, tia_settle_tester_us, which has no row: 8.8 µs at tt, 15.8 at ss_hot, 17.3 at ss_cold and 3.8 at ff_cold. The cg bench prints the parked 40 MHz gain and the RF-only loss (parked gain less 3.92 dB less cg): 17.38 and 0.65 dB at tt, 17.14 and 1.35 dB at ss_hot, 16.38 and 0.36 dB at ss_cold, 16.05 and −0.01 dB at ff_cold.

### Drawn blocks

Each drawn block has its own configuration of kind analog, judged by the same `make signoff`: zero DRC errors in the kit's KLayout deck and Magic's full rules, an LVS match in netgen, and one row on the block alone from a bench that runs the whole mixer around it, on the extracted layout.

| Block | Area (µm²) | Wiring (fF) | Row | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|---|---|---|
| rapmix_micro | 669.1 | 203.9 | rin_ohm, real input impedance at 100 MHz (Ω) | 35 to 70 | 40.80 | 48.07 | 48.34 | 39.52 |
| rapmix_quad | 3412.3 | 404.8 | lo_gate_db, LO at the gates over the LO pins at 2.4 GHz (dB) | ≥ −2 | −1.27 | −1.17 | −1.15 | −1.42 |
| rapmix_bias_core | 2285.8 | 294.8 | ib_copy_ua, copy current at sense in test step 1 (µA) | 15 to 25 | 22.77 | 23.71 | 16.44 | 21.03 |

The planted faults are caught. Three are entries of the main configuration, signoff/rapmix.toml: `tests/faults/m2_width.patch` (M2 at a tenth of its width in the schematic and in the layout script) fails s11 at every corner, `tests/faults/tia_feedback_length.patch` (the IF amplifier's feedback resistors 0.5 µm long instead of 3.5 µm) fails cg at every corner and moves the model bench's rt_ohm and both of its conversion gains, and `tests/faults/seq_skip_b.patch` (the sequencer steps from A_n straight to done) fails seq_bench. The fourth is an entry of signoff/rapmix_quad.toml: `tests/faults/quad_drain_swap.patch` (one quad drain on the wrong IF net in the layout script) fails lvs. The drawn core is shown in doc/layout.png, made by `make plot` from the built layouts.

## Commands

The main job, the sign-off of every configuration in `signoff/`, after building the layouts from their scripts:

    make signoff

The tests, pytest on the measurement code and then the same sign-off:

    make test

Both install the Python packages in `requirements.txt` (numpy, scipy, pytest) first, build the layouts with Magic, compile the sequencer for co-simulation with Verilator (ngspice's vlnggen script) and compile the Verilog-A model with OpenVAF. `.ci/run` also installs make, patch and g++ from Debian and runs `make test`. The plots and the model's long records need matplotlib, which `make plot` and `make model-records` install from `doc/requirements.txt`.

`signoff` is a tool this project needs and does not contain. It must be on PATH, with ngspice 45, Magic, netgen, KLayout, Verilator, Icarus Verilog, OpenVAF, OpenROAD and Yosys, OpenROAD-flow-scripts under `$FLOW_HOME` and the sky130A kit under `$PDK_ROOT`. Only a run whose last line reads `SIGNOFF PASS` is signed off. The keys without a colon in `signoff/pending` are the project's own list and gate nothing: the nf stretch row, the power-down mode, the redrawn input stage, the three leaves not yet drawn and the later LO balun.

pytest keeps one listed miss (xfail): when a test-mode state change falls exactly on a measuring window's edge, the one time step that straddles it leaks into that window's amplitude. On the 10 µs steps of the stepped sources it was off by 0.02 mV against a 0.01 mV bound. On the sequencer's 6.4 µs steps the leak is 0.008 mV at most, so the case now passes (XPASS) and stays listed. The sequencer changes state 0.2 µs after each window ends.

While designing:

| Command | Does |
|---|---|
| `make sim-cg CORNER=ss_hot` | one bench at one corner |
| `make layout` | the three layouts, into build/layout/ |
| `make extract` | the three layouts extracted by `signoff extract` into build/extracted/, which tests/test_wells.py and doc/wiring.py read |
| `make headroom` | operating points and margins at the four corners, on the schematic (the bench probes devices by name) |
| `make crossings` | the shortest bench of each block at the crossings of the ranges, outside CI |
| `make tester-limits` | the testmode bench with ten mismatch samples at tt, ss_hot, ss_cold, ff_cold and at the tester's condition for ss and ff, the bias copy with ten samples at the four corners, and measure.limits, which writes the tester's gain limit and bias-copy window into build/tester-limits/limits.md (outside CI, about 35 minutes on eight workers) |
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

The prediction's one constant k = 0.933 was fixed at tt on the extracted core with the matched bias, as the conversion gain over the prediction without k. With k = 0.935 the testmode bench read `pred_err_db = 0.017` at tt, so k = 0.935 · 10^(−0.017/20). It is set once in `measure/testmode.py` and is not trimmed per part or per corner.

## Release run

`signoff run --release` was last run on the revision before the matched bias, where every configuration ended with SIGNOFF PASS. It was not run again on this revision, whose pending list is not empty (the nf stretch row and the parts of the plan not built yet), so a release run would end open.

## CI time

The last `bash .ci/run` in a fresh clone with an empty HOME took 1069 s of wall time for `make test` on an 8-core machine (854 and 1354 s in the two runs before, on the same circuits), with the model bench (about 2 minutes a corner), the sequencer's bench and flow (about 1 minute together) and four planted faults in the main configuration. On a 2-core machine, expect about four times as long.
