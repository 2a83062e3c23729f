* Filter preset from the z-domain steady state
* Reference levels of the divider (vdd/2 and vdd/4), and the level that each
* CMFB control node settles to. The latter was read from the ota_loop operating
* point at tt, ss_cold and ff_hot (0.743, 0.596 and 0.890 V) and lies on one
* line in vdd within 1 mV. An error here only shifts the output common mode
* for the first few clocks, until the switched-capacitor CMFB has refreshed.
.param vcmo_ic={vdd/2} vcmi_ic={vdd/4} cmc_ic={0.743+1.225*(vdd-1.2)}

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
.ic v(xdut.cmca)={cmc_ic} v(xdut.cmcb)={cmc_ic} v(xdut.cmcd)={cmc_ic}
.ic v(xdut.cmce)={cmc_ic} v(xdut.cmcf)={cmc_ic} v(xdut.cmcg)={cmc_ic}

* The ping-pong capacitor that holds vin(-1) is the one that transfers when
* q is low, so q starts high: net5 is the slave node of the kit flip-flop.
.ic v(xdut.xclk.xff.net5)={vdd}
.ic v(xdut.xfilt.a1xtp)={vcmi_ic} v(xdut.xfilt.a1xtn)={vcmi_ic}
.ic v(xdut.xfilt.a1xbp)={vdd/2-vin_0/2} v(xdut.xfilt.a1xbn)={vdd/2+vin_0/2}
