.subckt rapmix_bias vb_cg vlo_cm vcm_ref ib_tia ib_copy vdd vss

* constant-gm core
* the amplifier holds core_drain at core_gate so that xmb's vds does not follow
* the supply, because at l=0.15 its dibl alone moves the current by a third
* from 1.62 to 1.98 V
* 58 uA, long for mirror accuracy
xpa core_gate mirror_gate vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=8
+ ad=5.8 as=7.25 pd=42.32 ps=52.9
xpb core_drain mirror_gate vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=8
+ ad=5.8 as=7.25 pd=42.32 ps=52.9
* m2's l and 5 um fingers at i/12, gm 0.87 mS
xma core_gate core_gate vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2
+ ad=1.45 as=2.9 pd=10.58 ps=21.16
* four times xma
xmb core_drain core_gate core_source vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8
+ ad=5.8 as=7.25 pd=42.32 ps=52.9
* 1.16 kohm, gm(xma) x r near 1
xrc core_source vss vss sky130_fd_pr__res_high_po w=1 l=2.4

* core amplifier
* long input pair, under 2 uA
xca1 mirror_gate core_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=2
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xca2 amp_mirror core_drain vss vss sky130_fd_pr__nfet_01v8 w=1 l=2
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xca3 amp_mirror amp_mirror vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xca4 mirror_gate amp_mirror vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* dominant pole, 1.8 pF
xcc mirror_gate vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* start-up
* under 3 uA pull-up, always on
xsu1 start vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=7.5
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsu2 start core_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xsu3 mirror_gate start vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* quad common-source replica and vlo_cm
* the loop holds lo_foot at core_gate, so vlo_cm = vgs(m2) + i x xlr + vgs(switch)
* and the parked gates' current is sourced without droop. the pull-up may run
* in triode, since vlo_cm comes within 10 mV of vdd at ss, 1.62 V and -40 C
xlp vlo_cm lo_drive vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=8
+ ad=5.8 as=7.25 pd=42.32 ps=52.9
* one switch at its own density, 70 uA in 8 um
xls vlo_cm vlo_cm lo_source lo_source sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16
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

* input stage replica and vb_cg
* the m1 replica's drain sits on a switch replica biased from vlo_cm, at the vds
* that m1 sees in the mixer, because m1's dibl would cost 25% of its current
* with a diode replica. the pull-up is loop driven, since vb_cg reaches
* 1.58 V at ss, 1.62 V and -40 C
xgp vb_cg cg_drive vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4
+ ad=2.9 as=4.35 pd=21.16 ps=31.74
* same as xls
xgs vb_cg vlo_cm cg_drain cg_drain sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16
* m1 at i/10, body on its source as in the mixer
xg1 cg_drain vb_cg cg_foot cg_foot sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2
+ ad=1.74 as=3.48 pd=12.58 ps=25.16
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
* miller compensation, 0.2 pF
xgc cg_drive vb_cg sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* ac ground of the input stage, 4 pF
xgd vb_cg vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45

* current outputs
* 20 uA
xoc ib_copy mirror_gate vdd vdd sky130_fd_pr__pfet_01v8 w=13.71 l=0.5 nf=3
+ ad=2.6506 as=2.6506 pd=19.44 ps=19.44
* 25 uA
xot tia_gate mirror_gate vdd vdd sky130_fd_pr__pfet_01v8 w=16.8 l=0.5 nf=4
+ ad=2.436 as=3.654 pd=17.96 ps=26.94
* l=1 so the sink moves 3% for 0.5 V at the pin
xod tia_gate tia_gate vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16
* i/14, 50 uA
xos ib_tia tia_gate vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4
+ ad=2.32 as=3.48 pd=17.16 ps=25.74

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

.ends rapmix_bias
