* trim measurements

* bias at reset release and after the trim
.meas tran v_ib_rst find v(ib_trim) at={trst}
.meas tran v_ib_end find v(ib_trim) at={tpost}

* clocks from reset release to ready
.meas tran t_ready when v(ready)='vdd/2' rise=1
.meas tran trim_clocks param='(t_ready-trst)/tclk'

* Residual offset from the first wake after the ramp start. wake is registered
* half a clock after the decision, and the crossing lies half a clock of ramp
* before the first positive decision on average.
.meas tran t_post when v(wake)='vdd/2' rise=1 td={tpost+tlead}
.meas tran v_post param='-vpost+2*vpost*(t_post-tclk/2-tpost-tlead)/tramp'
.meas tran offset_mv param='1000*abs(v_post-vpost*tclk/tramp)'

* untrimmed offset with rst_n low, from the first positive decision
.meas tran t_pre when v(dec)='vdd/2' rise=1 td={tpre}
.meas tran v_pre param='-vpre+2*vpre*(t_pre-tpre)/tpre_ramp'
.meas tran offset_pre_mv param='1000*abs(v_pre-vpre*tclk/tpre_ramp)'
