* loris_ctrl in d_cosim, on the analog nodes clk, rst_n, test, long, bs, sdo and sdo_valid
* The including deck sets the parameter vdd and gives the d_cosim model loris_ctrl_vvp, with
* simulation="ivlng" and sim_args naming build/cosim/loris_ctrl_cosim.vvp (make cosim) from the
* folder that ngspice runs in, which is $ROOT/build/cosim/loris_ctrl_cosim.vvp in a signoff deck.

* inputs at half the supply; the bridges keep their 1 ns delays
actrl_in [clk rst_n test long bs] [ctrl_clk ctrl_rst_n ctrl_test ctrl_long ctrl_bs] ctrl_adc
.model ctrl_adc adc_bridge in_low={vdd/2} in_high={vdd/2}

actrl [ctrl_clk ctrl_rst_n ctrl_test ctrl_long ctrl_bs] [ctrl_sdo ctrl_sdo_valid] loris_ctrl_vvp

* outputs to the supply rails, each with a pad's worth of load
actrl_out [ctrl_sdo ctrl_sdo_valid] [sdo sdo_valid] ctrl_dac
.model ctrl_dac dac_bridge out_low=0 out_high={vdd}
csdo sdo 0 10f
csdo_valid sdo_valid 0 10f
