# Bias loops

## Loop benches

Each of the three loops in rapmix_bias_ref has its own loop-break bench. Each bench shorts a 1 kΩ res_high_po with a 0 V source, injects a voltage and then a current there, and combines the two by Tian's double injection. measure.loop then reads the return ratio.

| Loop | Break | Bench | Row |
|---|---|---|---|
| vb_cg | xrg, ahead of M1's replica gate | bias_loop | bias_pm, at least 55° |
| vlo_cm | xlg, ahead of the gate of xla2, which senses lo_foot | lo_loop | vlo_pm, at least 45° |
| vpark | xkg, ahead of the gate of xka2, which senses park_foot | park_loop | vpark_pm, at least 45° |

Every path of the vlo_cm and vpark loops passes through the sensing gate, including the one through the Miller capacitor. A break in the pull-up's gate would miss that path. As a cross-check, the loop was broken instead with a series 0 V source in the source of the switch replica (xls, xks), in copies of the tt run folders. That read 67.8° for vlo_cm and 68.4° for vpark, against 68.3° and 68.7° at the gate. A reading taken outside CI before these benches existed gave 103 to 118°. Both loop-break points agree with each other and not with that reading.

## Margins

Schematic of rapmix_bias_ref with the drawn core extracted. The corners come from `signoff sim signoff/rapmix.toml bias_loop lo_loop park_loop -j 2 --corner tt,ss_hot,ss_cold,ff_cold`, and the crossings from `signoff sim benches/crossings.toml bias_loop lo_loop park_loop -j 2 --samples 0 --corner ss_cold,ff_hot_low,ss_passive_low,ff_passive_high,tt_low,tt_high`. Phase margin in degrees, with the gain margin in dB in brackets.

| Corner | bias_pm before | bias_pm | vlo_pm | vpark_pm |
|---|---|---|---|---|
| tt | 59.6 | 62.7 (10.7) | 68.3 (16.6) | 68.7 (15.7) |
| ss_hot | 64.0 | 67.3 (11.9) | 86.0 (29.6) | none, T ≤ 0.47 |
| ss_cold | 63.8 | 69.5 (13.4) | none, T ≤ 0.62 | none, T ≤ 0.017 |
| ff_cold | 59.2 | 62.3 (10.6) | 70.0 (17.7) | 71.1 (16.8) |
| ff_hot_low | 71.4 | 75.0 (15.6) | 72.7 (19.4) | 78.0 (20.5) |
| ss_passive_low | 48.1 | 65.2 (22.7) | none, T ≤ 0.027 | none, T ≤ 0.011 |
| ff_passive_high | 61.7 | 64.7 (10.7) | 73.1 (19.1) | 74.1 (18.2) |
| tt_low | 62.0 | 65.6 (11.6) | 73.9 (19.6) | 82.1 (23.6) |
| tt_high | 58.6 | 61.6 (10.3) | 68.1 (16.5) | 68.4 (15.5) |

Where vlo_cm or vpark clips at the supply, the pull-up runs in triode and the amplifier's output sits near vss (park_drive 0.08 V and lo_drive 0.21 V at ss_cold). The return ratio is then real and positive but below 1 at every frequency, and its phase passes −180° only near 50 to 220 MHz, where it is 51 to 56 dB down. Such a loop cannot ring, but it has no unity-gain crossing, so there is no phase margin to read and measure.loop refuses the file. The rows vlo_pm and vpark_pm are therefore not measured at those corners. vpark clips at both slow corners, as the park level is meant to. vlo_cm clips at ss_cold and ss_passive_low.

## vb_cg loop at 55 degrees

At ss, 1.62 V, −40 C with low passives, vb_cg sits 29 mV below the supply. The pull-up xgp is then deep in triode (gm 0.49 mS against gds 3.8 mS), and M1's replica runs at 89 mV Vds. The loop gain at 2 MHz was 4.0 dB, against 21.6 dB at tt. The crossing fell to 2.5 MHz, into the phase dip between the amplifier's pole and the zero of the series load xrl and xra. A larger xra moves that zero down without changing the loop gain above it, so the margin at tt rises as well. The three attempts, with start-up from `signoff sim signoff/rapmix.toml startup` at the corners and `signoff sim benches/crossings.toml startup --samples 0` at the crossings:

| Attempt | Change | bias_pm, worst | Start-up |
|---|---|---|---|
| 1 | xra 20 → 40 pF, all to vss | 61.6° (tt_high); 65.2° at ss_passive_low | tia_settle_us worse by 0.01 to 0.14 µs at eight of nine conditions |
| 2 | as 1, with the added 20 pF to vdd | as 1 (same ac circuit) | better everywhere except tia_settle_us at ff_cold, +0.012 µs |
| 3 | as 1, with 30 pF to vdd and 10 pF to vss | 61.6° (tt_high); 65.2° at ss_passive_low | no figure worse at any condition |

Attempt 3 is kept. xra (10 pF to vss) and xrc (10 pF to vdd) share the m3_1 layer of one 100 µm square, and xrb (20 pF to vdd, cap_mim_m3_2) is stacked over them. The supply ramp now brings rep_ac to about three quarters of vdd, near its final level (0.69 to 0.77 of vdd over the corners).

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

## Currents in the cell's comments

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

## Crossings

The loop benches join the crossings with this line:

    signoff sim benches/crossings.toml bias_loop lo_loop park_loop -j $(JOBS) --samples 0 --corner ss_cold,ff_hot_low,ss_passive_low,ff_passive_high,tt_low,tt_high --out build/crossings/loops

It exits with status 1 as long as vlo_pm and vpark_pm cannot be read at ss_cold and ss_passive_low. Its figures are in the table under Margins.

## Design failures

### vb_cg loop margin lost where its pull-up runs in triode

At ss, 1.62 V, −40 C with low passives, bias_pm read 48.1°. vb_cg sits 29 mV below the supply there, so the pull-up xgp runs deep in triode and the output stage attenuates (gm 0.49 mS against gds 3.8 mS). The loop crossed at 2.5 MHz, in the phase dip below the zero of its series load. That load (xrl and its capacitor) is now 3 kΩ and 40 pF, which puts the zero near 1.3 MHz. bias_pm reads 61.6 to 75.0° over the corners and crossings, and its row is raised to 55°.

### Larger series capacitor slowed the IF settling

With the added 20 pF returned to vss, tia_settle_us grew by 0.01 to 0.14 µs at eight of nine conditions, because the supply ramp left the capacitor to be charged from zero. 30 of the 40 pF now go to vdd, so the ramp charges rep_ac to near its level. start_us is 0.3 to 0.8 µs shorter and no settling time is longer.
