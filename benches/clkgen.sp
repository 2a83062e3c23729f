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
let vsup = vecmax(v(p1))
let half = vsup/2

* on-state of every phase, 1 when its gate conducts
let s1 = v(p1)/vsup
let s1 = (s1 + v(p1e)/vsup + abs(s1 - v(p1e)/vsup))/2
let s1 = (s1 + v(p1q)/vsup + abs(s1 - v(p1q)/vsup))/2
let s1 = (s1 + v(p1qe)/vsup + abs(s1 - v(p1qe)/vsup))/2
let s1 = (s1 + v(p1nq)/vsup + abs(s1 - v(p1nq)/vsup))/2
let s1 = (s1 + v(p1nqe)/vsup + abs(s1 - v(p1nqe)/vsup))/2
let s1 = (s1 + v(pc)/vsup + abs(s1 - v(pc)/vsup))/2
let s1 = (s1 + 1 - v(p1_b)/vsup + abs(s1 - 1 + v(p1_b)/vsup))/2
let s1 = (s1 + 1 - v(p1e_b)/vsup + abs(s1 - 1 + v(p1e_b)/vsup))/2
let s1 = (s1 + 1 - v(p1q_b)/vsup + abs(s1 - 1 + v(p1q_b)/vsup))/2
let s1 = (s1 + 1 - v(p1qe_b)/vsup + abs(s1 - 1 + v(p1qe_b)/vsup))/2
let s1 = (s1 + 1 - v(p1nq_b)/vsup + abs(s1 - 1 + v(p1nq_b)/vsup))/2
let s1 = (s1 + 1 - v(p1nqe_b)/vsup + abs(s1 - 1 + v(p1nqe_b)/vsup))/2
let s2 = v(p2)/vsup
let s2 = (s2 + v(p2e)/vsup + abs(s2 - v(p2e)/vsup))/2
let s2 = (s2 + v(p2q)/vsup + abs(s2 - v(p2q)/vsup))/2
let s2 = (s2 + v(p2qe)/vsup + abs(s2 - v(p2qe)/vsup))/2
let s2 = (s2 + v(p2nq)/vsup + abs(s2 - v(p2nq)/vsup))/2
let s2 = (s2 + v(p2nqe)/vsup + abs(s2 - v(p2nqe)/vsup))/2
let s2 = (s2 + 1 - v(p2_b)/vsup + abs(s2 - 1 + v(p2_b)/vsup))/2
let s2 = (s2 + 1 - v(p2e_b)/vsup + abs(s2 - 1 + v(p2e_b)/vsup))/2
let s2 = (s2 + 1 - v(p2q_b)/vsup + abs(s2 - 1 + v(p2q_b)/vsup))/2
let s2 = (s2 + 1 - v(p2qe_b)/vsup + abs(s2 - 1 + v(p2qe_b)/vsup))/2
let s2 = (s2 + 1 - v(p2nq_b)/vsup + abs(s2 - 1 + v(p2nq_b)/vsup))/2
let s2 = (s2 + 1 - v(p2nqe_b)/vsup + abs(s2 - 1 + v(p2nqe_b)/vsup))/2

* gaps over two whole clocks, so each qualified phase is active once
meas tran off2a when s2=0.5 fall=1 td=520n
meas tran on1a when s1=0.5 rise=1 td=520n
meas tran off1a when s1=0.5 fall=1 td=520n
meas tran on2a when s2=0.5 rise=1 td=520n
meas tran off2b when s2=0.5 fall=1 td=770n
meas tran on1b when s1=0.5 rise=1 td=770n
meas tran off1b when s1=0.5 fall=1 td=770n
meas tran on2b when s2=0.5 rise=1 td=770n
let gap = vector(4)
let gap[0] = 1e9*(on1a - off2a)
let gap[1] = 1e9*(on2a - off1a)
let gap[2] = 1e9*(on1b - off2b)
let gap[3] = 1e9*(on2b - off1b)
let gap_ns = vecmin(gap)

* early phases lead the late ones on the falling edge
meas tran f1e when v(p1e)=half fall=1 td=520n
meas tran f1 when v(p1)=half fall=1 td=520n
meas tran f2e when v(p2e)=half fall=1 td=520n
meas tran f2 when v(p2)=half fall=1 td=520n
let lead1 = 1e9*(f1 - f1e)
let lead2 = 1e9*(f2 - f2e)
let early_ns = (lead1 + lead2 - abs(lead1 - lead2))/2

* q toggles once a clock
meas tran qa when v(q)=half cross=1 td=520n
meas tran qb when v(q)=half cross=2 td=520n
let q_half_ns = 1e9*(qb - qa)
let q_after_p2_ns = 1e9*(qa - f2)
let q_before_p1_ns = 1e9*(on1a - qa)

* supply current over two clocks
meas tran iavg avg i(vddc) from=520n to=1020n
let idd_ua = -1e6*iavg

echo "gap_ns = $&gap_ns"
echo "early_ns = $&early_ns"
echo "q_half_ns = $&q_half_ns"
echo "q_after_p2_ns = $&q_after_p2_ns"
echo "q_before_p1_ns = $&q_before_p1_ns"
echo "idd_ua = $&idd_ua"
.endc
.end
