.subckt rapmix_bias_ref vb_cg vlo_cm vpark vcm_ref core_gate tia_gate vdd vss

* quad common-source replica and vlo_cm
* the loop holds lo_foot at core_gate, so vlo_cm = vgs(m2) + i x xlr + vgs(switch)
* and the gate bias current is sourced without droop. the pull-up may run
* in triode, since vlo_cm comes within 10 mV of vdd at ss, 1.62 V and -40 C
xlp vlo_cm lo_drive vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=8
+ ad=5.8 as=7.25 pd=42.32 ps=52.9
* one switch at its lo-rest density, 70 uA in 16 um
xls vlo_cm vlo_cm lo_source lo_source sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4
+ ad=2.32 as=3.48 pd=17.16 ps=25.74
* 2.36 kohm, m1's vdsat plus 0.07 V, tracks id/gm of the core
xlr lo_source lo_foot vss sky130_fd_pr__res_high_po w=1 l=6.08
* i/10, 70 uA
xln lo_foot core_gate vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2
+ ad=1.74 as=3.48 pd=12.58 ps=25.16
xla1 lo_drive core_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=2
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xla2 lo_mirror lo_foot vss vss sky130_fd_pr__nfet_01v8 w=1 l=2
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xla3 lo_mirror lo_mirror vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xla4 lo_drive lo_mirror vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* miller compensation, 0.2 pF
xlc lo_drive vlo_cm sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xld vlo_cm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* park level
* the on switch at the full branch current, its source at the lo-average common
* source, which sits about 0.11 V above the lo-rest level. clips at vdd
xkp vpark park_drive vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=8
+ ad=5.8 as=7.25 pd=42.32 ps=52.9
* 70 uA in 8 um, the density of 0.7 mA in one 80 um switch
xks vpark vpark park_source park_source sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16
* xlr plus the lo-average offset, set by the testmode sweep
xkr park_source park_foot vss sky130_fd_pr__res_high_po w=1 l=6
xkn park_foot core_gate vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2
+ ad=1.74 as=3.48 pd=12.58 ps=25.16
xka1 park_drive core_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=2
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xka2 park_mirror park_foot vss vss sky130_fd_pr__nfet_01v8 w=1 l=2
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xka3 park_mirror park_mirror vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xka4 park_drive park_mirror vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xkc park_drive vpark sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xkd vpark vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* input stage replica and vb_cg
* the m1 replica's drain sits on a switch replica biased from vlo_cm, at the vds
* that m1 sees in the mixer, because m1's dibl would cost a quarter of its
* current with a diode replica. the pull-up is loop driven, since vb_cg comes
* near 1.6 V at ss, 1.62 V and -40 C
xgp vb_loop cg_drive vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4
+ ad=2.9 as=4.35 pd=21.16 ps=31.74
* same as xls
xgs vb_loop vlo_cm cg_drain cg_drain sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4
+ ad=2.32 as=3.48 pd=17.16 ps=25.74
* m1 at i/10, body on its source as in the mixer
xg1 cg_drain vb_loop cg_foot cg_foot sky130_fd_pr__nfet_01v8 w=20 l=0.25 nf=4
+ ad=2.9 as=4.35 pd=21.16 ps=31.74
* m2 at i/10, vds held at vgs(m2) by the loop
xg2 cg_foot core_gate vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2
+ ad=1.74 as=3.48 pd=12.58 ps=25.16
xga1 cg_drive core_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=2
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xga2 cg_mirror cg_foot vss vss sky130_fd_pr__nfet_01v8 w=1 l=2
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xga3 cg_mirror cg_mirror vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xga4 cg_drive cg_mirror vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* miller compensation, 0.2 pF, and 1.8 pF on the loop node
xgc cg_drive vb_loop sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xgl vb_loop vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* vb_cg filter
* the loop's noise reached the if through m1's gate, so 40 kohm and 6 pF put a
* 0.7 MHz pole between them. m1's gate draws no current, so vb_cg keeps the level
xgf vb_loop vb_cg vss sky130_fd_pr__res_high_po w=0.35 l=39
* rf ground of the input stage, 6 pF
xgd vb_cg vss sky130_fd_pr__cap_mim_m3_1 w=55 l=55

* vcm_ref
* 25 uA
xvn cm_diode tia_gate vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16
* about 40 uA/um, vsg within 0.13 V over the corners
xvp cm_diode cm_diode vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 0.4 of vsg below vdd, 60 and 90 kohm
xvr1 vdd vcm_ref vss sky130_fd_pr__res_high_po w=0.5 l=91.25
xvr2 vcm_ref cm_diode vss sky130_fd_pr__res_high_po w=0.5 l=137.4
xvd vcm_ref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

.ends rapmix_bias_ref
