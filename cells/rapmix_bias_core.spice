.subckt rapmix_bias_core core_gate tia_gate ib_tia ib_copy vdd vss

* constant-gm core
* the amplifier holds core_drain at core_gate so that xmb's vds does not follow
* the supply, because at l=0.15 its dibl alone moves the current by a third
* from 1.62 to 1.98 V
* 58 uA, long for mirror accuracy
xpa core_gate mirror_gate vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=8
+ ad=11.6 as=11.6 pd=84.64 ps=84.64
xpb core_drain mirror_gate vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=8
+ ad=11.6 as=11.6 pd=84.64 ps=84.64
* m2's l and 5 um fingers at i/12, gm 0.87 mS
xma core_gate core_gate vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2
+ ad=1.65 as=3.1 pd=10.66 ps=21.24
* four times xma
xmb core_drain core_gate core_source vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8
+ ad=6.6 as=12.4 pd=42.64 ps=84.96
* 1.16 kohm, gm(xma) x r near 1
xrc core_source vss vss sky130_fd_pr__res_high_po w=1 l=2.4

* core amplifier
* long input pair, under 2 uA
xca1 mirror_gate core_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=2
+ ad=0.29 as=0.145 pd=2.58 ps=1.29
xca2 amp_mirror core_drain vss vss sky130_fd_pr__nfet_01v8 w=1 l=2
+ ad=0.29 as=0.145 pd=2.58 ps=1.29
xca3 amp_mirror amp_mirror vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1
+ ad=0.29 as=0.145 pd=2.58 ps=1.29
xca4 mirror_gate amp_mirror vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1
+ ad=0.29 as=0.145 pd=2.58 ps=1.29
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

* current outputs
* 23 uA at tt, so the 16 to 24 uA spread over the corners sits inside the tester's window
xoc ib_copy mirror_gate vdd vdd sky130_fd_pr__pfet_01v8 w=16.5 l=0.5 nf=4
+ ad=4.785 as=4.785 pd=35.32 ps=35.32
* 25 uA
xot tia_gate mirror_gate vdd vdd sky130_fd_pr__pfet_01v8 w=16.8 l=0.5 nf=4
+ ad=4.872 as=4.872 pd=35.92 ps=35.92
* l=1 so the sink moves 3% for 0.5 V at the pin
xod tia_gate tia_gate vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16
* i/14, 50 uA
xos ib_tia tia_gate vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4
+ ad=2.32 as=3.48 pd=17.16 ps=25.74

.ends rapmix_bias_core
