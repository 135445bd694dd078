* The sequencer as its synthesised kit-cell netlist in Icarus, inside ngspice through d_cosim, in
* place of the transistor netlist. Its logic timing is the flow's (slow and fast library corners);
* here the analog blocks see its outputs through a kit buffer or inverter each, and its inputs load
* the core with the Liberty input capacitance of the cells that they drive. The input bridges' 50 ps
* and the netlist's 70 ps (model line), with the output ramp and buffer, give about the 0.34 ns from
* ck to bias_en of the transistor netlist at typical.
.include ../build/logic/ctrl_cosim_model.inc

.subckt oriel_ctrl vddd vssd clk pd tmode therm0 therm1 therm2 therm3 therm4 therm5 therm6
+ bias_en fast_charge dac_en rst1 rst2 valid code0 code1 code2

* input pin loads
cclk clk vssd 36f
cpd pd vssd 2.9f
ctmode tmode vssd 2.9f
ct0 therm0 vssd 8.3f
ct1 therm1 vssd 7.7f
ct2 therm2 vssd 8.6f
ct3 therm3 vssd 8.3f
ct4 therm4 vssd 2.9f
ct5 therm5 vssd 2.9f
ct6 therm6 vssd 2.9f

ain [clk pd tmode therm0 therm1 therm2 therm3 therm4 therm5 therm6]
+ [d_clk d_pd d_tmode d_t1 d_t2 d_t3 d_t4 d_t5 d_t6 d_t7] to_logic
actrl [d_clk d_pd d_tmode d_t1 d_t2 d_t3 d_t4 d_t5 d_t6 d_t7]
+ [d_bias_en d_fast_charge d_dac_en_n d_rst1_n d_rst2_n d_valid d_code0 d_code1 d_code2] oriel_ctrl_vvp
aout [d_bias_en d_fast_charge d_dac_en_n d_rst1_n d_rst2_n d_valid d_code0 d_code1 d_code2]
+ [q_bias_en q_fast_charge q_dac_en_n q_rst1_n q_rst2_n q_valid q_code0 q_code1 q_code2] to_pins
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p
.model to_pins dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

* output drivers; dac_en, rst1 and rst2 arrive inverted (ctrl_cosim.v)
xb1 bias_en q_bias_en vddd vssd sg13g2_buf_1
xb2 fast_charge q_fast_charge vddd vssd sg13g2_buf_1
xb3 dac_en q_dac_en_n vddd vssd sg13g2_inv_1
xb4 rst1 q_rst1_n vddd vssd sg13g2_inv_1
xb5 rst2 q_rst2_n vddd vssd sg13g2_inv_1
xb6 valid q_valid vddd vssd sg13g2_buf_1
xb7 code0 q_code0 vddd vssd sg13g2_buf_1
xb8 code1 q_code1 vddd vssd sg13g2_buf_1
xb9 code2 q_code2 vddd vssd sg13g2_buf_1
.ends
