* Constant-gm bias
.subckt bias vdd vss ib_a ib_b ib_d ib_e ib_f ib_g ib_trim

* beta multiplier, 10 uA
xm1 vbn vbn vss vss sg13_lv_nmos w=4u l=1u ng=2          $ unit NMOS, moderate inversion at 10 uA
xm2 vbp vbn rs vss sg13_lv_nmos w=16u l=1u ng=8          $ four units, K = 4
xrs rs vss vss rppd w=1u l=33u b=0                       $ about 8.6 kOhm sets gm and so 10 uA
xm3 vbn vbp vdd vdd sg13_lv_pmos w=12u l=1u ng=4         $ gm/ID 12, L 1u for mirror accuracy
xm4 vbp vbp vdd vdd sg13_lv_pmos w=12u l=1u ng=4  $ as xm3

* start-up, off once vbn rises
xs1 su vss vdd vdd sg13_lv_pmos w=0.15u l=10u ng=1       $ weak pull-up, well under 1 uA
xcs su vdd cap_cmim w=7u l=7u                            $ lifts su with a fast supply ramp, where xs1 is too slow
xs2 su vbn vss vss sg13_lv_nmos w=1u l=1u ng=1           $ pulls su low when the core runs
xs3 vbp su vbn vss sg13_lv_nmos w=2u l=0.5u ng=1         $ ties the PMOS gates to the NMOS diode while dead

* outputs, 5 uA each into the consumer diode
xoa ib_a vbp vdd vdd sg13_lv_pmos w=6u l=1u ng=2         $ half of xm4
xob ib_b vbp vdd vdd sg13_lv_pmos w=6u l=1u ng=2  $ as xoa
xod ib_d vbp vdd vdd sg13_lv_pmos w=6u l=1u ng=2  $ as xob
xoe ib_e vbp vdd vdd sg13_lv_pmos w=6u l=1u ng=2  $ as xod
xof ib_f vbp vdd vdd sg13_lv_pmos w=6u l=1u ng=2  $ as xoe
xog ib_g vbp vdd vdd sg13_lv_pmos w=6u l=1u ng=2  $ as xof

* trim reference, a resistor current plus a copy of the latch pair's gm
* The step is the DAC current over the gm of the latch pair, whose gates sit at
* vcmo = vdd/2. That gm falls by 30% from -20 to 85 C and rises with vdd by
* 2 /V, while (vdd - Vgs)/R stays within 2% over temperature and rises by
* 1.2 /V. The replica pair gives gm times vdd/12, which follows the latch over
* process and temperature and does not depend on the resistor's corner, but
* rises faster with vdd than the latch does. At 60 to 40 the two parts hold the
* step within its window at every crossing, and a supply step of 0.12 V after
* the trim changes it by 7% at most, half as much as the resistor alone.
* Neither part needs a start-up or shares mismatch with the core.
xrt vdd ib_trim vss rppd w=0.5u l=30u b=15               $ about 256 kOhm, 3.3 uA of the 5.6 uA at tt

* gates at vdd/2 plus and less vdd/24
xra1 vdd ga vss rppd w=0.5u l=30u b=10                   $ 11 segments, 3.1 uA in the divider
xrm ga gb vss rppd w=0.5u l=30u b=1                      $ 2 segments of the same size, 100 mV at 1.2 V
xra2 gb vss vss rppd w=0.5u l=30u b=10                   $ as xra1

* replica pair, its current difference into the DAC diode
xma da ga vss vss sg13_lv_nmos w=0.8u l=4u ng=1          $ latch pair's W/L over 20, 2.3 uA of difference at tt, L 4u for matching
xmb db gb vss vss sg13_lv_nmos w=0.8u l=4u ng=1          $ as xma
xpa da da vdd vdd sg13_lv_pmos w=2u l=4u ng=1            $ long, so the mirror holds its ratio from 0.5 to 0.9 V
xpb ib_trim da vdd vdd sg13_lv_pmos w=2u l=4u ng=1       $ as xpa, sources the current of xma
xpc db db vdd vdd sg13_lv_pmos w=2u l=4u ng=1            $ as xpa
xpd nb db vdd vdd sg13_lv_pmos w=2u l=4u ng=1            $ as xpa
xnd nb nb vss vss sg13_lv_nmos w=1u l=4u ng=1            $ near the DAC diode's voltage, so xne copies xmb's current closely
xne ib_trim nb vss vss sg13_lv_nmos w=1u l=4u ng=1       $ as xnd, sinks the current of xmb
.ends bias
