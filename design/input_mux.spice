* Input select of the filter
* Through reset and the trim search (sel low) A's input branches sample vcmo,
* so the filter carries only its own DC to x5 and the slicer's search cancels
* that DC and the latch's offset together, at F's own common mode. Once the
* trim is done (sel high) they sample the detector's outputs.
* Each switch is the filter's own sw_tg (about 1.3 kOhm worst at ss_cold), small
* beside the detector's 20 kOhm, and its well sits on the driven side.
.subckt input_mux vdd vss vinp vinn vcmo sel sel_b ainp ainn
* the detector's outputs while sel is high
xpp vinp ainp sel sel_b vdd vss sw_tg
xpn vinn ainn sel sel_b vdd vss sw_tg
* vcmo on both inputs while sel is low
xcp vcmo ainp sel_b sel vdd vss sw_tg
xcn vcmo ainn sel_b sel vdd vss sw_tg
.ends input_mux
