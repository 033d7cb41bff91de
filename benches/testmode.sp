* testmode: pad against vctrl and relock, test mode entered with the pad at 0 V, loop started near lock
* included levels
.include $ROOT/spice/ref_buffer.sp
.include $ROOT/spice/inject.sp
.include $ROOT/spice/pfd.sp
.include $ROOT/spice/recycling_line.sp
.include $ROOT/spice/charge_pump.sp
.include $ROOT/spice/loop_core.sp
.include $ROOT/spice/logic_io.sp

* near-lock control voltage of each corner, told apart by its supply
.param vnear = {vdd < 1.7 ? 1.2 : (vdd < 1.9 ? 0.89 : 0.78)}

vdd vdd 0 {vdd}
vref ref_in 0 pulse(0 {vdd} 37n 1n 1n 24n 50n)
rref ref_in ref 50
ven en_in 0 pwl(0 0 5n 0 5.1n {vdd})
ren en_in enable 50
vtm tm_in 0 pwl(0 0 160n 0 160.1n {vdd} 1760n {vdd} 1760.1n 0)
rtm tm_in test_mode 50
vlow low 0 0

* the loop, the test mux and the logic
xcore ref enable last_lap vctrl vbuf fb ri ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 vdd 0 loop_core
xmux vctrl vbuf atest tm_pre tm_con vdd 0 test_mux
xlogic vdd 0 ph0 ph4 enable test_mode low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low
+ last_lap arm_start arm_stop code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12 code13 code14 code15 ready overflow tm_pre tm_con logic_io

* pad: tester load and the pad's junctions
cpad atest 0 10p
xpad_n 0 atest sky130_fd_pr__diode_pw2nd_05v5 area=4 perim=8
xpad_p atest vdd sky130_fd_pr__diode_pd2nw_05v5 area=4 perim=8

.ic v(vctrl)={vnear} v(atest)=0
.options klu bypass=1
.save v(fb) v(ri) v(test_mode) v(vctrl) v(atest)
.tran 20p 2010n 0 100p
.control
set wr_singlescale
set wr_vecnames
run
wrdata testmode_wave.txt v(fb) v(ri) v(test_mode) v(vctrl) v(atest)
.endc
.end
