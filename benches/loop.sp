* loop: lock from power-up and from a second enable at another reference phase
* included levels
.include $ROOT/spice/ref_buffer.sp
.include $ROOT/spice/inject.sp
.include $ROOT/spice/pfd.sp
.include $ROOT/spice/recycling_line.sp
.include $ROOT/spice/charge_pump.sp
.include $ROOT/spice/loop_core.sp
.include $ROOT/spice/logic_io.sp

* supply, reference and enable; the first start comes while the preset is still charging vctrl
vdd vdd 0 pwl(0 0 {tramp} {vdd})
vref ref_in 0 pulse(0 {vdd} 37n 1n 1n 24n 50n)
rref ref_in ref 50
* make slow-start, make enable-phases and make ri-high-start move the starts, the disable, the initial vctrl,
* the supply ramp and the power-up state of the ri flip-flop
.param enable1 = 300n disable = 550n enable2 = 667n vinit = 0 tramp = 50n rihigh = 0
ven en_in 0 pwl(0 0 {enable1} 0 {enable1 + 1e-10} {vdd} {disable} {vdd} {disable + 1e-10} 0 {enable2} 0 {enable2 + 1e-10} {vdd})
ren en_in enable 50
vlow low 0 0

* the loop and its logic
xcore ref enable last_lap vctrl vbuf fb ri ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 vdd 0 loop_core
xlogic vdd 0 ph0 ph4 enable low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low last_lap arm_start arm_stop code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12 code13 code14 code15 ready overflow tm_pre tm_con logic_io

* every node starts at 0 V (uic); rihigh = 1 starts the ri flip-flop's slave, ri itself and their outputs high
.ic v(vctrl)={vinit} v(xcore.xinj.xri.qi)={rihigh * vdd} v(xcore.xinj.riq)={rihigh * vdd} v(ri)={rihigh * vdd}
.options klu bypass=1
.save v(fb) v(ri) v(enable) v(vctrl)
.tran 20p 1717n 0 100p uic
.control
set wr_singlescale
set wr_vecnames
run
wrdata loop_wave.txt v(fb) v(ri) v(enable)
meas tran vctrl_end find v(vctrl) at=1716n
.endc
.end
