# Rapmix datasheet

Rapmix is a wideband, inductorless downconversion mixer for the receive path of a sub-2.5 GHz transceiver, built on SKY130 1.8 V devices. A bisymmetric class-AB micromixer stage takes the RF input single-ended, matches it to 50 Ω and splits its current into two opposite phases, so no balun is needed. An NMOS quad commutates that current with a differential LO, and a two-stage transimpedance amplifier with resistive feedback turns the IF current into a voltage for a 1 kΩ ‖ 1 pF load. A constant-gm bias holds the input's 1/gm near 50 Ω over temperature. A test path parks the quad in either static state and brings the IF output or a bias-current copy to a sense pin, and the on-chip sequencer rapmix_seq steps it under a tester clock, so a low-frequency tester can predict the conversion gain of each part.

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

## Pins

| Pin | Direction | Function |
|---|---|---|
| rf | in | Single-ended RF, DC-coupled to the input node. The board supplies the DC block (100 pF in the application). |
| lo_p, lo_n | in | Differential LO, terminated in 100 Ω across the pins and AC-coupled to the quad gates |
| if_p, if_n | out | Differential IF for 1 kΩ ‖ 1 pF |
| sense | analog | Test mux output, high impedance when the mux is off |
| test | in | Enables the test path and the sequencer. Pulled low on chip, so an open pin leaves the mixer running. |
| tck | in | Tester clock, 50 MHz at most |
| rst_n | in | Sequencer reset, active low. Pulled low on chip. |
| done | out | High when the test sequence has ended, gated by test |
| vdd, vss | supply | 1.62 to 1.98 V |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply voltage | 1.62 | 1.8 | 1.98 | V |
| Temperature | −40 | 27 | 125 | C |
| RF frequency | 0.4 |  | 2.5 | GHz |
| LO level, each phase from 50 Ω |  | 0 |  | dBm |
| IF load, differential |  | 1 kΩ ‖ 1 pF |  |  |
| Tester clock |  | 10 | 50 | MHz |

## Electrical characteristics

Min, typical and max are taken over the four corners of the specification: tt (1.8 V, 27 C), ss_hot (ss, 1.62 V, 125 C, resistors and capacitors high), ss_cold (ss, 1.62 V, −40 C, high) and ff_cold (ff, 1.98 V, −40 C, low). Typical is tt. Unless stated, the conditions are the bench conditions of the specification: LO at 2.40 GHz, RF at 2.44 GHz and −30 dBm from 50 Ω, IF at 40 MHz into 1 kΩ ‖ 1 pF.

The source column says what was simulated. *Extracted* means the drawn core (rapmix_micro, rapmix_quad and rapmix_bias_core) from the netlists that Magic extracts from their layouts, capacitance only, with the IF amplifier, the test path and the bias replica loops as schematics with estimated wire loads; signoff's own table calls these runs "on the schematic" because three cells stay schematic. *Model* means the Verilog-A behavioural model with parameters fitted at that corner. Every figure was printed by the named bench in the sign-off of this revision.

| Parameter | Min | Typ | Max | Unit | Limit | Source | Run |
|---|---|---|---|---|---|---|---|
| Conversion gain | 10.99 | 11.75 | 12.37 | dB | ≥ 7 | extracted | cg |
| Conversion-gain spread over the corners |  | 1.38 |  | dB | ≤ 3 | extracted | cg |
| Conversion gain over ten mismatch samples a corner | 10.74 |  | 12.68 | dB | ≥ 7 | extracted | testmode_samples |
| Conversion-gain sigma over ten samples, each corner | 0.17 |  | 0.25 | dB | ≤ 0.4 | extracted | testmode_samples |
| Worst S11, 0.4 to 2.5 GHz | −10.76 | −10.67 | −9.92 | dB | ≤ −9 | extracted | s11 |
| Worst S11 over ten mismatch samples a corner | −10.80 |  | −9.72 | dB | ≤ −9 | extracted | s11 |
| Input resistance at 100 MHz | 38.85 | 46.22 | 53.00 | Ω | 35 to 70 | extracted | rin_ohm, rapmix_micro configuration |
| Test-mode prediction less conversion gain, k = 0.898 | −0.39 | 0.00 | +0.45 | dB | ±1.5 | extracted | testmode, sequencer co-simulated |
| The same over ten mismatch samples a corner | −0.67 |  | +0.53 | dB | ±1.5 | extracted | testmode_samples |
| Bias-current copy at sense into 0.9 V, 1.8 V and 27 C, ten samples at tt, ss and ff | 22.18 |  | 29.73 | µA | 19.8 to 32.0 | extracted | ib_copy_ua, rapmix_bias_core configuration |
| IIP3, two tones at 2.440 and 2.450 GHz, Pin at the rf pin |  | −4.92 |  | dBm | ≥ −8 | extracted | iip3 (tt only) |
| Supply current, 1.8 V, 27 C, each process | 3.53 | 4.01 | 4.56 | mA | ≤ 8 | extracted | idd |
| IF amplifier differential phase margin | 73.7 | 74.9 | 78.9 | deg | ≥ 45 | extracted | tia_loop |
| IF amplifier common-mode phase margin | 85.7 | 86.3 | 86.8 | deg | ≥ 45 | extracted | tia_loop |
| vb_cg replica loop phase margin | 62.4 | 62.4 | 67.9 | deg | ≥ 55 | extracted | bias_loop |
| vlo_cm loop phase margin | 68.3 | 68.3 | 100.8 | deg | ≥ 45 | extracted | lo_loop |
| vpark loop phase margin, tt and ff_cold (clipped at the slow corners, peak return ratio −42.9 dB or lower) | 70.4 | 70.4 | 71.6 | deg | ≥ 45 | extracted | park_loop |
| Constant-gm core amplifier phase margin | 71.1 | 74.0 | 75.9 | deg | ≥ 45 | extracted | core_loop |
| Bias start-up, 95% of current after a 1 µs supply ramp | 0.95 | 1.05 | 1.17 | µs | ≤ 10 (project row ≤ 2) | extracted | startup |
| IF common mode settled after power-up, 100 pF coupling | 1.27 | 1.48 | 2.23 | µs | ≤ 10 | extracted | startup |
| IF common mode settled after power-up, tester's 100 nF | 4.1 | 8.6 | 17.4 | µs |  | extracted | startup |
| DSB noise figure, estimate from .noise with the quad parked | 15.04 | 15.96 | 17.56 | dB | ≤ 15 (stretch, missed) | extracted | nf |
| LO-to-IF rejection, worst of 10 mismatch samples at tt |  | 47.05 |  | dB | ≥ 35 (stretch) | extracted | loif |
| Model conversion gain less the transistors' | −0.14 | +0.28 | +0.42 | dB | ±0.5 | model against extracted | model |

Every figure was printed by the clean-clone `bash .ci/run` of this revision (its `make test`), from values.csv of each configuration. The sampled rows judge ten fixed-seed mismatch samples at each of the four corners; the bias copy judges its samples at the tester's condition of 1.8 V and 27 C at each process.

The noise figure is an estimate, because ngspice has no periodic noise analysis and its devices are silent in transient. It is taken against the source resistor at 290 K with both gains referred to the source EMF, and it misses the specification's 15 dB stretch limit at every corner.

## Model records

The long records use the Verilog-A model with the parameters that the model bench fitted at tt (`make model-records`). They come from the model, not from the transistors. The records and plots below were made with the model and bias before the matched bias and were not made again, so they describe an earlier revision.

| Record | Value | Limit | Result | Source |
|---|---|---|---|---|
| Lowest conversion gain, RF 0.4 to 2.5 GHz, IF 40 MHz | 12.79 dB | ≥ 7 dB | met | model |
| Conversion gain at 0.4 GHz | 13.55 dB |  |  | model |
| IIP3, −30 dBm tones 10 MHz apart | −4.54 dBm | ≥ −8 dBm | met | model |
| Lowest IIP3, tone spacing 1 to 50 MHz | −4.72 dBm | ≥ −8 dBm | met | model |
| Input 1 dB compression point, available power | −12.47 dBm |  | recorded | model |

IIP3 against tone spacing reads −4.28, −4.31, −4.46, −4.54, −4.67 and −4.72 dBm at 1, 2, 5, 10, 20 and 50 MHz. The iip3 bench gives −4.84 dBm on the transistors at 10 MHz spacing.

![Conversion gain against RF frequency, model fitted at tt](model_cg_freq.png)

![Output and IM3 power against input power, model fitted at tt](model_power.png)

![IIP3 against tone spacing, model fitted at tt](model_iip3_spacing.png)

## Test mode and sequencer

The test mode and the tester's readings are given in the Rapmix tester procedure. The prediction is CG_pred = k · (2/π) · ((A_p − A_n) − (B_p − B_n)) / (2 · V_rf) with k = 0.898. The tester's gain limit is not derived for this revision (tester procedure), so no part may be released on it yet.

| Parameter | Value | Unit | Limit | Source | Run |
|---|---|---|---|---|---|
| Sequencer bench failures | 0 |  | 0 | RTL, Verilator | seq_sim |
| Unknown output bits after reset | 0 |  | 0 | RTL, Icarus | seq_sim |
| Routing violations | 0 |  | 0 | routed layout | seq_flow |
| Worst setup slack at 20 ns, slow and fast corners, 5% derate | 5.14 | ns | ≥ 0 | routed layout | seq_flow |
| Worst hold slack, slow and fast corners, 5% derate | 0.26 | ns | ≥ 0 | routed layout | seq_flow |
| Standard-cell area, sky130_fd_sc_hd, without tap cells | 596.8 | µm² |  | routed layout | seq_flow |
| Tap-cell area | 37.5 | µm² |  | routed layout | seq_flow |

## Layout

| Block | Area (µm²) | Signal wiring (fF) |
|---|---|---|
| rapmix_micro | 669.1 | 138.9 |
| rapmix_quad | 3412.3 | 177.1 |
| rapmix_bias_core | 7116.8 | 777.9 |

Signal wiring is the extracted capacitance on each block's signal nets, each coupling counted once, without the isolated wells' area term, the capacitance between a MIM capacitor's plates and the capacitance between vdd and vss. The design notes give it net by net. Each drawn block passes DRC in the kit's KLayout deck and Magic's full rules and matches its schematic in netgen. Density and antenna rules are not run on the drawn blocks. rapmix_tia, rapmix_bias_ref and rapmix_test are not drawn yet.

![Drawn core](layout.png)

## Curves

![S11 against RF frequency at the four corners, extracted core, s11 bench](s11.png)

![Test-mode prediction error at each corner and mismatch sample, extracted core, testmode bench](testmode_error.png)
