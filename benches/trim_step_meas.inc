* trim step and range measurements

* Thresholds from the first decision change on each ramp, less half a clock of
* ramp, because the true crossing lies between two decisions.
.meas tran t_hi when v(dec)='vdd/2' rise=1 td={tchar}
.meas tran t_lo when v(dec)='vdd/2' fall=1 td={tchar+tsweep+0.25u}

* Check that each threshold lies inside its ramp. The decision must start on the
* far side and change before the ramp ends, because a threshold outside the ramp
* would otherwise read as one at the ramp's edge. Such a run fails.
.meas tran dec_up_start find v(dec) at={tchar+1.5*tclk}
.meas tran dec_down_start find v(dec) at={tchar+tsweep+0.25u+1.5*tclk}
.meas tran v_hi param='dec_up_start < vdd/2 && t_hi < tchar+tsweep ? (vstart+vspan*(t_hi-tchar)/tsweep-vspan*tclk/tsweep/2) : 1/0'
.meas tran v_lo param='dec_down_start > vdd/2 && t_lo < tchar+2*tsweep+0.25u ? (vspan*tclk/tsweep/2-vstart-vspan*(t_lo-tchar-tsweep-0.25u)/tsweep) : 1/0'

* step over the 31.5 steps between the two thresholds, range about the middle
.meas tran trim_step_mv param='1000*(v_hi-v_lo)/31.5'
.meas tran trim_range_mv param='1000*(v_hi-v_lo)/2'
