* Integrator D
* Inverting, transfers in p2 together with A and F. D1 from x1 and D2 from
* x5 are unswitched and sit in the filter netlist, so only D3 is switched here.
.subckt integ_d vdd vss vcmo vcmi ib x4p x4n x3p x3n odp odn sdp sdn cmc
+ tdp tdn d3bp d3bn
+ p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b

* amplifier and common-mode loop
xota vdd vss sdn sdp odp odn cmc vcb ib ota_strong
xcm vdd vss x3p x3n cmc vcb vcmo p1 p1_b p2 p2_b cmfb_sc

* top plates
xtp1 tdp vcmi p1e p1e_b vdd vss sw_tg
xtp2 tdp sdp p2e p2e_b vdd vss sw_tg
xtn1 tdn vcmi p1e p1e_b vdd vss sw_tg
xtn2 tdn sdn p2e p2e_b vdd vss sw_tg

* D3 from x4
xd31p d3bp vcmo p1 p1_b vdd vss sw_tg
xd32p d3bp x4p p2 p2_b vdd vss sw_tg
xd31n d3bn vcmo p1 p1_b vdd vss sw_tg
xd32n d3bn x4n p2 p2_b vdd vss sw_tg
.ends integ_d
