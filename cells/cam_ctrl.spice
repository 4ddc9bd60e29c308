* CAM controller, d_cosim view

.subckt cam_ctrl clk rst_n key0 key1 key2 key3 key4 key5 key6 key7 key8 key9 key10 key11 key12 key13
+ key14 key15 mask0 mask1 mask2 mask3 mask4 mask5 mask6 mask7 mask8 mask9 mask10 mask11 mask12
+ mask13 mask14 mask15 se wdata0 wdata1 wdata2 wdata3 wdata4 wdata5 wdata6 wdata7 wdata8 wdata9
+ wdata10 wdata11 wdata12 wdata13 wdata14 wdata15 waddr0 waddr1 waddr2 waddr3 we match0 match1
+ match2 match3 match4 match5 match6 match7 match8 match9 match10 match11 match12 match13 match14
+ match15 k1_0 k1_1 k1_2 k1_3 k1_4 k1_5 k1_6 k1_7 k1_8 k1_9 k1_10 k1_11 k1_12 k1_13 k1_14 k1_15 k0_0
+ k0_1 k0_2 k0_3 k0_4 k0_5 k0_6 k0_7 k0_8 k0_9 k0_10 k0_11 k0_12 k0_13 k0_14 k0_15 sen wdata_q0
+ wdata_q1 wdata_q2 wdata_q3 wdata_q4 wdata_q5 wdata_q6 wdata_q7 wdata_q8 wdata_q9 wdata_q10
+ wdata_q11 wdata_q12 wdata_q13 wdata_q14 wdata_q15 wen wsel0 wsel1 wsel2 wsel3 wsel4 wsel5 wsel6
+ wsel7 wsel8 wsel9 wsel10 wsel11 wsel12 wsel13 wsel14 wsel15 hit addr0 addr1 addr2 addr3 match_out0
+ match_out1 match_out2 match_out3 match_out4 match_out5 match_out6 match_out7 match_out8 match_out9
+ match_out10 match_out11 match_out12 match_out13 match_out14 match_out15 vddl vss

* Match buffers
Xbuf_match0 match0 vss vss vddl vddl match_buf0 sky130_fd_sc_hd__buf_2
Xbuf_match1 match1 vss vss vddl vddl match_buf1 sky130_fd_sc_hd__buf_2
Xbuf_match2 match2 vss vss vddl vddl match_buf2 sky130_fd_sc_hd__buf_2
Xbuf_match3 match3 vss vss vddl vddl match_buf3 sky130_fd_sc_hd__buf_2
Xbuf_match4 match4 vss vss vddl vddl match_buf4 sky130_fd_sc_hd__buf_2
Xbuf_match5 match5 vss vss vddl vddl match_buf5 sky130_fd_sc_hd__buf_2
Xbuf_match6 match6 vss vss vddl vddl match_buf6 sky130_fd_sc_hd__buf_2
Xbuf_match7 match7 vss vss vddl vddl match_buf7 sky130_fd_sc_hd__buf_2
Xbuf_match8 match8 vss vss vddl vddl match_buf8 sky130_fd_sc_hd__buf_2
Xbuf_match9 match9 vss vss vddl vddl match_buf9 sky130_fd_sc_hd__buf_2
Xbuf_match10 match10 vss vss vddl vddl match_buf10 sky130_fd_sc_hd__buf_2
Xbuf_match11 match11 vss vss vddl vddl match_buf11 sky130_fd_sc_hd__buf_2
Xbuf_match12 match12 vss vss vddl vddl match_buf12 sky130_fd_sc_hd__buf_2
Xbuf_match13 match13 vss vss vddl vddl match_buf13 sky130_fd_sc_hd__buf_2
Xbuf_match14 match14 vss vss vddl vddl match_buf14 sky130_fd_sc_hd__buf_2
Xbuf_match15 match15 vss vss vddl vddl match_buf15 sky130_fd_sc_hd__buf_2

* Input bridges
Ain_bridge [ %vd(key15 vss) %vd(key14 vss) %vd(key13 vss) %vd(key12 vss) %vd(key11 vss)
+ %vd(key10 vss) %vd(key9 vss) %vd(key8 vss) %vd(key7 vss) %vd(key6 vss) %vd(key5 vss) %vd(key4 vss)
+ %vd(key3 vss) %vd(key2 vss) %vd(key1 vss) %vd(key0 vss) %vd(mask15 vss) %vd(mask14 vss)
+ %vd(mask13 vss) %vd(mask12 vss) %vd(mask11 vss) %vd(mask10 vss) %vd(mask9 vss) %vd(mask8 vss)
+ %vd(mask7 vss) %vd(mask6 vss) %vd(mask5 vss) %vd(mask4 vss) %vd(mask3 vss) %vd(mask2 vss)
+ %vd(mask1 vss) %vd(mask0 vss) %vd(wdata15 vss) %vd(wdata14 vss) %vd(wdata13 vss) %vd(wdata12 vss)
+ %vd(wdata11 vss) %vd(wdata10 vss) %vd(wdata9 vss) %vd(wdata8 vss) %vd(wdata7 vss) %vd(wdata6 vss)
+ %vd(wdata5 vss) %vd(wdata4 vss) %vd(wdata3 vss) %vd(wdata2 vss) %vd(wdata1 vss) %vd(wdata0 vss)
+ %vd(match_buf15 vss) %vd(match_buf14 vss) %vd(match_buf13 vss) %vd(match_buf12 vss)
+ %vd(match_buf11 vss) %vd(match_buf10 vss) %vd(match_buf9 vss) %vd(match_buf8 vss)
+ %vd(match_buf7 vss) %vd(match_buf6 vss) %vd(match_buf5 vss) %vd(match_buf4 vss)
+ %vd(match_buf3 vss) %vd(match_buf2 vss) %vd(match_buf1 vss) %vd(match_buf0 vss) %vd(clk vss)
+ %vd(rst_n vss) %vd(waddr3 vss) %vd(waddr2 vss) %vd(waddr1 vss) %vd(waddr0 vss) %vd(we vss)
+ %vd(se vss) ]
+ [ d_key15 d_key14 d_key13 d_key12 d_key11 d_key10 d_key9 d_key8 d_key7 d_key6 d_key5 d_key4 d_key3
+ d_key2 d_key1 d_key0 d_mask15 d_mask14 d_mask13 d_mask12 d_mask11 d_mask10 d_mask9 d_mask8 d_mask7
+ d_mask6 d_mask5 d_mask4 d_mask3 d_mask2 d_mask1 d_mask0 d_wdata15 d_wdata14 d_wdata13 d_wdata12
+ d_wdata11 d_wdata10 d_wdata9 d_wdata8 d_wdata7 d_wdata6 d_wdata5 d_wdata4 d_wdata3 d_wdata2
+ d_wdata1 d_wdata0 d_match_buf15 d_match_buf14 d_match_buf13 d_match_buf12 d_match_buf11
+ d_match_buf10 d_match_buf9 d_match_buf8 d_match_buf7 d_match_buf6 d_match_buf5 d_match_buf4
+ d_match_buf3 d_match_buf2 d_match_buf1 d_match_buf0 d_clk d_rst_n d_waddr3 d_waddr2 d_waddr1
+ d_waddr0 d_we d_se ] cam_ctrl_in
.model cam_ctrl_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)

* Controller
* Vectors follow the ports of cam_ctrl_cosim in order, each from its most significant bit.
* Output delay: the routed controller's shortest clock-to-output of a core-facing output is 0.6557 ns
* (wsel8) from the clk pin at ff_n40C_1v95 with the 5 % early derate (min_clock_to_output_fast_ns of
* flow/ctrl_flow.sh on the controller with se, mask and match_out). The model delay is 637 ps, so that
* with the 1 ps input bridge and half of the 35 ps output ramp every output crosses half supply
* 655.5 ps after clk. The ramps are
* the 20 to 80 % transitions of dfrtp_1 at ff_100C_1v95 and 0.0005 pF (0.021 ns rising, 0.022 ns
* falling) stretched to full swing. The output buffers below add their own delay after that crossing.
Acontroller [ d_key15 d_key14 d_key13 d_key12 d_key11 d_key10 d_key9 d_key8 d_key7 d_key6 d_key5
+ d_key4 d_key3 d_key2 d_key1 d_key0 d_mask15 d_mask14 d_mask13 d_mask12 d_mask11 d_mask10 d_mask9
+ d_mask8 d_mask7 d_mask6 d_mask5 d_mask4 d_mask3 d_mask2 d_mask1 d_mask0 d_wdata15 d_wdata14
+ d_wdata13 d_wdata12 d_wdata11 d_wdata10 d_wdata9 d_wdata8 d_wdata7 d_wdata6 d_wdata5 d_wdata4
+ d_wdata3 d_wdata2 d_wdata1 d_wdata0 d_match_buf15 d_match_buf14 d_match_buf13 d_match_buf12
+ d_match_buf11 d_match_buf10 d_match_buf9 d_match_buf8 d_match_buf7 d_match_buf6 d_match_buf5
+ d_match_buf4 d_match_buf3 d_match_buf2 d_match_buf1 d_match_buf0 d_clk d_rst_n d_waddr3 d_waddr2
+ d_waddr1 d_waddr0 d_we d_se ]
+ [ q_k1_15 q_k1_14 q_k1_13 q_k1_12 q_k1_11 q_k1_10 q_k1_9 q_k1_8 q_k1_7 q_k1_6 q_k1_5 q_k1_4 q_k1_3
+ q_k1_2 q_k1_1 q_k1_0 q_k0_15 q_k0_14 q_k0_13 q_k0_12 q_k0_11 q_k0_10 q_k0_9 q_k0_8 q_k0_7 q_k0_6
+ q_k0_5 q_k0_4 q_k0_3 q_k0_2 q_k0_1 q_k0_0 q_wdata_q15 q_wdata_q14 q_wdata_q13 q_wdata_q12
+ q_wdata_q11 q_wdata_q10 q_wdata_q9 q_wdata_q8 q_wdata_q7 q_wdata_q6 q_wdata_q5 q_wdata_q4
+ q_wdata_q3 q_wdata_q2 q_wdata_q1 q_wdata_q0 q_match_out15 q_match_out14 q_match_out13
+ q_match_out12 q_match_out11 q_match_out10 q_match_out9 q_match_out8 q_match_out7 q_match_out6
+ q_match_out5 q_match_out4 q_match_out3 q_match_out2 q_match_out1 q_match_out0 q_sen q_wen q_wsel15
+ q_wsel14 q_wsel13 q_wsel12 q_wsel11 q_wsel10 q_wsel9 q_wsel8 q_wsel7 q_wsel6 q_wsel5 q_wsel4
+ q_wsel3 q_wsel2 q_wsel1 q_wsel0 q_hit q_addr3 q_addr2 q_addr1 q_addr0 ] cam_ctrl_cosim
.model cam_ctrl_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cam_ctrl.vvp"] delay=637p

* Output bridges
* ngspice 45 fails on an XSPICE instance with 80 or more %vd groups (a realloc of a negative size or a
* crash), so the outputs are split across two bridges of one model. hit, addr and match_out leave the
* bridge as the macro's pins, since nothing analog loads them.
Aout_bridge_a [ q_k1_15 q_k1_14 q_k1_13 q_k1_12 q_k1_11 q_k1_10 q_k1_9 q_k1_8 q_k1_7 q_k1_6 q_k1_5
+ q_k1_4 q_k1_3 q_k1_2 q_k1_1 q_k1_0 q_k0_15 q_k0_14 q_k0_13 q_k0_12 q_k0_11 q_k0_10 q_k0_9 q_k0_8
+ q_k0_7 q_k0_6 q_k0_5 q_k0_4 q_k0_3 q_k0_2 q_k0_1 q_k0_0 q_wdata_q15 q_wdata_q14 q_wdata_q13
+ q_wdata_q12 q_wdata_q11 q_wdata_q10 q_wdata_q9 q_wdata_q8 q_wdata_q7 q_wdata_q6 q_wdata_q5
+ q_wdata_q4 q_wdata_q3 q_wdata_q2 q_wdata_q1 q_wdata_q0 ]
+ [ %vd(k1_15_int vss) %vd(k1_14_int vss) %vd(k1_13_int vss) %vd(k1_12_int vss) %vd(k1_11_int vss)
+ %vd(k1_10_int vss) %vd(k1_9_int vss) %vd(k1_8_int vss) %vd(k1_7_int vss) %vd(k1_6_int vss)
+ %vd(k1_5_int vss) %vd(k1_4_int vss) %vd(k1_3_int vss) %vd(k1_2_int vss) %vd(k1_1_int vss)
+ %vd(k1_0_int vss) %vd(k0_15_int vss) %vd(k0_14_int vss) %vd(k0_13_int vss) %vd(k0_12_int vss)
+ %vd(k0_11_int vss) %vd(k0_10_int vss) %vd(k0_9_int vss) %vd(k0_8_int vss) %vd(k0_7_int vss)
+ %vd(k0_6_int vss) %vd(k0_5_int vss) %vd(k0_4_int vss) %vd(k0_3_int vss) %vd(k0_2_int vss)
+ %vd(k0_1_int vss) %vd(k0_0_int vss) %vd(wdata_q15_int vss) %vd(wdata_q14_int vss)
+ %vd(wdata_q13_int vss) %vd(wdata_q12_int vss) %vd(wdata_q11_int vss) %vd(wdata_q10_int vss)
+ %vd(wdata_q9_int vss) %vd(wdata_q8_int vss) %vd(wdata_q7_int vss) %vd(wdata_q6_int vss)
+ %vd(wdata_q5_int vss) %vd(wdata_q4_int vss) %vd(wdata_q3_int vss) %vd(wdata_q2_int vss)
+ %vd(wdata_q1_int vss) %vd(wdata_q0_int vss) ] cam_ctrl_out
Aout_bridge_b [ q_match_out15 q_match_out14 q_match_out13 q_match_out12 q_match_out11 q_match_out10
+ q_match_out9 q_match_out8 q_match_out7 q_match_out6 q_match_out5 q_match_out4 q_match_out3
+ q_match_out2 q_match_out1 q_match_out0 q_sen q_wen q_wsel15 q_wsel14 q_wsel13 q_wsel12 q_wsel11
+ q_wsel10 q_wsel9 q_wsel8 q_wsel7 q_wsel6 q_wsel5 q_wsel4 q_wsel3 q_wsel2 q_wsel1 q_wsel0 q_hit
+ q_addr3 q_addr2 q_addr1 q_addr0 ]
+ [ %vd(match_out15 vss) %vd(match_out14 vss) %vd(match_out13 vss)
+ %vd(match_out12 vss) %vd(match_out11 vss) %vd(match_out10 vss) %vd(match_out9 vss)
+ %vd(match_out8 vss) %vd(match_out7 vss) %vd(match_out6 vss) %vd(match_out5 vss)
+ %vd(match_out4 vss) %vd(match_out3 vss) %vd(match_out2 vss) %vd(match_out1 vss)
+ %vd(match_out0 vss) %vd(sen_int vss) %vd(wen_int vss) %vd(wsel15_int vss) %vd(wsel14_int vss)
+ %vd(wsel13_int vss) %vd(wsel12_int vss) %vd(wsel11_int vss) %vd(wsel10_int vss) %vd(wsel9_int vss)
+ %vd(wsel8_int vss) %vd(wsel7_int vss) %vd(wsel6_int vss) %vd(wsel5_int vss) %vd(wsel4_int vss)
+ %vd(wsel3_int vss) %vd(wsel2_int vss) %vd(wsel1_int vss) %vd(wsel0_int vss) %vd(hit vss)
+ %vd(addr3 vss) %vd(addr2 vss) %vd(addr1 vss) %vd(addr0 vss) ] cam_ctrl_out
.model cam_ctrl_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=35p t_fall=36p)

* Core-facing output buffers
Xbuf_k1_0 k1_0_int vss vss vddl vddl k1_0 sky130_fd_sc_hd__buf_2
Xbuf_k1_1 k1_1_int vss vss vddl vddl k1_1 sky130_fd_sc_hd__buf_2
Xbuf_k1_2 k1_2_int vss vss vddl vddl k1_2 sky130_fd_sc_hd__buf_2
Xbuf_k1_3 k1_3_int vss vss vddl vddl k1_3 sky130_fd_sc_hd__buf_2
Xbuf_k1_4 k1_4_int vss vss vddl vddl k1_4 sky130_fd_sc_hd__buf_2
Xbuf_k1_5 k1_5_int vss vss vddl vddl k1_5 sky130_fd_sc_hd__buf_2
Xbuf_k1_6 k1_6_int vss vss vddl vddl k1_6 sky130_fd_sc_hd__buf_2
Xbuf_k1_7 k1_7_int vss vss vddl vddl k1_7 sky130_fd_sc_hd__buf_2
Xbuf_k1_8 k1_8_int vss vss vddl vddl k1_8 sky130_fd_sc_hd__buf_2
Xbuf_k1_9 k1_9_int vss vss vddl vddl k1_9 sky130_fd_sc_hd__buf_2
Xbuf_k1_10 k1_10_int vss vss vddl vddl k1_10 sky130_fd_sc_hd__buf_2
Xbuf_k1_11 k1_11_int vss vss vddl vddl k1_11 sky130_fd_sc_hd__buf_2
Xbuf_k1_12 k1_12_int vss vss vddl vddl k1_12 sky130_fd_sc_hd__buf_2
Xbuf_k1_13 k1_13_int vss vss vddl vddl k1_13 sky130_fd_sc_hd__buf_2
Xbuf_k1_14 k1_14_int vss vss vddl vddl k1_14 sky130_fd_sc_hd__buf_2
Xbuf_k1_15 k1_15_int vss vss vddl vddl k1_15 sky130_fd_sc_hd__buf_2
Xbuf_k0_0 k0_0_int vss vss vddl vddl k0_0 sky130_fd_sc_hd__buf_2
Xbuf_k0_1 k0_1_int vss vss vddl vddl k0_1 sky130_fd_sc_hd__buf_2
Xbuf_k0_2 k0_2_int vss vss vddl vddl k0_2 sky130_fd_sc_hd__buf_2
Xbuf_k0_3 k0_3_int vss vss vddl vddl k0_3 sky130_fd_sc_hd__buf_2
Xbuf_k0_4 k0_4_int vss vss vddl vddl k0_4 sky130_fd_sc_hd__buf_2
Xbuf_k0_5 k0_5_int vss vss vddl vddl k0_5 sky130_fd_sc_hd__buf_2
Xbuf_k0_6 k0_6_int vss vss vddl vddl k0_6 sky130_fd_sc_hd__buf_2
Xbuf_k0_7 k0_7_int vss vss vddl vddl k0_7 sky130_fd_sc_hd__buf_2
Xbuf_k0_8 k0_8_int vss vss vddl vddl k0_8 sky130_fd_sc_hd__buf_2
Xbuf_k0_9 k0_9_int vss vss vddl vddl k0_9 sky130_fd_sc_hd__buf_2
Xbuf_k0_10 k0_10_int vss vss vddl vddl k0_10 sky130_fd_sc_hd__buf_2
Xbuf_k0_11 k0_11_int vss vss vddl vddl k0_11 sky130_fd_sc_hd__buf_2
Xbuf_k0_12 k0_12_int vss vss vddl vddl k0_12 sky130_fd_sc_hd__buf_2
Xbuf_k0_13 k0_13_int vss vss vddl vddl k0_13 sky130_fd_sc_hd__buf_2
Xbuf_k0_14 k0_14_int vss vss vddl vddl k0_14 sky130_fd_sc_hd__buf_2
Xbuf_k0_15 k0_15_int vss vss vddl vddl k0_15 sky130_fd_sc_hd__buf_2
Xbuf_sen sen_int vss vss vddl vddl sen sky130_fd_sc_hd__buf_2
Xbuf_wdata_q0 wdata_q0_int vss vss vddl vddl wdata_q0 sky130_fd_sc_hd__buf_2
Xbuf_wdata_q1 wdata_q1_int vss vss vddl vddl wdata_q1 sky130_fd_sc_hd__buf_2
Xbuf_wdata_q2 wdata_q2_int vss vss vddl vddl wdata_q2 sky130_fd_sc_hd__buf_2
Xbuf_wdata_q3 wdata_q3_int vss vss vddl vddl wdata_q3 sky130_fd_sc_hd__buf_2
Xbuf_wdata_q4 wdata_q4_int vss vss vddl vddl wdata_q4 sky130_fd_sc_hd__buf_2
Xbuf_wdata_q5 wdata_q5_int vss vss vddl vddl wdata_q5 sky130_fd_sc_hd__buf_2
Xbuf_wdata_q6 wdata_q6_int vss vss vddl vddl wdata_q6 sky130_fd_sc_hd__buf_2
Xbuf_wdata_q7 wdata_q7_int vss vss vddl vddl wdata_q7 sky130_fd_sc_hd__buf_2
Xbuf_wdata_q8 wdata_q8_int vss vss vddl vddl wdata_q8 sky130_fd_sc_hd__buf_2
Xbuf_wdata_q9 wdata_q9_int vss vss vddl vddl wdata_q9 sky130_fd_sc_hd__buf_2
Xbuf_wdata_q10 wdata_q10_int vss vss vddl vddl wdata_q10 sky130_fd_sc_hd__buf_2
Xbuf_wdata_q11 wdata_q11_int vss vss vddl vddl wdata_q11 sky130_fd_sc_hd__buf_2
Xbuf_wdata_q12 wdata_q12_int vss vss vddl vddl wdata_q12 sky130_fd_sc_hd__buf_2
Xbuf_wdata_q13 wdata_q13_int vss vss vddl vddl wdata_q13 sky130_fd_sc_hd__buf_2
Xbuf_wdata_q14 wdata_q14_int vss vss vddl vddl wdata_q14 sky130_fd_sc_hd__buf_2
Xbuf_wdata_q15 wdata_q15_int vss vss vddl vddl wdata_q15 sky130_fd_sc_hd__buf_2
Xbuf_wen wen_int vss vss vddl vddl wen sky130_fd_sc_hd__buf_2
Xbuf_wsel0 wsel0_int vss vss vddl vddl wsel0 sky130_fd_sc_hd__buf_2
Xbuf_wsel1 wsel1_int vss vss vddl vddl wsel1 sky130_fd_sc_hd__buf_2
Xbuf_wsel2 wsel2_int vss vss vddl vddl wsel2 sky130_fd_sc_hd__buf_2
Xbuf_wsel3 wsel3_int vss vss vddl vddl wsel3 sky130_fd_sc_hd__buf_2
Xbuf_wsel4 wsel4_int vss vss vddl vddl wsel4 sky130_fd_sc_hd__buf_2
Xbuf_wsel5 wsel5_int vss vss vddl vddl wsel5 sky130_fd_sc_hd__buf_2
Xbuf_wsel6 wsel6_int vss vss vddl vddl wsel6 sky130_fd_sc_hd__buf_2
Xbuf_wsel7 wsel7_int vss vss vddl vddl wsel7 sky130_fd_sc_hd__buf_2
Xbuf_wsel8 wsel8_int vss vss vddl vddl wsel8 sky130_fd_sc_hd__buf_2
Xbuf_wsel9 wsel9_int vss vss vddl vddl wsel9 sky130_fd_sc_hd__buf_2
Xbuf_wsel10 wsel10_int vss vss vddl vddl wsel10 sky130_fd_sc_hd__buf_2
Xbuf_wsel11 wsel11_int vss vss vddl vddl wsel11 sky130_fd_sc_hd__buf_2
Xbuf_wsel12 wsel12_int vss vss vddl vddl wsel12 sky130_fd_sc_hd__buf_2
Xbuf_wsel13 wsel13_int vss vss vddl vddl wsel13 sky130_fd_sc_hd__buf_2
Xbuf_wsel14 wsel14_int vss vss vddl vddl wsel14 sky130_fd_sc_hd__buf_2
Xbuf_wsel15 wsel15_int vss vss vddl vddl wsel15 sky130_fd_sc_hd__buf_2

.ends cam_ctrl
