shimmer-wake chain: 400 kHz tone through power-up trim
.include $ROOT/design/shimmer_wake.spice
.include $ROOT/build/bench/chain_preset.spice

* supply
vdd vdd 0 {vdd}

* envelope detector, 20 kOhm and 1 pF per side
vsp sp 0 sin({vdd/2} {vamp/2} {fin})
rsp sp vinp 20k
csp vinp 0 1p
vsn sn 0 sin({vdd/2} {-vamp/2} {fin})
rsn sn vinn 20k
csn vinn 0 1p

* Clock and reset through kit buffers. Reset is released after 0.3 us. The
* filter starts preset at rest (states at zero, CMFB controls at their own
* levels), and with no mismatch it carries no DC of its own, so neither the
* power-up nor the DC settling that set the minimum reset time applies. The
* filter's inputs sample vcmo until ready, so the tone enters a quiet filter.
.param trst=0.3u
vck ck0 0 pulse(0 {vdd} {tr0} 2n 2n {tclk/2-2n} {tclk})
xbck clk ck0 vdd 0 sg13g2_buf_4
vrs rs0 0 pwl(0 0 {trst} 0 {trst+2n} {vdd})
xbrs rst_n rs0 vdd 0 sg13g2_buf_1

* macro
xdut vdd 0 vinp vinn clk rst_n wake ready shimmer_wake

* next-stage loads
xlw wake_b wake vdd 0 sg13g2_inv_1
xlr ready_b ready vdd 0 sg13g2_inv_1

.include filter_preset.inc

.control
save v(xdut.x5p) v(xdut.x5n) v(xdut.p1) v(wake) v(ready) v(sp) v(sn) i(vdd)
tran 1n 14.5u
wrdata chain.dat v(xdut.x5p) v(xdut.x5n) v(xdut.p1) v(wake) v(ready) v(sp) v(sn) i(vdd)
.endc
.end
