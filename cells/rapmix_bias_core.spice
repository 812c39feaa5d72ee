.subckt rapmix_bias_core ib_rep tia_gate ib_tia ib_copy vdd vss

* constant-gm core
* the pair runs at m2's current per square but 1 um long, so its offset stays near 0.5 mV.
* the replica in rapmix_bias_ref takes this current, not core_gate's voltage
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
* 60/1 at 50 uA
xma core_gate core_gate vss vss sky130_fd_pr__nfet_01v8 w=60 l=1 nf=12
+ ad=17.4 as=17.4 pd=126.96 ps=126.96
* four times xma
xmb1 core_drain core_gate core_source vss sky130_fd_pr__nfet_01v8 w=60 l=1 nf=12
+ ad=17.4 as=17.4 pd=126.96 ps=126.96
xmb2 core_drain core_gate core_source vss sky130_fd_pr__nfet_01v8 w=60 l=1 nf=12
+ ad=17.4 as=17.4 pd=126.96 ps=126.96
xmb3 core_drain core_gate core_source vss sky130_fd_pr__nfet_01v8 w=60 l=1 nf=12
+ ad=17.4 as=17.4 pd=126.96 ps=126.96
xmb4 core_drain core_gate core_source vss sky130_fd_pr__nfet_01v8 w=60 l=1 nf=12
+ ad=17.4 as=17.4 pd=126.96 ps=126.96
* about 1.1 kohm
xrc core_source vss vss sky130_fd_pr__res_high_po w=1 l=2.3

* core amplifier
* long devices, about 1 uA
xca1 mirror_gate core_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xca2 amp_mirror core_drain vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xca3 amp_mirror amp_mirror vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xca4 mirror_gate amp_mirror vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* dominant pole, 1.8 pF
xcc mirror_gate vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* start-up
* under 3 uA pull-up, always on
xsu1 start vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=7.5
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* wide, since core_gate sits near its threshold at ss and -40 C
xsu2 start core_gate vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2
+ ad=1.16 as=1.16 pd=9.16 ps=9.16
xsu3 mirror_gate start vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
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
