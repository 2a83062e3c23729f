shimmer-wake from a dead supply with mismatch: filter DC and offset at the decision
.param mc_mm_switch=1
.include $ROOT/design/shimmer_wake.spice

.param tclk=250n
.param tclk0=1u
.param trst=30u
* The search ends 25.5 clocks after the release, and the tone starts just
* after that, while the filter's inputs are already on the detector.
.param tone_on={trst+26*tclk}
.param tstop={tone_on+8u}
.csparam tstop={tstop}
* 390 kHz is no divisor of the clock, so the sampling phase moves from period
* to period. 20.3 mV differential peak gives about 20 mV at x5.
.param fin=390k
.param vamp=20.3m

* supply, 1 us ramp from zero
vdd vdd 0 pwl(0 0 1u {vdd})

* Clock and reset from 50 Ohm generators through kit buffers. Each generator
* is a Norton source, because a voltage source on a buffer input stopped KLU
* runs at ss_cold.
iclk 0 clk_src pulse(0 {vdd/50} {tclk0} 200p 200p {tclk/2-200p} {tclk})
rclk clk_src 0 50
xbclk clk clk_src vdd 0 sg13g2_buf_4
irst 0 rst_src pwl(0 0 {trst} 0 {trst+1n} {vdd/50})
rrst rst_src 0 50
xbrst rst_n rst_src vdd 0 sg13g2_buf_1

* Envelope detector, 20 kOhm and 1 pF per side. Its common mode ramps with
* the supply, so no input sits above a dead supply.
vcm cm 0 pwl(0 0 1u {vdd/2})
vsp sp cm sin(0 {vamp/2} {fin} {tone_on})
vsn sn cm sin(0 {-vamp/2} {fin} {tone_on})
rsp sp vinp 20k
csp vinp 0 1p
rsn sn vinn 20k
csn vinn 0 1p

* macro
xdut vdd 0 vinp vinn clk rst_n wake ready shimmer_wake

* next-stage loads
xlw wake_b wake vdd 0 sg13g2_inv_1
xlr ready_b ready vdd 0 sg13g2_inv_1

* references and output levels over the last clock of reset and of the run
.meas tran vcmo_rst avg v(xdut.vcmo) from={trst-tclk} to={trst}
.meas tran vcmi_rst avg v(xdut.vcmi) from={trst-tclk} to={trst}
.meas tran x1p_rst avg v(xdut.x1p) from={trst-tclk} to={trst}
.meas tran x1n_rst avg v(xdut.x1n) from={trst-tclk} to={trst}
.meas tran x2p_rst avg v(xdut.x2p) from={trst-tclk} to={trst}
.meas tran x2n_rst avg v(xdut.x2n) from={trst-tclk} to={trst}
.meas tran x3p_rst avg v(xdut.x3p) from={trst-tclk} to={trst}
.meas tran x3n_rst avg v(xdut.x3n) from={trst-tclk} to={trst}
.meas tran x4p_rst avg v(xdut.x4p) from={trst-tclk} to={trst}
.meas tran x4n_rst avg v(xdut.x4n) from={trst-tclk} to={trst}
.meas tran x5p_rst avg v(xdut.x5p) from={trst-tclk} to={trst}
.meas tran x5n_rst avg v(xdut.x5n) from={trst-tclk} to={trst}
.meas tran x6p_rst avg v(xdut.x6p) from={trst-tclk} to={trst}
.meas tran x6n_rst avg v(xdut.x6n) from={trst-tclk} to={trst}
.meas tran vcmo_end avg v(xdut.vcmo) from={tstop-tclk} to={tstop}
.meas tran x5p_end avg v(xdut.x5p) from={tstop-tclk} to={tstop}
.meas tran x5n_end avg v(xdut.x5n) from={tstop-tclk} to={tstop}

* The transient runs from the control block alone, because batch mode would
* run a .tran card a second time and the co-simulated controller cannot restart.
.control
save v(xdut.x5p) v(xdut.x5n) v(xdut.p1) v(xdut.dec) v(wake) v(ready) v(rst_n) v(sp) v(sn)
save v(xdut.vcmo) v(xdut.vcmi) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.x3p) v(xdut.x3n)
save v(xdut.x4p) v(xdut.x4n) v(xdut.x6p) v(xdut.x6n)
tran 1n $&tstop
wrdata macro_offset.dat v(xdut.x5p) v(xdut.x5n) v(xdut.p1) v(xdut.dec) v(wake) v(ready) v(rst_n) v(sp) v(sn)
.endc
.end
