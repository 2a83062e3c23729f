* Switched-capacitor common-mode feedback
.subckt cmfb_sc vdd vss outp outn cmc vcb vcmo p1 p1_b p2 p2_b

* sense capacitors, bottom plates on the low-impedance outputs
xccp cmc outp cap_cmim w=7u l=7u  $ one array unit, 75 fF
xccn cmc outn cap_cmim w=7u l=7u

* refresh capacitors
xcsp tp bp cap_cmim w=5u l=5u  $ 38 fF, half the sense unit so p2 adds little output load
xcsn tn bn cap_cmim w=5u l=5u

* charge to vcb and vcmo in p1
xn1 tp p1 vcb vss sg13_lv_nmos w=0.5u l=0.13u ng=1  $ small transmission gates, only 38 fF to charge
xp1 tp p1_b vcb vdd sg13_lv_pmos w=1u l=0.13u ng=1  $ twice the NMOS width for a flat on-resistance
xn2 bp p1 vcmo vss sg13_lv_nmos w=0.5u l=0.13u ng=1  $ as xn1
xp2 bp p1_b vcmo vdd sg13_lv_pmos w=1u l=0.13u ng=1  $ as xp1
xn3 tn p1 vcb vss sg13_lv_nmos w=0.5u l=0.13u ng=1  $ as xn2
xp3 tn p1_b vcb vdd sg13_lv_pmos w=1u l=0.13u ng=1  $ as xp1
xn4 bn p1 vcmo vss sg13_lv_nmos w=0.5u l=0.13u ng=1  $ as xn3
xp4 bn p1_b vcmo vdd sg13_lv_pmos w=1u l=0.13u ng=1  $ as xp1

* share with the sense capacitors in p2
xn5 tp p2 cmc vss sg13_lv_nmos w=0.5u l=0.13u ng=1  $ as xn4
xp5 tp p2_b cmc vdd sg13_lv_pmos w=1u l=0.13u ng=1  $ as xp1
xn6 bp p2 outp vss sg13_lv_nmos w=0.5u l=0.13u ng=1  $ as xn5
xp6 bp p2_b outp vdd sg13_lv_pmos w=1u l=0.13u ng=1  $ as xp1
xn7 tn p2 cmc vss sg13_lv_nmos w=0.5u l=0.13u ng=1  $ as xn6
xp7 tn p2_b cmc vdd sg13_lv_pmos w=1u l=0.13u ng=1  $ as xp1
xn8 bn p2 outn vss sg13_lv_nmos w=0.5u l=0.13u ng=1  $ as xn7
xp8 bn p2_b outn vdd sg13_lv_pmos w=1u l=0.13u ng=1  $ as xp1
.ends cmfb_sc
