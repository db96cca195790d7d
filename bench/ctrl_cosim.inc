* calibration controller as a Verilator model behind XSPICE bridges
* needs make cosim and the global parameter vdd

* Bridge levels are taken against node 0, so vss must be ground.
* The model applies the wake reset only on a falling edge of wake or clk, so
* hold wake low through one falling clk edge before releasing it.

* d_cosim vectors are MSB first: position 0 is din[2] and dout[7]
.subckt levwake_ctrl_bridge vdd vss clk wake early code0 code1 code2 code3 fire ready fault arb_rst
aadc [early wake clk] [d_early d_wake d_clk] levwake_ctrl_adc
actrl [d_early d_wake d_clk] [d_arb_rst d_fault d_ready d_fire d_code3 d_code2 d_code1 d_code0]
+ levwake_ctrl_model
adac [d_arb_rst d_fault d_ready d_fire d_code3 d_code2 d_code1 d_code0]
+ [arb_rst fault ready fire code3 code2 code1 code0] levwake_ctrl_dac

.model levwake_ctrl_adc adc_bridge in_low={0.45*vdd} in_high={0.55*vdd}
+ rise_delay=100p fall_delay=100p
.model levwake_ctrl_model d_cosim simulation="$ROOT/build/cosim/levwake_ctrl_cosim.so"
+ delay=100p
.model levwake_ctrl_dac dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd}
+ t_rise=100p t_fall=100p
.ends levwake_ctrl_bridge
