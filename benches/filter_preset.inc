* Filter preset from the z-domain steady state
* Replaced after the first operating point by the circuit's own levels
.param vcmo_ic=0.6 vcmi_ic=0.4
.param vcb_a=0.5 vcb_b=0.5 vcb_d=0.5 vcb_e=0.5 vcb_f=0.5 vcb_g=0.5

* filter states one clock before the start, from the z-domain steady state
.ic v(xdut.x1p)={vcmo_ic+x1_0/2} v(xdut.x1n)={vcmo_ic-x1_0/2}
.ic v(xdut.x2p)={vcmo_ic+x2_0/2} v(xdut.x2n)={vcmo_ic-x2_0/2}
.ic v(xdut.x3p)={vcmo_ic+x3_0/2} v(xdut.x3n)={vcmo_ic-x3_0/2}
.ic v(xdut.x4p)={vcmo_ic+x4_0/2} v(xdut.x4n)={vcmo_ic-x4_0/2}
.ic v(xdut.x5p)={vcmo_ic+x5_0/2} v(xdut.x5n)={vcmo_ic-x5_0/2}
.ic v(xdut.x6p)={vcmo_ic+x6_0/2} v(xdut.x6n)={vcmo_ic-x6_0/2}
.ic v(xdut.sap)={vcmi_ic} v(xdut.san)={vcmi_ic} v(xdut.sbp)={vcmi_ic} v(xdut.sbn)={vcmi_ic}
.ic v(xdut.sdp)={vcmi_ic} v(xdut.sdn)={vcmi_ic} v(xdut.sep)={vcmi_ic} v(xdut.sen)={vcmi_ic}
.ic v(xdut.sfp)={vcmi_ic} v(xdut.sfn)={vcmi_ic} v(xdut.sgp)={vcmi_ic} v(xdut.sgn)={vcmi_ic}
.ic v(xdut.cmca)={vcb_a} v(xdut.cmcb)={vcb_b} v(xdut.cmcd)={vcb_d}
.ic v(xdut.cmce)={vcb_e} v(xdut.cmcf)={vcb_f} v(xdut.cmcg)={vcb_g}

* The ping-pong capacitor that holds vin(-1) is the one that transfers when
* q is low, so q starts high.
.ic v(xdut.q)={vdd}
.ic v(xdut.xfilt.a1xtp)={vcmi_ic} v(xdut.xfilt.a1xtn)={vcmi_ic}
.ic v(xdut.xfilt.a1xbp)={vdd/2-vin_0/2} v(xdut.xfilt.a1xbn)={vdd/2+vin_0/2}

.control
op
let lvcmo = v(xdut.vcmo)
let lvcmi = v(xdut.vcmi)
let la = v(xdut.xfilt.xa.vcb)
let lb = v(xdut.xfilt.xb.vcb)
let ld = v(xdut.xfilt.xd.vcb)
let le = v(xdut.xfilt.xe.vcb)
let lf = v(xdut.xfilt.xf.vcb)
let lg = v(xdut.xfilt.xg.vcb)
alterparam vcmo_ic = $&lvcmo
alterparam vcmi_ic = $&lvcmi
alterparam vcb_a = $&la
alterparam vcb_b = $&lb
alterparam vcb_d = $&ld
alterparam vcb_e = $&le
alterparam vcb_f = $&lf
alterparam vcb_g = $&lg
reset
.endc
