shimmer-wake settle: held clocks from two presets, equal steps and the chain's tone
.include $ROOT/build/bench/settle_preset.spice
.param hold=0.5u

* supply
vdd vdd 0 {vdd}

* envelope detector, 20 kOhm and 1 pF per side
* Each clock's input is set early in its own p1. A step in p2 would reach
* A's summing node through the switches that are off and move A's held output.
.param tin2={tr0+2*hold+10n} tin3={tr0+4*hold+10n}
vsp sp 0 pwl(0 {vdd/2+u1/2} {tin2} {vdd/2+u1/2} {tin2+10n} {vdd/2+u2/2} {tin3} {vdd/2+u2/2} {tin3+10n} {vdd/2+u3/2})
rsp sp vinp 20k
csp vinp 0 1p
vsn sn 0 pwl(0 {vdd/2-u1/2} {tin2} {vdd/2-u1/2} {tin2+10n} {vdd/2-u2/2} {tin3} {vdd/2-u2/2} {tin3+10n} {vdd/2-u3/2})
rsn sn vinn 20k
csn vinn 0 1p

* p1 (B, E, G transfer) and then p2 (A, D, F transfer), each held
vck ck0 0 pulse(0 {vdd} {tr0} 2n 2n {hold-2n} {2*hold})
xbck clk ck0 vdd 0 sg13g2_buf_4

* filter and slicer, held as after ready so that the input reaches A
.include $ROOT/benches/filter_ready.inc

.include filter_preset.inc

* Run 0 is one clock of equal steps, and run 1 three clocks of the tone
.control
save v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.x3p) v(xdut.x3n) v(xdut.x4p) v(xdut.x4n) v(xdut.x5p) v(xdut.x5n) v(xdut.x6p) v(xdut.x6n) v(xdut.p1) v(xdut.p2)
tran 0.5n 1.04u
wrdata settle.dat v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.x3p) v(xdut.x3n) v(xdut.x4p) v(xdut.x4n) v(xdut.x5p) v(xdut.x5n) v(xdut.x6p) v(xdut.x6n) v(xdut.p1) v(xdut.p2)
alterparam settle_run=1
reset
save v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.x3p) v(xdut.x3n) v(xdut.x4p) v(xdut.x4n) v(xdut.x5p) v(xdut.x5n) v(xdut.x6p) v(xdut.x6n) v(xdut.p1) v(xdut.p2)
tran 0.5n 3.04u
wrdata settle_tone.dat v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.x3p) v(xdut.x3n) v(xdut.x4p) v(xdut.x4n) v(xdut.x5p) v(xdut.x5n) v(xdut.x6p) v(xdut.x6n) v(xdut.p1) v(xdut.p2)
.endc
.end
