.subckt rapmix_tia x_p x_n if_p if_n vcm_ref ib_tia vdd vss

* bias from ib_tia
* rshift drops 0.5 V, so the reference sits at the sources' vsd and the 14:1 copy holds 0.70 mA
* unit of the 14:1 mirror
xmreference reference ib_tia vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.35 nf=4 as=5.22 ad=3.48 ps=37.74 pd=25.16
* 10.7 kohm
xrshift reference ib_tia vss sky130_fd_pr__res_high_po w=0.35 l=9.8
* one unit, 54 uA
xmfeed nbias ib_tia vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.35 nf=4 as=5.22 ad=3.48 ps=37.74 pd=25.16
* 50 uA unit of every nmos source below
* units are repeated rather than scaled, because the kit's models shift with w and nf and a scaled copy misses its ratio by up to 20%
xmnbias nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 as=2.9 ad=1.45 ps=21.16 pd=10.58

* input current sources
* 14 units, 0.70 mA each, vdsat 0.18 V at ss_hot
xmsource_p x_p ib_tia vdd vdd sky130_fd_pr__pfet_01v8 w=336 l=0.35 nf=56 as=50.46 ad=48.72 ps=364.82 pd=352.24
xmsource_n x_n ib_tia vdd vdd sky130_fd_pr__pfet_01v8 w=336 l=0.35 nf=56 as=50.46 ad=48.72 ps=364.82 pd=352.24

* first stage
* five units, 270 uA
xmtail1 tail nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 as=2.9 ad=1.45 ps=21.16 pd=10.58
xmtail2 tail nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 as=2.9 ad=1.45 ps=21.16 pd=10.58
xmtail3 tail nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 as=2.9 ad=1.45 ps=21.16 pd=10.58
xmtail4 tail nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 as=2.9 ad=1.45 ps=21.16 pd=10.58
xmtail5 tail nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 as=2.9 ad=1.45 ps=21.16 pd=10.58
* 0.13 mA a side, tail keeps 0.16 V above vdsat at ss_hot
xminput_p stage1_p x_p tail vss sky130_fd_pr__nfet_01v8 w=48 l=0.35 nf=8 as=8.7 ad=6.96 ps=62.9 pd=50.32
xminput_n stage1_n x_n tail vss sky130_fd_pr__nfet_01v8 w=48 l=0.35 nf=8 as=8.7 ad=6.96 ps=62.9 pd=50.32
* 2.6 times the cmfb diode, so the cmfb pair balances at 160 uA a side
xmload_p stage1_p cmfb vdd vdd sky130_fd_pr__pfet_01v8 w=31 l=0.25 nf=5 as=5.39 ad=5.39 ps=38.94 pd=38.94
xmload_n stage1_n cmfb vdd vdd sky130_fd_pr__pfet_01v8 w=31 l=0.25 nf=5 as=5.39 ad=5.39 ps=38.94 pd=38.94

* start-up bleeders
* they pull the first stage down while the input pair is below its range, so the output stage turns on and cannot latch low
* 26 uA
xmbleed_p stage1_p nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 as=1.45 ad=1.45 ps=10.58 pd=10.58
xmbleed_n stage1_n nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 as=1.45 ad=1.45 ps=10.58 pd=10.58

* output stage
* 450 uA, gm 5.4 mS, short for the lowest vsg
xmdrive_p out_p stage1_p vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=0.15 nf=32 as=24.65 ad=23.2 ps=179.86 pd=169.28
xmdrive_n out_n stage1_n vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=0.15 nf=32 as=24.65 ad=23.2 ps=179.86 pd=169.28
* eight units each
xmsink_p1 out_p nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 as=2.9 ad=1.45 ps=21.16 pd=10.58
xmsink_p2 out_p nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 as=2.9 ad=1.45 ps=21.16 pd=10.58
xmsink_p3 out_p nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 as=2.9 ad=1.45 ps=21.16 pd=10.58
xmsink_p4 out_p nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 as=2.9 ad=1.45 ps=21.16 pd=10.58
xmsink_p5 out_p nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 as=2.9 ad=1.45 ps=21.16 pd=10.58
xmsink_p6 out_p nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 as=2.9 ad=1.45 ps=21.16 pd=10.58
xmsink_p7 out_p nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 as=2.9 ad=1.45 ps=21.16 pd=10.58
xmsink_p8 out_p nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 as=2.9 ad=1.45 ps=21.16 pd=10.58
xmsink_n1 out_n nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 as=2.9 ad=1.45 ps=21.16 pd=10.58
xmsink_n2 out_n nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 as=2.9 ad=1.45 ps=21.16 pd=10.58
xmsink_n3 out_n nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 as=2.9 ad=1.45 ps=21.16 pd=10.58
xmsink_n4 out_n nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 as=2.9 ad=1.45 ps=21.16 pd=10.58
xmsink_n5 out_n nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 as=2.9 ad=1.45 ps=21.16 pd=10.58
xmsink_n6 out_n nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 as=2.9 ad=1.45 ps=21.16 pd=10.58
xmsink_n7 out_n nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 as=2.9 ad=1.45 ps=21.16 pd=10.58
xmsink_n8 out_n nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 as=2.9 ad=1.45 ps=21.16 pd=10.58

* miller compensation
* 1 kohm puts the zero on the output pole
xrzero_p stage1_p zero_p vss sky130_fd_pr__res_high_po w=0.5 l=0.5
xrzero_n stage1_n zero_n vss sky130_fd_pr__res_high_po w=0.5 l=0.5
* 0.66 pF
xcmiller_p zero_p out_p sky130_fd_pr__cap_mim_m3_1 w=18 l=18
xcmiller_n zero_n out_n sky130_fd_pr__cap_mim_m3_1 w=18 l=18

* output isolation
* stability checks break both loops across these, so keep them small
* 15 ohm
xrout_p out_p if_p vss sky130_fd_pr__res_high_po w=40 l=0.5
xrout_n out_n if_n vss sky130_fd_pr__res_high_po w=40 l=0.5

* feedback
* 310 ohm
xrfeed_p if_n x_p vss sky130_fd_pr__res_high_po w=5 l=3.5
xrfeed_n if_p x_n vss sky130_fd_pr__res_high_po w=5 l=3.5
* 1.47 pF, pole at 350 MHz
xcfeed_p if_n x_p sky130_fd_pr__cap_mim_m3_1 w=27 l=27
xcfeed_n if_p x_n sky130_fd_pr__cap_mim_m3_1 w=27 l=27

* input shunt
* 1.47 pF
xcshunt_p x_p vss sky130_fd_pr__cap_mim_m3_1 w=27 l=27
xcshunt_n x_n vss sky130_fd_pr__cap_mim_m3_1 w=27 l=27

* common-mode feedback
* 22 kohm
xrsense_p if_p sense vss sky130_fd_pr__res_high_po w=0.35 l=21
xrsense_n if_n sense vss sky130_fd_pr__res_high_po w=0.35 l=21
xcsense_p if_p sense sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcsense_n if_n sense sky130_fd_pr__cap_mim_m3_1 w=8 l=8
* two units, 108 uA
xmcmtail1 cmtail nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 as=2.9 ad=1.45 ps=21.16 pd=10.58
xmcmtail2 cmtail nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 as=2.9 ad=1.45 ps=21.16 pd=10.58
xmcmsense cmlift sense cmtail vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 as=2.32 ad=1.16 ps=17.16 pd=8.58
xmcmreference balance_lift vcm_ref cmtail vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 as=2.32 ad=1.16 ps=17.16 pd=8.58

* load gate drive
* the load gates sit 0.35 V below the cmfb pair's drain, which would otherwise leave that pair in triode at ss_cold
xmcmdiode cmlift cmfb vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.25 nf=2 as=3.48 ad=1.74 ps=25.16 pd=12.58
* 65 kohm, 6 uA
xrlift cmlift cmfb vss sky130_fd_pr__res_high_po w=0.35 l=64
xmlift cmfb nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
* 0.2 pF keeps the lift resistor out of the common-mode loop
xcbypass cmlift cmfb sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* reference side replica
* it holds both cmfb devices at the same vds, so the output common mode lands on vcm_ref
xmbalance balance_lift balance vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.25 nf=2 as=3.48 ad=1.74 ps=25.16 pd=12.58
xrbalance balance_lift balance vss sky130_fd_pr__res_high_po w=0.35 l=64
xmbalance_lift balance nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58

.ends rapmix_tia
