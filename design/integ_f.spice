* Integrator F
* Inverting, transfers in p2. Its output x5 is the filter output that the
* slicer samples in p1. F3 from x3 is unswitched and sits in the filter netlist.
.subckt integ_f vdd vss vcmo vcmi ib x5p x5n x6p x6n ofp ofn sfp sfn cmc
+ tfp tfn f1bp f1bn f2bp f2bn
+ p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b

* amplifier and common-mode loop
xota vdd vss sfn sfp ofp ofn cmc vcb ib ota_medium
xcm vdd vss x5p x5n cmc vcb vcmo p1 p1_b p2 p2_b cmfb_sc

* shared top plates
xtp1 tfp vcmi p1e p1e_b vdd vss sw_tg
xtp2 tfp sfp p2e p2e_b vdd vss sw_tg
xtn1 tfn vcmi p1e p1e_b vdd vss sw_tg
xtn2 tfn sfn p2e p2e_b vdd vss sw_tg

* F1 from x5
xf11p f1bp vcmo p1 p1_b vdd vss sw_tg
xf12p f1bp x5p p2 p2_b vdd vss sw_tg
xf11n f1bn vcmo p1 p1_b vdd vss sw_tg
xf12n f1bn x5n p2 p2_b vdd vss sw_tg

* F2 from x6
xf21p f2bp vcmo p1 p1_b vdd vss sw_tg
xf22p f2bp x6p p2 p2_b vdd vss sw_tg
xf21n f2bn vcmo p1 p1_b vdd vss sw_tg
xf22n f2bn x6n p2 p2_b vdd vss sw_tg
.ends integ_f
