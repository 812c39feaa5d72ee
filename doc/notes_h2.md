## Test sequencer in the testmode bench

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
| model | every run under the LO at 5 ps | common-source level and transistor conversion gain at 10 ps, two-tone and Verilog-A runs at 5 ps | yes |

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

park_high_drop_v, park_low_v and idd_park_ma are printed for each park state (A, then B).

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
| a_p_mv | tt | 31.1800 | 31.1799 | −0.0001 |
| a_p_mv | ss_hot | 33.2692 | 33.2688 | −0.0004 |
| a_p_mv | ss_cold | 32.0575 | 32.0569 | −0.0006 |
| a_p_mv | ff_cold | 29.9490 | 29.9489 | −0.0001 |
| a_n_mv | tt | −30.7996 | −30.7995 | +0.0001 |
| a_n_mv | ss_hot | −32.6875 | −32.6878 | −0.0003 |
| a_n_mv | ss_cold | −31.9027 | −31.9017 | +0.0010 |
| a_n_mv | ff_cold | −29.7937 | −29.7936 | +0.0001 |
| b_p_mv | tt | −30.7999 | −30.7997 | +0.0002 |
| b_p_mv | ss_hot | −32.6925 | −32.6928 | −0.0003 |
| b_p_mv | ss_cold | −31.9246 | −31.9236 | +0.0010 |
| b_p_mv | ff_cold | −29.7938 | −29.7937 | +0.0001 |
| b_n_mv | tt | 31.1803 | 31.1802 | −0.0001 |
| b_n_mv | ss_hot | 33.2656 | 33.2652 | −0.0004 |
| b_n_mv | ss_cold | 32.0435 | 32.0428 | −0.0007 |
| b_n_mv | ff_cold | 29.9493 | 29.9492 | −0.0001 |
| park_high_drop_v | tt | 0.00184, 0.00184 | 0.00184, 0.00184 | +0.00000, +0.00000 |
| park_high_drop_v | ss_hot | 0.00181, 0.00181 | 0.00181, 0.00181 | +0.00000, +0.00000 |
| park_high_drop_v | ss_cold | 0.00049, 0.00049 | 0.00049, 0.00049 | +0.00000, +0.00000 |
| park_high_drop_v | ff_cold | 0.00185, 0.00185 | 0.00185, 0.00185 | +0.00000, +0.00000 |
| park_low_v | tt | 0.03094, 0.03094 | 0.03094, 0.03094 | +0.00000, +0.00000 |
| park_low_v | ss_hot | 0.04348, 0.04348 | 0.04348, 0.04348 | +0.00000, +0.00000 |
| park_low_v | ss_cold | 0.02976, 0.02976 | 0.02976, 0.02976 | +0.00000, +0.00000 |
| park_low_v | ff_cold | 0.02344, 0.02344 | 0.02344, 0.02344 | +0.00000, +0.00000 |
| vpark_v | tt | 1.56935 | 1.56935 | +0.00000 |
| vpark_v | ss_hot | 1.60619 | 1.60619 | +0.00000 |
| vpark_v | ss_cold | 1.61217 | 1.61217 | +0.00000 |
| vpark_v | ff_cold | 1.49991 | 1.49991 | +0.00000 |
| idd_park_ma | tt | 3.8226, 3.8226 | 3.8226, 3.8226 | +0.000%, +0.000% |
| idd_park_ma | ss_hot | 3.9533, 3.9533 | 3.9533, 3.9533 | +0.000%, +0.000% |
| idd_park_ma | ss_cold | 2.7089, 2.7089 | 2.7089, 2.7089 | +0.000%, +0.000% |
| idd_park_ma | ff_cold | 4.0474, 4.0475 | 4.0474, 4.0475 | +0.000%, +0.000% |
| done_ratio | tt | 1.00000 | 1.00000 | +0.00000 |
| done_ratio | ss_hot | 1.00000 | 1.00000 | +0.00000 |
| done_ratio | ss_cold | 1.00000 | 1.00000 | +0.00000 |
| done_ratio | ff_cold | 1.00000 | 1.00000 | +0.00000 |

### testmode_samples, nominal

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
| a_p_mv | tt | 31.1843 | 31.1840 | −0.0003 |
| a_p_mv | ss_hot | 33.2659 | 33.2657 | −0.0002 |
| a_p_mv | ss_cold | 32.0360 | 32.0347 | −0.0013 |
| a_p_mv | ff_cold | 29.9543 | 29.9542 | −0.0001 |
| a_n_mv | tt | −30.8014 | −30.8014 | +0.0000 |
| a_n_mv | ss_hot | −32.6928 | −32.6931 | −0.0003 |
| a_n_mv | ss_cold | −31.9177 | −31.9159 | +0.0018 |
| a_n_mv | ff_cold | −29.7945 | −29.7943 | +0.0002 |
| b_p_mv | tt | −30.8011 | −30.8012 | −0.0001 |
| b_p_mv | ss_hot | −32.6933 | −32.6930 | +0.0003 |
| b_p_mv | ss_cold | −31.9211 | −31.9195 | +0.0016 |
| b_p_mv | ff_cold | −29.7943 | −29.7943 | +0.0000 |
| b_n_mv | tt | 31.1809 | 31.1806 | −0.0003 |
| b_n_mv | ss_hot | 33.2658 | 33.2655 | −0.0003 |
| b_n_mv | ss_cold | 32.0442 | 32.0428 | −0.0014 |
| b_n_mv | ff_cold | 29.9499 | 29.9496 | −0.0003 |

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

The table counts the runs that `make test` makes through `signoff run` on the four configurations in signoff/, with every sampled row at the four corners: corners times samples, the planted faults' reruns (the M2 fault reruns s11 at four corners, the feedback-resistor fault reruns cg at four corners before and cg_tt at tt after, the skip-B fault reruns seq_sim) and the drawn blocks' own configurations (micro_rin and lo at four corners, bias_copy with ten samples at tt as that configuration stands). Before is that count with the previous decks, in which the samples ran on the co-simulated testmode bench. CPU seconds are the user time of single ngspice runs under `/usr/bin/time -v` at tt, on copies of the sign-off's run folders with its start-up file, while the machine carried a load of about 5 on its 8 cores. After is the mean of the four corners where all four were run. iip3 comes from a `signoff sim` run at tt, and seq_sim and seq_flow are the estimates of the verification plan, not measured here.

| Bench | CPU s a run before, tt | CPU s a run after, tt | After, slowest corner | Runs before | Runs after | CPU-min before | CPU-min after |
|---|---|---|---|---|---|---|---|
| cg | 187 | 53 | 71.7 (ss_hot) | 8 | 5 | 25.0 | 5.2 |
| testmode | 196 | 102 | 115.7 (ss_cold) | 44 | 4 | 144.0 | 7.3 |
| testmode_samples | (on testmode) | 76 | 81.9 (ss_cold) | 0 | 40 | 0.0 | 47.8 |
| nf | 215 | 72 | 86.8 (ss_cold) | 4 | 4 | 14.3 | 5.0 |
| loif | 77 | 38 |  | 10 | 10 | 12.9 | 6.4 |
| iip3 | 324 | 324 |  | 1 | 1 | 5.4 | 5.4 |
| model | 311 | 197 |  | 4 | 4 | 20.8 | 13.2 |
| idd | 63 | 24 | 32.2 (ss_hot) | 4 | 4 | 4.2 | 2.0 |
| startup | 46 | 46 |  | 4 | 4 | 3.1 | 3.1 |
| bias_loop | 14 | 14 |  | 4 | 4 | 0.9 | 0.9 |
| tia_loop | 8 | 8 |  | 4 | 4 | 0.5 | 0.5 |
| s11 | 2 | 2 |  | 48 | 48 | 1.7 | 1.7 |
| seq_sim | 20 | 20 |  | 2 | 2 | 0.7 | 0.7 |
| seq_flow | 300 | 300 |  | 1 | 1 | 5.0 | 5.0 |
| micro_rin, lo, bias_copy | 3 | 3 |  | 18 | 18 | 0.9 | 0.9 |
| total | | | | | | 239 | 105 |

The simulations therefore need about 105 CPU-minutes after the changes against about 239 before, which is about 13 minutes of wall time on eight workers against 30, before the builds, pytest and the layout checks, which were not timed here. On two cores the simulations would take about 53 minutes of the 120-minute job. The sample deck is now the largest item (48 CPU-minutes), and its RF run is about two thirds of each run. The previous clean-clone run gave testmode 40, cg 13, nf 12, loif 11 and model 18 CPU-minutes with the samples at tt only. These runs give 46, 25, 14, 13 and 21 CPU-minutes for the same counts, so the per-run figures here are somewhat higher than CI's, and cg about twice.

The feedback-resistor fault is now judged by cg_tt, the same bench and figure at tt alone, so one cg run replaces four. The fault's conversion gain at tt is 4.0 dB against the 7 dB limit in the run of the previous revision recorded under Behavioural model. It was not rerun on this one. The M2 fault already uses s11, the cheapest bench that shows it (about 2 s a run), and the skip-B fault uses seq_sim.

## Design failures

### Third-order products and the model's own runs at 10 ps

Moving every run of the model bench under the LO to 10 ps moved the transistors' intercept by up to 0.021 dB, the fitted a3 by about a tenth at tt, and the model's conversion gain at ss_hot by 0.028 dB with the same parameters, so cg_err_db moved by 0.031 dB there. The iip3 bench at 10 ps moved its backed-off intercept by 0.031 dB at tt. The third-order products lie about 50 dB below the tones (an intercept near −5 dBm against −30 dBm tones), so their phasors need the finer step. Why the model's own conversion gain is step-sensitive at ss_hot was not looked into. The two-tone runs, the iip3 bench and the Verilog-A runs keep 5 ps, and only the transistor runs that give a level or a conversion gain use 10 ps.

## Operating point of the test-mode runs

A run of mismatch sample 9 at ff_cold on the previous bias reached its operating point only through ngspice's transient fallback ("Transient op started" in run.log), which can leave a bistable node undetermined. On this revision no testmode run needs it:

| Run | Deck | Operating point of the RF run | Operating point of the test-mode run |
|---|---|---|---|
| ff_cold, nominal, `signoff sim signoff/rapmix.toml testmode --corner ff_cold --samples 0` | co-simulated, 5 ps and 5 ns | dynamic gmin stepping | dynamic gmin stepping |
| ff_cold, sample 9, copy of the nominal sample-deck run folder with MC_MM_SWITCH=1 and seed 9 | sample deck, 5 ps and 5 ns | true gmin stepping, after dynamic gmin stepping failed | dynamic gmin stepping |
| ff_cold, sample 9 of `signoff sim signoff/rapmix.toml testmode_samples --corner ff_cold` | sample deck as kept, 10 ps and 20 ns | true gmin stepping, after dynamic gmin stepping failed | dynamic gmin stepping |

No run.log of the runs behind these notes (cg, nf, loif, iip3, idd, s11, tia_loop, bias_loop, startup, testmode and the sample deck at the four corners, and the samples at ss_hot and ff_cold, more than a hundred runs) contains "Transient op", and the ones that needed source stepping completed it. The sample deck starts its control pins low and holds test and rst_n high, which is the sequencer's idle step under a tester, so its operating point is found in that defined state. rapmix_test holds no latch, since it decodes its controls with static gates, and the co-simulated sequencer's outputs are gated by test, which is low at the operating point of both of that deck's runs. The case was therefore left as it is, with no initial condition added. The previous bias could rest with vlo_cm and its replica stack at zero (design failures, vlo_cm and the replica stack could both rest at zero), which may be what the fallback met, but that was not run again on the old circuit.
