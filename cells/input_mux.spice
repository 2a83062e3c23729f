* Filter input select
.subckt input_mux vdd vss vinp vinn vcmo sel sel_b ainp ainn

* The PMOS wells sit on vdd. With each well on the driven side, as in sw_tg,
* the drain junction to the well swung with every A1 charge kick, and long
* runs at tt stopped with 'timestep too small' at clock edges. The well bias
* raises the on-resistance to a few kOhm at ss_cold, which does not matter
* here: A1 takes its charge from the detector's 1 pF through this switch
* (a few ns), and the detector's own 20 kOhm sets the input settling.

* detector outputs while sel is high
xnp vinp sel ainp vss sg13_lv_nmos w=16u l=0.13u ng=8    $ as sw_tg's NMOS
xpp vinp sel_b ainp vdd sg13_lv_pmos w=40u l=0.13u ng=20 $ as sw_tg's PMOS
xnn vinn sel ainn vss sg13_lv_nmos w=16u l=0.13u ng=8    $ as xnp
xpn vinn sel_b ainn vdd sg13_lv_pmos w=40u l=0.13u ng=20 $ as xpp

* vcmo on both inputs while sel is low
xncp vcmo sel_b ainp vss sg13_lv_nmos w=16u l=0.13u ng=8  $ as xnp
xpcp vcmo sel ainp vdd sg13_lv_pmos w=40u l=0.13u ng=20   $ as xpp
xncn vcmo sel_b ainn vss sg13_lv_nmos w=16u l=0.13u ng=8  $ as xnp
xpcn vcmo sel ainn vdd sg13_lv_pmos w=40u l=0.13u ng=20   $ as xpp
.ends input_mux
