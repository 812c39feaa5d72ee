* lo, 0 dbm available on each phase, 180 degrees apart
vlop lo_src_p 0 dc 0 sin(0 {lo_emf} 2.4g 0 0 0)
vlon lo_src_n 0 dc 0 sin(0 {lo_emf} 2.4g 0 0 180)
rlop lo_src_p lo_p 50
rlon lo_src_n lo_n 50
cpadlp lo_p 0 100f
cpadln lo_n 0 100f

* rf, 50 ohm source, board dc block, pad
* 100 nF passes the tester's 1 mhz tone, the application couples with 100 pF
.param cblock=100n
rrf rf_src port 50
cblk port rf {cblock}
cpadrf rf 0 100f

* control pins through 1 kohm, 1 ns edges
rtest test_src test 1k
rrst rst_src rst_n 1k
rten ten_src test_en 1k
rpsel psel_src park_sel 1k
rmux1 mux1_src mux1 1k
rmux0 mux0_src mux0 1k

* if load and tester load on sense
rload if_p if_n 1k
cload if_p if_n 1p
rsense sense 0 1meg
csense sense 0 10p

xdut rf lo_p lo_n if_p if_n sense test rst_n test_en park_sel mux1 mux0 vdd 0 rapmix_top
