* supply_step: result shift for 20 mV supply steps during conversions, from near lock
.include $ROOT/spice/ref_buffer.sp
.include $ROOT/spice/inject.sp
.include $ROOT/spice/pfd.sp
.include $ROOT/spice/recycling_line.sp
.include $ROOT/spice/charge_pump.sp
.include $ROOT/spice/loop_core.sp
.include $ROOT/spice/logic_io.sp
.include $ROOT/spice/hit_channel.sp
.include $ROOT/spice/zamtofstamp.sp

* near-lock control voltage at tt
.param vnear = 0.89

* supply with +20 mV and -20 mV steps 20 ns after the stepped starts
vdd vdd 0 pwl(0 {vdd} 362.000n {vdd} 363.000n {vdd+0.02} 505.000n {vdd+0.02} 506.000n {vdd} 562.000n {vdd} 563.000n {vdd-0.02} 705.000n {vdd-0.02} 706.000n {vdd})

* reference, enable and test mode
vref ref_in 0 pulse(0 {vdd} 37n 1n 1n 24n 50n)
rref ref_in ref 50
ven en_in 0 pwl(0 0 5n 0 5.1n {vdd})
ren en_in enable 50
vtm tm_in 0 0
rtm tm_in test_mode 50

* one interval without a step, with +20 mV and with -20 mV; its stop falls in the last lap of the third cycle after the step, where the error of a late restart has grown longest
vstart start_in 0 pwl(0 0 142.000n 0 142.100n {vdd} 152.000n {vdd} 152.100n 0 342.000n 0 342.100n {vdd} 352.000n {vdd} 352.100n 0 542.000n 0 542.100n {vdd} 552.000n {vdd} 552.100n 0)
rstart start_in start 50
vstop stop_in 0 pwl(0 0 285.000n 0 285.100n {vdd} 295.000n {vdd} 295.100n 0 485.000n 0 485.100n {vdd} 495.000n {vdd} 495.100n 0 685.000n 0 685.100n {vdd} 695.000n {vdd} 695.100n 0)
rstop stop_in stop 50
cpad atest 0 10p

xdut ref start stop enable test_mode atest code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12 code13 code14 code15 ready overflow vdd 0 zamtofstamp

.ic v(xdut.vctrl)={vnear}
.options klu bypass=1
.save v(ready) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(code10) v(code11) v(code12) v(code13) v(code14) v(code15)
.tran 20p 745n 0 100p
.control
run
let half = 0.9
echo 143e-9 143e-9 143e-9 > intervals.txt
foreach n 1 2 3
  meas tran ready$n when v(ready)=$&half rise=$n
  let sample = ready$n + 1n
  let code = 0
  let weight = 1
  foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    meas tran bit find v(code$k) at=$&sample
    if bit > half
      let code = code + weight
    end
    let weight = weight * 2
  end
  echo $&code >> codes.txt
end
.endc
.end
