# Rapmix tester procedure

A low-frequency tester predicts the RF conversion gain of each part from a 1 MHz tone. The quad is parked in each of its two static states, so the input stage's current is steered to one side and then the other, and the IF amplifier's output is read at the sense pin. Half the difference of the two parked transfers, times 2/π and one fixed scale factor, predicts the gain that the commutating quad gives at RF. The on-chip sequencer rapmix_seq steps the park states and the sense mux under the tester clock, so the tester needs no access to the core's control nets.

## Connections

| Pin | Tester connection |
|---|---|
| vdd, vss | 1.8 V supply. The limits below hold at 1.8 V and 27 C, the test condition. |
| rf | 1 MHz tone, −30 dBm available from 50 Ω, through a 100 nF coupling capacitor. A high-impedance digitizer channel reads the tone at the rf pin itself. |
| lo_p, lo_n | Each pin to ground through 50 Ω, no LO. |
| if_p, if_n | 1 kΩ in parallel with 1 pF across the pair, as in the application |
| sense | Digitizer input of at least 1 MΩ and at most 10 pF. In step 1, a voltage source of 0.9 V with a current meter. |
| test | Driven from a 1.8 V logic level through at most 1 kΩ |
| rst_n | Driven from a 1.8 V logic level through at most 1 kΩ |
| tck | 10 MHz square wave, 1 ns edges, through at most 1 kΩ |
| done | Logic input |

The 100 nF coupling passes the 1 MHz tone with negligible loss. The application couples rf with 100 pF, which would attenuate the tone.

## Power-up

Apply the supply with test and rst_n low and the tone on. Wait at least 50 µs before raising test. The input stage charges the 100 nF coupling capacitor to its input bias level at power-up, and the IF common mode settles only after that. The startup bench prints this settling time as tia_settle_tester_us: 8.6 µs at tt, 15.0 µs at ss_hot, 17.4 µs at ss_cold and 4.1 µs at ff_cold (extracted core, `signoff sim signoff/rapmix.toml startup` on this revision), and at most 17.4 µs at the crossings of the supply, temperature and passive ranges. The 50 µs wait covers the worst case about 2.9 times over.

## Sequence

Raise test, start tck, and release rst_n on a falling edge of tck. rapmix_seq counts the rising edges of tck after reset and moves to the next step on every 64th edge, so every step lasts 6.4 µs at 10 MHz. Edge n (counted from 1 after the release) starts step n / 64 when n is a multiple of 64.

| Step | Edges | test_en | park_sel | mux | Sense carries | Tester reads |
|---|---|---|---|---|---|---|
| 0 idle | 1 to 63 | 0 | 0 | 00 | nothing (open) | nothing |
| 1 | 64 to 127 | 0 | 0 | 11 | bias-current copy | current into 0.9 V, after edge 96 |
| 2 | 128 to 191 | 1 | 0 | 01 | if_p, park state A | A_p |
| 3 | 192 to 255 | 1 | 0 | 10 | if_n, park state A | A_n |
| 4 | 256 to 319 | 1 | 1 | 01 | if_p, park state B | B_p |
| 5 | 320 to 383 | 1 | 1 | 10 | if_n, park state B | B_n |
| 6 done | from 384 | 0 | 0 | 00 | nothing (open) | done high |

In steps 2 to 5, the tester captures sense and the rf pin over exactly four periods of the tone (4 µs), from 22 to 62 clock periods after the edge that starts the step. The first 2.2 µs of each step let the IF amplifier settle after the park state or the mux changes. Each amplitude is the in-phase component of the sense waveform at 1 MHz, signed against the phase of the tone at the rf pin, so the IF offset and any quadrature part drop out. A_p and B_n come out positive and A_n and B_p negative on a working part.

When done reads high, lower test. Every output of the sequencer is gated by test, so the core returns to normal operation at once, and the sequence starts again from idle at the next test pulse.

## Prediction and limits

With V_rf the 1 MHz amplitude at the rf pin, the predicted conversion gain is

CG_pred = k · (2/π) · ((A_p − A_n) − (B_p − B_n)) / (2 · V_rf), with k = 0.898.

k was fixed once at tt on the extracted core of this revision (design notes, Park states) and is the same for every part and corner. No per-part trim is applied.

| Reading | Pass limit |
|---|---|
| Bias-current copy in step 1 | 19.8 to 32.0 µA |
| 20·log10(CG_pred) | 7 dB plus the guard band below; not yet derived for this revision |

The test runs at 1.8 V and 27 C. A part must keep 7 dB of conversion gain at every condition of the specification, and the tester sees only its prediction at the test condition. For each of ten fixed-seed mismatch samples, the fall of its conversion gain from the test condition to the worst condition of the specification at its process (ss: the lower of ss_hot and ss_cold; ff: ff_cold; tt: the test condition itself, which is the tt corner), never less than zero, is added to its prediction error at the test condition. The guard band is the mean of that sum plus k_t times its sample sigma, taken at the worst process, plus the tester's ratio error between its sense and rf channels. k_t = 4.50 is the one-sided normal tolerance factor for ten samples, 99.87% coverage (three sigma) and 90% confidence, computed from the noncentral t distribution. The gain limit is the specification's 7 dB plus the guard band.

The gain budget has not been computed for this revision. The quieter input stage and the drawing of the remaining leaves will still move the conversion gain and the prediction error, so `make tester-limits` is run on the final circuit, and until then no guard band is quoted here, the item stands in signoff/pending (tester_limits) and no part may be released on this procedure. The sign-off's own mismatch rows judge the prediction error of every sample at all four corners in the meantime (−0.67 to +0.53 dB in the clean-clone run of this revision).

The bias-copy window comes from the copy at the test condition, because the tester never sees a part elsewhere. `make tester-copy` runs the bias_copy bench on the extracted bias core with ten mismatch samples of its own (seed 2, not the sign-off's) at tt, ss and ff at 1.8 V and 27 C. The window is the union over the three processes of each one's sample mean ± k_t times its sample sigma, widened at each edge by the ammeter's error (1% of the reading plus 0.1 µA).

| Process at 1.8 V, 27 C | Copy over the samples (µA) | Mean (µA) | Sigma (µA) |
|---|---|---|---|
| tt | 24.51 to 26.46 | 25.42 | 0.646 |
| ss | 21.91 to 23.64 | 22.72 | 0.575 |
| ff | 27.29 to 29.48 | 28.30 | 0.727 |

The window is 19.83 to 31.99 µA, rounded outward to 19.8 to 32.0 µA. It is the product's test limit from this revision on: the sign-off's row ib_copy_ua judges its own ten samples at tt, ss_hot and ff_cold at the test condition against it, so a later revision that moves the copy fails that row instead of moving the window, and a change that must move the window runs `make tester-copy` again and says so in the design notes.

## Verification

The testmode bench runs this procedure at every corner on the extracted core. It co-simulates rapmix_seq through ngspice's d_cosim with Verilator, clocks it at 10 MHz through 1 kΩ with 1 ns edges, and drives the core's control pins from the sequencer's outputs through 1 kΩ with 0.3 ns edges. It measures the RF conversion gain in the same deck and prints pred_err_db, which the testmode row holds within ±1.5 dB. The mismatch samples run the same steps 2 to 5 from stepped sources with the sequencer's levels and edges (sample deck), which agrees with the co-simulated deck within 0.001 dB. The measuring windows of measure/testmode.py are the ones in the table above, and the script refuses a record in which the control pins are not at the expected step within each window. The bench starts from the operating point rather than from a supply ramp, so the power-up wait is covered by the startup bench alone.
