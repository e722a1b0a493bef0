.subckt cal_ctrl dvdd vss clk rst_n rdy cmp t4 t3 t2 t1 t0 half swap az strobe pre_en done error

* clk and rst_n drive no analog block, so they enter the bridge directly with a cell's
* input load; each clock edge through a kit buffer cost about 60 time points
Cin_clk clk vss 8f
Cin_rst rst_n vss 8f

* input buffers
Xin_rdy rdy_buf rdy dvdd vss sg13g2_buf_2
Xin_cmp cmp_buf cmp dvdd vss sg13g2_buf_2

* both thresholds sit at mid-rail, so the bridge never passes x. An x on clk
* would count as a second rising edge in Verilog.
Ain [clk rst_n rdy_buf cmp_buf] [clk_d rst_n_d rdy_d cmp_d] cal_in_bridge
.model cal_in_bridge adc_bridge in_low={0.5*dvdd} in_high={0.5*dvdd}
+ rise_delay=1n fall_delay=1n

* logic
Alogic [clk_d rst_n_d rdy_d cmp_d]
+ [t4_d t3_d t2_d t1_d t0_d half_d swap_d az_d strobe_d pre_en_d done_d error_d] cal_logic
.model cal_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cal_ctrl.vvp"] delay=1n

Aout [t4_d t3_d t2_d t1_d t0_d half_d swap_d az_d strobe_d pre_en_d done_d error_d]
+ [t4_dac t3_dac t2_dac t1_dac t0_dac half_dac swap_dac az_dac strobe_dac pre_en_dac done_dac error_dac]
+ cal_out_bridge
.model cal_out_bridge dac_bridge out_low=0 out_high={dvdd} out_undef={0.5*dvdd}
+ input_load=1e-12 t_rise=2n t_fall=2n

* output buffers, each fed through 1 kohm standing for the output resistance of the logic cell
* that drives it; the ideal bridge edge straight onto a kit cell once stalled ngspice's step
* control at a trial edge (doc/notes/bridge_edge.md)
Rout_t4 t4_dac t4_in 1k
Xout_t4 t4 t4_in dvdd vss sg13g2_buf_2
Rout_t3 t3_dac t3_in 1k
Xout_t3 t3 t3_in dvdd vss sg13g2_buf_2
Rout_t2 t2_dac t2_in 1k
Xout_t2 t2 t2_in dvdd vss sg13g2_buf_2
Rout_t1 t1_dac t1_in 1k
Xout_t1 t1 t1_in dvdd vss sg13g2_buf_2
Rout_t0 t0_dac t0_in 1k
Xout_t0 t0 t0_in dvdd vss sg13g2_buf_2
Rout_half half_dac half_in 1k
Xout_half half half_in dvdd vss sg13g2_buf_2
Rout_swap swap_dac swap_in 1k
Xout_swap swap swap_in dvdd vss sg13g2_buf_2
Rout_az az_dac az_in 1k
Xout_az az az_in dvdd vss sg13g2_buf_2
Rout_strobe strobe_dac strobe_in 1k
Xout_strobe strobe strobe_in dvdd vss sg13g2_buf_2
Rout_pre_en pre_en_dac pre_en_in 1k
Xout_pre_en pre_en pre_en_in dvdd vss sg13g2_buf_2
Rout_done done_dac done_in 1k
Xout_done done done_in dvdd vss sg13g2_buf_2
Rout_error error_dac error_in 1k
Xout_error error error_in dvdd vss sg13g2_buf_2

.ends cal_ctrl
