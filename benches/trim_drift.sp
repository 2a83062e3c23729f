slicer trim against a supply move after the trim
.param mc_mm_switch=1

.param tclk=250n
.param tchar=1.5u
.param tsweep=26u
.param tgap=0.25u
.param tmove=2u
.param tedge=100n
.param vstart=26m
.param vspan=52m
.param vtrim=1.2
.param vlow=1.08
.param vhigh=1.32

* The testbench sets its own three supplies, so the corner's vdd is not used.
* Trim at 1.2 V, step to 1.08 V and then to 1.32 V with 100 ns edges.
.param tphase={2*tsweep+tgap+tmove}
.param tdrop={tchar+2*tsweep+tgap+0.1u}
.param trise={tchar+tphase+2*tsweep+tgap+0.1u}
vdd vdd 0 pwl(0 0 1u {vtrim} {tdrop} {vtrim} {tdrop+tedge} {vlow} {trise} {vlow} {trise+tedge} {vhigh})

* 4 MHz slicer clock from a 50 Ohm generator through kit buffers
* The generators swing to the lowest supply, which is a valid high at all three.
iclk 0 clk_src pulse(0 {vlow/50} 1u 200p 200p {tclk/2-200p} {tclk})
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

* Code 00000 (half step off) and code 11111 (half step on) in turn, so that
* each supply move happens with the code held: 11111 across the drop, 00000
* across the rise.
icode 0 code_src pwl(0 0 {tchar+tsweep+0.1u} 0 {tchar+tsweep+0.1u+1n} {vlow/50}
+ {tchar+tphase+tsweep+0.1u} {vlow/50} {tchar+tphase+tsweep+0.1u+1n} 0
+ {tchar+2*tphase+tsweep+0.1u} 0 {tchar+2*tphase+tsweep+0.1u+1n} {vlow/50})
rcode code_src 0 50
xbc code code_src vdd 0 sg13g2_buf_1

* Input ramps of 0.5 mV a clock through each threshold, up for code 00000 and
* down for code 11111, in the order of the code.
vdp sp vcmo pwl(0 0
+ {tchar} {vstart/2} {tchar+tsweep} {(vstart+vspan)/2}
+ {tchar+tsweep+tgap} {-vstart/2} {tchar+2*tsweep+tgap} {-(vstart+vspan)/2}
+ {tchar+tphase} {-vstart/2} {tchar+tphase+tsweep} {-(vstart+vspan)/2}
+ {tchar+tphase+tsweep+tgap} {vstart/2} {tchar+tphase+2*tsweep+tgap} {(vstart+vspan)/2}
+ {tchar+2*tphase} {vstart/2} {tchar+2*tphase+tsweep} {(vstart+vspan)/2}
+ {tchar+2*tphase+tsweep+tgap} {-vstart/2} {tchar+2*tphase+2*tsweep+tgap} {-(vstart+vspan)/2})
vdn sn vcmo pwl(0 0
+ {tchar} {-vstart/2} {tchar+tsweep} {-(vstart+vspan)/2}
+ {tchar+tsweep+tgap} {vstart/2} {tchar+2*tsweep+tgap} {(vstart+vspan)/2}
+ {tchar+tphase} {vstart/2} {tchar+tphase+tsweep} {(vstart+vspan)/2}
+ {tchar+tphase+tsweep+tgap} {-vstart/2} {tchar+tphase+2*tsweep+tgap} {-(vstart+vspan)/2}
+ {tchar+2*tphase} {-vstart/2} {tchar+2*tphase+tsweep} {-(vstart+vspan)/2}
+ {tchar+2*tphase+tsweep+tgap} {vstart/2} {tchar+2*tphase+2*tsweep+tgap} {(vstart+vspan)/2})
rdp sp inp 20k
rdn sn inn 20k
cdp inp 0 1p
cdn inn 0 1p

* latch and DAC of the slicer
xsa vdd 0 inp inn pc trp trn dec dec_b strongarm
xld dec_l dec vdd 0 sg13g2_inv_1
xldb dec_bl dec_b vdd 0 sg13g2_inv_1
xdac vdd 0 ib_trim code code code code code code trp trn trimdac

.save v(dec) v(code) v(vdd)
.tran 20n {tchar+3*tphase-tmove+0.25u}

.include $ROOT/benches/trim_drift_meas.inc
.end
