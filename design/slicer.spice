* slicer with offset trim
.subckt slicer vdd vss inp inn vcmo pc cal cal_b ib t0 t1 t2 t3 t4 th dec

* pass the filter outputs while cal is low
xgp inp lip cal_b cal vdd vss sw_tg
xgn inn lin cal_b cal vdd vss sw_tg

* short both latch inputs to vcmo while cal is high
xcp vcmo lip cal cal_b vdd vss sw_tg
xcn vcmo lin cal cal_b vdd vss sw_tg

* latch and trim
xsa vdd vss lip lin pc trp trn dec dec_b strongarm
xdac vdd vss ib t0 t1 t2 t3 t4 th trp trn trimdac
.ends
