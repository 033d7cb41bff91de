* window: arming, injection and detector at a fixed control voltage, with the logic for last_lap
.include $ROOT/spice/ref_buffer.sp
.include $ROOT/spice/inject.sp
.include $ROOT/spice/pfd.sp
.include $ROOT/spice/recycling_line.sp
.include $ROOT/spice/charge_pump.sp
.include $ROOT/spice/logic_io.sp

* lock voltage and K_T (ns/V) of the free line at this corner, from the gain bench, told apart by the supply;
* slow_ns sets the line's 16 laps that much longer than 50 ns, and make window-table gives all three per pair
.param vlock = {vdd < 1.7 ? 1.235 : (vdd < 1.9 ? 0.888 : 0.764)}
.param kt = {vdd < 1.7 ? 27.1 : (vdd < 1.9 ? 91.7 : 121.6)}
.param slow_ns = 0
.param lock_v = {vlock} slope = {kt} slow = {slow_ns}
.param vline = {lock_v - slow/slope}

vdd vdd 0 {vdd}
vctrl vctrl 0 {vline}

* reference from 50 ohm with 1 ns edges, enable before its first edge
vref ref_in 0 pulse(0 {vdd} 20n 1n 1n 24n 50n)
rref ref_in ref 50
ven en_in 0 pwl(0 0 5n 0 5.1n {vdd})
ren en_in enable 50
vlow low 0 0

* line, injection and detector; the pump loads up and dn and pumps into the source that holds vctrl
xbias vctrl vbn vbp vdd 0 delay_bias
xref ref ref_int ref_copy ref_late vdd 0 ref_buffer
* the injection path's four elements starve from a half-size bias copy of their own: they switch once a cycle,
* and on the line's bias their kick left the laps after each injection up to 18 ps long, decaying over the
* cycle (window runs of 2026-12-21 15:07, doc/failures.rst)
xbias_inj vctrl vbn_inj vbp_inj vdd 0 inject_bias
xinj ref_int ref_copy ph0b ph4b ph11b fbi last_lap enable vbn_inj vbp_inj sel selb selq stq rirb ri rib rp_tap vdd 0 inject
xpfd rp_tap ph15b fbi sel selq stq rirb ref_late enable up upb dn dnb vdd 0 pfd
xline ri rib sel selb vbn vbp ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 fb ph0b ph4b ph11b ph15b vdd 0 recycling_line
xpump up upb dn dnb enable vctrl vbuf vbn vdd 0 charge_pump
xlogic vdd 0 ph0 ph4 ph0b ph4b enable low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low last_lap arm_start arm_stop code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12 code13 code14 code15 ready overflow tm_pre tm_con logic_io

.options klu
.save v(ref) v(enable) v(ri) v(rib) v(rirb) v(xpfd.late) v(upb) v(dn) v(sel) v(fb) v(last_lap)
+ v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(ph8) v(ph9) v(ph10) v(ph11) v(ph12) v(ph13) v(ph14) v(ph15)
.tran 10p 340n 0 50p
.control
set wr_singlescale
set wr_vecnames
run
wrdata window_wave.txt v(ref) v(enable) v(ri) v(rib) v(rirb) v(xpfd.late) v(upb) v(dn) v(sel) v(fb) v(last_lap) v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(ph8) v(ph9) v(ph10) v(ph11) v(ph12) v(ph13) v(ph14) v(ph15)
.endc
.end
