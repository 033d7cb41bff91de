* convert: the whole converter, six intervals from 5 to 160 ns in one run
.include $ROOT/spice/ref_buffer.sp
.include $ROOT/spice/inject.sp
.include $ROOT/spice/pfd.sp
.include $ROOT/spice/recycling_line.sp
.include $ROOT/spice/charge_pump.sp
.include $ROOT/spice/loop_core.sp
.include $ROOT/spice/logic_io.sp
.include $ROOT/spice/hit_channel.sp
.include $ROOT/spice/zamtofstamp.sp

* start of the loop
* At tt the loop starts from the preset. At ss and ff it starts at the corner's lock voltage, so that the run
* does not spend its time acquiring. A lock-voltage search in the deck would need a transient before the main
* one, and after any earlier transient the logic in d_cosim leaves arm_start low. A switch therefore holds
* vctrl at start_voltage while enable is low and opens 0.1 ns after enable rises, once the preset has let go.
* The switch stands in for .ic, which cannot be made to depend on the corner: ngspice stops with a fatal error
* on .if with the kit's models. Enable stays low for 10 ns because the operating point leaves the line and
* the ri flip-flop near mid-rail, and a start at once lets the line run before the first injection.
.include $ROOT/benches/lock_voltage.sp
.param start_voltage = {abs(process_shift) < 0.5 ? 0 : vlock}
vforce force 0 {start_voltage}
vhold hold 0 pwl(0 {start_voltage > 0 ? 1 : 0} {tenable + 0.1n} {start_voltage > 0 ? 1 : 0} {tenable + 0.2n} 0)
shold xdut.vctrl force hold 0 hold_switch
.model hold_switch sw vt=0.5 vh=0 ron=1 roff=1e15

* timeline
* The reference edges cross mid-rail at 15 ns + k 50 ns. Test mode stays low, and the run below places the
* hits.
.param tenable = 10n tref = 14.5n

* supply, reference, enable and test mode
vdd vdd 0 {vdd}
vref ref_in 0 pulse(0 {vdd} {tref} 1n 1n 24n 50n)
rref ref_in ref 50
ven en_in 0 pwl(0 0 {tenable} 0 {tenable+0.1n} {vdd})
ren en_in enable 50
vtm tm_in 0 0
rtm tm_in test_mode 50

* start and stop from 50 ohm sources with 100 ps edges
vstart start_in 0 pwl(0 0 1 0)
rstart start_in start 50
vstop stop_in 0 pwl(0 0 1 0)
rstop stop_in stop 50

* tester load on the test pad
cpad atest 0 10p

xdut ref start stop enable test_mode atest code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12 code13 code14 code15 ready overflow vdd 0 zamtofstamp

.options klu bypass=1 noinit
.tran 20p 2.1u 0 100p
.control
set wr_singlescale
set wr_vecnames
save v(vdd) i(vdd) v(ready) v(start) v(xdut.fb) v(xdut.ri) v(xdut.vctrl) v(xdut.arm_start) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(code10) v(code11) v(code12) v(code13) v(code14) v(code15) @m.xdut.xlogic.xck0b.xp.msky130_fd_pr__pfet_01v8[id] @m.xdut.xlogic.xload_ph0.xp.msky130_fd_pr__pfet_01v8[id] @m.xdut.xlogic.xck4b.xp.msky130_fd_pr__pfet_01v8[id] @m.xdut.xlogic.xck4c.xp.msky130_fd_pr__pfet_01v8[id] @m.xdut.xlogic.xload_ph4.xp.msky130_fd_pr__pfet_01v8[id]

* six conversions, each from a shown lock
* The run pauses 3 ns after each reference edge from the second on and reads the injection it made. A
* conversion starts once the last two injections lie within 20 ps, at its own phase of the reference, and
* no earlier than 52 ns after the last stop, once the logic has given its result and re-armed both channels
* (about 47 ns). The intervals are 5.0, 7.9, 13.7, 27.3, 66.1 and 160.0 ns, started 5, 12, 21.9, 37.6, 16.9
* and 35 ns after a reference edge, so a loop that stays in lock converts them back to back. No conversion
* starts after 1.8 us, which bounds the run's time. The run reads the band as 19.8 ps, so that the script,
* which interpolates differently, agrees with every start placed.
let check = 68n
let ri_prior = 0
let error_prior = 1
let ri_first = -1
let ri_last = -1
let injections = 0
let conversion = 0
let earliest = 0
compose intervals values 5n 7.9n 13.7n 27.3n 66.1n 160n
compose phases values 5n 12n 21.9n 37.6n 16.9n 35n
set start_points = ( 0 0 )
set stop_points = ( 0 0 )
stop when time > $&check
run
let vsupply = v(vdd)[0]
let half = vsupply / 2
while check < 1.8u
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
  let edge = check - 3n + phases[conversion]
  let ready_to_start = 0
  if edge >= earliest
    if abs(error_now) <= 19.8p
      if abs(error_prior) <= 19.8p
        if abs(ri_now - ri_prior - 50n) < 1.5n
          let ready_to_start = 1
        end
      end
    end
  end
  if ready_to_start = 1
    let edge_top = edge + 0.1n
    let edge_fall = edge + 4n
    let edge_end = edge + 4.1n
    set start_points = ( $start_points $&edge 0 $&edge_top $&vsupply $&edge_fall $&vsupply $&edge_end 0 )
    let last_stop = edge + intervals[conversion]
    let edge_top = last_stop + 0.1n
    let edge_fall = last_stop + 4n
    let edge_end = last_stop + 4.1n
    set stop_points = ( $stop_points $&last_stop 0 $&edge_top $&vsupply $&edge_fall $&vsupply $&edge_end 0 )
    alter @vstart[pwl] = [ $start_points ]
    alter @vstop[pwl] = [ $stop_points ]
    let conversion = conversion + 1
    let earliest = last_stop + 51.9n
    if conversion = 6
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

* end 1.5 ns after the sixth result, or 60 ns after the last stop
echo "$&conversion conversions placed"
echo > codes.txt
if conversion = 6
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
wrdata convert_wave.txt v(xdut.fb) v(xdut.ri) v(start) v(xdut.vctrl) v(xdut.arm_start)

* offset of the code at tt: the mean error of the six codes of the convert run at tt of 2026-12-21 03:19
* (build/h4/convert_tt2, commit 7299b70), 13.02 ps
* Only one of that run's six starts was within 20 ps, because the loop settled with fb about 24 ps after ri.
let offset = 13.02e-12
echo 5.0e-9 7.9e-9 13.7e-9 27.3e-9 66.1e-9 160.0e-9 > intervals.txt
echo $&offset > convert_setup.txt
let first_start = -1
if conversion > 0
  meas tran first_start when v(start)=$&half rise=1
end
if first_start > 0
  foreach n 1 2 3 4 5 6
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

* supply power from the first start to the end of the run, less the logic's clock-tree model, which the
* flow's power counts
* The model's five stages draw from vdd through their pfets only, and ngspice gives a pfet's id as the
* current from its source to its drain.
let last = time[length(time) - 1]
if first_start > 0
  let supply_current = 1
  meas tran supply_current avg i(vdd) from=$&first_start to=$&last
  let tree = 0
  let drain = 1
  meas tran drain avg @m.xdut.xlogic.xck0b.xp.msky130_fd_pr__pfet_01v8[id] from=$&first_start to=$&last
  let tree = tree + drain
  let drain = 1
  meas tran drain avg @m.xdut.xlogic.xload_ph0.xp.msky130_fd_pr__pfet_01v8[id] from=$&first_start to=$&last
  let tree = tree + drain
  let drain = 1
  meas tran drain avg @m.xdut.xlogic.xck4b.xp.msky130_fd_pr__pfet_01v8[id] from=$&first_start to=$&last
  let tree = tree + drain
  let drain = 1
  meas tran drain avg @m.xdut.xlogic.xck4c.xp.msky130_fd_pr__pfet_01v8[id] from=$&first_start to=$&last
  let tree = tree + drain
  let drain = 1
  meas tran drain avg @m.xdut.xlogic.xload_ph4.xp.msky130_fd_pr__pfet_01v8[id] from=$&first_start to=$&last
  let tree = tree + drain
  if supply_current < 0
    let clock_tree_mw = tree * vsupply * 1e3
    let power_mw = (-supply_current - tree) * vsupply * 1e3
    print clock_tree_mw power_mw
  end
end
rusage all
.endc
.end
