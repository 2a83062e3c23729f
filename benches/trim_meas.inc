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

* Untrimmed offset with rst_n low. The ramp moves in coarse steps far from zero
* and in fine steps near it, and its zero lies halfway between two decisions.
* The threshold is taken halfway between the input at the first positive
* decision and the input one clock earlier, each read from the ramp's own law.
.meas tran t_pre when v(dec)='vdd/2' rise=1 td={tpre}
.meas tran pre_a param='t_pre-tpre'
.meas tran pre_b param='t_pre-tclk-tpre'
.meas tran v_pre_a param='-vpre+(vpre-vfine)*(abs(pre_a)-abs(pre_a-ncoarse*tclk)+ncoarse*tclk)/(2*ncoarse*tclk)
+ +vfine*(abs(pre_a-ncoarse*tclk)-abs(pre_a-(ncoarse+nfine)*tclk)+nfine*tclk)/(nfine*tclk)
+ +(vpre-vfine)*(abs(pre_a-(ncoarse+nfine)*tclk)-abs(pre_a-(2*ncoarse+nfine)*tclk)+ncoarse*tclk)/(2*ncoarse*tclk)'
.meas tran v_pre_b param='-vpre+(vpre-vfine)*(abs(pre_b)-abs(pre_b-ncoarse*tclk)+ncoarse*tclk)/(2*ncoarse*tclk)
+ +vfine*(abs(pre_b-ncoarse*tclk)-abs(pre_b-(ncoarse+nfine)*tclk)+nfine*tclk)/(nfine*tclk)
+ +(vpre-vfine)*(abs(pre_b-(ncoarse+nfine)*tclk)-abs(pre_b-(2*ncoarse+nfine)*tclk)+ncoarse*tclk)/(2*ncoarse*tclk)'
.meas tran v_pre param='(v_pre_a+v_pre_b)/2'
.meas tran offset_pre_mv param='1000*abs(v_pre)'

* filter DC that the sample's search saw
.meas tran vfdc_mv param='1000*vfdc'
