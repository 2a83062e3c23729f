clkgen phases on their real switch load

* supplies ramped from zero, clkgen on its own
* The ramp gives an operating point at 0 V, because the cross-coupled core
* and the flip-flop fail to converge at ss_cold from a fixed supply.
vddc vddc 0 pwl(0 0 100n {vdd})
vdd vdd 0 pwl(0 0 100n {vdd})

* clock through a kit buffer, 4 MHz
vclk clks 0 pulse(0 {vdd} 120n 200p 200p 124.8n 250n)
xclkbuf clk clks vdd 0 sg13g2_buf_2

xdut vddc 0 clk p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b q p1q p1q_b p1qe p1qe_b
+ p1nq p1nq_b p1nqe p1nqe_b p2q p2q_b p2qe p2qe_b p2nq p2nq_b p2nqe p2nqe_b pc clkgen

* switch terminals at the output common mode
xref vdd 0 vcmo vcmi vref

* slicer on pc, inputs at vcmo
xsa vdd 0 vcmo vcmo pc trp trn outp outn strongarm

* 40 switches on each main phase, 4 on each qualified one
.subckt tgload4 en en_b vdd vss mid
x1 mid mid en en_b vdd vss sw_tg
x2 mid mid en en_b vdd vss sw_tg
x3 mid mid en en_b vdd vss sw_tg
x4 mid mid en en_b vdd vss sw_tg
.ends tgload4
.subckt tgload40 en en_b vdd vss mid
x1 en en_b vdd vss mid tgload4
x2 en en_b vdd vss mid tgload4
x3 en en_b vdd vss mid tgload4
x4 en en_b vdd vss mid tgload4
x5 en en_b vdd vss mid tgload4
x6 en en_b vdd vss mid tgload4
x7 en en_b vdd vss mid tgload4
x8 en en_b vdd vss mid tgload4
x9 en en_b vdd vss mid tgload4
x10 en en_b vdd vss mid tgload4
.ends tgload40
xl1 p1 p1_b vdd 0 vcmo tgload40
xl1e p1e p1e_b vdd 0 vcmo tgload40
xl2 p2 p2_b vdd 0 vcmo tgload40
xl2e p2e p2e_b vdd 0 vcmo tgload40
xl1q p1q p1q_b vdd 0 vcmo tgload4
xl1qe p1qe p1qe_b vdd 0 vcmo tgload4
xl1nq p1nq p1nq_b vdd 0 vcmo tgload4
xl1nqe p1nqe p1nqe_b vdd 0 vcmo tgload4
xl2q p2q p2q_b vdd 0 vcmo tgload4
xl2qe p2qe p2qe_b vdd 0 vcmo tgload4
xl2nq p2nq p2nq_b vdd 0 vcmo tgload4
xl2nqe p2nqe p2nqe_b vdd 0 vcmo tgload4

.save v(clk) v(q) v(pc) v(p1) v(p1_b) v(p1e) v(p1e_b) v(p2) v(p2_b) v(p2e) v(p2e_b)
+ v(p1q) v(p1q_b) v(p1qe) v(p1qe_b) v(p1nq) v(p1nq_b) v(p1nqe) v(p1nqe_b)
+ v(p2q) v(p2q_b) v(p2qe) v(p2qe_b) v(p2nq) v(p2nq_b) v(p2nqe) v(p2nqe_b) i(vddc)
.tran 0.5n 1.08u

.control
run
.include $ROOT/benches/clkgen_meas.inc
.endc
.end
