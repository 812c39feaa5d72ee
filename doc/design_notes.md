# Design notes

## Drawn core

Three blocks are drawn, each by one Magic Tcl script in layout/ that places the kit's device generators and wires them. `make layout` builds them into build/layout/. The IF amplifier, the test path and the bias replica loops (rapmix_bias_ref) stay schematic with estimated wire loads, as planned.

| Block | Matching | Area (µm²) | Signal wiring (fF) | Isolated p-wells |
|---|---|---|---|---|
| rapmix_micro | M1 alone in its well, 40 fingers of 5 µm. M2 and M3 in one row of 5 µm finger pairs in ABBA order around each drain, a dummy finger at each end | 669.1 | 138.9 | one, 191.7 µm², 64.2 µm |
| rapmix_quad | Each pair in its own well, 8 two-finger units a switch in ABBA order, dummies at the ends, pair b the mirror image of pair a | 3412.3 | 177.1 | two, 127.8 µm², 50.2 µm each |
| rapmix_bias_core | PMOS mirror as 20 identical 20/4 units in four rows of five (xpa and xpb cross-quad about the centre, xoc and xot in the middle places, the 14 xrep units around them), two dummy fingers at each end of every row. Core pair in two equal rows, each a two-finger dummy, 48 xmb fingers, xma's 12 fingers, 48 xmb fingers and a two-finger dummy, so each row holds half of every device about one centroid. Amplifier inputs as four four-finger cells A B B A between dummies, loads as one M O O M row. Output sinks interdigitated | 7116.8 | 777.9 | none |

Signal wiring is the capacitance that Magic extracts on the block's signal nets, each coupling counted once, without the isolated wells' area term, the capacitance between a MIM capacitor's own plates, and the capacitance between vdd and vss. `python3 doc/wiring.py build/extracted/CELL.spice` prints it net by net after `make extract`. The signal nets that the mixer's gain and match depend on carry:

| Net | Block | Wiring (fF) | To vdd and vss (fF) | To other signal nets (fF) | Not counted: isolated well, MIM plates (fF) |
|---|---|---|---|---|---|
| rf | rapmix_micro | 101.0 | 41.8 | 59.2 | 26.6 well |
| out_p, out_n | rapmix_micro | 47.2, 33.7 | 0.9, 28.1 | 46.3, 5.6 | |
| out_p, out_n | rapmix_quad | 40.7 each | 0.0 | 40.7 | 17.6 well each |
| x_p, x_n | rapmix_quad | 41.4, 41.3 | 1.2 | 40.2 | |
| gate_p, gate_n | rapmix_quad | 41.2, 40.2 | 14.5, 13.6 | 26.7, 26.6 | 69.0 plates each |

Most of the micro's wiring is inside the fingered devices, and the 69 fF between each quad gate and its LO pin, quoted before as wiring, is the coupling capacitor's own plate area. The bias core's largest nets are mirror_gate (280 fF, 215 fF of it to the supplies), which only slows the start-up, and core_drain (240 fF, most of it to core_source inside the xmb rows). Each drawn block is signed off in its own configuration of kind analog, with one row on that block alone from a bench that runs the whole mixer around it.

## Operating point and headroom

The table was taken on the revision before the constant-gm core moved to the input diode's geometry and was not run again on this one. It comes from the headroom bench (`make headroom`, which runs `signoff sim benches/design.toml headroom --schematic` at the four corners), on the schematic with estimated wire loads, LO at rest and test mode off. The bench probes devices by name, which the extracted netlists renumber, so it runs on the schematic and outside CI. Margins are Vds − Vdsat (Vsd − |Vdsat| for PMOS) as the kit's BSIM4 model reports them, with the device current beside each.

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

The park level's offset is the length of xkr in the bias cell, swept on this revision with the sample deck's nominal run (`signoff sim signoff/rapmix.toml testmode_samples --corner tt,ss_hot,ss_cold,ff_cold --samples 0` in copies of the tree that differ only in xkr, and the co-simulated testmode bench for 4.8 µm), extracted core, k = 0.933 during the sweep. The last four columns give the errors with k refit at tt for each length.

| xkr length (µm) | pred_err_db tt | ss_hot | ss_cold | ff_cold | Refit: ss_hot | ss_cold | ff_cold | Worst |
|---|---|---|---|---|---|---|---|---|
| 3.8 | −0.185 | +0.684 | −0.069 | −0.629 | +0.870 | +0.117 | −0.444 | 0.870 |
| 4.8 | +0.013 | +0.772 | −0.049 | −0.419 | +0.759 | −0.062 | −0.432 | 0.759 |
| 5.8 | +0.182 | +0.777 | −0.044 | −0.232 | +0.595 | −0.226 | −0.413 | 0.595 |
| 6.8 | +0.332 | +0.779 | −0.041 | −0.059 | +0.447 | −0.373 | −0.391 | 0.447 |
| 7.8 | +0.470 | +0.781 | −0.038 | +0.102 | +0.311 | −0.508 | −0.368 | 0.508 |
| 8.8 | +0.598 | +0.782 | −0.036 | +0.255 | +0.184 | −0.635 | −0.343 | 0.635 |

Both slow corners clip vpark at the supply, so they barely move with xkr, while tt and ff_cold rise together. 6.8 µm gives the smallest worst case, with ss_hot above and both cold corners below, so xkr is 6.8 µm (the cell had 4.8 µm, where the notes of an earlier revision said 6 µm). k was then fixed again at tt from the 6.8 µm run: k = 0.933 · 10^(−0.332/20) = 0.898. The co-simulated testmode bench with that k reads +0.000 (tt), +0.447 (ss_hot), −0.373 (ss_cold) and −0.391 dB (ff_cold) (`signoff sim signoff/rapmix.toml testmode testmode_samples s11 park_loop lo_loop --corner tt,ss_hot,ss_cold,ff_cold`, this revision). The history of k: 0.900 on the first schematic, 0.926 on the first extracted core, 0.935 and 0.933 on the 1 µm matched core, 0.898 now.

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

The bias was first rebuilt to its shares with a core 1 µm long (xma 60/1, xmb four units) that copied its current into a half-scale replica stack. That core matched (2.1% at tt) but no longer tracked the input's gm over process (Tracking, below), so it was rebuilt once more at M2's own length and finger width.

The core pair now runs at M2's length and finger width: xma is 120/0.15 µm in 5 µm fingers and xmb is eight units of the same, at 50 µA a side, which is a thirteenth of M2's current per micron. The PMOS mirror keeps its 20/4 µm units at 25 µA (two a side, fourteen into ib_rep, one each for xoc and xot), so the replica still receives 350 µA. xrc is a 2.85 µm wide res_high_po of about 1.4 kΩ, which holds 55 to 95 mV over the corners. The core amplifier's inputs xca1 and xca2 are 40/0.15 µm in xma's fingers (6 to 14 µA over the corners) and its loads xca3 and xca4 are 8/1 µm.

| Device | Size (µm) | Reason |
|---|---|---|
| xma | 120/0.15, 24 fingers of 5 | M2's bin, so the core's gm follows M2's over process; 1.1 mV of sampled σ(Vgs) |
| xmb1 to xmb8 | 120/0.15 each | K = 8 gives about 1.5% of core current per mV of pair offset, against 3.3 to 4.2% at K = 2 |
| xrc | res_high_po 2.85/10.75 | at w = 1 µm the contact heads carried 36% of the value and their mismatch alone gave 2% of branch current |
| xca1, xca2 | 40/0.15, 8 fingers of 5 | mirror of xma, slews mirror_gate in about 1 µs |
| xca3, xca4 | 8/1, 2 fingers of 4 | load at 6 to 14 µA |
| xcx1, xcx2 | res_high_po 0.35/6.5 each, about 16 kΩ in all | core_drain to core_gate, sets the second pole of the amplifier loop above its crossing |
| xcb | res_high_po 1/2, about 1.3 kΩ | loop break between amp_out and mirror_gate for the core_loop bench |
| xsu2 | 16/0.15 | start-up pull-down sensing core_gate, which sits 0.56 to 0.67 V |
| xsu3 | 1/0.15 on amp_out | pulls mirror_gate through xcb at power-up |

The core's current, not core_gate's voltage, goes to the replica. Fourteen PMOS units feed 350 µA (ib_rep) into a copy of the input stage in rapmix_bias_ref at 1/1.92 of its size: an 83.2 µm switch replica with its gate on vlo_cm, M1's replica (104/0.25) and M2's replica (62.4/0.15) as a diode. The loop amplifier holds the top of that stack at vcm_ref by moving M1's replica gate, so the stack takes the forced current, and the amplifier's offset only moves the stack's top node. The vlo_cm and vpark loops take their M2-density reference from a separate diode (xqd) fed from the core through tia_gate.

The sensitivity table was taken as before: a 1 mV source in series with the gate of each device (for a group, with every unit's gate at once) in a design copy of micro_rin with the schematic input stage, and the change of M2's current read at the operating point. The branch sigma of a group of n units is its sensitivity times one unit's sampled σ(Vgs) over √n. xrc's line takes the kit's body mismatch (2.06%·µm) and contact-head mismatch (6.3%·√µm for each head) and the branch's change for 1% of its value.

| Device | Type, W/L (µm) | σ(Vth) kit vth0 (mV) | σ(Vgs) sampled (mV) | Sensitivity tt, ss_cold (%/mV) | Branch σ tt, ss_cold (%) | Share at ss_cold |
|---|---|---|---|---|---|---|
| xma | nfet 120/0.15 | 0.79 | 1.11 | -1.24, -1.56 | 1.37, 1.73 | 28% |
| xg2 | nfet 62.4/0.15 | 1.10 | 1.54 | -0.81, -1.00 | 1.25, 1.53 | 22% |
| xm2 | nfet 120/0.15 | 0.79 | 1.11 | +0.81, +1.00 | 0.90, 1.11 | 12% |
| xca1 | nfet 40/0.15 | 1.37 | 1.92 | +0.40, +0.47 | 0.76, 0.90 | 8% |
| xg1 | nfet 104/0.25 | 0.66 | 0.92 | -0.81, -0.96 | 0.75, 0.89 | 7% |
| xca2 | nfet 40/0.15 | 1.37 | 1.92 | -0.35, -0.42 | 0.67, 0.81 | 6% |
| xm1 | nfet 200/0.25 | 0.48 | 0.66 | +0.81, +0.96 | 0.54, 0.64 | 4% |
| xmb (8 units) | nfet 120/0.15 | 0.79 | 1.11 | +1.19, +1.52 | 0.47, 0.60 | 3% |
| xrc | res_high_po 2.85/10.75 | 0.52% of R | | -1.12, -1.13 per % of R | 0.58, 0.58 | 3% |
| xpb (2 units) | pfet 20/4 | 0.66 | 0.67 | +0.76, +1.03 | 0.36, 0.49 | 2% |
| xca4 | pfet 8/1 | 2.07 | 2.12 | +0.16, +0.23 | 0.34, 0.48 | 2% |
| xca3 | pfet 8/1 | 2.07 | 2.12 | -0.14, -0.20 | 0.30, 0.43 | 2% |
| all others | | | | | 0.17, 0.24 | 1% |
| total (root sum of squares) | | | | | 2.7, 3.3 | |

The estimate is 2.7% at tt and 3.3% at ss_cold, with xrc. Ten sampled operating points of the same design copy (seeds 1 to 10, as the sign-off's samples) give a branch sigma of 2.88% (tt), 2.39% (ss_hot), 3.52% (ss_cold) and 3.46% (ff_cold), within the 4% budget. The largest core terms are xma and the amplifier's inputs. Before xrc was widened, the same samples gave 3.88, 3.43, 4.46 and 4.42%, which is how the resistor's share was found (design failures).

### Mismatch runs

Every sampled row runs its ten fixed-seed samples at all four corners. The clean-clone run of this revision (values.csv of `make test`, extracted core) gave:

| Corner | pred_err_db over samples (dB) | cg_db over samples (dB) | Sigma of cg_db (dB) | s11_max_db over samples (dB) |
|---|---|---|---|---|
| tt | −0.189 to +0.144 | 11.45 to 12.01 | 0.175 | −10.75 to −10.58 |
| ss_hot | +0.406 to +0.535 | 10.74 to 11.26 | 0.170 | −10.19 to −9.91 |
| ss_cold | −0.479 to −0.277 | 10.90 to 11.66 | 0.255 | −10.14 to −9.72 |
| ff_cold | −0.674 to −0.170 | 11.97 to 12.68 | 0.216 | −10.80 to −10.65 |

testmode_mismatch, cg_mismatch, cg_sigma and s11_mismatch are met at every corner. The tighter S11 target of the tracking budget (−10 dB) is missed on 16 of the 40 samples (Tracking).

## Tracking

The architecture's sweep had found a 0.15 µm core below M2's density at a ratio of 1.23 between the highest and lowest corner. That sweep ran with M2 from its schematic. With the extracted input stage the same geometry reads 1.33 to 1.35, and no geometry that was tried reaches the 1.247 that the window 42.5 to 53 Ω allows. The extracted M2 is 24 separate 5 µm devices, and the kit scales each device's corner shift of vth0 by its own width and area (by 1.545 for a 5/0.15 µm finger against 1.375 for one 120/0.15 µm device), so the extracted M2 moves further over process than its schematic. That is the likely cause; the extracted wiring was not separated from it.

Sweeps of the core on a design copy of micro_rin with the extracted input stage (the current into ib_rep unchanged, xrc retuned each time for 47 Ω at tt):

| Core | tt | ss_hot | ss_cold | ff_cold | Highest over lowest |
|---|---|---|---|---|---|
| 1 µm core of the previous revision | 47.03 | 55.76 | 51.79 | 36.72 | 1.52 |
| 60/0.15 a side, K = 2, 5 µm fingers | 46.97 | 53.83 | 53.82 | 40.37 | 1.333 |
| 30/0.15, K = 2 | 47.00 | 54.64 | 53.83 | 40.40 | 1.353 |
| 240/0.15, K = 2 | 46.99 | 53.24 | 53.97 | 40.15 | 1.344 |
| 60/0.15, K = 4 | 47.00 | 54.17 | 53.76 | 40.04 | 1.353 |
| 60/0.15, K = 8 | 47.02 | 54.24 | 53.76 | 39.89 | 1.360 |
| 60/0.15, K = 2, fingers of 2, 3, 4, 6, 10 µm | | | | 34.8 to 39.1 | 1.40 to 1.67 |
| 60/0.25, K = 2, 1 µm fingers | 47.01 | 57.29 | 49.16 | 35.57 | 1.611 |
| 60/0.15 lvt, K = 2 | 47.01 | 53.71 | 54.24 | 32.41 | 1.673 |
| 60/0.5 nfet_g5v0d10v5, K = 8 | 47.02 | 54.84 | 53.12 | 38.66 | 1.418 |
| 60/0.15, K = 2, xrc in n-diffusion | 47.05 | 55.14 | 47.51 | 40.76 | 1.353 |

The same 60/0.15, K = 2 core on the schematic input stage reads 41.66 to 52.63 Ω (1.263). A core in M2's own bin makes the input's 1/(gm1 + gm2) follow the resistor, whose body moves by 1.336 between its high and low corners, and every other bin, length or device type moved it further. An n-diffusion xrc (±10% over process) lowers ss_cold but its temperature coefficient of 1.4 × 10⁻³/K raises ss_hot, and ff_cold does not move, because at −40 C both resistors land within 1% of each other. The chosen core is the 5 µm finger at K = 8 for its matching, with xrc set so that ss_hot stays at or below 53 Ω.

On the chosen core (micro_rin, rapmix_micro configuration, extracted input stage and schematic core, `signoff sim signoff/rapmix_micro.toml micro_rin --corner tt,ss_hot,ss_cold,ff_cold`), with M1's and M2's gm from the operating point of a design copy of the same runs:

| Corner | rin_ohm (Ω) | 1/(gm1 + gm2) (Ω) | gm1 (mS) | gm2 (mS) | Branch (mA) |
|---|---|---|---|---|---|
| tt | 46.22 | 46.01 | 11.18 | 10.55 | 0.651 |
| ss_hot | 53.00 | 52.63 | 9.68 | 9.32 | 0.700 |
| ss_cold | 52.97 | 52.71 | 9.57 | 9.40 | 0.461 |
| ff_cold | 38.85 | 38.82 | 12.77 | 12.99 | 0.633 |

Over ten samples at each corner (row rin_mismatch) the input reads 44.9 to 47.9 Ω (tt), 51.7 to 54.7 Ω (ss_hot), 51.1 to 55.5 Ω (ss_cold) and 37.5 to 40.5 Ω (ff_cold), a sigma of 1.0 to 1.5 Ω. rin_mismatch misses on 22 of 40 values, every ff_cold sample below 42.5 Ω and some ss samples above 53 Ω. rin_ohm keeps its 35 to 70 Ω window.

Extracted unless the run says otherwise. The four corners are tt, ss_hot, ss_cold and ff_cold.

| Row or figure | Result | Target | Run |
|---|---|---|---|
| rin_ohm | 38.85 (ff_cold) to 53.00 Ω (ss_hot) | 42.5 to 53 Ω, missed at ff_cold | `signoff sim signoff/rapmix_micro.toml micro_rin`, four corners (schematic core) |
| rin_mismatch | 37.48 to 55.49 Ω, 22 of 40 outside | 42.5 to 53 Ω, missed | the same run with its ten samples a corner |
| s11 | −10.67 (tt), −10.04 (ss_hot), −9.92 (ss_cold), −10.76 dB (ff_cold) | −10 dB, missed at ss_cold | s11 bench, four corners, from a design copy of the configuration that adds a sampled row at the four corners |
| s11_mismatch | −10.83 to −9.70 dB, worst ss_cold sample 7; 14 of 40 above −10 dB | −9 dB row met; −10 dB target missed | the same run |
| cg | 11.75 (tt), 10.99 (ss_hot), 11.22 (ss_cold), 12.37 dB (ff_cold), spread 1.38 dB | spread 1.0 dB, missed | `signoff sim signoff/rapmix.toml cg --samples 0`, four corners |
| cg sigma over ten samples | 0.22 (tt), 0.20 (ss_hot), 0.29 (ss_cold), 0.29 dB (ff_cold) | 0.4 dB | cg bench with ten samples at each corner, whole mixer from its schematics (`--schematic`), from the same design copy |
| cg sigma over ten samples, extracted | 0.28 dB at ss_cold (10.92 to 11.82 dB) | 0.4 dB | the same row on the extracted core at ss_cold only, since an extracted cg run takes about 5 minutes |
| idd at 1.8 V, 27 C | 4.01 (tt), 3.53 (ss), 4.56 mA (ff) | 5 mA at ff | `signoff sim signoff/rapmix.toml idd` |
| bias_start | 0.93 to 1.21 µs (corners), 0.75 to 1.28 µs (crossings) | 2 µs | startup bench, corners and crossings |
| core_amp_pm | 71.0 to 75.7° (corners), 66.7 to 91.4° (crossings) | 45° | core_loop bench, corners and crossings |

With Rin following the resistor, Rf/Rin is nearly the same at every corner, so the gain spread is the RF-only loss alone: 1.45 dB at ss_hot against 0.13 dB at ff_cold. Moving every corner's Rin together does not change the spread, and lowering it far enough to hold S11 at −10 dB on the ss_cold samples (about 6 Ω) would take ff_cold below rin_ohm's 35 Ω floor. The three rows wait on tracking that no core geometry gave on the extracted input stage.

The three tracking targets (Rin 42.5 to 53 Ω, S11 of −10 dB at every corner and sample, a spread of 1.0 dB) are therefore held by rows that stay in signoff/pending with their best figures: rin_mismatch in the rapmix_micro configuration, s11_tight and s11_mismatch_tight, and the goal cg_spread_tight_db. The attempts were the width and K of the core (1), the resistor's type (2), and the finger width, length and device type of the core (3), each in the table above. The spread improved from 2.37 to 1.38 dB and the worst S11 at the corners from −9.74 to −9.92 dB. Meeting the targets needs a mechanism that moves Rin less than the resistor on the extracted input stage, which the architecture's sweep on the schematic input stage did not reveal.

## Bias loops

Each of the three loops in rapmix_bias_ref, and the constant-gm core's amplifier loop, has its own loop-break bench. Each bench shorts a 1 kΩ res_high_po with a 0 V source, injects a voltage and then a current there, and combines the two by Tian's double injection. measure.loop then reads the return ratio.

| Loop | Break | Bench | Row |
|---|---|---|---|
| vb_cg | xrg, ahead of M1's replica gate | bias_loop | bias_pm, at least 55° |
| vlo_cm | xlg, ahead of the gate of xla2, which senses lo_foot | lo_loop | vlo_pm, at least 45° |
| vpark | xkg, ahead of the gate of xka2, which senses park_foot | park_loop | vpark_pm, at least 45°, at tt and ff_cold; vpark_clipped at the slow corners |
| constant-gm core amplifier | xcb, between amp_out and mirror_gate in the drawn core | core_loop | core_amp_pm, at least 45° |

Every path of the vlo_cm and vpark loops passes through the sensing gate, including the one through the Miller capacitor. A break in the pull-up's gate would miss that path. As a cross-check, the loop was broken instead with a series 0 V source in the source of the switch replica (xls, xks), in copies of the tt run folders. That read 67.8° for vlo_cm and 68.4° for vpark, against 68.3° and 68.7° at the gate. A reading taken outside CI before these benches existed gave 103 to 118°. Both loop-break points agree with each other and not with that reading.

Where vpark clips at the supply (ss_hot and ss_cold on this revision), the pull-up runs in triode and the amplifier's output sits near vss. The return ratio is then real and positive but below 1 at every frequency, and its phase passes −180° only near 50 to 220 MHz, 51 to 56 dB down. Such a loop cannot ring, but it has no unity-gain crossing and so no phase margin. measure.loop, given `--peak-name`, then prints the loop's peak return ratio and its gain margin instead of refusing the file, and without that option it still refuses a loop whose return ratio starts below 1. Row vpark_pm judges the margin at tt and ff_cold, and row vpark_clipped holds the peak return ratio below 0 dB at the two slow corners. vlo_cm no longer clips at ss_cold with the new core, so vlo_pm judges every corner.

On this revision (integration run above, extracted core), phase margin in degrees with the gain margin in dB in brackets:

| Corner | bias_pm | vlo_pm | vpark_pm, or peak return ratio where clipped | core_amp_pm |
|---|---|---|---|---|
| tt | 62.4 (10.5) | 68.3 (16.6) | 70.4 (16.3) | 74.0 (21.8) |
| ss_hot | 66.3 (11.6) | 90.5 (35.6) | clipped, −42.9 dB (56.0) | 71.1 (22.1) |
| ss_cold | 67.9 (13.4) | 100.8 (42.1) | clipped, −44.3 dB (54.2) | 75.9 (22.6) |
| ff_cold | 63.7 (11.1) | 69.7 (17.6) | 71.6 (17.0) | 71.7 (20.7) |

bias_pm and core_amp_pm are from `signoff sim signoff/rapmix.toml bias_loop lo_loop park_loop core_loop startup --corner tt,ss_hot,ss_cold,ff_cold --samples 0` before the xkr change, which moves neither loop. The crossings are under Crossings.

### vb_cg loop at 55 degrees

At ss, 1.62 V, −40 C with low passives, vb_cg sits 29 mV below the supply. The pull-up xgp is then deep in triode (gm 0.49 mS against gds 3.8 mS), and M1's replica runs at 89 mV Vds. The loop gain at 2 MHz was 4.0 dB, against 21.6 dB at tt. The crossing fell to 2.5 MHz, into the phase dip between the amplifier's pole and the zero of the series load xrl and xra. A larger xra moves that zero down without changing the loop gain above it, so the margin at tt rises as well. The three attempts, with start-up from `signoff sim signoff/rapmix.toml startup` at the corners and `signoff sim benches/crossings.toml startup --samples 0` at the crossings:

| Attempt | Change | bias_pm, worst | Start-up |
|---|---|---|---|
| 1 | xra 20 → 40 pF, all to vss | 61.6° (tt_high); 65.2° at ss_passive_low | tia_settle_us worse by 0.01 to 0.14 µs at eight of nine conditions |
| 2 | as 1, with the added 20 pF to vdd | as 1 (same ac circuit) | better everywhere except tia_settle_us at ff_cold, +0.012 µs |
| 3 | as 1, with 30 pF to vdd and 10 pF to vss | 61.6° (tt_high); 65.2° at ss_passive_low | no figure worse at any condition |

Attempt 3 is kept. xra (10 pF to vss), xrc (10 pF to vdd) and xrb (20 pF to vdd) are cap_mim_m3_1 devices. The supply ramp now brings rep_ac to about three quarters of vdd, near its final level (0.69 to 0.77 of vdd over the corners).

| Condition | start_us before | start_us | tia_settle_us before | tia_settle_us |
|---|---|---|---|---|
| tt | 2.97 | 2.16 | 1.509 | 1.482 |
| ss_hot | 4.31 | 3.56 | 1.639 | 1.631 |
| ss_cold | 2.36 | 2.03 | 2.526 | 2.312 |
| ff_cold | 2.38 | 1.66 | 1.2677 | 1.2676 |
| ff_hot_low | 6.22 | 5.59 | 1.299 | 1.236 |
| ss_passive_low | 3.06 | 2.22 | 2.121 | 2.008 |
| ff_passive_high | 1.59 | 1.11 | 1.584 | 1.549 |
| tt_low | 3.56 | 2.74 | 1.834 | 1.772 |
| tt_high | 2.46 | 1.76 | 1.376 | 1.352 |

tia_settle_tester_us is no worse either (8.55 at tt to 17.61 µs at ss_cold). The change adds capacitors only. Operating points of copies of the bias_loop run folders, paired on the same tree, give the same vb_cg, vlo_cm, vpark and vcm_ref within 10 µV at tt, ss_hot, ss_cold, ff_cold and ss_passive_low. The cg bench (`signoff sim signoff/rapmix.toml cg --corner tt,ss_cold`, paired) reads 11.601 and 11.440 dB against 11.601 and 11.439 dB.

The capacitors to vdd couple more supply ripple into vb_cg near 1 MHz. In an ac run of the same copies, the ratio from vdd to vb_cg rose by 1.8 dB at 1 MHz at tt (−30.3 to −28.5 dB) and by 2.5 dB at ss_passive_low (−12.1 to −9.6 dB). It fell by up to 0.6 dB at 10 and 40 MHz. No row judges supply rejection.

The start-up columns of that table were taken before the core moved to the input diode's geometry. With the new core and its faster amplifier, start_us reads 0.95 to 1.17 µs at the corners (row bias_start_fast, at most 2 µs).

### Core amplifier loop and start-up

The amplifier now runs at 6 to 14 µA, a mirror of xma, so it slews the 12 pF or so on mirror_gate about ten times faster. At that current core_drain became the second pole: with its high impedance and 0.5 pF it sat near 2 MHz, below the loop's crossing (design failures). xcx from core_drain to core_gate lowers that impedance. In steady state it carries only the amplifier's offset over 16 kΩ (core_drain sits 9 to 16 mV below core_gate, under 1 µA), which xrc's tuning absorbs.

The core_loop bench breaks the loop across xcb (1.3 kΩ between amp_out and mirror_gate, both labelled in the layout), injects a voltage and then a current there, and writes the return ratio by Tian's double injection. Its row core_amp_pm (at least 45°) is the project's own.

| Corner | core_amp_pm (deg) | gain margin (dB) | bias_start (µs) |
|---|---|---|---|
| tt | 73.9 | 21.9 | 1.09 |
| ss_hot | 71.0 | 22.3 | 1.21 |
| ss_cold | 75.7 | 22.7 | 0.93 |
| ff_cold | 71.6 | 20.8 | 0.98 |
| ff_hot_low | 91.4 | 29.2 | 1.25 |
| ss_passive_low | 78.3 | 23.5 | 1.26 |
| ff_passive_high | 66.7 | 20.2 | 0.75 |
| tt_low | 80.5 | 24.3 | 1.28 |
| tt_high | 68.2 | 20.2 | 0.97 |

Extracted core, `signoff sim signoff/rapmix.toml core_loop startup --samples 0` at the four corners and `signoff sim benches/crossings.toml` at the crossings. The previous core took 2.4 to 4.3 µs at the corners and 6.22 µs at ff_hot_low. With the core held at zero (a 1 Ω resistor from core_gate to ground in a design copy of the tt startup run) measure.settle still refuses the run, because the final current is below its floor.

### Currents in the bias cell's comments

Operating point of copies of the bias_loop run folders (`signoff sim signoff/rapmix.toml bias_loop --corner tt,ss_hot,ss_cold,ff_cold`), in µA. The comments give the tt value.

| Device | Comment before | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| xls (and xln) | 87.5 | 90.4 | 93.4 | 65.7 | 91.9 |
| xks (and xkn) | 87.5 | 90.4 | 93.2 | 64.5 | 91.9 |
| xgt, vb_cg loop amplifier tail | 3 | 4.70 | 4.75 | 3.81 | 4.96 |
| xgp and xgk, output stage | 100 | 105.7 | 111.5 | 82.4 | 107.0 |
| xqd, reference diode | 62 | 60.2 | 61.9 | 43.4 | 61.6 |
| xvn, vcm_ref | 25 | 24.9 | 25.9 | 18.3 | 25.6 |
| xvp, vcm_ref diode | about 40 per µm | 41 per µm (17.4) | 46 per µm | 26 per µm | 40 per µm |

xls, xks, xgt, xgp and xqd now carry the tt figure. xvn, xvp and xln (one and a half xqd, 1.50 at tt) were right. The branch ratio of 1.92 ib_rep was not checked here, because it needs M1's current in the extracted input stage.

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

The estimate first took the source's noise at the simulation temperature and referred both gains to the rf pin, and read 15.10 to 15.60 dB over the corners. measure.nf now takes the noise factor against the source resistor at 290 K, F = 1 + (v_n,in² − 4kT_sim·Rs)/(4kT0·Rs), where v_n,in is ngspice's input-referred density, which is referred to the source EMF (checked with a noiseless 50 Ω load, which reads exactly √(4kT·50)), and it refers both the parked gain and the conversion gain to the EMF node rf_src. With the 1 µm matched core the nf bench read 15.71 (tt), 17.57 (ss_hot), 14.85 (ss_cold) and 15.06 dB (ff_cold). With the core at the input diode's geometry it reads 15.96, 17.56, 15.04 and 15.18 dB (clean-clone run of this revision), so the stretch row is missed at every corner and stays in signoff/pending. The branch carries a few percent more at the cold corners than before, which the input-referred figure follows. The noise contributors and the attempts at the row belong to the quieter input stage, which is not built yet.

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

### Sample deck

The co-simulated testmode bench keeps one nominal run at each corner, which the rows testmode, seq_done, park_high, park_low and idd_park judge. The mismatch samples run a sample deck of the same bench (benches/testmode_samples.sp), because mismatch moves the analog blocks and not the sequencer's function. It repeats the co-simulated deck's RF run for cg_db. In the test-mode run, test and rst_n are held high through the rig's 1 kΩ, and four PWL sources with the output bridges' levels (0 V and the supply) and 0.3 ns edges drive test_en, park_sel, mux1 and mux0 through the same 1 kΩ. The controls start low, as in the sequencer's idle step, and step through A_p, A_n, B_p and B_n from 0.2 µs, 6.4 µs each, so the record is 25.8 µs long and holds no tester-clock edge. `measure.testmode --first-step 0.2e-6` places the windows where the co-simulated deck has them, from 2.2 µs into each step to 0.2 µs before its end (2.4 to 6.4 µs for A_p). The rows testmode_mismatch, cg_mismatch and cg_sigma judge the sample deck's figures, and they and s11_mismatch list the four corners.

signoff runs no nominal run of a bench that only sampled rows use. A configuration with one s11 row of two samples at two corners left four run folders, all samples, both under `signoff sim` and under `signoff run --only spec`. The sample deck and the loif bench therefore cost their samples only.

The sample deck's nominal prediction error agrees with the co-simulated deck's within 0.001 dB at every corner, with the previous steps and with the kept ones. The first pair of columns comes from `signoff sim` of both benches at the four corners (the sample deck through a trial configuration with one nominal row on it), the second from the same run folders with the steps of the kept decks, run by hand under signoff's start-up file. The drawn blocks are extracted, the IF amplifier, the test path and rapmix_bias_ref are schematics.

| Corner | Co-simulated, 5 ps and 5 ns (dB) | Sample deck, 5 ps and 5 ns (dB) | Difference (dB) | Co-simulated, 10 ps and 20 ns (dB) | Sample deck, 10 ps and 20 ns (dB) | Difference (dB) |
|---|---|---|---|---|---|---|
| tt | −0.0013 | −0.0012 | +0.0001 | −0.0005 | −0.0005 | +0.0000 |
| ss_hot | +0.8769 | +0.8768 | −0.0001 | +0.8798 | +0.8798 | −0.0001 |
| ss_cold | −0.1036 | −0.1039 | −0.0003 | −0.1004 | −0.1009 | −0.0005 |
| ff_cold | −0.4029 | −0.4031 | −0.0002 | −0.4025 | −0.4028 | −0.0003 |

The kept sample deck was run with its ten samples at ss_hot, where the nominal error is largest, and at ff_cold (`signoff sim signoff/rapmix.toml testmode_samples --corner ss_hot` and `--corner ff_cold`). Every sample met the three rows. The samples at tt and ss_cold were not run on this revision.

| Corner | pred_err_db (dB) | cg_db (dB) | Sigma of cg_db (dB) |
|---|---|---|---|
| ss_hot | +0.764 to +0.893 | 10.328 to 10.831 | 0.175 |
| ff_cold | −0.546 to −0.124 | 12.726 to 13.250 | 0.184 |

## Step settings

Each maximum step, settling time and record length below was changed only where paired runs at the four corners moved no figure by more than 0.02 dB, 0.2 degree or 1% of a current. The runs before are `signoff sim signoff/rapmix.toml BENCH --samples 0` of the previous decks. The runs after are the same run folders with only the tran lines changed, run by hand under signoff's ngspice start-up file, so each pair shares its circuit, corner and operating point exactly. The conversion gain keeps its 50 ns coherent window after 50 ns of settling and every 1 MHz window keeps four whole tone cycles, so no record was shortened.

| Run | Before | After | Kept |
|---|---|---|---|
| cg | RF transient 5 ps, parked run 5 ps | 10 ps, parked run 0.1 ns | yes |
| nf | RF transient 5 ps, parked run 5 ps | 10 ps, parked run 0.1 ns | yes |
| testmode | RF transient 5 ps, test sequence 5 ns | 10 ps, test sequence 20 ns | yes |
| testmode_samples | RF transient 5 ps, test steps 5 ns | 10 ps, test steps 20 ns | yes |
| loif | 5 ps | 10 ps | yes |
| idd | 5 ps | 10 ps | yes |
| iip3 | 5 ps | 10 ps | no, the backed-off intercept moved by 0.031 dB at tt |
| testmode_samples, RF record | 50 ns window after 50 ns | 25 ns window (one IF cycle) after 30 ns, 55 ns record | yes, within 0.018 dB on the sign-off's forty samples and the nominal runs |
| loif, record | 50 ns window after 10 ns | 25 ns window after 10 ns, 35 ns record | yes, within 0.004 dB on the sign-off's ten samples |
| model | every run under the LO at 5 ps | common-source level and transistor conversion gain at 10 ps, two-tone and Verilog-A runs at 5 ps | yes |

The two records were shortened after the first clean-clone run of this revision, which took 192.5 CPU-minutes against the 150 of the budget. The windows were first evaluated on that run's own records (every sample of testmode_samples at the four corners, the nominal testmode and cg records, and the ten loif samples), for example a window of 25 ns after 25 ns moved cg_db by up to 0.027 dB and was not kept, while 25 ns after 30 ns moved it by 0.018 dB at most. The shortened decks were then run with the same seeds (`signoff sim signoff/rapmix.toml testmode_samples --corner ss_cold,ff_cold` and `signoff sim signoff/rapmix.toml loif`) and read within 0.018 dB (cg_db, pred_err_db) and 0.003 dB (lo_if_db) of that run's values.csv. The co-simulated testmode deck and the cg, nf and model benches keep the specification's 50 ns window after 50 ns, because the locked rows judge the conversion gain as the specification defines it.

A maximum step of 20 ps under the LO was tried on the cg bench at tt. ngspice's own truncation-error control then sets the step, so the run cost the same 54 s as at 10 ps while cg_db moved by −0.008 dB, and 10 ps was kept.

The parked runs of cg and nf hold a 40 MHz tone with the LO at rest, so 0.1 ns is 250 points a cycle. The 1 MHz records keep 50 points a tone cycle at 20 ns, and ngspice still places a point on every control and tester-clock edge.

### cg

| Figure | Corner | Before | After | Difference |
|---|---|---|---|---|
| cg_db | tt | 11.6015 | 11.6006 | −0.0009 |
| cg_db | ss_hot | 10.5068 | 10.5037 | −0.0031 |
| cg_db | ss_cold | 11.4394 | 11.4359 | −0.0035 |
| cg_db | ff_cold | 12.8821 | 12.8817 | −0.0004 |
| parked_db | tt | 16.1449 | 16.1449 | +0.0000 |
| parked_db | ss_hot | 16.0040 | 16.0040 | +0.0000 |
| parked_db | ss_cold | 15.8575 | 15.8575 | +0.0000 |
| parked_db | ff_cold | 16.9465 | 16.9465 | +0.0000 |
| rf_loss_db | tt | 0.6210 | 0.6219 | +0.0009 |
| rf_loss_db | ss_hot | 1.5749 | 1.5779 | +0.0031 |
| rf_loss_db | ss_cold | 0.4957 | 0.4992 | +0.0035 |
| rf_loss_db | ff_cold | 0.1420 | 0.1424 | +0.0004 |

### nf

The noise analysis itself is unchanged.

| Figure | Corner | Before | After | Difference |
|---|---|---|---|---|
| nf_dsb_db | tt | 15.7523 | 15.7544 | +0.0021 |
| nf_dsb_db | ss_hot | 17.7486 | 17.7528 | +0.0042 |
| nf_dsb_db | ss_cold | 14.9616 | 14.9664 | +0.0048 |
| nf_dsb_db | ff_cold | 14.9637 | 14.9657 | +0.0020 |
| nf_parked_db | tt | 13.7703 | 13.7703 | +0.0000 |
| nf_parked_db | ss_hot | 14.7942 | 14.7942 | +0.0000 |
| nf_parked_db | ss_cold | 12.9067 | 12.9067 | +0.0000 |
| nf_parked_db | ff_cold | 13.4816 | 13.4816 | +0.0000 |

### testmode, co-simulated deck

The amplitudes a_p_mv to b_n_mv, the park levels, idd_park_ma and done_ratio moved by 0.002 mV, 0.00001 V and 0.001% at most.

| Figure | Corner | Before | After | Difference |
|---|---|---|---|---|
| cg_db | tt | 11.6015 | 11.6006 | −0.0009 |
| cg_db | ss_hot | 10.5067 | 10.5037 | −0.0030 |
| cg_db | ss_cold | 11.4394 | 11.4359 | −0.0035 |
| cg_db | ff_cold | 12.8821 | 12.8817 | −0.0004 |
| pred_err_db | tt | −0.0013 | −0.0005 | +0.0008 |
| pred_err_db | ss_hot | 0.8769 | 0.8798 | +0.0029 |
| pred_err_db | ss_cold | −0.1036 | −0.1004 | +0.0032 |
| pred_err_db | ff_cold | −0.4029 | −0.4025 | +0.0003 |

### testmode_samples, nominal

The amplitudes moved by 0.002 mV at most.

| Figure | Corner | Before | After | Difference |
|---|---|---|---|---|
| cg_db | tt | 11.6015 | 11.6006 | −0.0009 |
| cg_db | ss_hot | 10.5068 | 10.5037 | −0.0031 |
| cg_db | ss_cold | 11.4394 | 11.4359 | −0.0035 |
| cg_db | ff_cold | 12.8821 | 12.8817 | −0.0004 |
| pred_err_db | tt | −0.0012 | −0.0005 | +0.0008 |
| pred_err_db | ss_hot | 0.8768 | 0.8798 | +0.0030 |
| pred_err_db | ss_cold | −0.1039 | −0.1009 | +0.0030 |
| pred_err_db | ff_cold | −0.4031 | −0.4028 | +0.0002 |

### loif

The row judges mismatch samples, and the nominal rejection is a small feedthrough of 43 to 58 dB, so it is the most sensitive of these figures to the step. It moved by +0.012 to +0.019 dB, inside the 0.02 dB rule. Mismatch sample 1 at tt, one of the samples that the row judges, read 47.0166 dB at 5 ps and 47.0261 dB at 10 ps (+0.0095 dB), on copies of the nominal run folder with MC_MM_SWITCH=1.

| Figure | Corner | Before | After | Difference |
|---|---|---|---|---|
| lo_if_db | tt | 49.4890 | 49.5010 | +0.0120 |
| lo_if_db | ss_hot | 56.1657 | 56.1791 | +0.0134 |
| lo_if_db | ss_cold | 58.0849 | 58.1043 | +0.0194 |
| lo_if_db | ff_cold | 43.0948 | 43.1086 | +0.0138 |

### idd

The row sets 1.8 V and 27 C at each process, so ss_hot and ss_cold are the same condition.

| Figure | Corner | Before | After | Difference |
|---|---|---|---|---|
| idd_ma | tt (1.8 V, 27 C) | 3.90042 | 3.90054 | +0.003% |
| idd_ma | ss_hot (1.8 V, 27 C) | 3.35992 | 3.35999 | +0.002% |
| idd_ma | ss_cold (1.8 V, 27 C) | 3.35992 | 3.35999 | +0.002% |
| idd_ma | ff_cold (1.8 V, 27 C) | 4.71002 | 4.71021 | +0.004% |

### iip3, not kept

Only tt was run at 10 ps, since the intercept row is judged at tt alone and the change already failed there.

| Figure | Corner | Before | After | Difference |
|---|---|---|---|---|
| iip3_dbm | tt | −4.9147 | −4.8983 | +0.0164 |
| iip3_low_dbm | tt | −4.9147 | −4.8983 | +0.0164 |
| iip3_up_dbm | tt | −4.8628 | −4.8355 | +0.0273 |
| iip3_backoff_dbm | tt | −5.1549 | −5.1236 | +0.0313 |
| im3_slope_low | tt | 3.18778 | 3.18540 | −0.00238 |
| im3_slope_up | tt | 2.80562 | 2.80832 | +0.00270 |
| fund_slope_low | tt | 1.00065 | 1.00068 | +0.00003 |
| fund_slope_up | tt | 1.00080 | 1.00083 | +0.00003 |

### model

The model bench runs eight decks a corner. A first try moved every run under the LO to 10 ps and was not kept: the transistors' two-tone run and the Verilog-A model's own runs are sensitive to the step, and cg_err_db moved by +0.031 dB at ss_hot.

| Figure | Corner | Before | After | Difference |
|---|---|---|---|---|
| cg_err_db | tt | 0.1816 | 0.1877 | +0.0061 |
| cg_err_db | ss_hot | 0.1751 | 0.2056 | +0.0305 |
| cg_err_db | ss_cold | −0.1643 | −0.1621 | +0.0022 |
| cg_err_db | ff_cold | 0.3836 | 0.3775 | −0.0060 |
| cg_model_db | tt | 11.7831 | 11.7883 | +0.0052 |
| cg_model_db | ss_hot | 10.6818 | 10.7093 | +0.0275 |
| cg_model_db | ss_cold | 11.2751 | 11.2738 | −0.0013 |
| cg_model_db | ff_cold | 13.2657 | 13.2593 | −0.0064 |
| iip3_transistor_dbm | tt | −4.9539 | −4.9333 | +0.0206 |
| iip3_transistor_dbm | ss_hot | −3.1267 | −3.1086 | +0.0181 |
| iip3_transistor_dbm | ss_cold | −6.2697 | −6.2666 | +0.0032 |
| iip3_transistor_dbm | ff_cold | −6.1266 | −6.1071 | +0.0195 |
| iip3_model_dbm | tt | −4.9676 | −4.9176 | +0.0500 |
| iip3_model_dbm | ss_hot | −5.0908 | −5.1867 | −0.0959 |
| iip3_model_dbm | ss_cold | −10.5012 | −10.5213 | −0.0201 |
| iip3_model_dbm | ff_cold | −6.0812 | −6.0592 | +0.0221 |
| a3_fitted_per_v2 | tt | −10.50250 | −9.38528 | +1.11722 |
| a3_fitted_per_v2 | ss_hot | 27.86800 | 28.10010 | +0.23210 |
| a3_fitted_per_v2 | ss_cold | 157.78400 | 156.40900 | −1.37500 |
| a3_fitted_per_v2 | ff_cold | −41.90100 | −41.28630 | +0.61470 |

The kept settings run the common-source level and the transistors' conversion gain at 10 ps, the transistors' two-tone run and every run of the model at 5 ps. The model's runs take about 0.25 s each, so 5 ps costs nothing there. The level, two-tone, block and fit runs came from `signoff sim` of the bench with those settings (a copy of the bench in a trial configuration), and the model's conversion-gain run was then rerun at 5 ps by hand on the same fitted parameters. The figures fitted with the LO at rest or at baseband (lo_gate_db, rin_ohm, cin_ff, rlo_ohm, clo_ff, vsw_mv, fin_ghz, kcs, fcs_ghz, rt_ohm, fif_mhz, qif, vsat_mv, rout_ohm, vcm_v) did not move in their printed digits.

| Figure | Corner | Before | After | Difference |
|---|---|---|---|---|
| cg_err_db | tt | 0.1816 | 0.1829 | +0.0013 |
| cg_err_db | ss_hot | 0.1751 | 0.1783 | +0.0032 |
| cg_err_db | ss_cold | −0.1643 | −0.1606 | +0.0037 |
| cg_err_db | ff_cold | 0.3836 | 0.3846 | +0.0010 |
| cg_model_db | tt | 11.7831 | 11.7835 | +0.0004 |
| cg_model_db | ss_hot | 10.6818 | 10.6820 | +0.0002 |
| cg_model_db | ss_cold | 11.2751 | 11.2753 | +0.0002 |
| cg_model_db | ff_cold | 13.2657 | 13.2663 | +0.0006 |
| cg_transistor_db | tt | 11.6015 | 11.6006 | −0.0009 |
| cg_transistor_db | ss_hot | 10.5068 | 10.5037 | −0.0031 |
| cg_transistor_db | ss_cold | 11.4394 | 11.4359 | −0.0035 |
| cg_transistor_db | ff_cold | 12.8821 | 12.8817 | −0.0004 |
| cs_level_p_v | tt | 1.05178 | 1.05189 | +0.00011 |
| cs_level_p_v | ss_hot | 1.04830 | 1.04836 | +0.00006 |
| cs_level_p_v | ss_cold | 1.03266 | 1.03272 | +0.00006 |
| cs_level_p_v | ff_cold | 0.99349 | 0.99361 | +0.00012 |
| cs_level_n_v | tt | 1.03554 | 1.03563 | +0.00009 |
| cs_level_n_v | ss_hot | 1.03893 | 1.03898 | +0.00005 |
| cs_level_n_v | ss_cold | 1.02636 | 1.02642 | +0.00006 |
| cs_level_n_v | ff_cold | 0.97404 | 0.97413 | +0.00009 |
| gm_ms | tt | 24.35700 | 24.35800 | +0.00100 |
| gm_ms | ss_hot | 19.60490 | 19.60530 | +0.00040 |
| gm_ms | ss_cold | 21.98090 | 21.98150 | +0.00060 |
| gm_ms | ff_cold | 32.94700 | 32.94930 | +0.00230 |
| a3_fitted_per_v2 | tt | −10.50250 | −10.49960 | +0.00290 |
| a3_fitted_per_v2 | ss_hot | 27.86800 | 27.87010 | +0.00210 |
| a3_fitted_per_v2 | ss_cold | 157.78400 | 157.79900 | +0.01500 |
| a3_fitted_per_v2 | ff_cold | −41.90100 | −41.89910 | +0.00190 |
| iip3_transistor_dbm | tt | −4.9539 | −4.9539 | +0.0000 |
| iip3_transistor_dbm | ss_hot | −3.1267 | −3.1267 | +0.0000 |
| iip3_transistor_dbm | ss_cold | −6.2697 | −6.2697 | +0.0000 |
| iip3_transistor_dbm | ff_cold | −6.1266 | −6.1266 | +0.0000 |
| iip3_model_dbm | tt | −4.9676 | −4.9676 | +0.0000 |
| iip3_model_dbm | ss_hot | −5.0908 | −5.0910 | −0.0002 |
| iip3_model_dbm | ss_cold | −10.5012 | −10.5015 | −0.0003 |
| iip3_model_dbm | ff_cold | −6.0812 | −6.0813 | −0.0000 |

## CI time

The clean-clone `bash .ci/run` prints its wall time and its CPU time (the children's user and system time, read from /proc when the script exits). The first complete run of this revision took 1604 s and 192.5 CPU-minutes, on an 8-core machine with every sampled row at four corners. After the sample deck's and loif's records were shortened (Step settings), one run took 1396 s and 164.3 CPU-minutes and the next, of the same circuits, benches and configurations, 1103 s and 130.8 CPU-minutes, inside both budgets. Nothing else of the project ran on the machine during either, so the per-run CPU depends on the host's load, and the last run's margin of 19 CPU-minutes is smaller than that variation.

The run folders' times of the first run show where the CPU went (duration of each ngspice run, which runs on one thread; the model bench from its command log):

| Bench | Runs | Seconds a run, eight at once | CPU-minutes |
|---|---|---|---|
| testmode_samples | 40 | 128 (about 80 after the change) | 85.6 (about 53) |
| model | 4 | 300 to 364 | about 22 |
| testmode, co-simulated | 4 | 193 | 12.9 |
| loif | 10 | 72 (about 47 after the change) | 12.1 (about 8) |
| s11 | 44 | 12 | 9.0 |
| nf | 4 | 125 | 8.3 |
| iip3 | 1 | 455 | 7.6 |
| cg | 4 | 111 | 7.4 |
| bias_copy, rapmix_bias_core configuration | 30 | 11 | 5.3 |
| startup, idd, tia_loop and the four bias loops | 4 each | 19 to 43 | 14.1 |
| faults, micro_rin, lo_gate, seq_sim, seq_flow, layouts, pytest | | | about 10 |

A sample-deck run took 76 s of CPU alone with the machine at a load of about five, and 128 s with eight running at once in the first run, so the same work costs up to 1.7 times as much CPU on eight busy cores, and two cores would spend less of it. The remaining savings lie in the co-simulated testmode deck and the cg, nf and model benches, which keep the specification's 50 ns window after 50 ns because the locked rows judge the conversion gain as the specification defines it, and in the model bench's two-tone run, which keeps 5 ps steps (Step settings).

## Bias-current copy at the test condition

The tester reads the copy only at its own condition, 1.8 V and 27 C, so its window comes from the copy at that condition for each process, on a draw of samples of its own. `make tester-copy` runs the bias_copy bench (rapmix_bias_core configuration through benches/tester_copy.toml, extracted core) with ten samples of seed 2 at tt, ss and ff at the test condition, and measure.limits takes each process's mean ± 4.50 sample sigmas (the one-sided tolerance factor for three-sigma coverage at 90% confidence from ten samples), the union over the three, widened at each edge by the ammeter's stated error of 1% of the reading plus 0.1 µA.

| Process at 1.8 V, 27 C | Samples (µA) | Mean (µA) | Sigma (µA) | Mean ± 4.50 sigma (µA) |
|---|---|---|---|---|
| tt | 24.51 to 26.46 | 25.42 | 0.646 | 22.51 to 28.32 |
| ss | 21.91 to 23.64 | 22.72 | 0.575 | 20.13 to 25.31 |
| ff | 27.29 to 29.48 | 28.30 | 0.727 | 25.03 to 31.57 |

The window is 19.83 to 31.99 µA, rounded outward to 19.8 to 32.0 µA, and is recorded in the tester procedure. Row ib_copy_ua (rapmix_bias_core configuration) judges the sign-off's own samples at tt, ss_hot and ff_cold with the supply and temperature set to the test condition against that window, so a later change that moves the copy fails the row instead of moving the window. The previous window, 16.5 to 30 µA, had been set at the specification's corners from the same samples that the row judged, which no sample could fail, and at the test condition five of ten ff samples of the 1 µm core lay above it.

The same run prints the copy at the specification's corners (stretch row ib_copy_corners_ua of benches/tester_copy.toml, seed 2), where the tester never sees it: 24.51 to 26.46 µA (tt), 26.95 to 28.68 µA (ss_hot), 17.37 to 19.07 µA (ss_cold) and 22.61 to 24.81 µA (ff_cold).

## Operating point of the test-mode runs

A run of mismatch sample 9 at ff_cold on the previous bias reached its operating point only through ngspice's transient fallback ("Transient op started" in run.log), which can leave a bistable node undetermined. On this revision no testmode run needs it:

| Run | Deck | Operating point of the RF run | Operating point of the test-mode run |
|---|---|---|---|
| ff_cold, nominal, `signoff sim signoff/rapmix.toml testmode --corner ff_cold --samples 0` | co-simulated, 5 ps and 5 ns | dynamic gmin stepping | dynamic gmin stepping |
| ff_cold, sample 9, copy of the nominal sample-deck run folder with MC_MM_SWITCH=1 and seed 9 | sample deck, 5 ps and 5 ns | true gmin stepping, after dynamic gmin stepping failed | dynamic gmin stepping |
| ff_cold, sample 9 of `signoff sim signoff/rapmix.toml testmode_samples --corner ff_cold` | sample deck as kept, 10 ps and 20 ns | true gmin stepping, after dynamic gmin stepping failed | dynamic gmin stepping |

No run.log of the runs behind these notes (cg, nf, loif, iip3, idd, s11, tia_loop, bias_loop, startup, testmode and the sample deck at the four corners, and the samples at ss_hot and ff_cold, more than a hundred runs) contains "Transient op", and the ones that needed source stepping completed it. The sample deck starts its control pins low and holds test and rst_n high, which is the sequencer's idle step under a tester, so its operating point is found in that defined state. rapmix_test holds no latch, since it decodes its controls with static gates, and the co-simulated sequencer's outputs are gated by test, which is low at the operating point of both of that deck's runs. The case was therefore left as it is, with no initial condition added. The previous bias could rest with vlo_cm and its replica stack at zero (design failures, vlo_cm and the replica stack could both rest at zero), which may be what the fallback met, but that was not run again on the old circuit.

## Crossings

`make crossings` runs the shortest bench of each block once, outside CI, at the crossings of the specification's ranges, with the drawn core extracted and the mismatch samples left out (configuration benches/crossings.toml, which adds the corners to the sign-off configuration). Input stage: s11. Quad and the whole mixer: cg. IF amplifier: tia_loop. Bias: startup and the four loop benches, at all six crossings. Test path: testmode. It was run on this revision's circuit. With `--corner` every row is judged at the crossings in place of its own corners, so the make target ends with status 1 where a row meant for other corners meets a crossing (below).

| Corner | Process | Supply (V) | Temp (C) | R and C | cg (dB) | s11 (dB) | pm_dm, pm_cm (deg) | tia_start (µs) | pred_err (dB) |
|---|---|---|---|---|---|---|---|---|---|
| ss_cold | ss | 1.62 | −40 | high | 11.22 | −9.92 | 77.6, 86.8 | 2.23 | −0.37 |
| ff_hot_low | ff | 1.62 | 125 | low | 10.41 | −10.76 | 73.0, 82.4 | 1.27 | +0.02 |
| ss_passive_low | ss | 1.62 | −40 | low | 11.07 | −10.52 | 68.0, 79.2 | 1.80 | −1.11 |
| ff_passive_high | ff | 1.98 | −40 | high | 13.08 | −10.55 | 83.9, 93.7 | 1.56 | −0.63 |
| tt_low | tt | 1.62 | 27 | typical |  |  |  | 1.68 | +0.04 |
| tt_high | tt | 1.98 | 27 | typical |  |  |  | 1.36 | −0.01 |

| Corner | start_us (µs) | bias_pm (deg) | vlo_pm (deg) | vpark_pm (deg) | core_amp_pm (deg) |
|---|---|---|---|---|---|
| ss_cold | 1.05 | 67.9 | 100.8 | clipped, peak −44.3 dB | 75.9 |
| ff_hot_low | 1.22 | 72.6 | 71.6 | 83.4 | 91.5 |
| ss_passive_low | 1.17 | 62.1 | clipped, peak −26.9 dB | clipped, peak −44.5 dB | 79.4 |
| ff_passive_high | 0.89 | 64.4 | 73.0 | 74.7 | 66.9 |
| tt_low | 1.21 | 65.4 | 73.8 | 132.3 | 80.6 |
| tt_high | 0.95 | 61.3 | 68.2 | 69.3 | 68.4 |

Every block works at each crossing and every row of the specification holds. The thinnest cases are the test-mode prediction with slow transistors and low passives (−1.11 dB against ±1.5 dB, −1.21 dB on the previous bias), the conversion gain at ff, 1.62 V, 125 C (10.41 dB) and S11 at ss_cold (−9.92 dB). bias_start_fast holds at every crossing (1.22 µs at worst, 6.22 µs on the previous core), and bias_pm at 61.3° or more against its 55° row (48.1° before). vlo_cm clips at the supply at ss_passive_low and vpark at both cold slow crossings: there the return ratio peaks 27 to 44 dB below unity, so the loop cannot oscillate and has no phase margin, as vpark_clipped holds at the slow corners. These three cases, and vpark_clipped judged at the crossings where vpark regulates, are what make the target end with status 1. At tt_low vpark is just short of clipping and its loop reads 132° with a peak of +3.4 dB. tia_settle_tester_us, the settling time with the tester's 100 nF, reads 5.9 to 17.4 µs, inside the range of the four corners.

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

### Core amplifier loop at 17 degrees

With the amplifier raised from 1 to 10 µA to slew mirror_gate, the first core_loop runs read 17 to 23° of phase margin at the corners (schematic). core_drain is a high-impedance node (xpb's output resistance against xmb's degenerated drain) with about 0.5 pF, and its pole near 2 MHz sat below the 10 MHz crossing. A resistor from core_drain to core_gate lowers that node's impedance, which moves its pole up and the crossing down together. On the schematic at the corners and crossings, 53 kΩ gave 51 to 78° and 21 kΩ gave 74 to 90°. With the amplifier's inputs at their final 40 µm, 16 kΩ gives 67 to 91° on the extracted core.

### Core resistor heads set the mismatch

Ten sampled operating points of the new core gave a branch sigma of 3.88% at tt and 4.46% at ss_cold, against an estimate of 2.6 and 3.2% from the gate sensitivities. xrc was 1 × 3.05 µm, where the two contact heads carry about 600 of its 1670 Ω, and the kit gives each head 6.3% mismatch at 1 µm width, so xrc alone moved the core by about 2%. At 2.85 µm wide and 10.75 µm long the heads carry 230 Ω and xrc moves the branch by 0.58%, and the samples read 2.88 and 3.52%.

### Dummy strips too close at the short pitch

At 0.15 µm the generator puts strips 0.48 µm apart, and a via on each of a dummy's three strips left 0.12 µm between the via pads of metal 1 (m1.2). The middle strip now joins the outer one in metal 1 below the row, and only the outer strips carry vias.

### vb_cg loop margin lost where its pull-up runs in triode

At ss, 1.62 V, −40 C with low passives, bias_pm read 48.1°. vb_cg sits 29 mV below the supply there, so the pull-up xgp runs deep in triode and the output stage attenuates (gm 0.49 mS against gds 3.8 mS). The loop crossed at 2.5 MHz, in the phase dip below the zero of its series load. That load (xrl and its capacitor) is now 3 kΩ and 40 pF, which puts the zero near 1.3 MHz. bias_pm reads 61.6 to 75.0° over the corners and crossings, and its row is raised to 55°.

### Larger series capacitor slowed the IF settling

With the added 20 pF returned to vss, tia_settle_us grew by 0.01 to 0.14 µs at eight of nine conditions, because the supply ramp left the capacitor to be charged from zero. 30 of the 40 pF now go to vdd, so the ramp charges rep_ac to near its level. start_us is 0.3 to 0.8 µs shorter and no settling time is longer.

### Third-order products and the model's own runs at 10 ps

Moving every run of the model bench under the LO to 10 ps moved the transistors' intercept by up to 0.021 dB, the fitted a3 by about a tenth at tt, and the model's conversion gain at ss_hot by 0.028 dB with the same parameters, so cg_err_db moved by 0.031 dB there. The iip3 bench at 10 ps moved its backed-off intercept by 0.031 dB at tt. The third-order products lie about 50 dB below the tones (an intercept near −5 dBm against −30 dBm tones), so their phasors need the finer step. Why the model's own conversion gain is step-sensitive at ss_hot was not looked into. The two-tone runs, the iip3 bench and the Verilog-A runs keep 5 ps, and only the transistor runs that give a level or a conversion gain use 10 ps.

### Clipped loops had no margin to read

The first vlo_cm and vpark loop benches could not be judged where the loop clips at the supply, because the return ratio never reaches 1 there and measure.loop refused the file. measure.loop now prints the peak return ratio and the gain margin when asked with `--peak-name`, and a separate row holds the clipped loop's peak below unity at the corners where it clips, while the phase-margin row judges the corners where it regulates.

### A capacitor type outside the device set

The larger series capacitor of the vb_cg loop was first drawn as a cap_mim_m3_2 stacked over two cap_mim_m3_1 halves. The specification's device set holds cap_mim_m3_1 only, so the 20 pF part is now a cap_mim_m3_1 of its own, with the same value.
