* taps: first-level tap positions over one reference cycle, loop started near lock, registers as load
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
vlow low 0 0

* the loop and the logic; each tap carries what it drives in two channels, a sense-amplifier
* flip-flop input and a sync_select nand3 input for each, with the flip-flops idle
xcore ref enable last_lap vctrl vbuf fb ri ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 vdd 0 loop_core
xlogic vdd 0 ph0 ph4 enable low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low
+ last_lap arm_start arm_stop code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12 code13 code14 code15 ready overflow tm_pre tm_con logic_io
xs_start0 low ph0 ph8 q_start0 qb_start0 vdd 0 saff
xs_start1 low ph1 ph9 q_start1 qb_start1 vdd 0 saff
xs_start2 low ph2 ph10 q_start2 qb_start2 vdd 0 saff
xs_start3 low ph3 ph11 q_start3 qb_start3 vdd 0 saff
xs_start4 low ph4 ph12 q_start4 qb_start4 vdd 0 saff
xs_start5 low ph5 ph13 q_start5 qb_start5 vdd 0 saff
xs_start6 low ph6 ph14 q_start6 qb_start6 vdd 0 saff
xs_start7 low ph7 ph15 q_start7 qb_start7 vdd 0 saff
xn_start0 ph0 n_start0 vdd 0 cmos_inv wn=1.5 wp=0.84
xn_start1 ph1 n_start1 vdd 0 cmos_inv wn=1.5 wp=0.84
xn_start2 ph2 n_start2 vdd 0 cmos_inv wn=1.5 wp=0.84
xn_start3 ph3 n_start3 vdd 0 cmos_inv wn=1.5 wp=0.84
xn_start4 ph4 n_start4 vdd 0 cmos_inv wn=1.5 wp=0.84
xn_start5 ph5 n_start5 vdd 0 cmos_inv wn=1.5 wp=0.84
xn_start6 ph6 n_start6 vdd 0 cmos_inv wn=1.5 wp=0.84
xn_start7 ph7 n_start7 vdd 0 cmos_inv wn=1.5 wp=0.84
xn_start8 ph8 n_start8 vdd 0 cmos_inv wn=1.5 wp=0.84
xn_start9 ph9 n_start9 vdd 0 cmos_inv wn=1.5 wp=0.84
xn_start10 ph10 n_start10 vdd 0 cmos_inv wn=1.5 wp=0.84
xn_start11 ph11 n_start11 vdd 0 cmos_inv wn=1.5 wp=0.84
xn_start12 ph12 n_start12 vdd 0 cmos_inv wn=1.5 wp=0.84
xn_start13 ph13 n_start13 vdd 0 cmos_inv wn=1.5 wp=0.84
xn_start14 ph14 n_start14 vdd 0 cmos_inv wn=1.5 wp=0.84
xn_start15 ph15 n_start15 vdd 0 cmos_inv wn=1.5 wp=0.84
xs_stop0 low ph0 ph8 q_stop0 qb_stop0 vdd 0 saff
xs_stop1 low ph1 ph9 q_stop1 qb_stop1 vdd 0 saff
xs_stop2 low ph2 ph10 q_stop2 qb_stop2 vdd 0 saff
xs_stop3 low ph3 ph11 q_stop3 qb_stop3 vdd 0 saff
xs_stop4 low ph4 ph12 q_stop4 qb_stop4 vdd 0 saff
xs_stop5 low ph5 ph13 q_stop5 qb_stop5 vdd 0 saff
xs_stop6 low ph6 ph14 q_stop6 qb_stop6 vdd 0 saff
xs_stop7 low ph7 ph15 q_stop7 qb_stop7 vdd 0 saff
xn_stop0 ph0 n_stop0 vdd 0 cmos_inv wn=1.5 wp=0.84
xn_stop1 ph1 n_stop1 vdd 0 cmos_inv wn=1.5 wp=0.84
xn_stop2 ph2 n_stop2 vdd 0 cmos_inv wn=1.5 wp=0.84
xn_stop3 ph3 n_stop3 vdd 0 cmos_inv wn=1.5 wp=0.84
xn_stop4 ph4 n_stop4 vdd 0 cmos_inv wn=1.5 wp=0.84
xn_stop5 ph5 n_stop5 vdd 0 cmos_inv wn=1.5 wp=0.84
xn_stop6 ph6 n_stop6 vdd 0 cmos_inv wn=1.5 wp=0.84
xn_stop7 ph7 n_stop7 vdd 0 cmos_inv wn=1.5 wp=0.84
xn_stop8 ph8 n_stop8 vdd 0 cmos_inv wn=1.5 wp=0.84
xn_stop9 ph9 n_stop9 vdd 0 cmos_inv wn=1.5 wp=0.84
xn_stop10 ph10 n_stop10 vdd 0 cmos_inv wn=1.5 wp=0.84
xn_stop11 ph11 n_stop11 vdd 0 cmos_inv wn=1.5 wp=0.84
xn_stop12 ph12 n_stop12 vdd 0 cmos_inv wn=1.5 wp=0.84
xn_stop13 ph13 n_stop13 vdd 0 cmos_inv wn=1.5 wp=0.84
xn_stop14 ph14 n_stop14 vdd 0 cmos_inv wn=1.5 wp=0.84
xn_stop15 ph15 n_stop15 vdd 0 cmos_inv wn=1.5 wp=0.84
* the unit inverter that logic_io puts on ph0 and ph4, as the top level puts it on every other tap
xtd1 ph1 td1 vdd 0 cmos_inv
xtd2 ph2 td2 vdd 0 cmos_inv
xtd3 ph3 td3 vdd 0 cmos_inv
xtd5 ph5 td5 vdd 0 cmos_inv
xtd6 ph6 td6 vdd 0 cmos_inv
xtd7 ph7 td7 vdd 0 cmos_inv
xtd8 ph8 td8 vdd 0 cmos_inv
xtd9 ph9 td9 vdd 0 cmos_inv
xtd10 ph10 td10 vdd 0 cmos_inv
xtd11 ph11 td11 vdd 0 cmos_inv
xtd12 ph12 td12 vdd 0 cmos_inv
xtd13 ph13 td13 vdd 0 cmos_inv
xtd14 ph14 td14 vdd 0 cmos_inv
xtd15 ph15 td15 vdd 0 cmos_inv

.ic v(vctrl)={vnear}
.options klu bypass=1
.save v(ri) v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(ph8) v(ph9) v(ph10) v(ph11) v(ph12) v(ph13) v(ph14) v(ph15)
.tran 20p 110n 0 100p
.control
set wr_singlescale
set wr_vecnames
run
wrdata taps_wave.txt v(ri) v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(ph8) v(ph9) v(ph10) v(ph11) v(ph12) v(ph13) v(ph14) v(ph15)
.endc
.end
