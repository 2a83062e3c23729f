* Integrator E
* Non-inverting and delayed: samples x3, x1 and x5 at the end of p2 and
* transfers in p1. The tops of e1, e2 and e3 share one switch pair.
.subckt integ_e vdd vss vcmo vcmi ib x1p x1n x3p x3n x5p x5n x4p x4n oep oen sep sen cmc
+ tep ten e1bp e1bn e2bp e2bn e3bp e3bn
+ p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b

* amplifier and common-mode loop
xota vdd vss sen sep oep oen cmc vcb ib ota_light
xcm vdd vss x4p x4n cmc vcb vcmo p1 p1_b p2 p2_b cmfb_sc

* shared top plates
xtp1 tep vcmi p2e p2e_b vdd vss sw_tg
xtp2 tep sep p1e p1e_b vdd vss sw_tg
xtn1 ten vcmi p2e p2e_b vdd vss sw_tg
xtn2 ten sen p1e p1e_b vdd vss sw_tg

* E1 from x3
xe11p e1bp x3p p2 p2_b vdd vss sw_tg
xe12p e1bp vcmo p1 p1_b vdd vss sw_tg
xe11n e1bn x3n p2 p2_b vdd vss sw_tg
xe12n e1bn vcmo p1 p1_b vdd vss sw_tg

* E2 from x1
xe21p e2bp x1p p2 p2_b vdd vss sw_tg
xe22p e2bp vcmo p1 p1_b vdd vss sw_tg
xe21n e2bn x1n p2 p2_b vdd vss sw_tg
xe22n e2bn vcmo p1 p1_b vdd vss sw_tg

* E3 from x5
xe31p e3bp x5p p2 p2_b vdd vss sw_tg
xe32p e3bp vcmo p1 p1_b vdd vss sw_tg
xe31n e3bn x5n p2 p2_b vdd vss sw_tg
xe32n e3bn vcmo p1 p1_b vdd vss sw_tg
.ends integ_e
