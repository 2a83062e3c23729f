shimmer-wake reject: 400 kHz and 1 MHz tones together
.include $ROOT/benches/filter_alone.inc
.include $ROOT/build/bench/reject_preset.spice

* supply
vdd vdd 0 {vdd}

* envelope detector with two tones, 20 kOhm and 1 pF per side
vsp sp1 0 sin({vdd/2} {vamp/2} {fin})
vsp2 sp sp1 sin(0 {vamp/2} {frej})
rsp sp vinp 20k
csp vinp 0 1p
vsn sn1 0 sin({vdd/2} {-vamp/2} {fin})
vsn2 sn sn1 sin(0 {-vamp/2} {frej})
rsn sn vinn 20k
csn vinn 0 1p

* clock through a kit buffer
vck ck0 0 pulse(0 {vdd} {tr0} 2n 2n {tclk/2-2n} {tclk})
xbck clk ck0 vdd 0 sg13g2_buf_4

* The filter's inputs pass the detector only once the trim is done, so the
* top cell without its controller is run, with the input select high and the
* trim inputs at code 00000 from the kit cells that buffer them in the top cell.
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
save v(xdut.x5p) v(xdut.x5n) v(xdut.p1) v(sp) v(sn)
tran 2n 6.1u
wrdata reject.dat v(xdut.x5p) v(xdut.x5n) v(xdut.p1) v(sp) v(sn)
.endc
.end
