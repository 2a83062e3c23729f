* Band-pass filter
* Each OTA output (oa..og) and the state net it drives (x1..x6) are separate
* ports, so a stability testbench can break one loop while the others stay
* closed. The top cell joins each pair. Summing nodes (s*) and CMFB control
* nodes (cmc*) are ports only so that a testbench can give them a DC path.
.subckt filter vdd vss vinp vinn vcmo vcmi ib_a ib_b ib_d ib_e ib_f ib_g
+ p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b
+ p1q p1q_b p1qe p1qe_b p1nq p1nq_b p1nqe p1nqe_b
+ p2q p2q_b p2qe p2qe_b p2nq p2nq_b p2nqe p2nqe_b
+ oap oan x1p x1n obp obn x2p x2n odp odn x3p x3n
+ oep oen x4p x4n ofp ofn x5p x5n ogp ogn x6p x6n
+ sap san sbp sbn sdp sdn sep sen sfp sfn sgp sgn
+ cmca cmcb cmcd cmce cmcf cmcg

* integrators
xa vdd vss vcmo vcmi ib_a vinp vinn x1p x1n x2p x2n oap oan sap san cmca
+ tap tan a1dbp a1dbn a2bp a2bn a3bp a3bn
+ a1xtp a1xtn a1xbp a1xbn a1ytp a1ytn a1ybp a1ybn
+ p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b
+ p1q p1q_b p1qe p1qe_b p1nq p1nq_b p1nqe p1nqe_b
+ p2q p2q_b p2qe p2qe_b p2nq p2nq_b p2nqe p2nqe_b integ_a
xb vdd vss vcmo vcmi ib_b x1p x1n x3p x3n x2p x2n obp obn sbp sbn cmcb
+ tbp tbn b1bp b1bn b2bp b2bn p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b integ_b
xd vdd vss vcmo vcmi ib_d x4p x4n x3p x3n odp odn sdp sdn cmcd
+ tdp tdn d3bp d3bn p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b integ_d
xe vdd vss vcmo vcmi ib_e x1p x1n x3p x3n x5p x5n x4p x4n oep oen sep sen cmce
+ tep ten e1bp e1bn e2bp e2bn e3bp e3bn p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b integ_e
xf vdd vss vcmo vcmi ib_f x5p x5n x6p x6n ofp ofn sfp sfn cmcf
+ tfp tfn f1bp f1bn f2bp f2bn p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b integ_f
xg vdd vss vcmo vcmi ib_g x3p x3n x5p x5n x6p x6n ogp ogn sgp sgn cmcg
+ tgp tgn g1bp g1bn g2bp g2bn p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b integ_g

* capacitor array, half p then half n
xcap
+ sap x1p  tap a1dbp  a1xtp a1xbp  a1ytp a1ybp  tap a2bp  tap a3bp  sap x3p  sbp x2p  tbp b1bp
+ tbp b2bp  sdp x3p  sdp x1p  sdp x5p  tdp d3bp  sep x4p  tep e1bp  tep e2bp  tep e3bp
+ sfp x5p  tfp f1bp  tfp f2bp  sfp x3p  sgp x6p  tgp g1bp  tgp g2bp
+ san x1n  tan a1dbn  a1xtn a1xbn  a1ytn a1ybn  tan a2bn  tan a3bn  san x3n  sbn x2n  tbn b1bn
+ tbn b2bn  sdn x3n  sdn x1n  sdn x5n  tdn d3bn  sen x4n  ten e1bn  ten e2bn  ten e3bn
+ sfn x5n  tfn f1bn  tfn f2bn  sfn x3n  sgn x6n  tgn g1bn  tgn g2bn
+ vss cap_array

* Estimated wire loads. A state net runs across the array to three or four
* integrators (about 300 um of Metal2 at 0.08 fF/um); a summing or top-plate
* net stays beside its own OTA (about 60 um).
xw1p x1p vss cparasitic c=25f
xw1n x1n vss cparasitic c=25f
xw2p x2p vss cparasitic c=15f
xw2n x2n vss cparasitic c=15f
xw3p x3p vss cparasitic c=30f
xw3n x3n vss cparasitic c=30f
xw4p x4p vss cparasitic c=15f
xw4n x4n vss cparasitic c=15f
xw5p x5p vss cparasitic c=30f
xw5n x5n vss cparasitic c=30f
xw6p x6p vss cparasitic c=15f
xw6n x6n vss cparasitic c=15f
xwsap sap vss cparasitic c=5f
xwsan san vss cparasitic c=5f
xwsbp sbp vss cparasitic c=5f
xwsbn sbn vss cparasitic c=5f
xwsdp sdp vss cparasitic c=5f
xwsdn sdn vss cparasitic c=5f
xwsep sep vss cparasitic c=5f
xwsen sen vss cparasitic c=5f
xwsfp sfp vss cparasitic c=5f
xwsfn sfn vss cparasitic c=5f
xwsgp sgp vss cparasitic c=5f
xwsgn sgn vss cparasitic c=5f
xwvp vinp vss cparasitic c=20f
xwvn vinn vss cparasitic c=20f
.ends filter
