* testmode: pad against vctrl and relock, test mode entered once the loop has shown lock
.include $ROOT/spice/ref_buffer.sp
.include $ROOT/spice/inject.sp
.include $ROOT/spice/pfd.sp
.include $ROOT/spice/recycling_line.sp
.include $ROOT/spice/charge_pump.sp
.include $ROOT/spice/loop_core.sp
.include $ROOT/spice/logic_io.sp

* start at the corner's lock voltage, with the pad at a rail
* Switches hold vctrl at the corner's lock voltage and the pad at vdd (padrail = 1), the rail farther from
* the lock voltage at every corner, or at vss (padrail = 0), while enable is low, and open 0.1 ns after
* enable rises. Enable stays low for 10 ns because the operating point leaves the line and the ri flip-flop
* near mid-rail.
.include $ROOT/benches/lock_voltage.sp
.param tenable = 10n tref = 14.5n padrail = 1
vp_tenable p_tenable 0 {tenable * 1e9}
vforce force 0 {vlock}
vpadrail padrail 0 {padrail * vdd}
vhold hold 0 pwl(0 1 {tenable + 0.1n} 1 {tenable + 0.2n} 0)
shold vctrl force hold 0 hold_switch
shold_pad atest padrail hold 0 hold_switch
.model hold_switch sw vt=0.5 vh=0 ron=1 roff=1e15

* supply, reference, enable and test mode; the reference edges cross mid-rail at 15 ns + k 50 ns
* Test mode stays off here and is switched by the run below, half a cycle after an injection.
vdd vdd 0 {vdd}
vref ref_in 0 pulse(0 {vdd} {tref} 1n 1n 24n 50n)
rref ref_in ref 50
ven en_in 0 pwl(0 0 {tenable} 0 {tenable + 0.1n} {vdd})
ren en_in enable 50
vtm tm_in 0 pwl(0 0 1 0)
rtm tm_in test_mode 50
vlow low 0 0

* the loop, the test mux and the logic
xcore ref enable last_lap vctrl vbuf fb ri ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 ph0b ph4b vdd 0 loop_core
xmux vctrl vbuf atest tm_pre tm_con vdd 0 test_mux
xlogic vdd 0 ph0 ph4 ph0b ph4b enable test_mode low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low last_lap arm_start arm_stop code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12 code13 code14 code15 ready overflow tm_pre tm_con logic_io

* pad: tester load and the pad's junctions
cpad atest 0 10p
xpad_n 0 atest sky130_fd_pr__diode_pw2nd_05v5 area=4 perim=8
xpad_p atest vdd sky130_fd_pr__diode_pd2nw_05v5 area=4 perim=8

.options klu bypass=1 noinit
.tran 20p 6.2u 0 100p
.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(fb) v(ri) v(enable) v(test_mode) v(tm_con) v(vctrl) v(atest) v(p_tenable)

* lock, test mode on, test mode off
* The run pauses 3 ns after each reference edge from the second on and reads the injection it made. Each
* stage ends once ten injections in a row lie within 20 ps, and test mode is switched 22 ns later, half a
* cycle after that injection. In test mode only the injections after vctrl is connected to the pad count.
* A relock stage that shows no lock within 2 us, the row's limit, ends the run, and so does a first stage
* that shows none within 1 us of its start at the corner's lock voltage, where no figure is read. The run
* reads the band as 19.8 ps, because its measurements and the script's interpolate differently by a few
* hundredths of a picosecond, and at ss a reading of -20.00 ps here was -20.01 ps in the script. ri's rises
* count from enable, because at tt and ss the operating point leaves ri just below mid-rail and its first
* rise after time zero is no injection.
let check = 68n
let stage = 0
let stage_start = 10n
let in_band = 0
let ri_first = -1
let ri_last = -1
let injections = 0
let test_on = 0
let finished = 0
stop when time > $&check
run
let half = v(vdd)[0]/2
let t_enable = v(p_tenable)[0] * 1e-9
let vsupply = v(vdd)[0]
while check < 6.2u
  let ri_now = -1
  let fb_now = -1
  let searching = 1
  while searching > 0
    let next_count = injections + 1
    let ri_next = -1
    meas tran ri_next when v(ri)=$&half rise=$&next_count td=$&t_enable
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
  let connected = 1
  if stage = 1
    let connected = v(tm_con)[length(time) - 1] > half
  end
  if abs(error_now) <= 19.8p
    if connected
      let in_band = in_band + 1
    end
  else
    let in_band = 0
  end
  echo "stage $&stage, injection by $&check s: fb - ri $&error_now s, $&in_band in band"
  if in_band >= 10
    let in_band = 0
    let stage_start = check + 22n
    if stage = 0
      let test_on = stage_start
      let test_on_end = test_on + 0.1n
      alter @vtm[pwl] = [ 0 0 $&test_on 0 $&test_on_end $&vsupply ]
    end
    if stage = 1
      let test_off = stage_start
      let test_off_end = test_off + 0.1n
      alter @vtm[pwl] = [ 0 0 $&test_on 0 $&test_on_end $&vsupply $&test_off $&vsupply $&test_off_end 0 ]
    end
    if stage = 2
      let finished = 1
      break
    end
    let stage = stage + 1
  end
  let stage_limit = 2u
  if stage = 0
    let stage_limit = 1u
  end
  if check - stage_start > stage_limit
    echo "stage $&stage shows no lock within $&stage_limit s"
    break
  end
  let check = check + 50n
  delete all
  stop when time > $&check
  resume
end
wrdata testmode_wave.txt v(fb) v(ri) v(enable) v(test_mode) v(tm_con) v(vctrl) v(atest)
rusage all
.endc
.end
