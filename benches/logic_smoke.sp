* logic_smoke: one conversion through logic_io, start in the first half of a lap and stop in the second
.include $ROOT/spice/logic_io.sp

.param vdd=1.8

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* line taps at 320 MHz, ph4 a quarter lap after ph0; the first ph0 edge
* after enable starts lap 0 at 13.05 ns
vph0 ph0_src 0 pulse(0 {vdd} 0.5n 100p 100p 1.4625n 3.125n)
vph4 ph4_src 0 pulse(0 {vdd} 1.28125n 100p 100p 1.4625n 3.125n)
ven enable_src 0 pwl(0 0 10n 0 10.1n {vdd})

* start at lap 2, phase 5, fine 3 (20.36 ns), stop at lap 9, phase 11,
* fine 6 (43.48 ns); q settles 300 ps and f 1.5 ns after the hit
vstart start_src 0 pwl(0 0 20.36n 0 20.41n {vdd})
vstart_q start_q_src 0 pwl(0 0 20.66n 0 20.71n {vdd})
vstart_f start_f_src 0 pwl(0 0 21.86n 0 21.91n {vdd})
vstop stop_src 0 pwl(0 0 43.48n 0 43.53n {vdd})
vstop_q stop_q_src 0 pwl(0 0 43.78n 0 43.83n {vdd})
vstop_f stop_f_src 0 pwl(0 0 44.98n 0 45.03n {vdd})

* every input through 1 kohm
rph0 ph0_src ph0 1k
rph4 ph4_src ph4 1k
ren enable_src enable 1k
rtest vss test_mode 1k
rstart start_src start_hit 1k
rstop stop_src stop_hit 1k
rstart_q0 start_q_src start_q0 1k
rstart_q1 start_q_src start_q1 1k
rstart_q2 start_q_src start_q2 1k
rstart_q3 start_q_src start_q3 1k
rstart_q4 start_q_src start_q4 1k
rstart_q5 start_q_src start_q5 1k
rstart_q6 vss start_q6 1k
rstart_q7 vss start_q7 1k
rstart_f0 start_f_src start_f0 1k
rstart_f1 start_f_src start_f1 1k
rstart_f2 start_f_src start_f2 1k
rstart_f3 start_f_src start_f3 1k
rstart_f4 start_f_src start_f4 1k
rstart_f5 start_f_src start_f5 1k
rstart_f6 vss start_f6 1k
rstart_f7 vss start_f7 1k
rstart_f8 vss start_f8 1k
rstart_f9 vss start_f9 1k
rstop_q0 vss stop_q0 1k
rstop_q1 vss stop_q1 1k
rstop_q2 vss stop_q2 1k
rstop_q3 vss stop_q3 1k
rstop_q4 stop_q_src stop_q4 1k
rstop_q5 stop_q_src stop_q5 1k
rstop_q6 stop_q_src stop_q6 1k
rstop_q7 stop_q_src stop_q7 1k
rstop_f0 stop_f_src stop_f0 1k
rstop_f1 stop_f_src stop_f1 1k
rstop_f2 stop_f_src stop_f2 1k
rstop_f3 vss stop_f3 1k
rstop_f4 vss stop_f4 1k
rstop_f5 vss stop_f5 1k
rstop_f6 vss stop_f6 1k
rstop_f7 vss stop_f7 1k
rstop_f8 vss stop_f8 1k
rstop_f9 vss stop_f9 1k

* outputs into 20 fF each
cl_last_lap last_lap 0 20f
cl_arm_start arm_start 0 20f
cl_arm_stop arm_stop 0 20f
cl_code0 code0 0 20f
cl_code1 code1 0 20f
cl_code2 code2 0 20f
cl_code3 code3 0 20f
cl_code4 code4 0 20f
cl_code5 code5 0 20f
cl_code6 code6 0 20f
cl_code7 code7 0 20f
cl_code8 code8 0 20f
cl_code9 code9 0 20f
cl_code10 code10 0 20f
cl_code11 code11 0 20f
cl_code12 code12 0 20f
cl_code13 code13 0 20f
cl_code14 code14 0 20f
cl_code15 code15 0 20f
cl_ready ready 0 20f
cl_overflow overflow 0 20f
cl_tm_pre tm_pre 0 20f
cl_tm_con tm_con 0 20f

xlogic vdd vss
+ ph0 ph4 vss vss enable test_mode start_hit stop_hit start_q0 start_q1 start_q2 start_q3 start_q4
+ start_q5 start_q6 start_q7 start_f0 start_f1 start_f2 start_f3 start_f4 start_f5 start_f6
+ start_f7 start_f8 start_f9 stop_q0 stop_q1 stop_q2 stop_q3 stop_q4 stop_q5 stop_q6 stop_q7
+ stop_f0 stop_f1 stop_f2 stop_f3 stop_f4 stop_f5 stop_f6 stop_f7 stop_f8 stop_f9 last_lap
+ arm_start arm_stop code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11
+ code12 code13 code14 code15 ready overflow tm_pre tm_con logic_io

.tran 5p 62n

.control
save v(vdd) v(ready) v(overflow) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(code10) v(code11) v(code12) v(code13) v(code14) v(code15)
run

* code at the end of the run, where ready must be high and overflow low
let last = length(time) - 1
let threshold = v(vdd)[last] / 2
let code = 0
let code = code + 1 * (v(code0)[last] gt threshold)
let code = code + 2 * (v(code1)[last] gt threshold)
let code = code + 4 * (v(code2)[last] gt threshold)
let code = code + 8 * (v(code3)[last] gt threshold)
let code = code + 16 * (v(code4)[last] gt threshold)
let code = code + 32 * (v(code5)[last] gt threshold)
let code = code + 64 * (v(code6)[last] gt threshold)
let code = code + 128 * (v(code7)[last] gt threshold)
let code = code + 256 * (v(code8)[last] gt threshold)
let code = code + 512 * (v(code9)[last] gt threshold)
let code = code + 1024 * (v(code10)[last] gt threshold)
let code = code + 2048 * (v(code11)[last] gt threshold)
let code = code + 4096 * (v(code12)[last] gt threshold)
let code = code + 8192 * (v(code13)[last] gt threshold)
let code = code + 16384 * (v(code14)[last] gt threshold)
let code = code + 32768 * (v(code15)[last] gt threshold)
if (v(ready)[last] gt threshold) & (v(overflow)[last] lt threshold)
  echo "smoke_code = $&code"
end
* (9 - 2) laps x 128 + (11 - 5) phases x 8 + (6 - 3)
echo "smoke_expected = 947"
.endc
.end
