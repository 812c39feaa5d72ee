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

RESULTS_TABLE

## Commands

The main job, the sign-off of every configuration in `signoff/`:

    make signoff

The tests, pytest on the measurement code and then the same sign-off:

    make test

Both install the Python packages in `requirements.txt` (numpy, scipy, pytest) first. `.ci/run` also installs make and patch from Debian and runs `make test`.

`signoff` is a tool this project needs and does not contain. It must be on PATH, with ngspice 45 and the sky130A kit under `$PDK_ROOT`. Only a run whose last line reads `SIGNOFF PASS` is signed off. While rows stand in `signoff/pending` the last line reads `SIGNOFF OPEN`, which is not a sign-off.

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

CI_TIME
