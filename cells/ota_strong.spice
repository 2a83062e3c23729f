* Folded-cascode OTA, strong
.subckt ota_strong vdd vss inp inn outp outn cmc vcb ib

* bias from ib
xn0 ib ib vss vss sg13_lv_nmos w=2u l=1u ng=1          $ NMOS diode, 5 uA per 2 um finger, L 1u for the mirror ratio
xn2 vcp ib vss vss sg13_lv_nmos w=2u l=1u ng=1         $ 5 uA into the PMOS diode
xp0 vcb vcb vdd vdd sg13_lv_pmos w=6u l=1u ng=1        $ PMOS diode, gm/ID 12 at 5 uA
xrc vcb vcp vss rppd w=0.5u l=38u b=1                   $ 39 kOhm, PMOS cascode gate 0.21 V below vcb, splits the top headroom evenly
xp3 vfr vcb vdd vdd sg13_lv_pmos w=6u l=1u ng=1        $ 5 uA into the fold reference
xrf vfr vss vss rppd w=0.5u l=46u b=1                   $ 48 kOhm, fold nodes near 0.25 V, tracks the sink vdsat

* input pair and tail
* The common-mode loop trims the tail, so the tops alone set the branch current.
xp4 tail vcb vdd vdd sg13_lv_pmos w=300u l=1u ng=50    $ 270 uA, 50 times the diode
xp4c tail cmc vdd vdd sg13_lv_pmos w=162u l=1u ng=27   $ common-mode share, 90 uA at tt, 27 fingers hold cmc near 0.75 V at tt
xp1a fn inp tail tail sg13_lv_pmos w=670u l=0.18u ng=67  $ 4.5 mS at 180 uA (3.4 mS at ss_cold) for the slow mode of the A and D loop, 0.29 pF
xp1b fp inn tail tail sg13_lv_pmos w=670u l=0.18u ng=67  $ as xp1a

* fold sinks
xn1a fp ib vss vss sg13_lv_nmos w=88u l=1u ng=44       $ 210 uA, half the pair plus the branch
xn1b fn ib vss vss sg13_lv_nmos w=88u l=1u ng=44  $ as xn1a

* NMOS cascodes, gates boosted
xn7a outp gp fp vss sg13_lv_nmos w=50u l=0.5u ng=10    $ weak inversion at the branch current, low vdsat for the output swing
xn7b outn gn fn vss sg13_lv_nmos w=50u l=0.5u ng=10  $ as xn7a

* PMOS cascodes and tops
xp6a outp vcp sp vdd sg13_lv_pmos w=60u l=0.5u ng=10    $ short and narrow for less output capacitance
xp6b outn vcp sn vdd sg13_lv_pmos w=60u l=0.5u ng=10  $ as xp6a
xp5a sp vcb vdd vdd sg13_lv_pmos w=33u l=1u ng=11      $ 30 uA branch, 5.5 times the diode in 3 um fingers
xp5b sn vcb vdd vdd sg13_lv_pmos w=33u l=1u ng=11  $ as xp5a

* gain-boost amplifier for fp
xpat tp vcb vdd vdd sg13_lv_pmos w=12u l=1u ng=2       $ 10 uA tail, twice the diode
xpa1 d1p vfr tp tp sg13_lv_pmos w=3u l=0.35u ng=1      $ gm/ID 20 at 5 uA, 100 uS
xpa2 d2p fp tp tp sg13_lv_pmos w=3u l=0.35u ng=1  $ as xpa1
xna1 d1p d1p vss vss sg13_lv_nmos w=4.5u l=1.5u ng=1   $ pull-down mirror, long L for a booster gain near 50
xnam gp d1p vss vss sg13_lv_nmos w=4.5u l=1.5u ng=1  $ as xna1
xna2 d2p d2p vss vss sg13_lv_nmos w=4.5u l=1.5u ng=1  $ as xna1
xnan mp d2p vss vss sg13_lv_nmos w=4.5u l=1.5u ng=1  $ as xna1
xpad mp mp vdd vdd sg13_lv_pmos w=6u l=0.35u ng=1      $ push mirror, short L keeps its pole far above the crossover
xpam gp mp vdd vdd sg13_lv_pmos w=6u l=0.35u ng=1  $ as xpad
xca1 gp vss cap_cmim w=7u l=7u                          $ two units keep the booster crossover below the hold-phase crossover of A and D
xca2 gp vss cap_cmim w=7u l=7u  $ as xca1

* gain-boost amplifier for fn
xpbt tn vcb vdd vdd sg13_lv_pmos w=12u l=1u ng=2  $ as xpat
xpb1 d1n vfr tn tn sg13_lv_pmos w=3u l=0.35u ng=1  $ as xpa1
xpb2 d2n fn tn tn sg13_lv_pmos w=3u l=0.35u ng=1  $ as xpa1
xnb1 d1n d1n vss vss sg13_lv_nmos w=4.5u l=1.5u ng=1  $ as xna1
xnbm gn d1n vss vss sg13_lv_nmos w=4.5u l=1.5u ng=1  $ as xna1
xnb2 d2n d2n vss vss sg13_lv_nmos w=4.5u l=1.5u ng=1  $ as xna1
xnbn mn d2n vss vss sg13_lv_nmos w=4.5u l=1.5u ng=1  $ as xna1
xpbd mn mn vdd vdd sg13_lv_pmos w=6u l=0.35u ng=1  $ as xpad
xpbm gn mn vdd vdd sg13_lv_pmos w=6u l=0.35u ng=1  $ as xpad
xcb1 gn vss cap_cmim w=7u l=7u  $ as xca1
xcb2 gn vss cap_cmim w=7u l=7u  $ as xca1
.ends ota_strong
