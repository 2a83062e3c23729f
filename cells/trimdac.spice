* slicer trim current DAC
.subckt trimdac vdd vss ib t0 t1 t2 t3 t4 th trp trn

* reference diode, 15 units
xd ib ib vss vss sg13_lv_nmos w=4.4u l=4u ng=15              $ 15 units less 2%, so 5.6 uA of ib gives 0.39 uA a unit at tt

* bit complements
xi0 t0_b t0 vdd vss sg13g2_inv_1
xi1 t1_b t1 vdd vss sg13g2_inv_1
xi2 t2_b t2 vdd vss sg13g2_inv_1
xi3 t3_b t3 vdd vss sg13g2_inv_1
xi4 t4_b t4 vdd vss sg13g2_inv_1
xih th_b th vdd vss sg13g2_inv_1

* One sink per bit on each side, switched at the gate. trp and trn then carry the
* same capacitance at every code, which the latch would otherwise read as offset.
xsp0 trp gp0 vss vss sg13_lv_nmos w=0.3u l=4u ng=1              $ 0.3u by 4u a unit, 1.2 um2 for about 4% unit matching
xsn0 trn gn0 vss vss sg13_lv_nmos w=0.3u l=4u ng=1  $ as xsp0
xsp1 trp gp1 vss vss sg13_lv_nmos w=0.6u l=4u ng=2  $ 2 units, bit 1
xsn1 trn gn1 vss vss sg13_lv_nmos w=0.6u l=4u ng=2  $ as xsp1
xsp2 trp gp2 vss vss sg13_lv_nmos w=1.2u l=4u ng=4  $ 4 units, bit 2
xsn2 trn gn2 vss vss sg13_lv_nmos w=1.2u l=4u ng=4  $ as xsp2
xsp3 trp gp3 vss vss sg13_lv_nmos w=2.4u l=4u ng=8  $ 8 units, bit 3
xsn3 trn gn3 vss vss sg13_lv_nmos w=2.4u l=4u ng=8  $ as xsp3
xsp4 trp gp4 vss vss sg13_lv_nmos w=4.8u l=4u ng=16  $ 16 units, bit 4
xsn4 trn gn4 vss vss sg13_lv_nmos w=4.8u l=4u ng=16  $ as xsp4
xsph trp gph vss vss sg13_lv_nmos w=0.3u l=4u ng=1              $ half step, one unit onto trp
xsnh trn vss vss vss sg13_lv_nmos w=0.3u l=4u ng=1              $ dummy, always off, balances trn

* gate switches
xap0 gp0 t0 ib vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ minimum switch, passes the diode gate to the sink
xop0 gp0 t0_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ minimum switch, grounds the sink gate when the bit is off
xan0 gn0 t0_b ib vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ as xop0
xon0 gn0 t0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ as xan0
xap1 gp1 t1 ib vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ as xon0
xop1 gp1 t1_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ as xap1
xan1 gn1 t1_b ib vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ as xop1
xon1 gn1 t1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ as xan1
xap2 gp2 t2 ib vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ as xon1
xop2 gp2 t2_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ as xap2
xan2 gn2 t2_b ib vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ as xop2
xon2 gn2 t2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ as xan2
xap3 gp3 t3 ib vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ as xon2
xop3 gp3 t3_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ as xap3
xan3 gn3 t3_b ib vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ as xop3
xon3 gn3 t3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ as xan3
xap4 gp4 t4 ib vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ as xon3
xop4 gp4 t4_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ as xap4
xan4 gn4 t4_b ib vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ as xop4
xon4 gn4 t4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ as xan4
xaph gph th ib vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ as xon4
xoph gph th_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ as xaph
.ends
