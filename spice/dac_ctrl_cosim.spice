.subckt dac_ctrl_cosim CLK RST_N LOAD CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 RANGE
+ RATE0 RATE1 RATE2 RATE3 SUP_READY Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 QRANGE BUSY TRACK PARK_N READY DVDD VSS

* INPUT BRIDGES
* Listed MSB first, because d_cosim fills each Verilog vector from its left end.
ain [SUP_READY RATE3 RATE2 RATE1 RATE0 RANGE CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 LOAD RST_N CLK]
+ [sup_ready_d rate3_d rate2_d rate1_d rate0_d range_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d load_d rst_n_d clk_d]
+ logic_in
.model logic_in adc_bridge in_low={dvdd/2} in_high={dvdd/2}

* REGISTER IN ICARUS
areg [sup_ready_d rate3_d rate2_d rate1_d rate0_d range_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d load_d rst_n_d clk_d]
+ [ready_d park_n_d track_d busy_d qrange_d q7_d q6_d q5_d q4_d q3_d q2_d q1_d q0_d]
+ register
.model register d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/dac_ctrl.vvp"]

* OUTPUT BRIDGES
aout [ready_d park_n_d track_d busy_d qrange_d q7_d q6_d q5_d q4_d q3_d q2_d q1_d q0_d]
+ [ready_b park_n_b track_b busy_b qrange_b q7_b q6_b q5_b q4_b q3_b q2_b q1_b q0_b]
+ logic_out
.model logic_out dac_bridge out_low=0 out_high={dvdd}

* OUTPUT CELLS
xbuf0 Q0 q0_b DVDD VSS sg13g2_buf_1
xbuf1 Q1 q1_b DVDD VSS sg13g2_buf_1
xbuf2 Q2 q2_b DVDD VSS sg13g2_buf_1
xbuf3 Q3 q3_b DVDD VSS sg13g2_buf_1
xbuf4 Q4 q4_b DVDD VSS sg13g2_buf_1
xbuf5 Q5 q5_b DVDD VSS sg13g2_buf_1
xbuf6 Q6 q6_b DVDD VSS sg13g2_buf_1
xbuf7 Q7 q7_b DVDD VSS sg13g2_buf_1
xbufr QRANGE qrange_b DVDD VSS sg13g2_buf_1
xbufb BUSY busy_b DVDD VSS sg13g2_buf_1
xbuft TRACK track_b DVDD VSS sg13g2_buf_1
xbufp PARK_N park_n_b DVDD VSS sg13g2_buf_1
xbufready READY ready_b DVDD VSS sg13g2_buf_1
.ends
