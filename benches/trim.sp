slicer start-up trim
.param mc_mm_switch=1
.include $ROOT/design/slicer.spice
.include $ROOT/design/trim_ctrl_cosim.spice

.param tclk=250n
.param tclk0=1u
.param tpre=1.625u
.param vpre=24m
.param vfine=4m
.param ncoarse=5
.param nfine=16
.param trst=8.25u
.param tpost=15u
.param tlead=0.25u
.param tramp=3u
.param vpost=3m

* supply, 1 us ramp
vdd vdd 0 pwl(0 0 1u {vdd})

* 4 MHz clock from a 50 Ohm generator through a kit buffer
* Each generator is written as its Norton equivalent. A voltage source on a
* buffer input stopped KLU runs at ss_cold with 'timestep too small'.
iclk 0 clk_src pulse(0 {vdd/50} {tclk0} 200p 200p {tclk/2-200p} {tclk})
rclk clk_src 0 50
xbclk clk clk_src vdd 0 sg13g2_buf_2

* slicer clock pc and controller clock p2
xclk vdd 0 clk p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b q p1q p1q_b p1qe p1qe_b p1nq p1nq_b
+ p1nqe p1nqe_b p2q p2q_b p2qe p2qe_b p2nq p2nq_b p2nqe p2nqe_b pc clkgen

* references
xbias vdd 0 ib_a ib_b ib_d ib_e ib_f ib_g ib_trim bias
xvref vdd 0 vcmo vcmi vref
* unused bias outputs
vib ib_a 0 0
vibb ib_b 0 0
vid ib_d 0 0
vie ib_e 0 0
vif ib_f 0 0
vig ib_g 0 0

* rst_n is held low for the untrimmed offset and released after it
irst 0 rst_src pwl(0 0 {trst} 0 {trst+1n} {vdd/50})
rrst rst_src 0 50
xbrst rst_n rst_src vdd 0 sg13g2_buf_1

* Differential input through the detector model, around vcmo. In the macro the
* slicer reads the F outputs, whose common mode the CMFB holds at vcmo.
* With rst_n low the input ramps over +-vpre, in steps of 4 mV a clock beyond
* +-vfine and 0.5 mV a clock inside it. It stays at zero for the trim and ramps
* over +-vpost in tramp after ready.
vdp sp vcmo pwl(0 0 {tpre-0.25u} 0 {tpre} {-vpre/2} {tpre+ncoarse*tclk} {-vfine/2}
+ {tpre+(ncoarse+nfine)*tclk} {vfine/2} {tpre+(2*ncoarse+nfine)*tclk} {vpre/2} {trst} 0
+ {tpost} 0 {tpost+tlead} {-vpost/2} {tpost+tlead+tramp} {vpost/2})
vdn sn vcmo pwl(0 0 {tpre-0.25u} 0 {tpre} {vpre/2} {tpre+ncoarse*tclk} {vfine/2}
+ {tpre+(ncoarse+nfine)*tclk} {-vfine/2} {tpre+(2*ncoarse+nfine)*tclk} {-vpre/2} {trst} 0
+ {tpost} 0 {tpost+tlead} {vpost/2} {tpost+tlead+tramp} {-vpost/2})
rdp sp inp 20k
rdn sn inn 20k
cdp inp 0 1p
cdn inn 0 1p
xwip inp 0 cparasitic c=20f
xwin inn 0 cparasitic c=20f

* slicer under trim and its controller
xsl vdd 0 inp inn vcmo pc cal cal_b ib_trim code0 code1 code2 code3 code4 half dec slicer
xtc vdd 0 p2 rst_n dec code0 code1 code2 code3 code4 half cal cal_b ready wake trim_ctrl_cosim

* next-stage loads
xlw wake_b wake vdd 0 sg13g2_inv_1
xlr ready_b ready vdd 0 sg13g2_inv_1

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

.save v(ready) v(wake) v(dec) v(ib_trim) v(p2) v(pc)
.tran 20n {tpost+tlead+tramp+0.25u}

.include $ROOT/benches/trim_meas.inc
.end
