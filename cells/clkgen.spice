* Non-overlapping clock generator
.subckt clkgen vdd vss clk p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b q p1q p1q_b p1qe p1qe_b
+ p1nq p1nq_b p1nqe p1nqe_b p2q p2q_b p2qe p2qe_b p2nq p2nq_b p2nqe p2nqe_b pc

* clock input
xclkb clkb clk vdd vss sg13g2_inv_1  $ one input load on clk
xclkd clkd clkb vdd vss sg13g2_inv_1  $ matches the clkb delay for p2

* cross-coupled cores, early phases
xe1 e1 clkb g2 vdd vss sg13g2_nor2_1  $ drives only buffers and the delay line
xe2 e2 clkd g1 vdd vss sg13g2_nor2_1
xeb1 eb1 e1 vdd vss sg13g2_buf_4  $ fans out to the drivers and four NAND inputs
xeb2 eb2 e2 vdd vss sg13g2_buf_4

* early to late delay, one RC stage each
xd1a d1a e1 vdd vss sg13g2_inv_1
xd1r d1a d1r vss rppd w=0.5u l=19u b=0  $ 10 kOhm and 225 fF, about 1.7 ns at tt
xd1c d1r vss cap_cmim w=7u l=21u
xd1b de1e d1r vdd vss sg13g2_inv_1
xd2a d2a e2 vdd vss sg13g2_inv_1
xd2r d2a d2r vss rppd w=0.5u l=19u b=0
xd2c d2r vss cap_cmim w=7u l=21u
xd2b de2e d2r vdd vss sg13g2_inv_1

* late cores rise with the early ones and fall after the delay
xl1n l1n e1 de1e vdd vss sg13g2_nor2_1
xl2n l2n e2 de2e vdd vss sg13g2_nor2_1
xh1 h1 l1n vdd vss sg13g2_inv_4  $ active-high late core for drivers and NANDs
xh2 h2 l2n vdd vss sg13g2_inv_4

* Gap delay after the loaded late phase, one RC stage each. A passive RC
* spreads less over corners than a chain of delay gates and gives the
* simulator two edges to follow instead of forty.
xg1a g1a p1 vdd vss sg13g2_inv_1
xg1r g1a g1r vss rppd w=0.5u l=38u b=0  $ 20 kOhm and 300 fF, 3 ns or more at ff_hot
xg1c g1r vss cap_cmim w=7u l=28u
xg1b g1 g1r vdd vss sg13g2_inv_1
xg2a g2a p2 vdd vss sg13g2_inv_1
xg2r g2a g2r vss rppd w=0.5u l=38u b=0
xg2c g2r vss cap_cmim w=7u l=28u
xg2b g2 g2r vdd vss sg13g2_inv_1

* main phase drivers, about 40 gates each
xp1en p1en eb1 vdd vss sg13g2_inv_4
xp1e p1e p1en vdd vss sg13g2_inv_8  $ 0.4 ns into 40 NMOS gates
xp1eb p1e_b eb1 vdd vss sg13g2_inv_16  $ 40 PMOS gates are three times the NMOS load
xp2en p2en eb2 vdd vss sg13g2_inv_4
xp2e p2e p2en vdd vss sg13g2_inv_8
xp2eb p2e_b eb2 vdd vss sg13g2_inv_16
xp1n p1n h1 vdd vss sg13g2_inv_4
xp1 p1 p1n vdd vss sg13g2_inv_8
xp1b p1_b h1 vdd vss sg13g2_inv_16
xp2n p2n h2 vdd vss sg13g2_inv_4
xp2 p2 p2n vdd vss sg13g2_inv_8
xp2b p2_b h2 vdd vss sg13g2_inv_16

* slicer clock
xpc pc h1 vdd vss sg13g2_buf_2  $ one latch tail and four reset gates

* divide by two, toggles on the fall of late p2
xtie rstn vdd vss sg13g2_tiehi
xqclk qclk p2 vdd vss sg13g2_inv_1  $ clocked after the loaded p2 output, so q moves only once p2 is low
xff qi qni qclk qni rstn vdd vss sg13g2_dfrbp_1  $ either start state is valid
xq q qi vdd vss sg13g2_buf_1

* qualified phases, 2 to 4 gates each
xn1q n1q h1 qi vdd vss sg13g2_nand2_1
xn1qe n1qe eb1 qi vdd vss sg13g2_nand2_1
xn1nq n1nq h1 qni vdd vss sg13g2_nand2_1
xn1nqe n1nqe eb1 qni vdd vss sg13g2_nand2_1
xn2q n2q h2 qi vdd vss sg13g2_nand2_1
xn2qe n2qe eb2 qi vdd vss sg13g2_nand2_1
xn2nq n2nq h2 qni vdd vss sg13g2_nand2_1
xn2nqe n2nqe eb2 qni vdd vss sg13g2_nand2_1
xp1q p1q n1q vdd vss sg13g2_inv_2  $ 4 NMOS gates
xp1qb p1q_b n1q vdd vss sg13g2_buf_4  $ 4 PMOS gates
xp1qe p1qe n1qe vdd vss sg13g2_inv_2
xp1qeb p1qe_b n1qe vdd vss sg13g2_buf_4
xp1nq p1nq n1nq vdd vss sg13g2_inv_2
xp1nqb p1nq_b n1nq vdd vss sg13g2_buf_4
xp1nqe p1nqe n1nqe vdd vss sg13g2_inv_2
xp1nqeb p1nqe_b n1nqe vdd vss sg13g2_buf_4
xp2q p2q n2q vdd vss sg13g2_inv_2
xp2qb p2q_b n2q vdd vss sg13g2_buf_4
xp2qe p2qe n2qe vdd vss sg13g2_inv_2
xp2qeb p2qe_b n2qe vdd vss sg13g2_buf_4
xp2nq p2nq n2nq vdd vss sg13g2_inv_2
xp2nqb p2nq_b n2nq vdd vss sg13g2_buf_4
xp2nqe p2nqe n2nqe vdd vss sg13g2_inv_2
xp2nqeb p2nqe_b n2nqe vdd vss sg13g2_buf_4
.ends clkgen
