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
* The reference edges cross mid-rail at 15 ns + k 50 ns. The unstepped twin starts at 368 ns, seven cycles
* after the first injection, because the line's bias takes the first cycles to settle once the line runs (at
* ff the first cycle came 5 ns fast from the lock voltage). The second conversion starts at 518 ns and gets a
* +20 mV step 20 ns after its start, held. The
* third starts relock cycles after the second, with the supply still 20 mV up, once the loop has settled to
* the step, and gets a -20 mV step back 20 ns after its start, held to the end.
.param tenable = 10n tref = 14.5n relock = 6
.param tsecond = 518n tthird = {tsecond + relock * 50n}
.param tend = {tthird + 140n}
vdd vdd 0 pwl(0 {vdd} {tsecond + 19.5n} {vdd} {tsecond + 20.5n} {vdd + 0.02} {tthird + 19.5n} {vdd + 0.02} {tthird + 20.5n} {vdd})

* reference, enable and test mode
vref ref_in 0 pulse(0 {vdd} {tref} 1n 1n 24n 50n)
rref ref_in ref 50
ven en_in 0 pwl(0 0 {tenable} 0 {tenable + 0.1n} {vdd})
ren en_in enable 50
vtm tm_in 0 0
rtm tm_in test_mode 50

* start and stop from 50 ohm sources with 100 ps edges
vstart start_in 0 pwl(0 0 368n 0 368.1n {vdd} 372n {vdd} 372.1n 0 {tsecond} 0 {tsecond + 0.1n} {vdd} {tsecond + 4n} {vdd} {tsecond + 4.1n} 0 {tthird} 0 {tthird + 0.1n} {vdd} {tthird + 4n} {vdd} {tthird + 4.1n} 0)
rstart start_in start 50
vstop stop_in 0 pwl(0 0 464.8n 0 464.9n {vdd} 468.8n {vdd} 468.9n 0 {tsecond + 96.8n} 0 {tsecond + 96.9n} {vdd} {tsecond + 100.8n} {vdd} {tsecond + 100.9n} 0 {tthird + 96.8n} 0 {tthird + 96.9n} {vdd} {tthird + 100.8n} {vdd} {tthird + 100.9n} 0)
rstop stop_in stop 50
cpad atest 0 10p

xdut ref start stop enable test_mode atest code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12 code13 code14 code15 ready overflow vdd 0 zamtofstamp

.options klu bypass=1 noinit
.tran 20p {tend} 0 100p
.control
set wr_singlescale
set wr_vecnames

* main run
save v(vdd) v(ready) v(start) v(xdut.fb) v(xdut.ri) v(xdut.vctrl) v(xdut.arm_start) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(code10) v(code11) v(code12) v(code13) v(code14) v(code15)
run
wrdata supply_wave.txt v(xdut.fb) v(xdut.ri) v(start) v(xdut.vctrl) v(xdut.arm_start)
let half = v(vdd)[0] / 2
echo 96.8e-9 96.8e-9 96.8e-9 > intervals.txt
echo > codes.txt
let first_start = -1
meas tran first_start when v(start)=$&half rise=1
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
rusage all
.endc
.end
