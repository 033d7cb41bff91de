* logic_io: zamtofstamp_logic in d_cosim, with bridges, output buffers and clock loads
.subckt logic_io vdd vss
+ ph0 ph4 ph0b ph4b enable test_mode start_hit stop_hit start_q0 start_q1 start_q2 start_q3 start_q4
+ start_q5 start_q6 start_q7 start_f0 start_f1 start_f2 start_f3 start_f4 start_f5 start_f6
+ start_f7 start_f8 start_f9 stop_q0 stop_q1 stop_q2 stop_q3 stop_q4 stop_q5 stop_q6 stop_q7
+ stop_f0 stop_f1 stop_f2 stop_f3 stop_f4 stop_f5 stop_f6 stop_f7 stop_f8 stop_f9 last_lap
+ arm_start arm_stop code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11
+ code12 code13 code14 code15 ready overflow tm_pre tm_con

* inputs to digital
ain [
+ ph0 ph4 enable test_mode start_hit stop_hit start_q0 start_q1 start_q2 start_q3 start_q4
+ start_q5 start_q6 start_q7 start_f0 start_f1 start_f2 start_f3 start_f4 start_f5 start_f6
+ start_f7 start_f8 start_f9 stop_q0 stop_q1 stop_q2 stop_q3 stop_q4 stop_q5 stop_q6 stop_q7
+ stop_f0 stop_f1 stop_f2 stop_f3 stop_f4 stop_f5 stop_f6 stop_f7 stop_f8 stop_f9
+ ] [
+ d_ph0 d_ph4 d_enable d_test_mode d_start_hit d_stop_hit d_start_q0 d_start_q1 d_start_q2
+ d_start_q3 d_start_q4 d_start_q5 d_start_q6 d_start_q7 d_start_f0 d_start_f1 d_start_f2
+ d_start_f3 d_start_f4 d_start_f5 d_start_f6 d_start_f7 d_start_f8 d_start_f9 d_stop_q0
+ d_stop_q1 d_stop_q2 d_stop_q3 d_stop_q4 d_stop_q5 d_stop_q6 d_stop_q7 d_stop_f0 d_stop_f1
+ d_stop_f2 d_stop_f3 d_stop_f4 d_stop_f5 d_stop_f6 d_stop_f7 d_stop_f8 d_stop_f9
+ ] logic_in
.model logic_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)

* co-simulated logic
* The library takes two input buses, so d_cosim's 42 inputs fill in_first
* and then in_second, from the most significant bit down, in port order.
alogic [
+ d_ph0 d_ph4 d_enable d_test_mode d_start_hit d_stop_hit d_start_q0 d_start_q1 d_start_q2
+ d_start_q3 d_start_q4 d_start_q5 d_start_q6 d_start_q7 d_start_f0 d_start_f1 d_start_f2
+ d_start_f3 d_start_f4 d_start_f5 d_start_f6 d_start_f7 d_start_f8 d_start_f9 d_stop_q0
+ d_stop_q1 d_stop_q2 d_stop_q3 d_stop_q4 d_stop_q5 d_stop_q6 d_stop_q7 d_stop_f0 d_stop_f1
+ d_stop_f2 d_stop_f3 d_stop_f4 d_stop_f5 d_stop_f6 d_stop_f7 d_stop_f8 d_stop_f9
+ ] [
+ d_last_lap d_arm_start d_arm_stop d_code0 d_code1 d_code2 d_code3 d_code4 d_code5 d_code6
+ d_code7 d_code8 d_code9 d_code10 d_code11 d_code12 d_code13 d_code14 d_code15 d_ready
+ d_overflow d_tm_pre d_tm_con
+ ] logic_model
.model logic_model d_cosim(simulation="$ROOT/build/logic/logic_cosim.so" delay=10p)

* digital to the buffers
aout [
+ d_last_lap d_arm_start d_arm_stop d_code0 d_code1 d_code2 d_code3 d_code4 d_code5 d_code6
+ d_code7 d_code8 d_code9 d_code10 d_code11 d_code12 d_code13 d_code14 d_code15 d_ready
+ d_overflow d_tm_pre d_tm_con
+ ] [
+ b_last_lap b_arm_start b_arm_stop b_code0 b_code1 b_code2 b_code3 b_code4 b_code5 b_code6
+ b_code7 b_code8 b_code9 b_code10 b_code11 b_code12 b_code13 b_code14 b_code15 b_ready
+ b_overflow b_tm_pre b_tm_con
+ ] logic_out
.model logic_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=10p t_fall=10p)

* output buffers, a minimum inverter into a 2x one, sized for a 20 fF load
xbuf_last_lap_a b_last_lap m_last_lap vdd vss cmos_inv wn=0.42 wp=0.84
xbuf_last_lap_b m_last_lap last_lap vdd vss cmos_inv wn=0.84 wp=1.68
xbuf_arm_start_a b_arm_start m_arm_start vdd vss cmos_inv wn=0.42 wp=0.84
xbuf_arm_start_b m_arm_start arm_start vdd vss cmos_inv wn=0.84 wp=1.68
xbuf_arm_stop_a b_arm_stop m_arm_stop vdd vss cmos_inv wn=0.42 wp=0.84
xbuf_arm_stop_b m_arm_stop arm_stop vdd vss cmos_inv wn=0.84 wp=1.68
xbuf_code0_a b_code0 m_code0 vdd vss cmos_inv wn=0.42 wp=0.84
xbuf_code0_b m_code0 code0 vdd vss cmos_inv wn=0.84 wp=1.68
xbuf_code1_a b_code1 m_code1 vdd vss cmos_inv wn=0.42 wp=0.84
xbuf_code1_b m_code1 code1 vdd vss cmos_inv wn=0.84 wp=1.68
xbuf_code2_a b_code2 m_code2 vdd vss cmos_inv wn=0.42 wp=0.84
xbuf_code2_b m_code2 code2 vdd vss cmos_inv wn=0.84 wp=1.68
xbuf_code3_a b_code3 m_code3 vdd vss cmos_inv wn=0.42 wp=0.84
xbuf_code3_b m_code3 code3 vdd vss cmos_inv wn=0.84 wp=1.68
xbuf_code4_a b_code4 m_code4 vdd vss cmos_inv wn=0.42 wp=0.84
xbuf_code4_b m_code4 code4 vdd vss cmos_inv wn=0.84 wp=1.68
xbuf_code5_a b_code5 m_code5 vdd vss cmos_inv wn=0.42 wp=0.84
xbuf_code5_b m_code5 code5 vdd vss cmos_inv wn=0.84 wp=1.68
xbuf_code6_a b_code6 m_code6 vdd vss cmos_inv wn=0.42 wp=0.84
xbuf_code6_b m_code6 code6 vdd vss cmos_inv wn=0.84 wp=1.68
xbuf_code7_a b_code7 m_code7 vdd vss cmos_inv wn=0.42 wp=0.84
xbuf_code7_b m_code7 code7 vdd vss cmos_inv wn=0.84 wp=1.68
xbuf_code8_a b_code8 m_code8 vdd vss cmos_inv wn=0.42 wp=0.84
xbuf_code8_b m_code8 code8 vdd vss cmos_inv wn=0.84 wp=1.68
xbuf_code9_a b_code9 m_code9 vdd vss cmos_inv wn=0.42 wp=0.84
xbuf_code9_b m_code9 code9 vdd vss cmos_inv wn=0.84 wp=1.68
xbuf_code10_a b_code10 m_code10 vdd vss cmos_inv wn=0.42 wp=0.84
xbuf_code10_b m_code10 code10 vdd vss cmos_inv wn=0.84 wp=1.68
xbuf_code11_a b_code11 m_code11 vdd vss cmos_inv wn=0.42 wp=0.84
xbuf_code11_b m_code11 code11 vdd vss cmos_inv wn=0.84 wp=1.68
xbuf_code12_a b_code12 m_code12 vdd vss cmos_inv wn=0.42 wp=0.84
xbuf_code12_b m_code12 code12 vdd vss cmos_inv wn=0.84 wp=1.68
xbuf_code13_a b_code13 m_code13 vdd vss cmos_inv wn=0.42 wp=0.84
xbuf_code13_b m_code13 code13 vdd vss cmos_inv wn=0.84 wp=1.68
xbuf_code14_a b_code14 m_code14 vdd vss cmos_inv wn=0.42 wp=0.84
xbuf_code14_b m_code14 code14 vdd vss cmos_inv wn=0.84 wp=1.68
xbuf_code15_a b_code15 m_code15 vdd vss cmos_inv wn=0.42 wp=0.84
xbuf_code15_b m_code15 code15 vdd vss cmos_inv wn=0.84 wp=1.68
xbuf_ready_a b_ready m_ready vdd vss cmos_inv wn=0.42 wp=0.84
xbuf_ready_b m_ready ready vdd vss cmos_inv wn=0.84 wp=1.68
xbuf_overflow_a b_overflow m_overflow vdd vss cmos_inv wn=0.42 wp=0.84
xbuf_overflow_b m_overflow overflow vdd vss cmos_inv wn=0.84 wp=1.68
xbuf_tm_pre_a b_tm_pre m_tm_pre vdd vss cmos_inv wn=0.42 wp=0.84
xbuf_tm_pre_b m_tm_pre tm_pre vdd vss cmos_inv wn=0.84 wp=1.68
xbuf_tm_con_a b_tm_con m_tm_con vdd vss cmos_inv wn=0.42 wp=0.84
xbuf_tm_con_b m_tm_con tm_con vdd vss cmos_inv wn=0.84 wp=1.68

* clock drivers and clock-tree loads
* The tap buffers also clock the channels' first level, so every tap must carry the same load. The line puts
* one unit inverter on each of its sixteen taps and hands the inverted ph0 and ph4 (ph0b, ph4b) to the
* drivers below, which the tap buffers therefore never see.
* ph0 clocks the 11 counter and last_lap flip-flops, which the flow leaves on
* the net unbuffered (11 x 1.79 fF = 20 fF, or 9 minimum inverter gates at 2.30 fF).
* ph4 clocks about 220 flip-flops (390 fF), which the flow puts behind a clock
* tree, so the buffer sees its first level, about six clkbuf_16 inputs (44 fF),
* taken as 20 minimum inverter gates.
xck0b ph0b ck0 vdd vss cmos_inv wn=0.84 wp=1.68                 $ fan-out 4.5 into nine unit gates
xck4b ph4b ck4m vdd vss cmos_inv wn=1.26 wp=2.52                $ fan-out 3
xck4c ck4m ck4 vdd vss cmos_inv wn=4.2 wp=8.4                   $ fan-out 2, the tree's first level
xload_ph0 ck0 ph0_load vdd vss cmos_inv wn=3.78 wp=7.56         $ nine unit inverters in one, the same gate area
xload_ph4 ck4 ph4_load vdd vss cmos_inv wn=8.4 wp=16.8          $ twenty unit inverters in one, the same gate area
.ends logic_io
