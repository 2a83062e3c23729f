shimmer-wake agree: the filter alone with a 400 kHz tone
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

* filter and slicer, held as after ready
.include $ROOT/benches/filter_ready.inc

.include $ROOT/benches/filter_preset.inc

.control
set num_threads=1
save v(xdut.x5p) v(xdut.x5n) v(xdut.p1) v(sp) v(sn)
tran 1n 5.5u
wrdata agree.dat v(xdut.x5p) v(xdut.x5n) v(xdut.p1) v(sp) v(sn)
.endc
.end
