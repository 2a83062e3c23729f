* strongarm latch with trim inputs
.subckt strongarm vdd vss inp inn clk trp trn outp outn

* clocked tail
xtail tail clk vss vss sg13_lv_nmos w=8u l=0.13u ng=2          $ strong tail, input pair sets the evaluation current

* input pair
xinp xp inp tail vss sg13_lv_nmos w=4u l=1u ng=2              $ 4 um2 for 2.8 mV sigma, wide for a step that follows ib
xinn xn inn tail vss sg13_lv_nmos w=4u l=1u ng=2  $ as xinp

* nmos cross pair
xnlp ln lp xp vss sg13_lv_nmos w=1u l=0.25u ng=1             $ L 0.25u for matching of the regenerating pair
xnln lp ln xn vss sg13_lv_nmos w=1u l=0.25u ng=1  $ as xnlp

* pmos cross pair
xplp ln lp vdd vdd sg13_lv_pmos w=1u l=0.25u ng=1             $ same as the nmos pair, light on ln and lp
xpln lp ln vdd vdd sg13_lv_pmos w=1u l=0.25u ng=1  $ as xplp

* reset
xrln ln clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1            $ resets ln and lp in a few ns, little load
xrlp lp clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1  $ as xrln
xrxp xp clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1             $ wide, so the trim current drops little across it in reset
xrxn xn clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1  $ as xrxp

* Trim current enters through cascodes, which keep the capacitance of the DAC
* sinks off xp and xn until the cross pair has taken over.
xcp xp vdd trp vss sg13_lv_nmos w=0.5u l=0.13u ng=1             $ small, adds under 1 fF to xp
xcn xn vdd trn vss sg13_lv_nmos w=0.5u l=0.13u ng=1  $ as xcp

* buffer latch nodes
xbn lnb ln vdd vss sg13g2_inv_1
xbp lpb lp vdd vss sg13g2_inv_1

* hold decision through reset
xsp outp lpb outn vdd vss sg13g2_nor2_1
xsn outn lnb outp vdd vss sg13g2_nor2_1
.ends
