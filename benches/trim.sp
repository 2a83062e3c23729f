slicer start-up trim
.param mc_mm_switch=1
.include $ROOT/design/slicer.spice
.include $ROOT/design/trim_ctrl_cosim.spice

.param tclk=250n
.param tpre=1.5u
.param tpre_ramp=3u
.param vpre=24m
.param trst=4.75u
.param tpost=11.5u
.param tlead=0.25u
.param tramp=3u
.param vpost=3m

* supply, 1 us ramp
vdd vdd 0 pwl(0 0 1u {vdd})

* 4 MHz clock from a 50 Ohm generator through a kit buffer
* Each generator is written as its Norton equivalent. A voltage source on a
* buffer input stopped KLU runs at ss_cold with 'timestep too small'.
iclk 0 clk_src pulse(0 {vdd/50} 1u 200p 200p {tclk/2-200p} {tclk})
rclk clk_src 0 50
xbclk clk clk_src vdd 0 sg13g2_buf_2

* Slicer clock pc and controller clock p2 come from a kit-cell non-overlap pair.
* With clkgen and its switch loads in this deck a sample took about 15 minutes,
* which thirty samples in CI cannot afford.
xcki clk_b clk vdd 0 sg13g2_inv_1
xcn1 ph1 clk_b p2_d vdd 0 sg13g2_nor2_1
xcn2 ph2 clk p1_d vdd 0 sg13g2_nor2_1
xcd1 p1_d ph1 vdd 0 sg13g2_buf_1
xcd2 p2_d ph2 vdd 0 sg13g2_buf_1
xcb1 pc ph1 vdd 0 sg13g2_buf_2
xcb2 p2 ph2 vdd 0 sg13g2_buf_1
xwpc pc 0 cparasitic c=20f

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

* Differential input through the detector model. With rst_n low it ramps over
* +-vpre in tpre_ramp for the untrimmed offset. It stays at zero for the trim and
* ramps over +-vpost in tramp after ready.
vcm cm 0 {vdd/2}
vdp sp cm pwl(0 0 {tpre-0.25u} 0 {tpre} {-vpre/2} {tpre+tpre_ramp} {vpre/2} {trst} 0
+ {tpost} 0 {tpost+tlead} {-vpost/2} {tpost+tlead+tramp} {vpost/2})
vdn sn cm pwl(0 0 {tpre-0.25u} 0 {tpre} {vpre/2} {tpre+tpre_ramp} {-vpre/2} {trst} 0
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

.save v(ready) v(wake) v(dec) v(ib_trim) v(p2) v(pc)
.tran 20n {tpost+tlead+tramp+0.25u}

.include $ROOT/benches/trim_meas.inc
.end
