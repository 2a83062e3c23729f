slicer start-up trim on the clock generator
.include $ROOT/benches/trim_slicer.inc

* slicer clock pc and controller clock p2
xclk vdd 0 clk p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b q p1q p1q_b p1qe p1qe_b p1nq p1nq_b
+ p1nqe p1nqe_b p2q p2q_b p2qe p2qe_b p2nq p2nq_b p2nqe p2nqe_b pc clkgen

* Filter switch gates on the clock phases, as many as the macro has, each
* phase's set lumped into one gate pair of the same total width
.subckt tglump en en_b vdd vss mid n=1
xn mid en mid vss sg13_lv_nmos w={16u*n} l=0.13u ng={8*n}
xp mid en_b mid mid sg13_lv_pmos w={40u*n} l=0.13u ng={20*n}
.ends tglump
.subckt cmlump en en_b vdd vss mid n=1
xn mid en mid vss sg13_lv_nmos w={0.5u*n} l=0.13u ng={n}
xp mid en_b mid vdd sg13_lv_pmos w={1u*n} l=0.13u ng={n}
.ends cmlump
xl1 p1 p1_b vdd 0 vcmo tglump n=26
xl2 p2 p2_b vdd 0 vcmo tglump n=26
xl1e p1e p1e_b vdd 0 vcmo tglump n=12
xl2e p2e p2e_b vdd 0 vcmo tglump n=12
xl1q p1q p1q_b vdd 0 vcmo tglump n=2
xl1qe p1qe p1qe_b vdd 0 vcmo tglump n=2
xl1nq p1nq p1nq_b vdd 0 vcmo tglump n=2
xl1nqe p1nqe p1nqe_b vdd 0 vcmo tglump n=2
xl2q p2q p2q_b vdd 0 vcmo tglump n=2
xl2qe p2qe p2qe_b vdd 0 vcmo tglump n=2
xl2nq p2nq p2nq_b vdd 0 vcmo tglump n=2
xl2nqe p2nqe p2nqe_b vdd 0 vcmo tglump n=2
xlc1 p1 p1_b vdd 0 vcmo cmlump n=24
xlc2 p2 p2_b vdd 0 vcmo cmlump n=24

* clock wire estimates of the top cell
xwp1 p1 0 cparasitic c=50f
xwp1b p1_b 0 cparasitic c=50f
xwp1e p1e 0 cparasitic c=50f
xwp1eb p1e_b 0 cparasitic c=50f
xwp2 p2 0 cparasitic c=50f
xwp2b p2_b 0 cparasitic c=50f
xwp2e p2e 0 cparasitic c=50f
xwp2eb p2e_b 0 cparasitic c=50f
xwq1 p1q 0 cparasitic c=10f
xwq2 p1q_b 0 cparasitic c=10f
xwq3 p1qe 0 cparasitic c=10f
xwq4 p1qe_b 0 cparasitic c=10f
xwq5 p1nq 0 cparasitic c=10f
xwq6 p1nq_b 0 cparasitic c=10f
xwq7 p1nqe 0 cparasitic c=10f
xwq8 p1nqe_b 0 cparasitic c=10f
xwq9 p2q 0 cparasitic c=10f
xwq10 p2q_b 0 cparasitic c=10f
xwq11 p2qe 0 cparasitic c=10f
xwq12 p2qe_b 0 cparasitic c=10f
xwq13 p2nq 0 cparasitic c=10f
xwq14 p2nq_b 0 cparasitic c=10f
xwq15 p2nqe 0 cparasitic c=10f
xwq16 p2nqe_b 0 cparasitic c=10f
xwpc pc 0 cparasitic c=20f

.end
