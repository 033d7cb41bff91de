* supply_step: result shift for 20 mV supply steps during conversions, at tt in lock
.include $ROOT/spice/ref_buffer.sp
.include $ROOT/spice/inject.sp
.include $ROOT/spice/pfd.sp
.include $ROOT/spice/recycling_line.sp
.include $ROOT/spice/charge_pump.sp
.include $ROOT/spice/loop_core.sp
.include $ROOT/spice/logic_io.sp
.include $ROOT/spice/hit_channel.sp
.include $ROOT/spice/zamtofstamp.sp

* start of the loop at its lock voltage
* A lock-voltage search in the deck would need a transient before the main one, and after any earlier
* transient the logic in d_cosim leaves arm_start low. A switch therefore holds vctrl at start_voltage while
* enable is low and opens 0.1 ns after enable rises, once the preset has let go. Enable stays low for 10 ns
* because the operating point leaves the line and the ri flip-flop near mid-rail.
.include $ROOT/benches/lock_voltage.sp
.param start_voltage = {vlock}
vforce force 0 {start_voltage}
vhold hold 0 pwl(0 1 {tenable + 0.1n} 1 {tenable + 0.2n} 0)
shold xdut.vctrl force hold 0 hold_switch
.model hold_switch sw vt=0.5 vh=0 ron=1 roff=1e15

* three conversions of the same 96.8 ns interval, each started 3 ns after a reference edge, so its stop falls
* in lap 15 of the next cycle, where a change of line speed has built up for a whole cycle
* The reference edges cross mid-rail at 15 ns + k 50 ns. Hits and the supply steps are placed by the run below.
.param tenable = 10n tref = 14.5n
vdd vdd 0 pwl(0 {vdd} 1 {vdd})

* reference, enable and test mode
vref ref_in 0 pulse(0 {vdd} {tref} 1n 1n 24n 50n)
rref ref_in ref 50
ven en_in 0 pwl(0 0 {tenable} 0 {tenable + 0.1n} {vdd})
ren en_in enable 50
vtm tm_in 0 0
rtm tm_in test_mode 50

* start and stop from 50 ohm sources with 100 ps edges
vstart start_in 0 pwl(0 0 1 0)
rstart start_in start 50
vstop stop_in 0 pwl(0 0 1 0)
rstop stop_in stop 50
cpad atest 0 10p

xdut ref start stop enable test_mode atest code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12 code13 code14 code15 ready overflow vdd 0 zamtofstamp

.options klu bypass=1 noinit
.tran 20p 1.8u 0 100p
.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(ready) v(start) v(xdut.fb) v(xdut.ri) v(xdut.vctrl) v(xdut.arm_start) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(code10) v(code11) v(code12) v(code13) v(code14) v(code15)

* unstepped twin, +20 mV step, -20 mV step
* The run pauses 2.5 ns after each reference edge from the second on and reads the injection it made. A
* conversion starts 0.5 ns later once the last two injections lie within 20 ps, and no earlier than 150 ns
* after the last start, once the logic has given its result and re-armed both channels. The second gets a
* +20 mV step 20 ns after its start and the third, with the supply still up, a -20 mV step back 20 ns after
* its start, both held. No conversion starts after 1.5 us, which bounds the run's time. The run reads the
* band as 19.8 ps, so that the script, which interpolates differently, agrees with every start placed.
let check = 67.5n
let ri_prior = 0
let error_prior = 1
let ri_first = -1
let ri_last = -1
let injections = 0
let conversion = 0
let earliest = 0
set start_points = ( 0 0 )
set stop_points = ( 0 0 )
stop when time > $&check
run
let vsupply = v(vdd)[0]
let vstepped = vsupply + 0.02
let half = vsupply / 2
while check < 1.5u
  let ri_now = -1
  let fb_now = -1
  let searching = 1
  while searching > 0
    let next_count = injections + 1
    let ri_next = -1
    meas tran ri_next when v(xdut.ri)=$&half rise=$&next_count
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
      meas tran fb_now when v(xdut.fb)=$&half rise=$&fb_count td=$&ri_first
    end
  end
  let error_now = 1
  if ri_now > 0
    if fb_now > 0
      let error_now = fb_now - ri_now
    end
  end
  echo "injection by $&check s: fb - ri $&error_now s"
  let ready_to_start = 0
  if check > earliest
    if abs(error_now) <= 19.8p
      if abs(error_prior) <= 19.8p
        if abs(ri_now - ri_prior - 50n) < 1.5n
          let ready_to_start = 1
        end
      end
    end
  end
  if ready_to_start = 1
    let edge = check + 0.5n
    let edge_top = edge + 0.1n
    let edge_fall = edge + 4n
    let edge_end = edge + 4.1n
    set start_points = ( $start_points $&edge 0 $&edge_top $&vsupply $&edge_fall $&vsupply $&edge_end 0 )
    let edge = edge + 96.8n
    let edge_top = edge + 0.1n
    let edge_fall = edge + 4n
    let edge_end = edge + 4.1n
    set stop_points = ( $stop_points $&edge 0 $&edge_top $&vsupply $&edge_fall $&vsupply $&edge_end 0 )
    alter @vstart[pwl] = [ $start_points ]
    alter @vstop[pwl] = [ $stop_points ]
    let step_begin = check + 20n
    let step_end = check + 21n
    if conversion = 1
      let up_begin = step_begin
      let up_end = step_end
      alter @vdd[pwl] = [ 0 $&vsupply $&up_begin $&vsupply $&up_end $&vstepped 1 $&vstepped ]
    end
    if conversion = 2
      alter @vdd[pwl] = [ 0 $&vsupply $&up_begin $&vsupply $&up_end $&vstepped $&step_begin $&vstepped $&step_end $&vsupply 1 $&vsupply ]
    end
    let conversion = conversion + 1
    let earliest = check + 149n
    if conversion = 3
      break
    end
  end
  let ri_prior = ri_now
  let error_prior = error_now
  let check = check + 50n
  delete all
  stop when time > $&check
  resume
end

* end 1.5 ns after the third result, or 60 ns after the last stop
echo "$&conversion conversions placed"
if conversion = 3
  let last_stop = check + 0.5n + 96.8n
  let check = last_stop + 5n
  let ready_last = -1
  while check < last_stop + 61n
    delete all
    stop when time > $&check
    resume
    let ready_last = -1
    meas tran ready_last when v(ready)=$&half rise=last
    if ready_last > last_stop
      break
    end
    let check = check + 5n
  end
  if ready_last > last_stop
    let check = ready_last + 1.5n
    delete all
    stop when time > $&check
    resume
  end
end
wrdata supply_wave.txt v(xdut.fb) v(xdut.ri) v(start) v(xdut.vctrl) v(xdut.arm_start)
echo 96.8e-9 96.8e-9 96.8e-9 > intervals.txt
echo > codes.txt
let first_start = -1
if conversion > 0
  meas tran first_start when v(start)=$&half rise=1
end
if first_start > 0
  foreach n 1 2 3
    let ready_time = -1
    meas tran ready_time when v(ready)=$&half rise=$n td=$&first_start
    if ready_time > 0
      let sample = ready_time + 1n
      let code = 0
      let weight = 1
      foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
        let bit = -1
        meas tran bit find v(code$k) at=$&sample
        if bit > half
          let code = code + weight
        end
        let weight = weight * 2
      end
      echo $&ready_time $&code >> codes.txt
    end
  end
end
rusage all
.endc
.end
