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

* from the preset
* The transient starts from the operating point with enable low, where the preset holds vctrl, and the
* converter is enabled at 20 ns. A lock-voltage search in the deck would need a transient before the main
* one, and after any earlier transient the logic in d_cosim leaves arm_start low, so no conversion starts.

* three conversions of the same 96.8 ns interval, each started 3 ns after a reference edge, so its stop falls
* in lap 15 of the next cycle, where a change of line speed has built up for a whole cycle
* The unstepped twin starts at 490.5 ns, nine cycles after the first injection. The second conversion gets
* a +20 mV step 20 ns after its start at 640.5 ns, held, and the third starts four cycles after that step,
* at 840.5 ns, with the supply still 20 mV up, and gets a -20 mV step back 20 ns after its start.
vdd vdd 0 pwl(0 {vdd} 660.5n {vdd} 661.5n {vdd + 0.02} 860.5n {vdd + 0.02} 861.5n {vdd})

* reference, enable and test mode
vref ref_in 0 pulse(0 {vdd} 37n 1n 1n 24n 50n)
rref ref_in ref 50
ven en_in 0 pwl(0 0 20n 0 20.1n {vdd})
ren en_in enable 50
vtm tm_in 0 0
rtm tm_in test_mode 50

* start and stop from 50 ohm sources with 100 ps edges
vstart start_in 0 pwl(0 0 490.5n 0 490.6n {vdd} 494.5n {vdd} 494.6n 0 640.5n 0 640.6n {vdd} 644.5n {vdd} 644.6n 0 840.5n 0 840.6n {vdd} 844.5n {vdd} 844.6n 0)
rstart start_in start 50
vstop stop_in 0 pwl(0 0 587.3n 0 587.4n {vdd} 591.3n {vdd} 591.4n 0 737.3n 0 737.4n {vdd} 741.3n {vdd} 741.4n 0 937.3n 0 937.4n {vdd} 941.3n {vdd} 941.4n 0)
rstop stop_in stop 50
cpad atest 0 10p

xdut ref start stop enable test_mode atest code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12 code13 code14 code15 ready overflow vdd 0 zamtofstamp

.options klu bypass=1 noinit
.tran 20p 1000n 0 100p
.control
set wr_singlescale
set wr_vecnames

* main run
save v(vdd) v(ready) v(start) v(xdut.fb) v(xdut.ri) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(code10) v(code11) v(code12) v(code13) v(code14) v(code15)
run
wrdata supply_wave.txt v(xdut.fb) v(xdut.ri) v(start)
let half = v(vdd)[0] / 2
echo 96.8e-9 96.8e-9 96.8e-9 > intervals.txt
echo > codes.txt
foreach n 1 2 3
  let ready_time = -1
  meas tran ready_time when v(ready)=$&half rise=$n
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
