* Integrator A
* Inverting, transfers in p2. A1(1+z^-1) takes vin once per clock at the end
* of p1: the direct capacitor a1d and one of the ping-pong pair a1x/a1y sample
* together, and the pair holds vin(n-1) for a whole clock. The input sources
* are crossed, so these non-inverting transfers add with the inverting A2, A3.
* The tops of a1d, a2 and a3 are joined at ta and share one switch pair.
.subckt integ_a vdd vss vcmo vcmi ib vinp vinn x1p x1n x2p x2n oap oan sap san cmc
+ tap tan a1dbp a1dbn a2bp a2bn a3bp a3bn
+ a1xtp a1xtn a1xbp a1xbn a1ytp a1ytn a1ybp a1ybn
+ p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b
+ p1q p1q_b p1qe p1qe_b p1nq p1nq_b p1nqe p1nqe_b
+ p2q p2q_b p2qe p2qe_b p2nq p2nq_b p2nqe p2nqe_b

* amplifier and common-mode loop
xota vdd vss san sap oap oan cmc vcb ib ota_strong
xcm vdd vss x1p x1n cmc vcb vcmo p1 p1_b p2 p2_b cmfb_sc

* shared top plates
xtp1 tap vcmi p1e p1e_b vdd vss sw_tg
xtp2 tap sap p2e p2e_b vdd vss sw_tg
xtn1 tan vcmi p1e p1e_b vdd vss sw_tg
xtn2 tan san p2e p2e_b vdd vss sw_tg

* direct A1, crossed input
xd1p a1dbp vinn p1 p1_b vdd vss sw_tg
xd2p a1dbp vcmo p2 p2_b vdd vss sw_tg
xd1n a1dbn vinp p1 p1_b vdd vss sw_tg
xd2n a1dbn vcmo p2 p2_b vdd vss sw_tg

* A2 from x1
xa21p a2bp vcmo p1 p1_b vdd vss sw_tg
xa22p a2bp x1p p2 p2_b vdd vss sw_tg
xa21n a2bn vcmo p1 p1_b vdd vss sw_tg
xa22n a2bn x1n p2 p2_b vdd vss sw_tg

* A3 from x2
xa31p a3bp vcmo p1 p1_b vdd vss sw_tg
xa32p a3bp x2p p2 p2_b vdd vss sw_tg
xa31n a3bn vcmo p1 p1_b vdd vss sw_tg
xa32n a3bn x2n p2 p2_b vdd vss sw_tg

* ping-pong A1 x: samples when q is high, transfers a clock later
xxt1p a1xtp vcmi p1qe p1qe_b vdd vss sw_tg
xxt2p a1xtp sap p2nqe p2nqe_b vdd vss sw_tg
xxb1p a1xbp vinn p1q p1q_b vdd vss sw_tg
xxb2p a1xbp vcmo p2nq p2nq_b vdd vss sw_tg
xxt1n a1xtn vcmi p1qe p1qe_b vdd vss sw_tg
xxt2n a1xtn san p2nqe p2nqe_b vdd vss sw_tg
xxb1n a1xbn vinp p1q p1q_b vdd vss sw_tg
xxb2n a1xbn vcmo p2nq p2nq_b vdd vss sw_tg

* ping-pong A1 y: samples when q is low
xyt1p a1ytp vcmi p1nqe p1nqe_b vdd vss sw_tg
xyt2p a1ytp sap p2qe p2qe_b vdd vss sw_tg
xyb1p a1ybp vinn p1nq p1nq_b vdd vss sw_tg
xyb2p a1ybp vcmo p2q p2q_b vdd vss sw_tg
xyt1n a1ytn vcmi p1nqe p1nqe_b vdd vss sw_tg
xyt2n a1ytn san p2qe p2qe_b vdd vss sw_tg
xyb1n a1ybn vinp p1nq p1nq_b vdd vss sw_tg
xyb2n a1ybn vcmo p2q p2q_b vdd vss sw_tg
.ends integ_a
