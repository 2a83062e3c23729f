shimmer-wake settle: one clock with both phases held for 1 us
.include $ROOT/benches/filter_alone.inc
.include $ROOT/build/bench/settle_preset.spice

* supply
vdd vdd 0 {vdd}

* envelope detector holding a DC input, 20 kOhm and 1 pF per side
vsp sp 0 {vdd/2+vstep/2}
rsp sp vinp 20k
csp vinp 0 1p
vsn sn 0 {vdd/2-vstep/2}
rsn sn vinn 20k
csn vinn 0 1p

* p1 (B, E, G transfer) and then p2 (A, D, F transfer) held for 1 us each
vck ck0 0 pwl(0 0 {tr0} 0 {tr0+2n} {vdd} {tr0+1u} {vdd} {tr0+1u+2n} 0 {tr0+2u} 0 {tr0+2u+2n} {vdd})
xbck clk ck0 vdd 0 sg13g2_buf_4

* The input step must reach A, so the top cell runs without its controller,
* with the input select high and the trim inputs at code 00000 from the kit
* cells that buffer them in the top cell.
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

.include filter_preset.inc

.control
save v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.x3p) v(xdut.x3n) v(xdut.x4p) v(xdut.x4n) v(xdut.x5p) v(xdut.x5n) v(xdut.x6p) v(xdut.x6n) v(xdut.p1) v(xdut.p2)
tran 0.5n 2.04u
wrdata settle.dat v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.x3p) v(xdut.x3n) v(xdut.x4p) v(xdut.x4n) v(xdut.x5p) v(xdut.x5n) v(xdut.x6p) v(xdut.x6n) v(xdut.p1) v(xdut.p2)
.endc
.end
