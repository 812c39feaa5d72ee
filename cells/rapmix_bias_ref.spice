.subckt rapmix_bias_ref vb_cg vlo_cm vpark vcm_ref ib_rep tia_gate vdd vss

* input stage replica and vb_cg
* ib_rep is forced through a scaled copy of the switch, m1 and m2, and the loop moves m1's gate
* until the stack takes all of it, so the loop amplifier's offset only moves rep_top
* xrl and its 40 pF load rep_top above 1.3 MHz only, which takes the loop's phase back up
* before it crosses. a resistor to vcm_ref would carry the amplifier's offset into
* vcm_ref's 36 kohm, tens of mV at the if common mode
xrl ib_rep rep_ac vss sky130_fd_pr__res_high_po w=0.5 l=4.5
* 40 pF. with 20 pF the loop crossed in its phase dip at 2.5 MHz where the pull-up
* runs in triode (ss, 1.62 V, -40 C)
* three quarters go to vdd, so the supply ramp brings rep_ac near its level and the
* larger capacitor does not slow the start-up
xra rep_ac vss sky130_fd_pr__cap_mim_m3_1 w=100 l=50
xrc rep_ac vdd sky130_fd_pr__cap_mim_m3_1 w=100 l=50
xrb rep_ac vdd sky130_fd_pr__cap_mim_m3_1 w=100 l=100
* switch at its lo-rest density
xgs ib_rep vlo_cm cg_drain cg_drain sky130_fd_pr__nfet_01v8_lvt w=83.2 l=0.15 nf=16
+ ad=24.128 as=24.128 pd=175.68 ps=175.68
* the stack is 4% wider than half the input stage, which sets the branch at 1.92 ib_rep
* and holds rin above 35 ohm at ff_cold
* m1's replica, body on its source as in the mixer
* the bias_loop bench breaks the loop across xrg, 1 kohm
xrg vb_loop vb_gate vss sky130_fd_pr__res_high_po w=0.5 l=1.5
xg1 cg_drain vb_gate cg_foot cg_foot sky130_fd_pr__nfet_01v8 w=104 l=0.25 nf=20
+ ad=30.16 as=30.16 pd=219.6 ps=219.6
* m2's replica, diode as in the mixer
xg2 cg_foot cg_foot vss vss sky130_fd_pr__nfet_01v8 w=62.4 l=0.15 nf=12
+ ad=18.096 as=18.096 pd=131.76 ps=131.76
* loop amplifier, rep_top against vcm_ref, 4.7 uA tail
xga1 cg_mirror vcm_ref cg_tail vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xga2 cg_drive ib_rep cg_tail vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xga3 cg_mirror cg_mirror vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xga4 cg_drive cg_mirror vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xgt cg_tail tia_gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
* output stage, 106 uA, so its pole stays well above the crossing. the pull-up may
* run in triode, since vb_cg comes near 1.6 V at ss, 1.62 V and -40 C
xgp vb_loop cg_drive vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=8
+ ad=11.6 as=11.6 pd=84.64 ps=84.64
xgk vb_loop tia_gate vss vss sky130_fd_pr__nfet_01v8 w=32 l=1 nf=8
+ ad=9.28 as=9.28 pd=68.64 ps=68.64
* miller compensation, 3.3 pF
xgc cg_drive vb_loop sky130_fd_pr__cap_mim_m3_1 w=40 l=40

* vb_cg filter
* the loop's noise reached the if through m1's gate, so 40 kohm and 6 pF put a
* 0.7 MHz pole between them. m1's gate draws no current, so vb_cg keeps the level
xgf vb_loop vb_cg vss sky130_fd_pr__res_high_po w=0.35 l=39
* rf ground of the input stage, 6 pF
xgd vb_cg vss sky130_fd_pr__cap_mim_m3_1 w=55 l=55

* m2-density reference for the vlo_cm and vpark loops
* fed from the core, not from the replica stack, whose current needs vlo_cm: taking
* cg_foot here let the dc solution settle with vlo_cm and the stack both at zero
xqn ref_mirror tia_gate vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=5
+ ad=5.8 as=5.8 pd=42.9 ps=42.9
xqp ref_mirror ref_mirror vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=2
+ ad=2.9 as=2.9 pd=21.16 ps=21.16
xqm lo_ref ref_mirror vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=2
+ ad=2.9 as=2.9 pd=21.16 ps=21.16
* 60 uA, near m2's current per micron
xqd lo_ref lo_ref vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2
+ ad=2.9 as=2.9 pd=21.16 ps=21.16

* quad common-source replica and vlo_cm
* the loop holds lo_foot at lo_ref, so vlo_cm = vgs(m2) + i x xlr + vgs(switch)
* and the gate bias current is sourced without droop. the pull-up may run
* in triode, since vlo_cm comes within 10 mV of vdd at ss, 1.62 V and -40 C
xlp vlo_cm lo_drive vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=8
+ ad=11.6 as=11.6 pd=84.64 ps=84.64
* one switch at its lo-rest density, 90 uA in 20 um
xls vlo_cm vlo_cm lo_source lo_source sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4
+ ad=5.8 as=5.8 pd=42.32 ps=42.32
* 1.9 kohm, m1's vdsat plus 0.07 V, tracks id/gm of the core
xlr lo_source lo_foot vss sky130_fd_pr__res_high_po w=1 l=4.86
* one and a half xqd
xln lo_foot lo_ref vss vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=3
+ ad=4.35 as=4.35 pd=31.74 ps=31.74
xla1 lo_drive lo_ref vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* the lo_loop bench breaks the loop across xlg, 1 kohm
xlg lo_foot lo_sense vss sky130_fd_pr__res_high_po w=0.5 l=1.5
xla2 lo_mirror lo_sense vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xla3 lo_mirror lo_mirror vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xla4 lo_drive lo_mirror vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* miller compensation, 0.2 pF
xlc lo_drive vlo_cm sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xld vlo_cm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* park level
* the on switch at the full branch current, its source at the lo-average common
* source, which sits about 0.11 V above the lo-rest level. clips at vdd
xkp vpark park_drive vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=8
+ ad=11.6 as=11.6 pd=84.64 ps=84.64
* 90 uA in 10 um, near the density of the whole branch in one 80 um switch
xks vpark vpark park_source park_source sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2
+ ad=2.9 as=2.9 pd=21.16 ps=21.16
* xlr plus the lo-average offset, from the testmode sweep that balances ss_hot against the cold corners
xkr park_source park_foot vss sky130_fd_pr__res_high_po w=1 l=6.8
xkn park_foot lo_ref vss vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=3
+ ad=4.35 as=4.35 pd=31.74 ps=31.74
xka1 park_drive lo_ref vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* the park_loop bench breaks the loop across xkg, 1 kohm
xkg park_foot park_sense vss sky130_fd_pr__res_high_po w=0.5 l=1.5
xka2 park_mirror park_sense vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xka3 park_mirror park_mirror vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xka4 park_drive park_mirror vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xkc park_drive vpark sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xkd vpark vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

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
