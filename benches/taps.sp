* taps: first-level tap positions over a reference cycle in lock, registers as load with their clocks running
.include $ROOT/spice/ref_buffer.sp
.include $ROOT/spice/inject.sp
.include $ROOT/spice/pfd.sp
.include $ROOT/spice/recycling_line.sp
.include $ROOT/spice/charge_pump.sp
.include $ROOT/spice/loop_core.sp
.include $ROOT/spice/logic_io.sp

* start at the corner's lock voltage
* A switch holds vctrl at the corner's lock voltage while enable is low and opens 0.1 ns after enable rises.
* Enable stays low for 10 ns because the operating point leaves the line and the ri flip-flop near mid-rail.
.include $ROOT/benches/lock_voltage.sp
.param tenable = 10n tref = 14.5n
vforce force 0 {vlock}
vhold hold 0 pwl(0 1 {tenable + 0.1n} 1 {tenable + 0.2n} 0)
shold vctrl force hold 0 hold_switch
.model hold_switch sw vt=0.5 vh=0 ron=1 roff=1e15

* supply, reference and enable; the reference edges cross mid-rail at 15 ns + k 50 ns
vdd vdd 0 {vdd}
vref ref_in 0 pulse(0 {vdd} {tref} 1n 1n 24n 50n)
rref ref_in ref 50
ven en_in 0 pwl(0 0 {tenable} 0 {tenable + 0.1n} {vdd})
ren en_in enable 50
vlow low 0 0

* register clocks, as hits of the start and stop channels at rates unrelated to the line
vclk_start clk_start_in 0 pulse(0 {vdd} 11n 100p 100p 10n 37n)
rclk_start clk_start_in clk_start 50
vclk_stop clk_stop_in 0 pulse(0 {vdd} 23n 100p 100p 10n 43n)
rclk_stop clk_stop_in clk_stop 50

* the loop and the logic
xcore ref enable last_lap vctrl vbuf fb ri ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 ph0b ph4b vdd 0 loop_core
xlogic vdd 0 ph0 ph4 ph0b ph4b enable low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low last_lap arm_start arm_stop code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12 code13 code14 code15 ready overflow tm_pre tm_con logic_io

* tap loads of the two channels
* Each tap carries a sense-amplifier flip-flop input and a sync_select nand3 input (as an inverter of the
* same gate area) in each channel.
xs_start0 clk_start ph0 ph8 q_start0 qb_start0 vdd 0 saff
xs_start1 clk_start ph1 ph9 q_start1 qb_start1 vdd 0 saff
xs_start2 clk_start ph2 ph10 q_start2 qb_start2 vdd 0 saff
xs_start3 clk_start ph3 ph11 q_start3 qb_start3 vdd 0 saff
xs_start4 clk_start ph4 ph12 q_start4 qb_start4 vdd 0 saff
xs_start5 clk_start ph5 ph13 q_start5 qb_start5 vdd 0 saff
xs_start6 clk_start ph6 ph14 q_start6 qb_start6 vdd 0 saff
xs_start7 clk_start ph7 ph15 q_start7 qb_start7 vdd 0 saff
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
xs_stop0 clk_stop ph0 ph8 q_stop0 qb_stop0 vdd 0 saff
xs_stop1 clk_stop ph1 ph9 q_stop1 qb_stop1 vdd 0 saff
xs_stop2 clk_stop ph2 ph10 q_stop2 qb_stop2 vdd 0 saff
xs_stop3 clk_stop ph3 ph11 q_stop3 qb_stop3 vdd 0 saff
xs_stop4 clk_stop ph4 ph12 q_stop4 qb_stop4 vdd 0 saff
xs_stop5 clk_stop ph5 ph13 q_stop5 qb_stop5 vdd 0 saff
xs_stop6 clk_stop ph6 ph14 q_stop6 qb_stop6 vdd 0 saff
xs_stop7 clk_stop ph7 ph15 q_stop7 qb_stop7 vdd 0 saff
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

.options klu bypass=1 noinit
.tran 20p 770n 0 100p
.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(fb) v(ri) v(clk_start) v(clk_stop) v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(ph8) v(ph9) v(ph10) v(ph11) v(ph12) v(ph13) v(ph14) v(ph15)

* run until two successive injections lie within 20 ps
* The run pauses 3 ns after each reference edge from the second on and reads the injection it made. It ends
* at the first pair in band, which the script scores, or at the sixteenth injection. Under mismatch the first
* cycle from the corner's lock voltage was up to 2 ns off at tt, so a loop that closes 40 % of its error
* a cycle needs about twelve injections. The run reads the band as 19.8 ps, because its measurements and the
* script's interpolate differently by a few hundredths of a picosecond, and the script must agree with it.
let check = 68n
let last_check = 768n
let ri_prior = 0
let error_prior = 1
let ri_first = -1
let ri_last = -1
let injections = 0
let scored = 0
stop when time > $&check
run
while check < last_check + 1n
  let half = v(vdd)[0]/2
  let ri_now = -1
  let fb_now = -1
  let searching = 1
  while searching > 0
    let next_count = injections + 1
    let ri_next = -1
    meas tran ri_next when v(ri)=$&half rise=$&next_count
    if ri_next > 0
      let injections = next_count
      if injections = 1
        let ri_first = ri_next
      end
      let ri_last = ri_next
    else
      let searching = 0
    end
  end
  if injections > 1
    if ri_last > check - 4n
      let ri_now = ri_last
      let fb_count = 16*(injections - 1)
      meas tran fb_now when v(fb)=$&half rise=$&fb_count td=$&ri_first
    end
  end
  let error_now = 1
  if ri_now > 0
    if fb_now > 0
      let error_now = fb_now - ri_now
    end
  end
  echo "injection by $&check s: fb - ri $&error_now s"
  if abs(error_now) <= 19.8p
    if abs(error_prior) <= 19.8p
      if abs(ri_now - ri_prior - 50n) < 1.5n
        let scored = 1
        break
      end
    end
  end
  let ri_prior = ri_now
  let error_prior = error_now
  let check = check + 50n
  if check < last_check + 1n
    delete all
    stop when time > $&check
    resume
  end
end
if scored = 0
  echo "no pair of injections in band by $&check s"
end
wrdata taps_wave.txt v(fb) v(ri) v(clk_start) v(clk_stop) v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(ph8) v(ph9) v(ph10) v(ph11) v(ph12) v(ph13) v(ph14) v(ph15)
rusage all
.endc
.end
