slicer trim step and range
.param mc_mm_switch=1

.param tclk=250n
.param tchar=1.5u
.param tsweep=13.75u
.param vstart=25m
.param vspan=55m

* supply, 1 us ramp
vdd vdd 0 pwl(0 0 1u {vdd})

* 4 MHz slicer clock from a 50 Ohm generator through kit buffers
* Each generator is written as its Norton equivalent. A voltage source on a
* buffer input stopped KLU runs at ss_cold with 'timestep too small'.
iclk 0 clk_src pulse(0 {vdd/50} 1u 200p 200p {tclk/2-200p} {tclk})
rclk clk_src 0 50
xbclk clk clk_src vdd 0 sg13g2_buf_2
xbpc pc clk vdd 0 sg13g2_buf_2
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

* Code 00000 with the half step off while the input ramps up through the
* threshold, then code 11111 with the half step on while it ramps down, both by
* 1 mV a clock. The two thresholds lie 31.5 steps apart.
icode 0 code_src pwl(0 0 {tchar+tsweep+0.1u} 0 {tchar+tsweep+0.1u+1n} {vdd/50})
rcode code_src 0 50
xbc code code_src vdd 0 sg13g2_buf_1

* differential input about vcmo through the detector model
vdp sp vcmo pwl(0 0 {tchar} {vstart/2} {tchar+tsweep} {(vstart+vspan)/2}
+ {tchar+tsweep+0.25u} {-vstart/2} {tchar+2*tsweep+0.25u} {-(vstart+vspan)/2})
vdn sn vcmo pwl(0 0 {tchar} {-vstart/2} {tchar+tsweep} {-(vstart+vspan)/2}
+ {tchar+tsweep+0.25u} {vstart/2} {tchar+2*tsweep+0.25u} {(vstart+vspan)/2})
rdp sp inp 20k
rdn sn inn 20k
cdp inp 0 1p
cdn inn 0 1p

* latch and DAC of the slicer
xsa vdd 0 inp inn pc trp trn dec dec_b strongarm
xld dec_l dec vdd 0 sg13g2_inv_1
xldb dec_bl dec_b vdd 0 sg13g2_inv_1
xdac vdd 0 ib_trim code code code code code code trp trn trimdac

.save v(dec) v(code) v(ib_trim)
.tran 20n {tchar+2*tsweep+0.5u}

.include $ROOT/benches/trim_step_meas.inc
.end
