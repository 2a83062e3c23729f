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

* trim reference, a resistor into the DAC diode
* Its current (vdd - Vgs)/R follows the supply and the NMOS threshold much as the
* latch input pair's gm does, so the trim step holds over corners where a copy of
* the core current would not. It needs no start-up and shares no mismatch with the core.
xrt vdd ib_trim vss rppd w=0.5u l=30u b=9                $ about 160 kOhm, 5.3 uA at tt for a 3.0 mV step
.ends bias
