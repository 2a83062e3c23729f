OTA loop margins in the integrator configuration

vdd vdd 0 {vdd}
vhi hi 0 {vdd}
vlo lo 0 0

* bias for every copy
xbias vdd 0 iba ibb ibd ibe ibf ibg ibt bias
xtrim ibt ibt 0 0 sg13_lv_nmos w=2u l=1u ng=1

* injection, mode sources
* The loop is broken at both outputs by Middlebrook's double injection: a
* series voltage run and a shunt current run per mode, combined as
* T = (Tv Ti - 1) / (Tv + Ti + 2), so the differential and common-mode loops
* are read from the same break.
vdm dm 0 dc 0 ac 0
vcm cm 0 dc 0 ac 0
vim im 0 dc 0 ac 0
vic ic 0 dc 0 ac 0
vga ga 0 dc 0 ac 1
bdvp dvp 0 v = v(dm) + v(cm)
bdvn dvn 0 v = v(cm) - v(dm)
bdip dip 0 v = v(im) + v(ic)
bdin din 0 v = v(ic) - v(im)

.subckt loop_strong vdd vss ib ph1 ph1b ph2 ph2b dvp dvn dip din nf=10 nin=12 nl=8
xref vdd vss vcmo vcmi vref
xota vdd vss sp sn xp xn cmc vcb ib ota_strong
xcm vdd vss yp yn cmc vcb vcmo ph1 ph1b ph2 ph2b cmfb_sc
* probe at both outputs
ezp ymp xp dvp vss 1
ezn ymn xn dvn vss 1
vmp ymp yp 0
vmn ymn yn 0
gzp vss xp dip vss 1
gzn vss xn din vss 1
* feedback, inputs and next-stage load
xcfp sn yp cap_cmim w=7u l={7e-6*nf}
xcfn sp yn cap_cmim w=7u l={7e-6*nf}
xcip sp vcmo cap_cmim w=7u l={7e-6*nin}
xcin sn vcmo cap_cmim w=7u l={7e-6*nin}
xclp vcmi yp cap_cmim w=7u l={7e-6*nl}
xcln vcmi yn cap_cmim w=7u l={7e-6*nl}
* DC servo. Summing nodes and cmc touch only capacitors and gates, so they are
* biased through 10 MOhm by the circuit's DC law (summing nodes at vcmi,
* cmc - vcb = output CM - vcmo). Gate leakage at ff_hot moves 1 GOhm nodes by
* tens of mV. The servo poles sit near 10 to 20 kHz, below the 100 kHz start.
rsp sp msp 10meg
rsn sn msn 10meg
bsp msp vss v = v(vcmi) - 0.5*(v(yp) - v(yn))
bsn msn vss v = v(vcmi) + 0.5*(v(yp) - v(yn))
rcm cmc kcm 10meg
bcm kcm vss v = v(vcb) + 0.5*(v(yp) + v(yn)) - v(vcmo)
.ends loop_strong

.subckt loop_light vdd vss ib ph1 ph1b ph2 ph2b dvp dvn dip din nf=8 nin=8 nl=12
xref vdd vss vcmo vcmi vref
xota vdd vss sp sn xp xn cmc vcb ib ota_light
xcm vdd vss yp yn cmc vcb vcmo ph1 ph1b ph2 ph2b cmfb_sc
* probe at both outputs
ezp ymp xp dvp vss 1
ezn ymn xn dvn vss 1
vmp ymp yp 0
vmn ymn yn 0
gzp vss xp dip vss 1
gzn vss xn din vss 1
* feedback, inputs and next-stage load
xcfp sn yp cap_cmim w=7u l={7e-6*nf}
xcfn sp yn cap_cmim w=7u l={7e-6*nf}
xcip sp vcmo cap_cmim w=7u l={7e-6*nin}
xcin sn vcmo cap_cmim w=7u l={7e-6*nin}
xclp vcmi yp cap_cmim w=7u l={7e-6*nl}
xcln vcmi yn cap_cmim w=7u l={7e-6*nl}
rsp sp msp 10meg
rsn sn msn 10meg
bsp msp vss v = v(vcmi) - 0.5*(v(yp) - v(yn))
bsn msn vss v = v(vcmi) + 0.5*(v(yp) - v(yn))
rcm cmc kcm 10meg
bcm kcm vss v = v(vcb) + 0.5*(v(yp) + v(yn)) - v(vcmo)
.ends loop_light

* open-loop gain at 1 Hz, where the 1 F couplings leave the servo no gain
.subckt gain_strong vdd vss ib ph1 ph1b ph2 ph2b ga nl=8
xref vdd vss vcmo vcmi vref
xota vdd vss sp sn xp xn cmc vcb ib ota_strong
xcm vdd vss xp xn cmc vcb vcmo ph1 ph1b ph2 ph2b cmfb_sc
* next-stage load and input coupling
xclp vcmi xp cap_cmim w=7u l={7e-6*nl}
xcln vcmi xn cap_cmim w=7u l={7e-6*nl}
eap acp vcmi ga vss 0.5
ean acn vcmi ga vss -0.5
cbp sp acp 1
cbn sn acn 1
rsp sp msp 10meg
rsn sn msn 10meg
bsp msp vss v = v(vcmi) - 0.5*(v(xp) - v(xn))
bsn msn vss v = v(vcmi) + 0.5*(v(xp) - v(xn))
rcm cmc kcm 10meg
bcm kcm vss v = v(vcb) + 0.5*(v(xp) + v(xn)) - v(vcmo)
.ends gain_strong

.subckt gain_light vdd vss ib ph1 ph1b ph2 ph2b ga nl=12
xref vdd vss vcmo vcmi vref
xota vdd vss sp sn xp xn cmc vcb ib ota_light
xcm vdd vss xp xn cmc vcb vcmo ph1 ph1b ph2 ph2b cmfb_sc
* next-stage load and input coupling
xclp vcmi xp cap_cmim w=7u l={7e-6*nl}
xcln vcmi xn cap_cmim w=7u l={7e-6*nl}
eap acp vcmi ga vss 0.5
ean acn vcmi ga vss -0.5
cbp sp acp 1
cbn sn acn 1
rsp sp msp 10meg
rsn sn msn 10meg
bsp msp vss v = v(vcmi) - 0.5*(v(xp) - v(xn))
bsn msn vss v = v(vcmi) + 0.5*(v(xp) - v(xn))
rcm cmc kcm 10meg
bcm kcm vss v = v(vcb) + 0.5*(v(xp) + v(xn)) - v(vcmo)
.ends gain_light

* loads in units of 75 fF: feedback nf, summing node nin, output nl
* A, D and F transfer in p2, while the CMFB shares its charge. B, E and G
* transfer in p1. nin stands for the switched and unswitched inputs, and in
* the light hold copy one unit stands for the open top-plate switches.
xst vdd 0 iba lo hi hi lo dvp dvn dip din loop_strong nf=10 nin=12 nl=8
xsh vdd 0 ibd hi lo lo hi dvp dvn dip din loop_strong nf=10 nin=4 nl=2
xlt vdd 0 ibb hi lo lo hi dvp dvn dip din loop_light nf=8 nin=8 nl=12
xlh vdd 0 ibe lo hi hi lo dvp dvn dip din loop_light nf=8 nin=1 nl=4
xsg vdd 0 ibf lo hi hi lo ga gain_strong nl=8
xlg vdd 0 ibg hi lo lo hi ga gain_light nl=12

.control
op
echo op strong: out $&v(xst.xp) fold $&v(xst.xota.fp) vfr $&v(xst.xota.vfr) cmc $&v(xst.cmc) vcb $&v(xst.vcb) vcmo $&v(xst.vcmo) vcmi $&v(xst.vcmi) ib $&v(iba)
echo op light: out $&v(xlt.xp) fold $&v(xlt.xota.fp) vfr $&v(xlt.xota.vfr) cmc $&v(xlt.cmc) vcb $&v(xlt.vcb)

* differential, then common mode, voltage then current injection
alter vdm acmag=0.5
ac dec 40 100k 10g
let tv_st = -(v(xst.xp) - v(xst.xn)) / (v(xst.yp) - v(xst.yn))
let tv_sh = -(v(xsh.xp) - v(xsh.xn)) / (v(xsh.yp) - v(xsh.yn))
let tv_lt = -(v(xlt.xp) - v(xlt.xn)) / (v(xlt.yp) - v(xlt.yn))
let tv_lh = -(v(xlh.xp) - v(xlh.xn)) / (v(xlh.yp) - v(xlh.yn))
alter vdm acmag=0
alter vim acmag=1
ac dec 40 100k 10g
let il_st = (i(v.xst.vmp) - i(v.xst.vmn)) / 2
let il_sh = (i(v.xsh.vmp) - i(v.xsh.vmn)) / 2
let il_lt = (i(v.xlt.vmp) - i(v.xlt.vmn)) / 2
let il_lh = (i(v.xlh.vmp) - i(v.xlh.vmn)) / 2
alter vim acmag=0
alter vcm acmag=0.5
ac dec 40 100k 10g
let tv_st = -(v(xst.xp) + v(xst.xn)) / (v(xst.yp) + v(xst.yn))
let tv_sh = -(v(xsh.xp) + v(xsh.xn)) / (v(xsh.yp) + v(xsh.yn))
let tv_lt = -(v(xlt.xp) + v(xlt.xn)) / (v(xlt.yp) + v(xlt.yn))
let tv_lh = -(v(xlh.xp) + v(xlh.xn)) / (v(xlh.yp) + v(xlh.yn))
alter vcm acmag=0
alter vic acmag=1
ac dec 40 100k 10g
let il_st = (i(v.xst.vmp) + i(v.xst.vmn)) / 2
let il_sh = (i(v.xsh.vmp) + i(v.xsh.vmn)) / 2
let il_lt = (i(v.xlt.vmp) + i(v.xlt.vmn)) / 2
let il_lh = (i(v.xlh.vmp) + i(v.xlh.vmn)) / 2
alter vic acmag=0
ac lin 1 1 1
let gain_strong = db(mag(v(xsg.xp) - v(xsg.xn)))
let gain_light = db(mag(v(xlg.xp) - v(xlg.xn)))

* combine the two injections: T = (Tv Ti - 1) / (Tv + Ti + 2)
setplot ac4
foreach c st sh lt lh
  let ti = (1 - ac2.il_$c) / ac2.il_$c
  let tdm_$c = (ac1.tv_$c * ti - 1) / (ac1.tv_$c + ti + 2)
  let ti = (1 - il_$c) / il_$c
  let tcm_$c = (ac3.tv_$c * ti - 1) / (ac3.tv_$c + ti + 2)
end

* phase margin at the first downward unity crossing
foreach loop tdm_st tdm_sh tdm_lt tdm_lh tcm_st tcm_sh tcm_lt tcm_lh
  let tm = mag($loop)
  let tp = unwrap(ph($loop))
  let n = length(tm)
  let k = 0
  let pm = -1000
  let fc = 0
  let again = 0
  while k < n - 1
    if pm < -999
      if tm[k] >= 1
        if tm[k+1] < 1
          let fr = log(tm[k]) / (log(tm[k]) - log(tm[k+1]))
          let pm = 180 + 180/pi*(tp[k] + fr*(tp[k+1] - tp[k]))
          let fc = frequency[k]*exp(fr*log(frequency[k+1]/frequency[k]))
        end
      end
    else
      if tm[k+1] >= 1
        let again = 1
      end
    end
    let k = k + 1
  end
  * a peak that climbs back over unity voids the margin
  if again > 0
    echo loop $loop climbs back over unity after its first crossing
    let pm = -1000
  end
  let pm_$loop = pm
  let t0 = tm[0]
  echo loop $loop: gain at 100 kHz $&t0, margin $&pm deg at $&fc Hz
end

let pm_dm_strong = min(pm_tdm_st, pm_tdm_sh)
let pm_cm_strong = min(pm_tcm_st, pm_tcm_sh)
let pm_dm_light = min(pm_tdm_lt, pm_tdm_lh)
let pm_cm_light = min(pm_tcm_lt, pm_tcm_lh)
echo strong OTA
if pm_dm_strong > -999
  echo pm_dm_deg = $&pm_dm_strong
end
if pm_cm_strong > -999
  echo pm_cm_deg = $&pm_cm_strong
end
echo gain_db = $&ac5.gain_strong
echo light OTA
if pm_dm_light > -999
  echo pm_dm_deg = $&pm_dm_light
end
if pm_cm_light > -999
  echo pm_cm_deg = $&pm_cm_light
end
echo gain_db = $&ac5.gain_light
.endc
.end
