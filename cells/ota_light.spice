* Folded-cascode OTA, light
.subckt ota_light vdd vss inp inn outp outn cmc vcb ib

* bias from ib, as in ota_strong
xn0 ib ib vss vss sg13_lv_nmos w=2u l=1u ng=1          $ NMOS diode, 5 uA per 2 um finger, L 1u for the mirror ratio
xn2 vcp ib vss vss sg13_lv_nmos w=2u l=1u ng=1         $ 5 uA into the PMOS diode
xp0 vcb vcb vdd vdd sg13_lv_pmos w=6u l=1u ng=2        $ PMOS diode, gm/ID 12 at 5 uA, 3 um fingers
xrc vcb vcp vss rppd w=0.5u l=43u b=1                   $ 45 kOhm, PMOS cascode gate 0.24 V below vcb
xp3 vfr vcb vdd vdd sg13_lv_pmos w=6u l=1u ng=2        $ 5 uA into the fold reference
xrf vfr vss vss rppd w=0.5u l=46u b=1                   $ 48 kOhm, fold nodes near 0.25 V, tracks the sink vdsat

* input pair and tail
xp4 tail vcb vdd vdd sg13_lv_pmos w=36u l=1u ng=12     $ 30 uA, six times the diode
xp1a fn inp tail tail sg13_lv_pmos w=28u l=0.3u ng=4   $ gm/ID 20 at 15 uA for 0.3 mS
xp1b fp inn tail tail sg13_lv_pmos w=28u l=0.3u ng=4  $ as xp1a

* fold sinks
xn1a fp ib vss vss sg13_lv_nmos w=10u l=1u ng=5        $ 25 uA, pair current plus the 10 uA branch
xn1b fn ib vss vss sg13_lv_nmos w=10u l=1u ng=5  $ as xn1a

* NMOS cascodes, gates boosted
xn7a outp gp fp vss sg13_lv_nmos w=8u l=0.3u ng=4      $ gm/ID 20 at 10 uA, keeps vdsat low at ff and 1.08 V
xn7b outn gn fn vss sg13_lv_nmos w=8u l=0.3u ng=4  $ as xn7a

* PMOS cascodes and tops
xp6a outp vcp sp vdd sg13_lv_pmos w=14u l=0.5u ng=4    $ gm/ID 16 at 10 uA, L 0.5u for gm ro near 100
xp6b outn vcp sn vdd sg13_lv_pmos w=14u l=0.5u ng=4  $ as xp6a
xp5a sp cmc vdd vdd sg13_lv_pmos w=12u l=1u ng=4       $ 10 uA with cmc at vcb, L 1u for output resistance
xp5b sn cmc vdd vdd sg13_lv_pmos w=12u l=1u ng=4  $ as xp5a

* gain-boost amplifier for fp
xpat tp vcb vdd vdd sg13_lv_pmos w=3u l=1u ng=1        $ 2.5 uA tail
xpa1 d1p vfr tp tp sg13_lv_pmos w=3u l=0.5u ng=1       $ gm/ID 20 at 1.25 uA, 26 uS
xpa2 d2p fp tp tp sg13_lv_pmos w=3u l=0.5u ng=1  $ as xpa1
xna1 d1p d1p vss vss sg13_lv_nmos w=1.5u l=2u ng=1     $ pull-down mirror, L 2u for an aux gain near 50
xnam gp d1p vss vss sg13_lv_nmos w=1.5u l=2u ng=1  $ as xna1
xna2 d2p d2p vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1   $ short L keeps the push path fast
xnan mp d2p vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1  $ as xna2
xpad mp mp vdd vdd sg13_lv_pmos w=3u l=1u ng=1         $ mirror pole near 90 MHz
xpam gp mp vdd vdd sg13_lv_pmos w=3u l=1u ng=1  $ as xpad
xca1 gp vss cap_cmim w=7u l=7u                          $ two units put the aux crossover near 25 MHz, below its mirror poles
xca2 gp vss cap_cmim w=7u l=7u

* gain-boost amplifier for fn
xpbt tn vcb vdd vdd sg13_lv_pmos w=3u l=1u ng=1  $ as xpam
xpb1 d1n vfr tn tn sg13_lv_pmos w=3u l=0.5u ng=1  $ as xpa2
xpb2 d2n fn tn tn sg13_lv_pmos w=3u l=0.5u ng=1  $ as xpb1
xnb1 d1n d1n vss vss sg13_lv_nmos w=1.5u l=2u ng=1  $ as xnam
xnbm gn d1n vss vss sg13_lv_nmos w=1.5u l=2u ng=1  $ as xnb1
xnb2 d2n d2n vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1  $ as xnan
xnbn mn d2n vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1  $ as xnb2
xpbd mn mn vdd vdd sg13_lv_pmos w=3u l=1u ng=1  $ as xpbt
xpbm gn mn vdd vdd sg13_lv_pmos w=3u l=1u ng=1  $ as xpbd
xcb1 gn vss cap_cmim w=7u l=7u
xcb2 gn vss cap_cmim w=7u l=7u
.ends ota_light
