slicer start-up trim
.include $ROOT/benches/trim_slicer.inc

* Slicer clock pc and controller clock p2 from a kit-cell non-overlap pair.
* With clkgen and its clock loads a sample takes 10 to 25 minutes
* (benches/trim_clkgen.sp), which thirty samples in CI cannot afford.
xcki clk_b clk vdd 0 sg13g2_inv_1
xcn1 ph1 clk_b p2_d vdd 0 sg13g2_nor2_1
xcn2 ph2 clk p1_d vdd 0 sg13g2_nor2_1
xcd1 p1_d ph1 vdd 0 sg13g2_buf_1
xcd2 p2_d ph2 vdd 0 sg13g2_buf_1
xcb1 pc ph1 vdd 0 sg13g2_buf_2
xcb2 p2 ph2 vdd 0 sg13g2_buf_1
xwpc pc 0 cparasitic c=20f

.end
