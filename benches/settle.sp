shimmer-wake settle: one clock with both phases held for 1 us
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

* filter and slicer, held as after ready so that the input reaches A
.include $ROOT/benches/filter_ready.inc

.include filter_preset.inc

.control
save v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.x3p) v(xdut.x3n) v(xdut.x4p) v(xdut.x4n) v(xdut.x5p) v(xdut.x5n) v(xdut.x6p) v(xdut.x6n) v(xdut.p1) v(xdut.p2)
tran 0.5n 2.04u
wrdata settle.dat v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.x3p) v(xdut.x3n) v(xdut.x4p) v(xdut.x4n) v(xdut.x5p) v(xdut.x5n) v(xdut.x6p) v(xdut.x6n) v(xdut.p1) v(xdut.p2)
.endc
.end
