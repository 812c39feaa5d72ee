.subckt rapmix_micro rf vb_cg out_p out_n vdd vss

* common gate, isolated p-well tied to rf
* 0.7 mA at gm/id 14, gm 10 mS, 5 um fingers
xm1 out_p vb_cg rf rf sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=24
+ ad=17.4 as=18.85 pd=127 ps=137.5

* input diode, same size so gm2 = gm1 and rin = 1/(gm1+gm2)
xm2 rf rf vss vss sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=24
+ ad=17.4 as=18.85 pd=127 ps=137.5

* opposite phase, mirror of m2
xm3 out_n rf vss vss sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=24
+ ad=17.4 as=18.85 pd=127 ps=137.5

* well junction estimate, 10 x 18 um p-well on deep n-well
* a fixed value because the kit's pw2dn diode stalls the transient
cw1 rf vdd 64f

.ends rapmix_micro
