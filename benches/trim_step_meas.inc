* trim step and range measurements

* Thresholds from the first decision change on each ramp, less half a clock of
* ramp, because the true crossing lies between two decisions.
.meas tran t_hi when v(dec)='vdd/2' rise=1 td={tchar}
.meas tran t_lo when v(dec)='vdd/2' fall=1 td={tchar+tsweep+0.25u}
.meas tran v_hi param='vstart+vspan*(t_hi-tchar)/tsweep-vspan*tclk/tsweep/2'
.meas tran v_lo param='-vstart-vspan*(t_lo-tchar-tsweep-0.25u)/tsweep+vspan*tclk/tsweep/2'

* step over the 31.5 steps between the two thresholds, range about the middle
.meas tran trim_step_mv param='1000*(v_hi-v_lo)/31.5'
.meas tran trim_range_mv param='1000*(v_hi-v_lo)/2'
