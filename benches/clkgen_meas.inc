* clkgen gap, lead, divider and current measurements
* Every edge time starts at a value that fails its figure by about 1e9 ns.
* A meas that finds no edge keeps that value, so a missing or stuck phase
* prints a failing figure instead of a plausible one.

* start from failing edge times
let off2a = 1
let off2b = 1
let off1a = 1
let off1b = 1
let on1a = -1
let on1b = -1
let on2a = -1
let on2b = -1
let f1e = 1
let f2e = 1
let f1 = -1
let f2 = -1
let qa = 1
let qb = -1
let iavg = 1

let vsup = vecmax(v(p1))
let half = vsup/2

* on-state of each gate, 1 when it conducts
* Every step writes a new vector, so one missing phase leaves s1 or s2
* undefined and its edges at their failing values.

* p1 side, with the slicer clock
let g1on0 = v(p1)/vsup
let g1on1 = v(p1e)/vsup
let g1on2 = v(p1q)/vsup
let g1on3 = v(p1qe)/vsup
let g1on4 = v(p1nq)/vsup
let g1on5 = v(p1nqe)/vsup
let g1on6 = v(pc)/vsup
let g1on7 = 1 - v(p1_b)/vsup
let g1on8 = 1 - v(p1e_b)/vsup
let g1on9 = 1 - v(p1q_b)/vsup
let g1on10 = 1 - v(p1qe_b)/vsup
let g1on11 = 1 - v(p1nq_b)/vsup
let g1on12 = 1 - v(p1nqe_b)/vsup
let g1max0 = g1on0
let g1max1 = (g1max0 + g1on1 + abs(g1max0 - g1on1))/2
let g1max2 = (g1max1 + g1on2 + abs(g1max1 - g1on2))/2
let g1max3 = (g1max2 + g1on3 + abs(g1max2 - g1on3))/2
let g1max4 = (g1max3 + g1on4 + abs(g1max3 - g1on4))/2
let g1max5 = (g1max4 + g1on5 + abs(g1max4 - g1on5))/2
let g1max6 = (g1max5 + g1on6 + abs(g1max5 - g1on6))/2
let g1max7 = (g1max6 + g1on7 + abs(g1max6 - g1on7))/2
let g1max8 = (g1max7 + g1on8 + abs(g1max7 - g1on8))/2
let g1max9 = (g1max8 + g1on9 + abs(g1max8 - g1on9))/2
let g1max10 = (g1max9 + g1on10 + abs(g1max9 - g1on10))/2
let g1max11 = (g1max10 + g1on11 + abs(g1max10 - g1on11))/2
let g1max12 = (g1max11 + g1on12 + abs(g1max11 - g1on12))/2
let s1 = g1max12

* p2 side
let g2on0 = v(p2)/vsup
let g2on1 = v(p2e)/vsup
let g2on2 = v(p2q)/vsup
let g2on3 = v(p2qe)/vsup
let g2on4 = v(p2nq)/vsup
let g2on5 = v(p2nqe)/vsup
let g2on6 = 1 - v(p2_b)/vsup
let g2on7 = 1 - v(p2e_b)/vsup
let g2on8 = 1 - v(p2q_b)/vsup
let g2on9 = 1 - v(p2qe_b)/vsup
let g2on10 = 1 - v(p2nq_b)/vsup
let g2on11 = 1 - v(p2nqe_b)/vsup
let g2max0 = g2on0
let g2max1 = (g2max0 + g2on1 + abs(g2max0 - g2on1))/2
let g2max2 = (g2max1 + g2on2 + abs(g2max1 - g2on2))/2
let g2max3 = (g2max2 + g2on3 + abs(g2max2 - g2on3))/2
let g2max4 = (g2max3 + g2on4 + abs(g2max3 - g2on4))/2
let g2max5 = (g2max4 + g2on5 + abs(g2max4 - g2on5))/2
let g2max6 = (g2max5 + g2on6 + abs(g2max5 - g2on6))/2
let g2max7 = (g2max6 + g2on7 + abs(g2max6 - g2on7))/2
let g2max8 = (g2max7 + g2on8 + abs(g2max7 - g2on8))/2
let g2max9 = (g2max8 + g2on9 + abs(g2max8 - g2on9))/2
let g2max10 = (g2max9 + g2on10 + abs(g2max9 - g2on10))/2
let g2max11 = (g2max10 + g2on11 + abs(g2max10 - g2on11))/2
let s2 = g2max11

* gaps over two whole clocks, so each qualified phase is active once
meas tran off2a when s2=0.5 fall=1 td=520n
meas tran on1a when s1=0.5 rise=1 td=520n
meas tran off1a when s1=0.5 fall=1 td=520n
meas tran on2a when s2=0.5 rise=1 td=520n
meas tran off2b when s2=0.5 fall=1 td=770n
meas tran on1b when s1=0.5 rise=1 td=770n
meas tran off1b when s1=0.5 fall=1 td=770n
meas tran on2b when s2=0.5 rise=1 td=770n
let gap0 = 1e9*(on1a - off2a)
let gap1 = 1e9*(on2a - off1a)
let gap2 = 1e9*(on1b - off2b)
let gap3 = 1e9*(on2b - off1b)
let gap01 = (gap0 + gap1 - abs(gap0 - gap1))/2
let gap23 = (gap2 + gap3 - abs(gap2 - gap3))/2
let gap_ns = (gap01 + gap23 - abs(gap01 - gap23))/2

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
