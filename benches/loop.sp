* loop: lock from power-up, and again after a second enable at another phase of the reference
.include $ROOT/spice/ref_buffer.sp
.include $ROOT/spice/inject.sp
.include $ROOT/spice/pfd.sp
.include $ROOT/spice/recycling_line.sp
.include $ROOT/spice/charge_pump.sp
.include $ROOT/spice/loop_core.sp
.include $ROOT/spice/logic_io.sp

* supply and reference; the reference edges cross mid-rail at 37.5 ns + k 50 ns
vdd vdd 0 pwl(0 0 {tramp} {vdd})
vref ref_in 0 pulse(0 {vdd} 37n 1n 1n 24n 50n)
rref ref_in ref 50

* two starts, each with its own window
* The filter starts discharged and the preset charges it while enable is low. The first enable comes 5 ns
* before a reference edge with the reference low, the second 30 ns before one with the reference high.
* Each window ends 4 ns after the tenth reference edge that follows the first edge at least 0.7 us after its
* enable, so a lock can be shown up to 0.705 us (first start) and 0.73 us (second start) after enable.
* Between the starts enable stays low for 216 ns, long enough for the preset to take vctrl most of the way
* back. The make targets move the starts, the initial vctrl, the supply ramp and the power-up state of the
* ri flip-flop.
.param enable1 = 632.5n disable = 1791.5n enable2 = 2007.5n tstop = 3191.5n
.param vinit = 0 tramp = 50n rihigh = 0
ven en_in 0 pwl(0 0 {enable1} 0 {enable1 + 1e-10} {vdd} {disable} {vdd} {disable + 1e-10} 0 {enable2} 0 {enable2 + 1e-10} {vdd})
ren en_in enable 50
vlow low 0 0

* the loop and its logic
xcore ref enable last_lap vctrl vbuf fb ri ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 ph0b ph4b vdd 0 loop_core
xlogic vdd 0 ph0 ph4 ph0b ph4b enable low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low last_lap arm_start arm_stop code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12 code13 code14 code15 ready overflow tm_pre tm_con logic_io

* power-up state
* Every node starts at 0 V (uic), and rihigh = 1 starts ri high. Only ports are named here, so the deck
* does not depend on the names inside loop_core.
.ic v(vctrl)={vinit} v(ri)={rihigh * vdd}
.options klu bypass=1
.save v(fb) v(ri) v(enable) v(vctrl)
.tran 20p {tstop} 0 100p uic
.control
set wr_singlescale
set wr_vecnames
run
wrdata loop_wave.txt v(fb) v(ri) v(enable) v(vctrl)
rusage all
.endc
.end
