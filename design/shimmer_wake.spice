* shimmer-wake top cell
.include filter.spice
.include integ_a.spice
.include integ_b.spice
.include integ_d.spice
.include integ_e.spice
.include integ_f.spice
.include integ_g.spice
.include slicer.spice
.include input_mux.spice
.include trim_ctrl_cosim.spice

.subckt shimmer_wake vdd vss vinp vinn clk rst_n wake ready

* references and clocks
xbias vdd vss ib_a ib_b ib_d ib_e ib_f ib_g ib_trim bias
xref vdd vss vcmo vcmi vref
xclk vdd vss clk p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b q p1q p1q_b p1qe p1qe_b p1nq p1nq_b
+ p1nqe p1nqe_b p2q p2q_b p2qe p2qe_b p2nq p2nq_b p2nqe p2nqe_b pc clkgen

* input select: vcmo until the trim is done
xmux vdd vss vinp vinn vcmo sel sel_b ainp ainn input_mux

* filter, each OTA output joined to its state net
xfilt vdd vss ainp ainn vcmo vcmi ib_a ib_b ib_d ib_e ib_f ib_g
+ p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b
+ p1q p1q_b p1qe p1qe_b p1nq p1nq_b p1nqe p1nqe_b
+ p2q p2q_b p2qe p2qe_b p2nq p2nq_b p2nqe p2nqe_b
+ x1p x1n x1p x1n x2p x2n x2p x2n x3p x3n x3p x3n
+ x4p x4n x4p x4n x5p x5n x5p x5n x6p x6n x6p x6n
+ sap san sbp sbn sdp sdn sep sen sfp sfn sgp sgn
+ cmca cmcb cmcd cmce cmcf cmcg filter

* slicer and trim
xsl vdd vss x5p x5n pc ib_trim t0 t1 t2 t3 t4 th dec slicer
xtc vdd vss p2 rst_n dec t0 t1 t2 t3 t4 th cal sel sel_b ready wake trim_ctrl_cosim

* Estimated clock wire loads. A main phase runs along both halves of the
* array (about 600 um of Metal3 at 0.08 fF/um), a qualified phase only to A.
xwp1 p1 vss cparasitic c=50f
xwp1b p1_b vss cparasitic c=50f
xwp1e p1e vss cparasitic c=50f
xwp1eb p1e_b vss cparasitic c=50f
xwp2 p2 vss cparasitic c=50f
xwp2b p2_b vss cparasitic c=50f
xwp2e p2e vss cparasitic c=50f
xwp2eb p2e_b vss cparasitic c=50f
xwq1 p1q vss cparasitic c=10f
xwq2 p1q_b vss cparasitic c=10f
xwq3 p1qe vss cparasitic c=10f
xwq4 p1qe_b vss cparasitic c=10f
xwq5 p1nq vss cparasitic c=10f
xwq6 p1nq_b vss cparasitic c=10f
xwq7 p1nqe vss cparasitic c=10f
xwq8 p1nqe_b vss cparasitic c=10f
xwq9 p2q vss cparasitic c=10f
xwq10 p2q_b vss cparasitic c=10f
xwq11 p2qe vss cparasitic c=10f
xwq12 p2qe_b vss cparasitic c=10f
xwq13 p2nq vss cparasitic c=10f
xwq14 p2nq_b vss cparasitic c=10f
xwq15 p2nqe vss cparasitic c=10f
xwq16 p2nqe_b vss cparasitic c=10f
xwpc pc vss cparasitic c=20f
xwf5p x5p vss cparasitic c=20f
xwf5n x5n vss cparasitic c=20f
.ends shimmer_wake
