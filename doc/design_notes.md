# Design notes

## Operating point and headroom

The table comes from the headroom bench (`signoff sim signoff/rapmix.toml headroom --schematic --corner C`), schematic with estimated wire loads, LO at rest and test mode off. Margins are Vds − Vdsat (Vsd − |Vdsat| for PMOS) as the kit's BSIM4 model reports them, with the device current beside each.

| Node or device | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| Supply (V) | 1.80 | 1.62 | 1.62 | 1.98 |
| Input node rf (V) | 0.726 | 0.722 | 0.778 | 0.689 |
| vb_cg (V) | 1.486 | 1.471 | 1.592 | 1.443 |
| Quad common source out_p (V) | 0.927 | 0.914 | 0.870 | 0.816 |
| vlo_cm (V) | 1.604 | 1.610 | 1.614 | 1.449 |
| IF amplifier input x_p (V) | 1.316 | 1.145 | 1.108 | 1.527 |
| vcm_ref (V) | 1.339 | 1.156 | 1.128 | 1.541 |
| M1 common gate | 0.118 at 0.68 mA | 0.083 at 0.73 mA | 0.025 at 0.50 mA | 0.065 at 0.58 mA |
| M2 input diode | 0.656 | 0.625 | 0.724 | 0.645 |
| M3 mirror | 0.850 at 0.79 mA | 0.810 at 0.79 mA | 0.812 at 0.54 mA | 0.765 at 0.67 mA |
| Quad switch, pair a | 0.290 at 0.34 mA | 0.086 at 0.36 mA | 0.165 at 0.25 mA | 0.643 at 0.29 mA |
| Quad switch, pair b | 0.294 at 0.39 mA | 0.089 at 0.40 mA | 0.166 at 0.27 mA | 0.647 at 0.33 mA |
| PMOS input-current source | 0.338 at 0.65 mA | 0.296 at 0.73 mA | 0.400 at 0.46 mA | 0.335 at 0.56 mA |
| IF amplifier input pair | 0.346 | 0.400 | 0.233 | 0.309 |
| IF amplifier tail | 0.340 | 0.163 | 0.188 | 0.546 |
| IF amplifier first-stage load | 0.660 | 0.475 | 0.879 | 0.769 |
| IF amplifier output drive | 0.321 | 0.298 | 0.386 | 0.328 |
| IF amplifier output sink | 1.165 | 0.923 | 1.010 | 1.409 |
| CMFB pair | 0.496 | 0.630 | 0.337 | 0.390 |
| CMFB tail | 0.298 | 0.094 | 0.159 | 0.510 |
| Bias ib_tia sink | 0.587 at 48 µA | 0.497 at 50 µA | 0.339 at 35 µA | 0.719 at 43 µA |

Every device on the signal path is saturated at every corner, but the slow-cold corner misses the architecture's headroom targets: the input node sits at 0.78 V against 0.72 V, vb_cg at 1.59 V against 1.45 V, and vlo_cm is held at the supply, so M1 keeps only 25 mV above saturation and the input stage falls to 0.50 mA. The conversion gain still holds there (12.5 dB) because Rf·gm tracks, but the case is listed in `signoff/pending` until the corners are closed.

M3 carries 10 to 15% more current than M2 because its drain sits about 0.2 V higher and a 0.15 µm channel has a low output resistance. The two branches then draw more on average than the PMOS sources give (0.735 against 0.65 mA at tt), and the difference flows in Rf, which puts x_p 25 mV below the output common mode.

## Design failures

### The kit's p-well to deep n-well diode stalls the transient
The isolated wells of M1 and the quad pairs were first modelled with `sky130_fd_pr__model__parasitic__diode_pw2dn`. Every transient with them stopped at the first step with "timestep too small". The wells are now fixed capacitors of the value that the diode model gives at the operating point (64 fF for M1's 10 × 18 µm well, 38 fF for each 8 × 12 µm quad well), labelled as estimates.

### Pull-down devices invalid at the slow corner
The weak pull-downs on test and rst_n were drawn with L = 20 µm. At ss the kit's BSIM4 parameter check rejects that length, the operating point went singular and every bench failed at both slow corners. The pull-downs now use L = 10 µm, which gives about 3 µA.

### M1 starved by its own drain voltage
A diode-connected replica of M1 for vb_cg runs at Vds ≈ Vgs, while M1 in the mixer runs at about 0.15 V. Through the short-channel output conductance of a 0.15 µm device the input stage then carried 25% less than the replica's share. The bias cell now sets vb_cg by a loop that holds an M1 replica at M1's real drain voltage (on a switch replica biased from vlo_cm).

### IF amplifier could latch low at power-up
The amplifier's input common mode comes only from its outputs through Rf. With the outputs near 0 V the NMOS pair is below its range, the first stage rises and the PMOS output stage stays off. Two small bleeders pull the first stage down while the pair is off, so the output stage turns on. The startup bench starts every node of the mixer at 0 V and measures the output common mode (row tia_start).

### Start-up held up by the board's dc block
In the startup bench the IF common mode takes 8 µs at tt and 16 µs at ss_cold to reach vcm_ref. The amplifier does not latch: the input stage must first charge the board's 100 nF dc block at rf to about 0.7 V, and while it does M1 draws more than the PMOS sources give, which pulls x_p and x_n down through Rf. With a 1 nF block the same bench settles in 1.1 µs at ss_cold. The row tia_start is pending.

### Park states move the input stage's bias
With the quad parked, the on switch carries the whole branch current and its gate sits at a rail instead of vlo_cm. The quad common source moves (down at ss_cold, where M1 leaves saturation, up by about 0.5 V at ff_cold, where the short-channel output conductance of M1 and M3 raises the current), so the 1 MHz parked gain moves against the mixing gain: the parked gain spans 15.5 to 20.3 dB over the corners while the conversion gain spans 11.9 to 12.5 dB. The test-mode prediction misses at ss_cold (−1.80 dB) and ff_cold (+3.06 dB). The fix is a park level tied to vlo_cm rather than to the rails, which changes the test block's ports and needs the architecture's review first.

### Scaled NMOS copies in the IF amplifier
A current mirror copy drawn at a different width or finger count missed its ratio by up to 20%, because the kit's model bins change with width and finger count. The amplifier's NMOS sources are repeated units of one size, and the 14:1 PMOS source mirror has a level-shift resistor so the reference device runs at the sources' Vsd.

### CMFB pair in triode at ss_cold
The PMOS first-stage loads need Vsg of about 1.2 V at ss_cold, which left the CMFB pair's drain too low. A 0.35 V lift between the CMFB pair's drain and the load gates keeps the pair saturated, with a replica on the reference side so the common mode still lands on vcm_ref.
