* rufous-match macro
.subckt rufous_match clk rst_n key0 key1 key2 key3 key4 key5 key6 key7 key8 key9 key10 key11 key12 key13 key14 key15 mask0 mask1 mask2 mask3 mask4 mask5 mask6 mask7 mask8 mask9 mask10 mask11 mask12 mask13 mask14 mask15 se wdata0 wdata1 wdata2 wdata3 wdata4 wdata5 wdata6 wdata7 wdata8 wdata9 wdata10 wdata11 wdata12 wdata13 wdata14 wdata15 waddr0 waddr1 waddr2 waddr3 we hit addr0 addr1 addr2 addr3 match_out0 match_out1 match_out2 match_out3 match_out4 match_out5 match_out6 match_out7 match_out8 match_out9 match_out10 match_out11 match_out12 match_out13 match_out14 match_out15 vdd vddl vss

* controller on vddl
xctrl clk rst_n key0 key1 key2 key3 key4 key5 key6 key7 key8 key9 key10 key11 key12 key13 key14 key15 mask0 mask1 mask2 mask3 mask4 mask5 mask6 mask7 mask8 mask9 mask10 mask11 mask12 mask13 mask14 mask15 se wdata0 wdata1 wdata2 wdata3 wdata4 wdata5 wdata6 wdata7 wdata8 wdata9 wdata10 wdata11 wdata12 wdata13 wdata14 wdata15 waddr0 waddr1 waddr2 waddr3 we match0 match1 match2 match3 match4 match5 match6 match7 match8 match9 match10 match11 match12 match13 match14 match15 k1_0 k1_1 k1_2 k1_3 k1_4 k1_5 k1_6 k1_7 k1_8 k1_9 k1_10 k1_11 k1_12 k1_13 k1_14 k1_15 k0_0 k0_1 k0_2 k0_3 k0_4 k0_5 k0_6 k0_7 k0_8 k0_9 k0_10 k0_11 k0_12 k0_13 k0_14 k0_15 sen wdata_q0 wdata_q1 wdata_q2 wdata_q3 wdata_q4 wdata_q5 wdata_q6 wdata_q7 wdata_q8 wdata_q9 wdata_q10 wdata_q11 wdata_q12 wdata_q13 wdata_q14 wdata_q15 wen wsel0 wsel1 wsel2 wsel3 wsel4 wsel5 wsel6 wsel7 wsel8 wsel9 wsel10 wsel11 wsel12 wsel13 wsel14 wsel15 hit addr0 addr1 addr2 addr3 match_out0 match_out1 match_out2 match_out3 match_out4 match_out5 match_out6 match_out7 match_out8 match_out9 match_out10 match_out11 match_out12 match_out13 match_out14 match_out15 vddl vss cam_ctrl

* core on vdd
xcore clk sen wen k1_0 k1_1 k1_2 k1_3 k1_4 k1_5 k1_6 k1_7 k1_8 k1_9 k1_10 k1_11 k1_12 k1_13 k1_14 k1_15 k0_0 k0_1 k0_2 k0_3 k0_4 k0_5 k0_6 k0_7 k0_8 k0_9 k0_10 k0_11 k0_12 k0_13 k0_14 k0_15 wdata_q0 wdata_q1 wdata_q2 wdata_q3 wdata_q4 wdata_q5 wdata_q6 wdata_q7 wdata_q8 wdata_q9 wdata_q10 wdata_q11 wdata_q12 wdata_q13 wdata_q14 wdata_q15 wsel0 wsel1 wsel2 wsel3 wsel4 wsel5 wsel6 wsel7 wsel8 wsel9 wsel10 wsel11 wsel12 wsel13 wsel14 wsel15 match0 match1 match2 match3 match4 match5 match6 match7 match8 match9 match10 match11 match12 match13 match14 match15 vdd vdd vdd vdd vdd vss cam_core
.ends rufous_match
