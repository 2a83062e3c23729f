* Filter preset from the z-domain steady state
* Reference levels of the divider (vdd/2 and vdd/4)
.param vcmo_ic={vdd/2} vcmi_ic={vdd/4}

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

* CMFB control nodes at the OTAs' own control levels
* The control node shares its charge with the large gate capacitance of the
* devices it drives, so the output common mode moves several times any error
* of its preset. Each control node is therefore held, for the operating point
* only, at the level that a resting copy of its OTA settles to, and is
* released 10 ps later. The copies run on their own supply, bias and references,
* so the supply current of the macro is not changed.
.subckt preset_rest vdd vss ib_strong ib_medium ib_light cmc_strong cmc_medium cmc_light
xref vdd vss vcmo vcmi vref
xos vdd vss ssp ssn sxp sxn cmc_strong svcb ib_strong ota_strong
xom vdd vss msp msn mxp mxn cmc_medium mvcb ib_medium ota_medium
xol vdd vss lsp lsn lxp lxn cmc_light lvcb ib_light ota_light
* DC servo: summing nodes at vcmi, control node by the CMFB's DC law
rssp ssp mssp 10meg
rssn ssn mssn 10meg
bssp mssp vss v=v(vcmi)-0.5*(v(sxp)-v(sxn))
bssn mssn vss v=v(vcmi)+0.5*(v(sxp)-v(sxn))
rscm cmc_strong kscm 10meg
bscm kscm vss v=v(svcb)+0.5*(v(sxp)+v(sxn))-v(vcmo)
rmsp msp mmsp 10meg
rmsn msn mmsn 10meg
bmsp mmsp vss v=v(vcmi)-0.5*(v(mxp)-v(mxn))
bmsn mmsn vss v=v(vcmi)+0.5*(v(mxp)-v(mxn))
rmcm cmc_medium kmcm 10meg
bmcm kmcm vss v=v(mvcb)+0.5*(v(mxp)+v(mxn))-v(vcmo)
rlsp lsp mlsp 10meg
rlsn lsn mlsn 10meg
blsp mlsp vss v=v(vcmi)-0.5*(v(lxp)-v(lxn))
blsn mlsn vss v=v(vcmi)+0.5*(v(lxp)-v(lxn))
rlcm cmc_light klcm 10meg
blcm klcm vss v=v(lvcb)+0.5*(v(lxp)+v(lxn))-v(vcmo)
.ends preset_rest
vrest vrest 0 {vdd}
xrb vrest 0 rib_a rib_b rib_d rib_e rib_f rib_g rib_t bias
xrt rib_t rib_t 0 0 sg13_lv_nmos w=2u l=1u ng=1
xrest vrest 0 rib_a rib_f rib_b rcmc_s rcmc_m rcmc_l preset_rest
.model presw sw vt=0.5 vh=0.2 ron=1k roff=1e16
vpre pre 0 pwl(0 1 10p 0)
spra xdut.cmca rcmc_s pre 0 presw
sprb xdut.cmcb rcmc_l pre 0 presw
sprd xdut.cmcd rcmc_s pre 0 presw
spre xdut.cmce rcmc_l pre 0 presw
sprf xdut.cmcf rcmc_m pre 0 presw
sprg xdut.cmcg rcmc_l pre 0 presw

* The ping-pong capacitor that holds vin(-1) is the one that transfers when
* q is low, so q starts high: net5 is the slave node of the kit flip-flop.
.ic v(xdut.xclk.xff.net5)={vdd}
.ic v(xdut.xfilt.a1xtp)={vcmi_ic} v(xdut.xfilt.a1xtn)={vcmi_ic}
.ic v(xdut.xfilt.a1xbp)={vdd/2-vin_0/2} v(xdut.xfilt.a1xbn)={vdd/2+vin_0/2}
