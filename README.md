# Rapmix

Rapmix is a wideband, inductorless CMOS Gilbert micromixer downconverter for the receive path of a sub-2.5 GHz transceiver, on SKY130 1.8 V devices. The RF input is single-ended and DC-coupled. A bisymmetric class-AB micromixer stage matches it to 50 Ω and splits the RF current into two phases, an NMOS quad commutates that current with a differential LO, and a resistive-feedback transimpedance amplifier drives the IF into 1 kΩ ‖ 1 pF. A constant-gm bias holds the input's 1/gm near 50 Ω over temperature. A test path parks the quad in either static state and brings the IF or a bias-current copy to a sense pin, so a low-frequency tester can predict the conversion gain.

```
              vb_cg        vlo_cm           vcm_ref, ib_tia       ib_copy
  rapmix_bias ──┬─────────────┬────────────────┬─────────────────────┐
                │             │                │                     │
  rf ──► rapmix_micro ─out_p,out_n─► rapmix_quad ─x_p,x_n─► rapmix_tia ─► if_p, if_n
                                      ▲       ▲ gate_p, gate_n          │
  lo_p, lo_n ─────────────────────────┘       │                         ▼
  test, test_en, park_sel, mux1, mux0 ──► rapmix_test ◄─────────────────┘ ──► sense
```

## Results

Figures from the schematic with estimated wire loads and junction areas. The layout is not drawn yet, so no figure is extracted. Each value was printed by the named bench in `signoff run signoff/rapmix.toml`, at the corners of the specification (tt 1.8 V 27 C; ss_hot ss 1.62 V 125 C; ss_cold ss 1.62 V −40 C; ff_cold ff 1.98 V −40 C; resistors and capacitors high at ss, low at ff).

| Row | Unit | Limit | tt | ss_hot | ss_cold | ff_cold | Bench |
|---|---|---|---|---|---|---|---|
| cg | dB | ≥ 7 | 12.52 | 11.97 | 12.59 | 12.42 | cg |
| s11 | dB | ≤ −9 | −13.30 | −12.91 | −12.87 | −13.16 | s11 |
| iip3 | dBm | ≥ −8 | 2.20 |  |  |  | iip3 |
| testmode | dB | −1.5 to 1.5 | 0.00 | −0.57 | −1.80 | 3.06 | testmode |
| idd | mA | ≤ 8 | 3.36 | 2.90 | 2.90 | 3.80 | idd |
| tia_pm_dm | deg | ≥ 45 | 76.78 | 82.11 | 79.72 | 72.06 | tia_loop |
| tia_pm_cm | deg | ≥ 45 | 87.31 | 87.94 | 88.56 | 84.38 | tia_loop |
| bias_start | us | ≤ 10 | 0.79 | 0.98 | 0.82 | 0.67 | startup |
| tia_start | us | ≤ 10 | 8.13 | 14.70 | 16.45 | 3.03 | startup |
| park_high | V | ≤ 0.1 | 0.01 | 0.00 | 0.00 | 0.02 | testmode |
| park_low | V | ≤ 0.1 | 0.03 | 0.04 | 0.03 | 0.02 | testmode |
| idd_park | mA | ≤ 8 | 3.45 | 3.35 | 2.22 | 4.04 | testmode |
| nf | dB | ≤ 15 (stretch) | 22.40 | 19.12 | 14.86 | 22.84 | nf (estimate) |
| lo_if | dB | ≥ 35 (stretch) | 46.94 worst of 10 |  |  |  | loif |

The goal cg_spread_db (highest less lowest conversion gain) is 0.62 dB against at most 3 dB. The idd row runs each process at 1.8 V and 27 C. The project's own rows are tia_start, the IF amplifier's power-up from 0 V on every node, and park_high, park_low and idd_park, the quad gate levels and the supply current in the park states. Rows model_cg and seq_* have no bench yet.

Three rows are not met and stand in `signoff/pending` with their reasons: testmode at ss_cold and ff_cold, tia_start at ss_hot and ss_cold, and the stretch row nf at every corner but ss_cold. The nf figure is an estimate from .noise with the quad parked, because ngspice has no periodic noise analysis.

The cg bench also prints the parked 40 MHz gain and the RF-only loss (parked gain less 3.92 dB less cg): 17.31 and 0.87 dB at tt, 16.22 and 0.33 dB at ss_hot, 15.59 and −0.92 dB at ss_cold, 20.28 and 3.93 dB at ff_cold. Their spread is what the testmode row misses by (see the design notes).

## Commands

The main job, the sign-off of every configuration in `signoff/`:

    make signoff

The tests, pytest on the measurement code and then the same sign-off:

    make test

Both install the Python packages in `requirements.txt` (numpy, scipy, pytest) first. `.ci/run` also installs make and patch from Debian and runs `make test`.

`signoff` is a tool this project needs and does not contain. It must be on PATH, with ngspice 45 and the sky130A kit under `$PDK_ROOT`. Only a run whose last line reads `SIGNOFF PASS` is signed off. While rows stand in `signoff/pending` the last line reads `SIGNOFF OPEN`, which is not a sign-off.

pytest passes with one listed miss (xfail): when a test-mode state change falls exactly on a measuring window's edge, the one time step that straddles it leaks into that window's amplitude (about 0.1%). The testmode bench therefore changes state 0.2 µs after each window ends.

One bench at one corner, while designing:

    make sim-cg CORNER=ss_hot

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | One subcircuit a block, and rapmix_top with the wire load estimates |
| benches/ | ngspice decks, one a bench, and the shared source and load rig |
| measure/ | Python measurements on numpy and scipy, run as the benches' post scripts |
| signoff/ | Copy of the locked limits, the configuration and the pending list |
| tests/ | pytest; cases/ for the project's own inputs, faults/ for planted bugs |
| doc/ | Design review, design notes |

## Test-mode scale factor

The prediction's one constant k = 0.900 was fixed at tt as the conversion gain over the unscaled prediction. With k = 1 the testmode bench read `pred_err_db = 0.917` at tt. It is set once in `measure/testmode.py` and is not trimmed per part or per corner.

## CI time

The last `bash .ci/run` in a fresh clone with an empty HOME took 95 s of wall time for `make test` on an 8-core machine. On a 2-core machine, expect about four times as long.
