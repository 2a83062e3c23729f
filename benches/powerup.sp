shimmer-wake powerup: the filter and its references from a dead supply
.include $ROOT/benches/filter_alone.inc

* No .ic, no preset and no uic: the operating point at t = 0 is the dead
* supply, and every node comes up with the ramp.
.param tclk=250n

* supply, 1 us ramp
vdd vdd 0 pwl(0 0 1u {vdd})

* envelope detector, 20 kOhm and 1 pF per side from half the supply
edet det 0 vdd 0 0.5
rsp det vinp 20k
csp vinp 0 1p
rsn det vinn 20k
csn vinn 0 1p

* 4 MHz clock from a 50 Ohm generator through a kit buffer, running from the start
* The generator is a Norton source, as in benches/trim_slicer.inc, because a
* voltage source on a buffer input stopped KLU runs at ss_cold.
iclk 0 clk_src pulse(0 {vdd/50} {tclk/2} 200p 200p {tclk/2-200p} {tclk})
rclk clk_src 0 50
xbck clk clk_src vdd 0 sg13g2_buf_4

* Controller outputs at their reset values, through the kit cells that buffer
* them in the top cell: sel low, so A samples vcmo, and code 01111 with the half
* step on. The low level comes from a Norton source, as the clock does: with
* a 0 V source on the sel buffer's input the run stopped at tt at 10.0 us with
* 'timestep too small' at node sel.
ilo 0 lo 0
rlo lo 0 50
xbs sel lo vdd 0 sg13g2_buf_2
xbsb sel_b lo vdd 0 sg13g2_inv_2
xbt0 t0 vdd vdd 0 sg13g2_buf_1
xbt1 t1 vdd vdd 0 sg13g2_buf_1
xbt2 t2 vdd vdd 0 sg13g2_buf_1
xbt3 t3 vdd vdd 0 sg13g2_buf_1
xbt4 t4 lo vdd 0 sg13g2_buf_1
xbth th vdd vdd 0 sg13g2_buf_1

* filter and slicer
xdut vdd 0 vinp vinn clk sel sel_b t0 t1 t2 t3 t4 th dec filter_alone

* decision load, the controller's input in the top cell
xld dec_b dec vdd 0 sg13g2_inv_1

.control
set num_threads=1
save v(xdut.vcmo) v(xdut.vcmi) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.x3p) v(xdut.x3n) v(xdut.x4p) v(xdut.x4n) v(xdut.x5p) v(xdut.x5n) v(xdut.x6p) v(xdut.x6n) v(xdut.p1)
tran 1n 40u
wrdata powerup.dat v(xdut.vcmo) v(xdut.vcmi) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.x3p) v(xdut.x3n) v(xdut.x4p) v(xdut.x4n) v(xdut.x5p) v(xdut.x5n) v(xdut.x6p) v(xdut.x6n) v(xdut.p1)
.endc
.end
