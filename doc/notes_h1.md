# Constant-gm core at the input diode's geometry

Proposed text for the design notes. It replaces the description of the 1 µm core in "Bias matching" and "Drawn core", and adds three design failures. Every figure names its run. "Extracted" means the sign-off's netlists of rapmix_micro, rapmix_quad and rapmix_bias_core with the other blocks from their schematics. "Design copy" means a copy of a sign-off run folder, started with the sign-off's ngspice start-up file, in which only the named change was made.

## Bias core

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

## Matching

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

## Core amplifier loop and start-up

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

## Results of the matched core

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
| bias_pm | 59.4 to 63.2° (corners), 49.5 (ss_passive_low) to 68.6° (crossings) | 45° | bias_loop bench, corners and crossings; the vb_cg loop is unchanged and its crossing figure was 48.1° before |
| ib_copy_ua | 24.8 to 26.7 (tt), 27.2 to 28.9 (ss_hot), 17.6 to 19.3 (ss_cold), 22.9 to 25.1 µA (ff_cold) | 16.5 to 30 µA | `signoff sim signoff/rapmix_bias_core.toml bias_copy`, four corners, ten samples each |

With Rin following the resistor, Rf/Rin is nearly the same at every corner, so the gain spread is the RF-only loss alone: 1.45 dB at ss_hot against 0.13 dB at ff_cold. Moving every corner's Rin together does not change the spread, and lowering it far enough to hold S11 at −10 dB on the ss_cold samples (about 6 Ω) would take ff_cold below rin_ohm's 35 Ω floor. The three rows wait on tracking that no core geometry gave on the extracted input stage.

## Drawn core

| Block | Matching | Area (µm²) | Signal wiring (fF) |
|---|---|---|---|
| rapmix_bias_core | PMOS mirror unchanged (20 units of 20/4 µm in four rows of five, two dummy fingers at each end of every row), moved up by 8.2 µm. Core pair in two equal rows, each a two-finger dummy, 48 xmb fingers, xma's 12 fingers, 48 xmb fingers and a two-finger dummy, so each row holds half of every device about one centroid. Amplifier inputs as four four-finger cells A B B A between dummies, loads as one M O O M row | 7116.8 | 777.9 |

`signoff run signoff/rapmix_bias_core.toml` passes drc (KLayout and Magic's full rules), lvs, pex and ib_copy_ua (ten samples at tt, 24.8 to 26.7 µA). mirror_gate carries 280 fF of wiring, 215 fF of it to the supplies, and core_drain 240 fF, most of it to core_source inside the xmb rows (`python3 doc/wiring.py` on the sign-off's extracted netlist).

## Design failures

### Core amplifier loop at 17 degrees

With the amplifier raised from 1 to 10 µA to slew mirror_gate, the first core_loop runs read 17 to 23° of phase margin at the corners (schematic). core_drain is a high-impedance node (xpb's output resistance against xmb's degenerated drain) with about 0.5 pF, and its pole near 2 MHz sat below the 10 MHz crossing. A resistor from core_drain to core_gate lowers that node's impedance, which moves its pole up and the crossing down together. On the schematic at the corners and crossings, 53 kΩ gave 51 to 78° and 21 kΩ gave 74 to 90°. With the amplifier's inputs at their final 40 µm, 16 kΩ gives 67 to 91° on the extracted core.

### Core resistor heads set the mismatch

Ten sampled operating points of the new core gave a branch sigma of 3.88% at tt and 4.46% at ss_cold, against an estimate of 2.6 and 3.2% from the gate sensitivities. xrc was 1 × 3.05 µm, where the two contact heads carry about 600 of its 1670 Ω, and the kit gives each head 6.3% mismatch at 1 µm width, so xrc alone moved the core by about 2%. At 2.85 µm wide and 10.75 µm long the heads carry 230 Ω and xrc moves the branch by 0.58%, and the samples read 2.88 and 3.52%.

### Dummy strips too close at the short pitch

At 0.15 µm the generator puts strips 0.48 µm apart, and a via on each of a dummy's three strips left 0.12 µm between the via pads of metal 1 (m1.2). The middle strip now joins the outer one in metal 1 below the row, and only the outer strips carry vias.
