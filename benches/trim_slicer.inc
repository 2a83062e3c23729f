* Slicer start-up trim around its clock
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

* rst_n is held low for the untrimmed offset and released after it. The
* filter's DC enters here already settled at the release, so the minimum reset
* time, which waits for that DC in the macro, does not apply.
irst 0 rst_src pwl(0 0 {trst} 0 {trst+1n} {vdd/50})
rrst rst_src 0 50
xbrst rst_n rst_src vdd 0 sg13g2_buf_1

* The slicer reads the F outputs in the trim as in use. Their common mode sits
* vcmf above vcmo (36 mV at tt and 27 mV at ss_cold in the chain), and from
* reset release on they carry the filter's own DC, vfdc, drawn for each sample
* uniformly over +-30 mV, the three sigma of the filter's DC at x5 (29 mV from
* the light OTAs' offsets through the ladder's DC gains). The latch's own
* offset adds to it, so a sample near the edge tests the trim range.
.param vcmf=30m
.param vfdc={aunif(0, 30m)}
vcmf cmf vcmo {vcmf}
vfp sf cmf pwl(0 0 {trst} 0 {trst+1n} {vfdc/2})
vfn snf cmf pwl(0 0 {trst} 0 {trst+1n} {-vfdc/2})

* Differential ramps through the detector model. With rst_n low the input
* ramps over +-vpre around the latch's own threshold, in steps of 4 mV a clock
* beyond +-vfine and 0.5 mV a clock inside it. It stays at vfdc for the trim and
* ramps over +-vpost around vfdc in tramp after ready, so offset_mv is the
* offset left at the decision with the filter's DC included.
vdp sp sf pwl(0 0 {tpre-0.25u} 0 {tpre} {-vpre/2} {tpre+ncoarse*tclk} {-vfine/2}
+ {tpre+(ncoarse+nfine)*tclk} {vfine/2} {tpre+(2*ncoarse+nfine)*tclk} {vpre/2} {trst} 0
+ {tpost} 0 {tpost+tlead} {-vpost/2} {tpost+tlead+tramp} {vpost/2})
vdn sn snf pwl(0 0 {tpre-0.25u} 0 {tpre} {vpre/2} {tpre+ncoarse*tclk} {vfine/2}
+ {tpre+(ncoarse+nfine)*tclk} {-vfine/2} {tpre+(2*ncoarse+nfine)*tclk} {-vpre/2} {trst} 0
+ {tpost} 0 {tpost+tlead} {vpost/2} {tpost+tlead+tramp} {-vpost/2})
rdp sp inp 20k
rdn sn inn 20k
cdp inp 0 1p
cdn inn 0 1p
xwip inp 0 cparasitic c=20f
xwin inn 0 cparasitic c=20f

* slicer under trim and its controller
xsl vdd 0 inp inn pc ib_trim code0 code1 code2 code3 code4 half dec slicer
xtc vdd 0 p2 rst_n dec code0 code1 code2 code3 code4 half cal sel sel_b ready wake trim_ctrl_cosim

* next-stage loads
xlw wake_b wake vdd 0 sg13g2_inv_1
xlr ready_b ready vdd 0 sg13g2_inv_1

.save v(ready) v(wake) v(dec) v(ib_trim) v(p2) v(pc)
.tran 20n {tpost+tlead+tramp+0.25u}

.include $ROOT/benches/trim_meas.inc
