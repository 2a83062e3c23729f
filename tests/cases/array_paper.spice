* Paper's 133-unit set (Table 1 of "Using a Genetic Algorithm to Optimize Capacitance Ratio
* Approximations in SC Filters") as one MIM line per capacitor, for the array reader's tests
.subckt cap_array
+ a_t_p a_b_p a1d_t_p a1d_b_p a1x_t_p a1x_b_p a1y_t_p a1y_b_p a2_t_p a2_b_p
+ a3_t_p a3_b_p a4_t_p a4_b_p b_t_p b_b_p b1_t_p b1_b_p b2_t_p b2_b_p
+ d_t_p d_b_p d1_t_p d1_b_p d2_t_p d2_b_p d3_t_p d3_b_p e_t_p e_b_p
+ e1_t_p e1_b_p e2_t_p e2_b_p e3_t_p e3_b_p f_t_p f_b_p f1_t_p f1_b_p
+ f2_t_p f2_b_p f3_t_p f3_b_p g_t_p g_b_p g1_t_p g1_b_p g2_t_p g2_b_p
+ a_t_n a_b_n a1d_t_n a1d_b_n a1x_t_n a1x_b_n a1y_t_n a1y_b_n a2_t_n a2_b_n
+ a3_t_n a3_b_n a4_t_n a4_b_n b_t_n b_b_n b1_t_n b1_b_n b2_t_n b2_b_n
+ d_t_n d_b_n d1_t_n d1_b_n d2_t_n d2_b_n d3_t_n d3_b_n e_t_n e_b_n
+ e1_t_n e1_b_n e2_t_n e2_b_n e3_t_n e3_b_n f_t_n f_b_n f1_t_n f1_b_n
+ f2_t_n f2_b_n f3_t_n f3_b_n g_t_n g_b_n g1_t_n g1_b_n g2_t_n g2_b_n
+ vss
X0 a_t_p a_b_p cap_cmim l=7u w=7u m=7
X1 a1d_t_p a1d_b_p cap_cmim l=7u w=7u m=1
X2 a1x_t_p a1x_b_p cap_cmim l=7u w=7u m=1
X3 a1y_t_p a1y_b_p cap_cmim l=7u w=7u m=1
X4 a2_t_p a2_b_p cap_cmim l=7u w=7u m=1
X5 a3_t_p a3_b_p cap_cmim l=7u w=7u m=4
X6 a4_t_p a4_b_p cap_cmim l=7u w=7u m=6
X7 b_t_p b_b_p cap_cmim l=7u w=7u m=20
X8 b1_t_p b1_b_p cap_cmim l=7u w=7u m=5
X9 b2_t_p b2_b_p cap_cmim l=7u w=7u m=1
X10 d_t_p d_b_p cap_cmim l=7u w=7u m=12
X11 d1_t_p d1_b_p cap_cmim l=7u w=7u m=8
X12 d2_t_p d2_b_p cap_cmim l=7u w=7u m=1
X13 d3_t_p d3_b_p cap_cmim l=7u w=7u m=5
X14 e_t_p e_b_p cap_cmim l=7u w=7u m=16
X15 e1_t_p e1_b_p cap_cmim l=7u w=7u m=12
X16 e2_t_p e2_b_p cap_cmim l=7u w=7u m=1
X17 e3_t_p e3_b_p cap_cmim l=7u w=7u m=6
X18 f_t_p f_b_p cap_cmim l=7u w=7u m=7
X19 f1_t_p f1_b_p cap_cmim l=7u w=7u m=3
X20 f2_t_p f2_b_p cap_cmim l=7u w=7u m=10
X21 f3_t_p f3_b_p cap_cmim l=7u w=7u m=3
X22 g_t_p g_b_p cap_cmim l=7u w=7u m=2
X23 g1_t_p g1_b_p cap_cmim l=7u w=7u m=1
X24 g2_t_p g2_b_p cap_cmim l=7u w=7u m=1
X25 a_t_n a_b_n cap_cmim l=7u w=7u m=7
X26 a1d_t_n a1d_b_n cap_cmim l=7u w=7u m=1
X27 a1x_t_n a1x_b_n cap_cmim l=7u w=7u m=1
X28 a1y_t_n a1y_b_n cap_cmim l=7u w=7u m=1
X29 a2_t_n a2_b_n cap_cmim l=7u w=7u m=1
X30 a3_t_n a3_b_n cap_cmim l=7u w=7u m=4
X31 a4_t_n a4_b_n cap_cmim l=7u w=7u m=6
X32 b_t_n b_b_n cap_cmim l=7u w=7u m=20
X33 b1_t_n b1_b_n cap_cmim l=7u w=7u m=5
X34 b2_t_n b2_b_n cap_cmim l=7u w=7u m=1
X35 d_t_n d_b_n cap_cmim l=7u w=7u m=12
X36 d1_t_n d1_b_n cap_cmim l=7u w=7u m=8
X37 d2_t_n d2_b_n cap_cmim l=7u w=7u m=1
X38 d3_t_n d3_b_n cap_cmim l=7u w=7u m=5
X39 e_t_n e_b_n cap_cmim l=7u w=7u m=16
X40 e1_t_n e1_b_n cap_cmim l=7u w=7u m=12
X41 e2_t_n e2_b_n cap_cmim l=7u w=7u m=1
X42 e3_t_n e3_b_n cap_cmim l=7u w=7u m=6
X43 f_t_n f_b_n cap_cmim l=7u w=7u m=7
X44 f1_t_n f1_b_n cap_cmim l=7u w=7u m=3
X45 f2_t_n f2_b_n cap_cmim l=7u w=7u m=10
X46 f3_t_n f3_b_n cap_cmim l=7u w=7u m=3
X47 g_t_n g_b_n cap_cmim l=7u w=7u m=2
X48 g1_t_n g1_b_n cap_cmim l=7u w=7u m=1
X49 g2_t_n g2_b_n cap_cmim l=7u w=7u m=1
C0 a_t_p vss 3.1f
C1 a1d_b_p untied_substrate 2.2f
Rsubstrate untied_substrate 0 1m
.ends cap_array
