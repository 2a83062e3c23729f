* Top cell without its controller, held as after ready
.include filter_alone.inc

* Input select high and trim inputs at code 00000, as after ready. They are
* driven by the kit cells that buffer the controller's outputs in the top cell.
vlo lo 0 0
xbs sel vdd vdd 0 sg13g2_buf_2
xbsb sel_b vdd vdd 0 sg13g2_inv_2
xbt0 t0 lo vdd 0 sg13g2_buf_1
xbt1 t1 lo vdd 0 sg13g2_buf_1
xbt2 t2 lo vdd 0 sg13g2_buf_1
xbt3 t3 lo vdd 0 sg13g2_buf_1
xbt4 t4 lo vdd 0 sg13g2_buf_1
xbth th lo vdd 0 sg13g2_buf_1

* filter and slicer
xdut vdd 0 vinp vinn clk sel sel_b t0 t1 t2 t3 t4 th dec filter_alone

* decision load, the controller's input in the top cell
xld dec_b dec vdd 0 sg13g2_inv_1
