shimmer-wake agree: the filter alone with a 400 kHz tone
.include $ROOT/benches/filter_alone.inc
.include $ROOT/build/bench/agree_preset.spice

* supply
vdd vdd 0 {vdd}

* envelope detector, 20 kOhm and 1 pF per side
vsp sp 0 sin({vdd/2} {vamp/2} {fin})
rsp sp vinp 20k
csp vinp 0 1p
vsn sn 0 sin({vdd/2} {-vamp/2} {fin})
rsn sn vinn 20k
csn vinn 0 1p

* clock through a kit buffer
vck ck0 0 pulse(0 {vdd} {tr0} 2n 2n {tclk/2-2n} {tclk})
xbck clk ck0 vdd 0 sg13g2_buf_4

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

.include $ROOT/benches/filter_preset.inc

.control
set num_threads=1
save v(xdut.x5p) v(xdut.x5n) v(xdut.p1) v(sp) v(sn)
tran 1n 5.5u
wrdata agree.dat v(xdut.x5p) v(xdut.x5n) v(xdut.p1) v(sp) v(sn)
.endc
.end
