* zamtofstamp: time-to-digital converter top level
.subckt zamtofstamp ref start stop enable_pin test_mode atest code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12 code13 code14 code15 ready overflow vdd vss

* enable pin buffer
xenp1 enable_pin enable_n vdd vss cmos_inv
xenp2 enable_n enable vdd vss cmos_inv wn=1.68 wp=3.36       $ drives the preset, injection, detector and logic

* line, loop and test access
xcore ref enable last_lap vctrl vbuf fb ri ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 ph0b ph4b vdd vss loop_core
xmux vctrl vbuf atest tm_pre tm_con vdd vss test_mux

* start and stop channels
xstart start arm_start vctrl ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 start_q0 start_q1 start_q2 start_q3 start_q4 start_q5 start_q6 start_q7 start_f0 start_f1 start_f2 start_f3 start_f4 start_f5 start_f6 start_f7 start_f8 start_f9 start_hit vdd vss hit_channel
xstop stop arm_stop vctrl ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 stop_q0 stop_q1 stop_q2 stop_q3 stop_q4 stop_q5 stop_q6 stop_q7 stop_f0 stop_f1 stop_f2 stop_f3 stop_f4 stop_f5 stop_f6 stop_f7 stop_f8 stop_f9 stop_hit vdd vss hit_channel

* conversion control
xlogic vdd vss ph0 ph4 ph0b ph4b enable test_mode start_hit stop_hit start_q0 start_q1 start_q2 start_q3 start_q4 start_q5 start_q6 start_q7 start_f0 start_f1 start_f2 start_f3 start_f4 start_f5 start_f6 start_f7 start_f8 start_f9 stop_q0 stop_q1 stop_q2 stop_q3 stop_q4 stop_q5 stop_q6 stop_q7 stop_f0 stop_f1 stop_f2 stop_f3 stop_f4 stop_f5 stop_f6 stop_f7 stop_f8 stop_f9
+ last_lap arm_start arm_stop code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12 code13 code14 code15 ready overflow tm_pre tm_con logic_io
.ends
