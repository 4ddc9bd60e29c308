* rufous-match macro
.subckt rufous_match clk rst_n key0 key1 key2 key3 key4 key5 key6 key7 key8 key9 key10 key11 key12 key13 key14 key15 wdata0 wdata1 wdata2 wdata3 wdata4 wdata5 wdata6 wdata7 wdata8 wdata9 wdata10 wdata11 wdata12 wdata13 wdata14 wdata15 waddr0 waddr1 waddr2 waddr3 we hit addr0 addr1 addr2 addr3 vdd vddl vss

* controller on vddl
xctrl clk rst_n key0 key1 key2 key3 key4 key5 key6 key7 key8 key9 key10 key11 key12 key13 key14 key15 wdata0 wdata1 wdata2 wdata3 wdata4 wdata5 wdata6 wdata7 wdata8 wdata9 wdata10 wdata11 wdata12 wdata13 wdata14 wdata15 waddr0 waddr1 waddr2 waddr3 we match0 match1 match2 match3 match4 match5 match6 match7 match8 match9 match10 match11 match12 match13 match14 match15 key_q0 key_q1 key_q2 key_q3 key_q4 key_q5 key_q6 key_q7 key_q8 key_q9 key_q10 key_q11 key_q12 key_q13 key_q14 key_q15 sen wdata_q0 wdata_q1 wdata_q2 wdata_q3 wdata_q4 wdata_q5 wdata_q6 wdata_q7 wdata_q8 wdata_q9 wdata_q10 wdata_q11 wdata_q12 wdata_q13 wdata_q14 wdata_q15 wen wsel0 wsel1 wsel2 wsel3 wsel4 wsel5 wsel6 wsel7 wsel8 wsel9 wsel10 wsel11 wsel12 wsel13 wsel14 wsel15 hit addr0 addr1 addr2 addr3 vddl vss cam_ctrl

* core on vdd
xcore clk sen wen key_q0 key_q1 key_q2 key_q3 key_q4 key_q5 key_q6 key_q7 key_q8 key_q9 key_q10 key_q11 key_q12 key_q13 key_q14 key_q15 wdata_q0 wdata_q1 wdata_q2 wdata_q3 wdata_q4 wdata_q5 wdata_q6 wdata_q7 wdata_q8 wdata_q9 wdata_q10 wdata_q11 wdata_q12 wdata_q13 wdata_q14 wdata_q15 wsel0 wsel1 wsel2 wsel3 wsel4 wsel5 wsel6 wsel7 wsel8 wsel9 wsel10 wsel11 wsel12 wsel13 wsel14 wsel15 match0 match1 match2 match3 match4 match5 match6 match7 match8 match9 match10 match11 match12 match13 match14 match15 vdd vdd vdd vdd vdd vss cam_core
.ends rufous_match
