Bias start-up, two supply ramps and a dead-state start
* Each case has its own supply and bias. The ib pin of every OTA is an NMOS
* diode (2u/1u) plus the gates of its mirror, so each load is that diode and
* one NMOS of the same total gate area (134 um2 strong, 22 um2 light). The
* reference is observed as the current that ib_a sources into its OTA
* (half the core current). The dead state holds the PMOS gates at the
* supply and every NMOS gate at ground, the zero-current point of the
* beta multiplier, which only the start-up device can leave.

* 100 ns ramp
vddf vddf 0 pwl(0 0 100n {vdd})
xbf vddf 0 iaf ibf idf ief iff igf itf bias
vmaf iaf iamf 0
xoafd iamf iamf 0 0 sg13_lv_nmos w=2u l=1u ng=1
xoafg 0 iamf 0 0 sg13_lv_nmos w=134u l=1u ng=2
xodfd idf idf 0 0 sg13_lv_nmos w=2u l=1u ng=1
xodfg 0 idf 0 0 sg13_lv_nmos w=134u l=1u ng=2
xoffd iff iff 0 0 sg13_lv_nmos w=2u l=1u ng=1
xoffg 0 iff 0 0 sg13_lv_nmos w=134u l=1u ng=2
xobfd ibf ibf 0 0 sg13_lv_nmos w=2u l=1u ng=1
xobfg 0 ibf 0 0 sg13_lv_nmos w=22u l=1u ng=2
xoefd ief ief 0 0 sg13_lv_nmos w=2u l=1u ng=1
xoefg 0 ief 0 0 sg13_lv_nmos w=22u l=1u ng=2
xogfd igf igf 0 0 sg13_lv_nmos w=2u l=1u ng=1
xogfg 0 igf 0 0 sg13_lv_nmos w=22u l=1u ng=2
xtdf itf itf 0 0 sg13_lv_nmos w=2u l=1u ng=1

* 100 us ramp
vdds vdds 0 pwl(0 0 100u {vdd})
xbs vdds 0 ias ibs ids ies ifs igs its bias
vmas ias iams 0
xoasd iams iams 0 0 sg13_lv_nmos w=2u l=1u ng=1
xoasg 0 iams 0 0 sg13_lv_nmos w=134u l=1u ng=2
xodsd ids ids 0 0 sg13_lv_nmos w=2u l=1u ng=1
xodsg 0 ids 0 0 sg13_lv_nmos w=134u l=1u ng=2
xofsd ifs ifs 0 0 sg13_lv_nmos w=2u l=1u ng=1
xofsg 0 ifs 0 0 sg13_lv_nmos w=134u l=1u ng=2
xobsd ibs ibs 0 0 sg13_lv_nmos w=2u l=1u ng=1
xobsg 0 ibs 0 0 sg13_lv_nmos w=22u l=1u ng=2
xoesd ies ies 0 0 sg13_lv_nmos w=2u l=1u ng=1
xoesg 0 ies 0 0 sg13_lv_nmos w=22u l=1u ng=2
xogsd igs igs 0 0 sg13_lv_nmos w=2u l=1u ng=1
xogsg 0 igs 0 0 sg13_lv_nmos w=22u l=1u ng=2
xtds its its 0 0 sg13_lv_nmos w=2u l=1u ng=1

* dead state at the corner supply
vddd vddd 0 dc {vdd}
xbd vddd 0 iad ibd idd ied ifd igd itd bias
vmad iad iamd 0
xoadd iamd iamd 0 0 sg13_lv_nmos w=2u l=1u ng=1
xoadg 0 iamd 0 0 sg13_lv_nmos w=134u l=1u ng=2
xoddd idd idd 0 0 sg13_lv_nmos w=2u l=1u ng=1
xoddg 0 idd 0 0 sg13_lv_nmos w=134u l=1u ng=2
xofdd ifd ifd 0 0 sg13_lv_nmos w=2u l=1u ng=1
xofdg 0 ifd 0 0 sg13_lv_nmos w=134u l=1u ng=2
xobdd ibd ibd 0 0 sg13_lv_nmos w=2u l=1u ng=1
xobdg 0 ibd 0 0 sg13_lv_nmos w=22u l=1u ng=2
xoedd ied ied 0 0 sg13_lv_nmos w=2u l=1u ng=1
xoedg 0 ied 0 0 sg13_lv_nmos w=22u l=1u ng=2
xogdd igd igd 0 0 sg13_lv_nmos w=2u l=1u ng=1
xogdg 0 igd 0 0 sg13_lv_nmos w=22u l=1u ng=2
xtdd itd itd 0 0 sg13_lv_nmos w=2u l=1u ng=1

.ic v(xbd.vbp)={vdd} v(xbd.vbn)=0 v(xbd.rs)=0 v(iad)=0 v(ibd)=0 v(idd)=0 v(ied)=0 v(ifd)=0 v(igd)=0 v(itd)=0

.control
tran 20n 140u
let window = 40u

* 100 ns ramp
let iout = i(vmaf)
let tend = 0.1e-6
let with_iref = 1
set label = "100 ns ramp"
.include $ROOT/benches/startup_meas.inc

* 100 us ramp
let iout = i(vmas)
let tend = 100.0e-6
let with_iref = 1
set label = "100 us ramp"
.include $ROOT/benches/startup_meas.inc

* dead state at the corner supply
let iout = i(vmad)
let tend = 0.0e-6
let with_iref = 0
set label = "dead state at the corner supply"
.include $ROOT/benches/startup_meas.inc
.endc
.end
