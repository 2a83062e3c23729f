slicer start-up trim
.param mc_mm_switch=1
.include $ROOT/design/slicer.spice
.include $ROOT/design/trim_ctrl_cosim.spice

.param tclk=250n
.param trst=4u
.param tpost=11u
.param tpre=22.5u
.param tchar=1.5u

* supply, 1 us ramp
vdd vdd 0 pwl(0 0 1u {vdd})

* 4 MHz clock through a kit buffer
vclk clk_src 0 pulse(0 {vdd} 1u 1n 1n {tclk/2-1n} {tclk})
xbclk clk clk_src vdd 0 sg13g2_buf_2

* Slicer clock pc and controller clock p2 come from a kit-cell non-overlap pair
* here. With clkgen in this deck ngspice stopped with 'timestep too small'.
xcki clk_b clk vdd 0 sg13g2_inv_1
xcn1 ph1 clk_b p2_d vdd 0 sg13g2_nor2_1
xcn2 ph2 clk p1_d vdd 0 sg13g2_nor2_1
xcd1 p1_d ph1 vdd 0 sg13g2_buf_1
xcd2 p2_d ph2 vdd 0 sg13g2_buf_1
xcb1 pc ph1 vdd 0 sg13g2_buf_2
xcb2 p2 ph2 vdd 0 sg13g2_buf_1

* references
xbias vdd 0 ib_a ib_b ib_d ib_e ib_f ib_g ib_trim bias
xvref vdd 0 vcmo vcmi vref
* unused bias outputs
vib ib_b 0 0
vid ib_d 0 0
vie ib_e 0 0
vif ib_f 0 0
vig ib_g 0 0

* Reset is released 3 us after the supply ramp and asserted again at tpre-1u for the
* untrimmed offset. v_ib_rst and v_ib_end show whether the bias had settled by then.
vrst rst_src 0 pwl(0 0 {trst} 0 {trst+1n} {vdd} {tpre-1u} {vdd} {tpre-1u+1n} 0)
xbrst rst_n rst_src vdd 0 sg13g2_buf_1

* Differential input through the detector model. It stays at zero for the trim, ramps
* by 0.15 mV a clock over +-3 mV after ready, and by 4 mV a clock over +-40 mV with rst_n low.
vcm cm 0 {vdd/2}
vdp sp cm pwl(0 0 {tpost} 0 {tpost+0.25u} -1.5m {tpost+10.25u} 1.5m {tpre-0.5u} 1.5m {tpre} -20m {tpre+5u} 20m)
vdn sn cm pwl(0 0 {tpost} 0 {tpost+0.25u} 1.5m {tpost+10.25u} -1.5m {tpre-0.5u} -1.5m {tpre} 20m {tpre+5u} -20m)
rdp sp inp 20k
rdn sn inn 20k
cdp inp 0 1p
cdn inn 0 1p

* slicer under trim and its controller
xsl vdd 0 inp inn vcmo pc cal cal_b ib_trim code0 code1 code2 code3 code4 half dec slicer
xtc vdd 0 p2 rst_n dec code0 code1 code2 code3 code4 half cal cal_b ready wake trim_ctrl_cosim

* Second latch and DAC for step and range, with its own mismatch draw. It ramps up
* through its threshold at code 00000, then down through it at code 11111 with the half
* step on, which spans 31.5 steps.
vcp csp cm pwl(0 0 {tchar} 5m {tchar+10u} 45m {tchar+10.25u} -5m {tchar+20.25u} -45m)
vcn csn cm pwl(0 0 {tchar} -5m {tchar+10u} -45m {tchar+10.25u} 5m {tchar+20.25u} 45m)
rcp csp cinp 20k
rcn csn cinn 20k
ccp cinp 0 1p
ccn cinn 0 1p
vcode code_src 0 pwl(0 0 {tchar+10.1u} 0 {tchar+10.1u+1n} {vdd})
xbc ccode code_src vdd 0 sg13g2_buf_1
xsac vdd 0 cinp cinn pc ctrp ctrn cdec cdec_b strongarm
xdacc vdd 0 ib_a ccode ccode ccode ccode ccode ccode ctrp ctrn trimdac

.tran 20n {tpre+5.25u}

* bias at reset release and after the trim
.meas tran v_ib_rst find v(ib_trim) at={trst}
.meas tran v_ib_end find v(ib_trim) at={tpost}

* trim time
.meas tran t_ready when v(ready)='vdd/2' rise=1
.meas tran trim_clocks param='(t_ready-trst)/tclk'

* residual after ready: wake is registered half a clock after the decision
.meas tran t_post when v(wake)='vdd/2' rise=1 td={tpost+0.25u}
.meas tran v_post param='-3m+6m*(t_post-tclk/2-tpost-0.25u)/10u'
.meas tran offset_mv param='1000*abs(v_post-0.075m)'

* untrimmed offset, rst_n low
.meas tran t_pre when v(dec)='vdd/2' rise=1 td={tpre}
.meas tran v_pre param='-40m+80m*(t_pre-tpre)/5u'
.meas tran offset_pre_mv param='1000*abs(v_pre-2m)'

* step and range
.meas tran t_hi when v(cdec)='vdd/2' rise=1 td={tchar}
.meas tran t_lo when v(cdec)='vdd/2' fall=1 td={tchar+10.25u}
.meas tran v_hi param='10m+80m*(t_hi-tchar)/10u-1m'
.meas tran v_lo param='-10m-80m*(t_lo-tchar-10.25u)/10u+1m'
.meas tran trim_step_mv param='1000*(v_hi-v_lo)/31.5'
.meas tran trim_range_mv param='1000*(v_hi-v_lo)/2'
.end
