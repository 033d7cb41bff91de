* convert: the whole converter from the preset, six intervals from 5 to 160 ns in one run
* included levels
.include $ROOT/spice/ref_buffer.sp
.include $ROOT/spice/inject.sp
.include $ROOT/spice/pfd.sp
.include $ROOT/spice/recycling_line.sp
.include $ROOT/spice/charge_pump.sp
.include $ROOT/spice/loop_core.sp
.include $ROOT/spice/logic_io.sp
.include $ROOT/spice/hit_channel.sp
.include $ROOT/spice/zamtofstamp.sp

* supply, reference, enable after the preset has held vctrl for 20 ns
vdd vdd 0 {vdd}
vref ref_in 0 pulse(0 {vdd} 37n 1n 1n 24n 50n)
rref ref_in ref 50
ven en_in 0 pwl(0 0 20n 0 20.1n {vdd})
ren en_in enable 50
vtm tm_in 0 0
rtm tm_in test_mode 50

* start and stop from 50 ohm sources with 100 ps edges; the first start at 400 ns, once the loop has settled
* from the preset (within 12 ps by 390 ns in a loop run at tt), each later start 55 ns after the last stop,
* once the logic has given its result and re-armed both channels
vstart start_in 0 pwl(0 0 400.0n 0 400.1n {vdd} 404.0n {vdd} 404.1n 0 460.0n 0 460.1n {vdd} 464.0n {vdd} 464.1n 0 522.9n 0 523.0n {vdd} 526.9n {vdd} 527.0n 0 591.6n 0 591.7n {vdd} 595.6n {vdd} 595.7n 0 673.9n 0 674.0n {vdd} 677.9n {vdd} 678.0n 0 795.0n 0 795.1n {vdd} 799.0n {vdd} 799.1n 0)
rstart start_in start 50
vstop stop_in 0 pwl(0 0 405.0n 0 405.1n {vdd} 409.0n {vdd} 409.1n 0 467.9n 0 468.0n {vdd} 471.9n {vdd} 472.0n 0 536.6n 0 536.7n {vdd} 540.6n {vdd} 540.7n 0 618.9n 0 619.0n {vdd} 622.9n {vdd} 623.0n 0 740.0n 0 740.1n {vdd} 744.0n {vdd} 744.1n 0 955.0n 0 955.1n {vdd} 959.0n {vdd} 959.1n 0)
rstop stop_in stop 50

* tester load on the test pad
cpad atest 0 10p

xdut ref start stop enable test_mode atest code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12 code13 code14 code15 ready overflow vdd 0 zamtofstamp

* vctrl starts at the preset's own settled voltage (make preset: 1.017 V tt, 1.098 V ss, 0.881 V ff),
* which saves the 20 pF charge from 0 V that the loop bench already covers
.param vpreset = {vdd < 1.7 ? 1.098 : (vdd < 1.9 ? 1.017 : 0.881)}
.ic v(xdut.vctrl)={vpreset}
.options klu bypass=1
.save v(vdd) v(ready) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(code10) v(code11) v(code12) v(code13) v(code14) v(code15) i(vdd)
.tran 20p 1000n 0 100p
.control
run
* offset of the code at tt: the mean error of the six codes in the clean-clone .ci/run of 2026-12-20 14:31
* (commit 073e1a1, convert at tt), 21.16 ps
let offset = 21.16e-12
meas tran vsupply find v(vdd) at=1n
let half = vsupply / 2
echo 5.0e-9 7.9e-9 13.7e-9 27.3e-9 66.1e-9 160.0e-9 > intervals.txt
echo $&offset > convert_setup.txt
foreach n 1 2 3 4 5 6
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
meas tran supply_current avg i(vdd) from=400n to=999n
let power_mw = -supply_current * vsupply * 1e3
print power_mw
.endc
.end
