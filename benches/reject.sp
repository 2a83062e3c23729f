shimmer-wake reject: 400 kHz and 1 MHz tones together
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

* filter and slicer, held as after ready
.include $ROOT/benches/filter_ready.inc

.include filter_preset.inc

.control
save v(xdut.x5p) v(xdut.x5n) v(xdut.p1) v(sp) v(sn)
tran 2n 6.1u
wrdata reject.dat v(xdut.x5p) v(xdut.x5n) v(xdut.p1) v(sp) v(sn)
.endc
.end
