* slicer with offset trim
* The latch reads the F outputs directly, in the trim search as in use, so the
* search trims the latch's offset and the filter's DC together at F's own
* common mode, through the same path that the signal takes.
.subckt slicer vdd vss inp inn pc ib t0 t1 t2 t3 t4 th dec

* latch and trim
xsa vdd vss inp inn pc trp trn dec dec_b strongarm
xdac vdd vss ib t0 t1 t2 t3 t4 th trp trn trimdac
.ends
