* Transmission gate
.subckt sw_tg a b en en_b vdd vss

* The PMOS well is tied to terminal a, not to vdd, because at ss, 1.08 V and
* -20 C both devices sit near threshold at vdd/2 and the well bias alone
* triples the on-resistance there. Connect a to the driven side (source,
* reference or summing node) and b to the capacitor plate.
xn a en b vss sg13_lv_nmos w=16u l=0.13u ng=8  $ 1.3 kOhm worst at vdd/2 ss_cold with xp, 1.8 ns on 17 units
xp a en_b b a sg13_lv_pmos w=40u l=0.13u ng=20  $ 2.5x xn, the best on-resistance per gate width near vdd/2
.ends sw_tg
