* trim controller in co-simulation
.subckt trim_ctrl_cosim vdd vss clk rst_n dec code0 code1 code2 code3 code4 half cal sel sel_b ready wake

* sample the inputs
aadc [clk rst_n dec] [clk_d rst_n_d dec_d] trim_ctrl_adc

* run the controller
acore [clk_d rst_n_d dec_d] [code4_d code3_d code2_d code1_d code0_d half_d cal_d ready_d wake_d] trim_ctrl_model

* drive the outputs
adac [code4_d code3_d code2_d code1_d code0_d half_d cal_d ready_d wake_d] [code4_a code3_a code2_a code1_a code0_a half_a cal_a ready_a wake_a] trim_ctrl_dac

* buffer every output before it reaches an analog block
xb4 code4 code4_a vdd vss sg13g2_buf_1
xb3 code3 code3_a vdd vss sg13g2_buf_1
xb2 code2 code2_a vdd vss sg13g2_buf_1
xb1 code1 code1_a vdd vss sg13g2_buf_1
xb0 code0 code0_a vdd vss sg13g2_buf_1
xbh half half_a vdd vss sg13g2_buf_1
xbc cal cal_a vdd vss sg13g2_buf_1
* the filter's input select follows ready: vcmo through reset and the search
xbs sel ready_a vdd vss sg13g2_buf_2
xbsb sel_b ready_a vdd vss sg13g2_inv_2
xbr ready ready_a vdd vss sg13g2_buf_1
xbw wake wake_a vdd vss sg13g2_buf_1
.ends

* The bridges follow the corner supply through the global parameter vdd. The input
* bridge has one threshold, because an unknown between two thresholds would give
* Icarus two rising clock edges for every real one.
.model trim_ctrl_adc adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=100p fall_delay=100p)
.model trim_ctrl_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/trim_ctrl.vvp"]
.model trim_ctrl_dac dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=300p t_fall=300p)
