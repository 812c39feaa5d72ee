.subckt rapmix_bias_core ib_rep tia_gate ib_tia ib_copy vdd vss

* constant-gm core
* the pair runs at m2's length and finger width, at a thirteenth of its current per
* micron. other finger widths and lengths let m2's gm move further than the core's
* over process. the replica in rapmix_bias_ref takes this current, not core_gate's voltage
* the amplifier holds core_drain at core_gate, so the mirror sees equal drains
* pmos unit 20/4 in 5 um fingers, 25 uA at about 0.4 V overdrive, two a side
xpa1 core_gate mirror_gate vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=4 nf=4
+ ad=5.8 as=5.8 pd=42.32 ps=42.32
xpa2 core_gate mirror_gate vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=4 nf=4
+ ad=5.8 as=5.8 pd=42.32 ps=42.32
xpb1 core_drain mirror_gate vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=4 nf=4
+ ad=5.8 as=5.8 pd=42.32 ps=42.32
xpb2 core_drain mirror_gate vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=4 nf=4
+ ad=5.8 as=5.8 pd=42.32 ps=42.32
* 120/0.15 at 50 uA, about 1.1 mV of offset
xma core_gate core_gate vss vss sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=24
+ ad=34.8 as=34.8 pd=253.9 ps=253.9
* eight times xma, so xrc sees 55 to 95 mV over the corners and the pair's offset
* moves the core by about 1.5% per mV
xmb1 core_drain core_gate core_source vss sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=24
+ ad=34.8 as=34.8 pd=253.9 ps=253.9
xmb2 core_drain core_gate core_source vss sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=24
+ ad=34.8 as=34.8 pd=253.9 ps=253.9
xmb3 core_drain core_gate core_source vss sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=24
+ ad=34.8 as=34.8 pd=253.9 ps=253.9
xmb4 core_drain core_gate core_source vss sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=24
+ ad=34.8 as=34.8 pd=253.9 ps=253.9
xmb5 core_drain core_gate core_source vss sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=24
+ ad=34.8 as=34.8 pd=253.9 ps=253.9
xmb6 core_drain core_gate core_source vss sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=24
+ ad=34.8 as=34.8 pd=253.9 ps=253.9
xmb7 core_drain core_gate core_source vss sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=24
+ ad=34.8 as=34.8 pd=253.9 ps=253.9
xmb8 core_drain core_gate core_source vss sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=24
+ ad=34.8 as=34.8 pd=253.9 ps=253.9
* about 1.4 kohm, set for rin at tt. 2.85 um wide, since the contact heads' mismatch
* took 2% of the core current at w=1
xrc core_source vss vss sky130_fd_pr__res_high_po w=2.85 l=10.75

* core amplifier
* eight of xma's fingers a side, 6 to 14 uA, so mirror_gate slews within the start-up budget
xca1 amp_out core_gate vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8
+ ad=11.6 as=11.6 pd=84.64 ps=84.64
xca2 amp_mirror core_drain vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8
+ ad=11.6 as=11.6 pd=84.64 ps=84.64
xca3 amp_mirror amp_mirror vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2
+ ad=2.32 as=2.32 pd=17.16 ps=17.16
xca4 amp_out amp_mirror vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2
+ ad=2.32 as=2.32 pd=17.16 ps=17.16
* the core_loop bench breaks the loop across xcb, about 1.3 kohm
xcb amp_out mirror_gate vss sky130_fd_pr__res_high_po w=1 l=2
* about 16 kohm from core_drain to core_gate. it carries only the amplifier's offset
* current, under 1 uA, and lowers core_drain's impedance so its pole sits above the crossing
xcx1 core_drain core_damp vss sky130_fd_pr__res_high_po w=0.35 l=6.5
xcx2 core_damp core_gate vss sky130_fd_pr__res_high_po w=0.35 l=6.5
* dominant pole, 1.8 pF
xcc mirror_gate vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* start-up
* under 3 uA pull-up, always on
xsu1 start vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=7.5
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* wide, since core_gate sits near its threshold. at ff and -40 C start still rests at
* 0.33 V, where xsu3 takes no measurable current from amp_out
xsu2 start core_gate vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4
+ ad=4.64 as=4.64 pd=34.32 ps=34.32
* pulls mirror_gate down through xcb
xsu3 amp_out start vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* current outputs, pmos units
* bias-current copy for the tester
xoc ib_copy mirror_gate vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=4 nf=4
+ ad=5.8 as=5.8 pd=42.32 ps=42.32
xot tia_gate mirror_gate vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=4 nf=4
+ ad=5.8 as=5.8 pd=42.32 ps=42.32
* l=1 so the sink moves 3% for 0.5 V at the pin
xod tia_gate tia_gate vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2
+ ad=2.32 as=2.32 pd=17.16 ps=17.16
* 50 uA
xos ib_tia tia_gate vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4
+ ad=4.64 as=4.64 pd=34.32 ps=34.32
* replica current, 350 uA for a half-scale input stage
xrep1 ib_rep mirror_gate vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=4 nf=4
+ ad=5.8 as=5.8 pd=42.32 ps=42.32
xrep2 ib_rep mirror_gate vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=4 nf=4
+ ad=5.8 as=5.8 pd=42.32 ps=42.32
xrep3 ib_rep mirror_gate vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=4 nf=4
+ ad=5.8 as=5.8 pd=42.32 ps=42.32
xrep4 ib_rep mirror_gate vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=4 nf=4
+ ad=5.8 as=5.8 pd=42.32 ps=42.32
xrep5 ib_rep mirror_gate vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=4 nf=4
+ ad=5.8 as=5.8 pd=42.32 ps=42.32
xrep6 ib_rep mirror_gate vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=4 nf=4
+ ad=5.8 as=5.8 pd=42.32 ps=42.32
xrep7 ib_rep mirror_gate vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=4 nf=4
+ ad=5.8 as=5.8 pd=42.32 ps=42.32
xrep8 ib_rep mirror_gate vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=4 nf=4
+ ad=5.8 as=5.8 pd=42.32 ps=42.32
xrep9 ib_rep mirror_gate vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=4 nf=4
+ ad=5.8 as=5.8 pd=42.32 ps=42.32
xrep10 ib_rep mirror_gate vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=4 nf=4
+ ad=5.8 as=5.8 pd=42.32 ps=42.32
xrep11 ib_rep mirror_gate vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=4 nf=4
+ ad=5.8 as=5.8 pd=42.32 ps=42.32
xrep12 ib_rep mirror_gate vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=4 nf=4
+ ad=5.8 as=5.8 pd=42.32 ps=42.32
xrep13 ib_rep mirror_gate vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=4 nf=4
+ ad=5.8 as=5.8 pd=42.32 ps=42.32
xrep14 ib_rep mirror_gate vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=4 nf=4
+ ad=5.8 as=5.8 pd=42.32 ps=42.32

.ends rapmix_bias_core
