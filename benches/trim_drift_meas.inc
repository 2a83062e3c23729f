* trim supply drift measurements

* ramp starts, decision level and half a clock of ramp
.param tphase={2*tsweep+tgap+tmove}
.param tvup_nom={tchar} tvdown_nom={tchar+tsweep+tgap}
.param tvdown_low={tchar+tphase} tvup_low={tchar+tphase+tsweep+tgap}
.param tvup_high={tchar+2*tphase} tvdown_high={tchar+2*tphase+tsweep+tgap}
.param vdec={vlow/2}
.param vhalf={vspan*tclk/tsweep/2}

* Find each threshold as in trim_step. A ramp whose decision does not start on
* the far side, or does not change before the ramp ends, fails the run.
.meas tran rise_nom when v(dec)={vdec} rise=1 td={tvup_nom}
.meas tran start_up_nom find v(dec) at={tvup_nom+1.5*tclk}
.meas tran va_nom param='start_up_nom < vdec && rise_nom < tvup_nom+tsweep ? (vstart+vspan*(rise_nom-tvup_nom)/tsweep-vhalf) : 1/0'
.meas tran fall_nom when v(dec)={vdec} fall=1 td={tvdown_nom}
.meas tran start_down_nom find v(dec) at={tvdown_nom+1.5*tclk}
.meas tran vb_nom param='start_down_nom > vdec && fall_nom < tvdown_nom+tsweep ? (vhalf-vstart-vspan*(fall_nom-tvdown_nom)/tsweep) : 1/0'

.meas tran fall_low when v(dec)={vdec} fall=1 td={tvdown_low}
.meas tran start_down_low find v(dec) at={tvdown_low+1.5*tclk}
.meas tran vb_low param='start_down_low > vdec && fall_low < tvdown_low+tsweep ? (vhalf-vstart-vspan*(fall_low-tvdown_low)/tsweep) : 1/0'
.meas tran rise_low when v(dec)={vdec} rise=1 td={tvup_low}
.meas tran start_up_low find v(dec) at={tvup_low+1.5*tclk}
.meas tran va_low param='start_up_low < vdec && rise_low < tvup_low+tsweep ? (vstart+vspan*(rise_low-tvup_low)/tsweep-vhalf) : 1/0'

.meas tran rise_high when v(dec)={vdec} rise=1 td={tvup_high}
.meas tran start_up_high find v(dec) at={tvup_high+1.5*tclk}
.meas tran va_high param='start_up_high < vdec && rise_high < tvup_high+tsweep ? (vstart+vspan*(rise_high-tvup_high)/tsweep-vhalf) : 1/0'
.meas tran fall_high when v(dec)={vdec} fall=1 td={tvdown_high}
.meas tran start_down_high find v(dec) at={tvdown_high+1.5*tclk}
.meas tran vb_high param='start_down_high > vdec && fall_high < tvdown_high+tsweep ? (vhalf-vstart-vspan*(fall_high-tvdown_high)/tsweep) : 1/0'

* step at each supply
.meas tran step_nom_mv param='1000*(va_nom-vb_nom)/31.5'
.meas tran step_low_mv param='1000*(va_low-vb_low)/31.5'
.meas tran step_high_mv param='1000*(va_high-vb_high)/31.5'

* threshold moves of code 00000 (a) and code 11111 (b)
.meas tran shift_a_low_mv param='1000*(va_low-va_nom)'
.meas tran shift_b_low_mv param='1000*(vb_low-vb_nom)'
.meas tran shift_a_high_mv param='1000*(va_high-va_nom)'
.meas tran shift_b_high_mv param='1000*(vb_high-vb_nom)'

* largest move at a full-range code, and the largest change of the step
* Add every shift once more at zero weight, because max() skips an argument
* whose measure failed and would print the worst of the others.
.meas tran drift_mv param='max(max(abs(shift_a_low_mv),abs(shift_b_low_mv)),max(abs(shift_a_high_mv),abs(shift_b_high_mv)))+0*(shift_a_low_mv+shift_b_low_mv+shift_a_high_mv+shift_b_high_mv)'
.meas tran step_drift_pct param='100*max(abs(step_low_mv/step_nom_mv-1),abs(step_high_mv/step_nom_mv-1))+0*(step_low_mv+step_high_mv)'
