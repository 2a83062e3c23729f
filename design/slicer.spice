* slicer with offset trim
.subckt slicer vdd vss inp inn vcmo pc cal cal_b ib t0 t1 t2 t3 t4 th dec

* Every latch input reaches its source through three switches in parallel.
* The latch kickback flows through the on switch, so a mismatch of
* on-resistance between the p and n switches reads as offset. The calibration
* path cannot trim the mismatch of the signal path, and with one switch the
* threshold moved by 1.2 mV at release at ss_cold.

* pass the filter outputs while cal is low
xgp1 inp lip cal_b cal vdd vss sw_tg
xgp2 inp lip cal_b cal vdd vss sw_tg
xgp3 inp lip cal_b cal vdd vss sw_tg
xgn1 inn lin cal_b cal vdd vss sw_tg
xgn2 inn lin cal_b cal vdd vss sw_tg
xgn3 inn lin cal_b cal vdd vss sw_tg

* short both latch inputs to vcmo while cal is high
xcp1 vcmo lip cal cal_b vdd vss sw_tg
xcp2 vcmo lip cal cal_b vdd vss sw_tg
xcp3 vcmo lip cal cal_b vdd vss sw_tg
xcn1 vcmo lin cal cal_b vdd vss sw_tg
xcn2 vcmo lin cal cal_b vdd vss sw_tg
xcn3 vcmo lin cal cal_b vdd vss sw_tg

* latch and trim
xsa vdd vss lip lin pc trp trn dec dec_b strongarm
xdac vdd vss ib t0 t1 t2 t3 t4 th trp trn trimdac
.ends
