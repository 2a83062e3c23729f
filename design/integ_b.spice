* Integrator B
* Non-inverting and delayed: samples x1 and x3 at the end of p2 and
* transfers in p1. The tops of b1 and b2 share one switch pair.
.subckt integ_b vdd vss vcmo vcmi ib x1p x1n x3p x3n x2p x2n obp obn sbp sbn cmc
+ tbp tbn b1bp b1bn b2bp b2bn
+ p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b

* amplifier and common-mode loop
xota vdd vss sbn sbp obp obn cmc vcb ib ota_light
xcm vdd vss x2p x2n cmc vcb vcmo p1 p1_b p2 p2_b cmfb_sc

* shared top plates
xtp1 tbp vcmi p2e p2e_b vdd vss sw_tg
xtp2 tbp sbp p1e p1e_b vdd vss sw_tg
xtn1 tbn vcmi p2e p2e_b vdd vss sw_tg
xtn2 tbn sbn p1e p1e_b vdd vss sw_tg

* B1 from x1
xb11p b1bp x1p p2 p2_b vdd vss sw_tg
xb12p b1bp vcmo p1 p1_b vdd vss sw_tg
xb11n b1bn x1n p2 p2_b vdd vss sw_tg
xb12n b1bn vcmo p1 p1_b vdd vss sw_tg

* B2 from x3
xb21p b2bp x3p p2 p2_b vdd vss sw_tg
xb22p b2bp vcmo p1 p1_b vdd vss sw_tg
xb21n b2bn x3n p2 p2_b vdd vss sw_tg
xb22n b2bn vcmo p1 p1_b vdd vss sw_tg
.ends integ_b
