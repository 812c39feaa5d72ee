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

The source column says what was simulated. *Extracted* means the drawn core (rapmix_micro, rapmix_quad and rapmix_bias_core) from the netlists that Magic extracts from their layouts, capacitance only, with the IF amplifier, the test path and the bias replica loops as schematics with estimated wire loads; signoff's own table calls these runs "on the schematic" because three cells stay schematic. *Model* means the Verilog-A behavioural model with parameters fitted at that corner. Every figure was printed by the named bench in `make signoff` of this revision unless the run column names another command.

| Parameter | Min | Typ | Max | Unit | Limit | Source | Run |
|---|---|---|---|---|---|---|---|
| Conversion gain | 10.51 | 11.60 | 12.88 | dB | ≥ 7 | extracted | cg |
| Conversion-gain spread over the corners |  | 2.37 |  | dB | ≤ 3 | extracted | cg |
| Parked gain at 40 MHz | 15.86 | 16.15 | 16.95 | dB |  | extracted | cg |
| Worst S11, 0.4 to 2.5 GHz | −10.62 | −10.62 | −9.74 | dB | ≤ −9 | extracted | s11 |
| Input resistance at 100 MHz | 36.72 | 47.03 | 55.76 | Ω | 35 to 70 | extracted | rin_ohm, rapmix_micro configuration |
| Test-mode prediction less conversion gain, k = 0.933 | −0.40 | 0.00 | +0.88 | dB | ±1.5 | extracted | testmode, sequencer co-simulated |
| vb_cg replica loop phase margin | 59.2 | 59.6 | 64.0 | deg | ≥ 45 | extracted | bias_loop |
| Bias-current copy at sense into 0.9 V, ten samples a corner | 18.3 |  | 27.5 | µA | 16.5 to 30 | extracted | ib_copy_ua, rapmix_bias_core configuration |
| IIP3, two tones at 2.440 and 2.450 GHz, Pin at the rf pin |  | −4.95 |  | dBm | ≥ −8 | extracted, before the 4% change | iip3 (tt only) |
| Supply current, 1.8 V, 27 C, each process | 3.36 | 3.90 | 4.71 | mA | ≤ 8 | extracted | idd |
| IF amplifier differential phase margin | 74.6 | 74.6 | 78.1 | deg | ≥ 45 | extracted | tia_loop |
| IF amplifier common-mode phase margin | 85.6 | 85.9 | 87.4 | deg | ≥ 45 | extracted | tia_loop |
| Bias start-up, 95% of current after a 1 µs supply ramp | 2.36 | 2.97 | 4.31 | µs | ≤ 10 | extracted | startup |
| IF common mode settled after power-up, 100 pF coupling | 1.27 | 1.51 | 2.53 | µs | ≤ 10 | extracted | startup |
| IF common mode settled after power-up, tester's 100 nF | 4.3 | 8.6 | 17.7 | µs |  | extracted | startup |
| DSB noise figure, estimate from .noise with the quad parked | 14.85 | 15.71 | 17.57 | dB | ≤ 15 (stretch, missed) | extracted, before the 4% change | nf |
| LO-to-IF rejection, worst of 10 mismatch samples at tt |  | 46.80 |  | dB | ≥ 35 (stretch) | extracted, before the 4% change | loif |
| Model conversion gain less the transistors' | −0.16 | +0.25 | +0.39 | dB | ±0.5 | model against extracted, before the 4% change | model |

Rows marked "before the 4% change" were printed by the sign-off of the revision before the replica stack was widened by 4%, which lowered the branch current by about 4%. The other rows were printed by `signoff sim` on this revision's circuits, or, for the supply current, loop margins and start-up, by the unfinished clean-clone run of this revision. The mismatch rows of the sign-off (S11, conversion gain and its sigma, and prediction error, ten samples at every corner) are not quoted, because the clean-clone run of this revision did not finish in the time available.

The noise figure is an estimate, because ngspice has no periodic noise analysis and its devices are silent in transient. It is taken against the source resistor at 290 K with both gains referred to the source EMF, and it misses the specification's 15 dB stretch limit at tt, ss_hot and ff_cold.

## Model records

The long records use the Verilog-A model with the parameters that the model bench fitted at tt (`make model-records`). They come from the model, not from the transistors. The records and plots below were made with the model and bias before the matched bias and were not made again, so they describe the previous revision.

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

The test mode and the tester's readings are given in the Rapmix tester procedure. The prediction is CG_pred = k · (2/π) · ((A_p − A_n) − (B_p − B_n)) / (2 · V_rf) with k = 0.933, and a part passes at the gain limit of the tester procedure.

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
| rapmix_bias_core | 5932.5 | 528.5 |

Signal wiring is the extracted capacitance on each block's signal nets, each coupling counted once, without the isolated wells' area term, the capacitance between a MIM capacitor's plates and the capacitance between vdd and vss. The design notes give it net by net. Each drawn block passes DRC in the kit's KLayout deck and Magic's full rules and matches its schematic in netgen. Density and antenna rules are not run on the drawn blocks. rapmix_tia, rapmix_bias_ref and rapmix_test are not drawn yet.

![Drawn core](layout.png)

## Curves

![S11 against RF frequency at the four corners, extracted core, s11 bench](s11.png)

![Test-mode prediction error at each corner and mismatch sample, extracted core, testmode bench](testmode_error.png)
