* Integrator G
* Non-inverting and delayed: samples x5 and x3 at the end of p2 and
* transfers in p1. The tops of g1 and g2 share one switch pair.
.subckt integ_g vdd vss vcmo vcmi ib x3p x3n x5p x5n x6p x6n ogp ogn sgp sgn cmc
+ tgp tgn g1bp g1bn g2bp g2bn
+ p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b

* amplifier and common-mode loop
xota vdd vss sgn sgp ogp ogn cmc vcb ib ota_light
xcm vdd vss x6p x6n cmc vcb vcmo p1 p1_b p2 p2_b cmfb_sc

* shared top plates
xtp1 tgp vcmi p2e p2e_b vdd vss sw_tg
xtp2 tgp sgp p1e p1e_b vdd vss sw_tg
xtn1 tgn vcmi p2e p2e_b vdd vss sw_tg
xtn2 tgn sgn p1e p1e_b vdd vss sw_tg

* G1 from x5
xg11p g1bp x5p p2 p2_b vdd vss sw_tg
xg12p g1bp vcmo p1 p1_b vdd vss sw_tg
xg11n g1bn x5n p2 p2_b vdd vss sw_tg
xg12n g1bn vcmo p1 p1_b vdd vss sw_tg

* G2 from x3
xg21p g2bp x3p p2 p2_b vdd vss sw_tg
xg22p g2bp vcmo p1 p1_b vdd vss sw_tg
xg21n g2bn x3n p2 p2_b vdd vss sw_tg
xg22n g2bn vcmo p1 p1_b vdd vss sw_tg
.ends integ_g
