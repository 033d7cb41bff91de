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
* The reference edges cross mid-rail at 15 ns + k 50 ns. A start is scored only after two injections in
* band, the third injection at the earliest, so a start at lock converts from 170 ns. From the preset the
* loop core came within 250 ps of ri within eight cycles at every pair (loop runs of 2026-12-21 15:15), so a
* start from the preset converts from 470 ns at the latest, and from 5 ns after the reference edge whose
* injection is the second in a row within 20 ps if that comes earlier (see the run below).
.param tenable = 10n tref = 14.5n
.param tfirst = {start_voltage > 0 ? 170n : 470n}
.param tend = {tfirst+580n}
vp_tfirst p_tfirst 0 {tfirst * 1e9}
vp_tenable p_tenable 0 {tenable * 1e9}

* supply, reference, enable and test mode
vdd vdd 0 {vdd}
vref ref_in 0 pulse(0 {vdd} {tref} 1n 1n 24n 50n)
rref ref_in ref 50
ven en_in 0 pwl(0 0 {tenable} 0 {tenable+0.1n} {vdd})
ren en_in enable 50
vtm tm_in 0 0
rtm tm_in test_mode 50

* start and stop from 50 ohm sources with 100 ps edges
* Each start comes 52 ns after the last stop, once the logic has given its result and re-armed both
* channels (about 47 ns). The intervals are 5.0, 7.9, 13.7, 27.3, 66.1 and 160.0 ns. The run below moves
* both sources earlier, unchanged but for tfirst, where the loop shows its lock before tfirst.
vstart start_in 0 pwl(0 0 {tfirst+0.0n} 0 {tfirst+0.1n} {vdd} {tfirst+4.0n} {vdd} {tfirst+4.1n} 0 {tfirst+57.0n} 0 {tfirst+57.1n} {vdd} {tfirst+61.0n} {vdd} {tfirst+61.1n} 0 {tfirst+116.9n} 0 {tfirst+117.0n} {vdd} {tfirst+120.9n} {vdd} {tfirst+121.0n} 0 {tfirst+182.6n} 0 {tfirst+182.7n} {vdd} {tfirst+186.6n} {vdd} {tfirst+186.7n} 0 {tfirst+261.9n} 0 {tfirst+262.0n} {vdd} {tfirst+265.9n} {vdd} {tfirst+266.0n} 0 {tfirst+380.0n} 0 {tfirst+380.1n} {vdd} {tfirst+384.0n} {vdd} {tfirst+384.1n} 0)
rstart start_in start 50
vstop stop_in 0 pwl(0 0 {tfirst+5.0n} 0 {tfirst+5.1n} {vdd} {tfirst+9.0n} {vdd} {tfirst+9.1n} 0 {tfirst+64.9n} 0 {tfirst+65.0n} {vdd} {tfirst+68.9n} {vdd} {tfirst+69.0n} 0 {tfirst+130.6n} 0 {tfirst+130.7n} {vdd} {tfirst+134.6n} {vdd} {tfirst+134.7n} 0 {tfirst+209.9n} 0 {tfirst+210.0n} {vdd} {tfirst+213.9n} {vdd} {tfirst+214.0n} 0 {tfirst+328.0n} 0 {tfirst+328.1n} {vdd} {tfirst+332.0n} {vdd} {tfirst+332.1n} 0 {tfirst+540.0n} 0 {tfirst+540.1n} {vdd} {tfirst+544.0n} {vdd} {tfirst+544.1n} 0)
rstop stop_in stop 50

* tester load on the test pad
cpad atest 0 10p

xdut ref start stop enable test_mode atest code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12 code13 code14 code15 ready overflow vdd 0 zamtofstamp

.options klu bypass=1 noinit
.tran 20p {tend} 0 100p
.control
set wr_singlescale
set wr_vecnames

* main run
save v(vdd) i(vdd) v(ready) v(start) v(xdut.fb) v(xdut.ri) v(xdut.vctrl) v(xdut.arm_start) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(code10) v(code11) v(code12) v(code13) v(code14) v(code15) @m.xdut.xlogic.xck0b.xp.msky130_fd_pr__pfet_01v8[id] @m.xdut.xlogic.xload_ph0.xp.msky130_fd_pr__pfet_01v8[id] @m.xdut.xlogic.xck4b.xp.msky130_fd_pr__pfet_01v8[id] @m.xdut.xlogic.xck4c.xp.msky130_fd_pr__pfet_01v8[id] @m.xdut.xlogic.xload_ph4.xp.msky130_fd_pr__pfet_01v8[id] v(p_tfirst) v(p_tenable)

* first start once the loop shows its lock
* The run pauses 3 ns after each reference edge from the second on and reads the injection that edge made,
* counting ri's rises from enable, as the loop bench does. Once two injections in a row lie within 20 ps
* (read as 19.8 ps, see the loop bench), the first start moves to 5 ns after that edge, if that is before
* tfirst, and the run ends 580 ns after it.
stop when time > 1n
run
let tfirst_now = v(p_tfirst)[0] * 1e-9
let t_enable = v(p_tenable)[0] * 1e-9
let check = 68n
let in_band = 0
let injections = 0
let ri_first = -1
let ri_last = -1
while check < tfirst_now - 2n
  delete all
  stop when time > $&check
  resume
  let half = v(vdd)[0] / 2
  let vs = 2 * half
  let ri_now = -1
  let fb_now = -1
  let searching = 1
  while searching > 0
    let next_count = injections + 1
    let ri_next = -1
    meas tran ri_next when v(xdut.ri)=$&half rise=$&next_count td=$&t_enable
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
  if abs(error_now) <= 19.8p
    let in_band = in_band + 1
  else
    let in_band = 0
  end
  echo "injection by $&check s: fb - ri $&error_now s, $&in_band in band"
  if in_band >= 2
    let tfirst_now = check + 2n
    let a0 = tfirst_now
    let a1 = a0 + 57.0n
    let a2 = a0 + 116.9n
    let a3 = a0 + 182.6n
    let a4 = a0 + 261.9n
    let a5 = a0 + 380.0n
    let b0 = a0 + 5.0n
    let b1 = a0 + 64.9n
    let b2 = a0 + 130.6n
    let b3 = a0 + 209.9n
    let b4 = a0 + 328.0n
    let b5 = a0 + 540.0n
    let a0r = a0 + 0.1n
    let a0f = a0 + 4.0n
    let a0e = a0 + 4.1n
    let a1r = a1 + 0.1n
    let a1f = a1 + 4.0n
    let a1e = a1 + 4.1n
    let a2r = a2 + 0.1n
    let a2f = a2 + 4.0n
    let a2e = a2 + 4.1n
    let a3r = a3 + 0.1n
    let a3f = a3 + 4.0n
    let a3e = a3 + 4.1n
    let a4r = a4 + 0.1n
    let a4f = a4 + 4.0n
    let a4e = a4 + 4.1n
    let a5r = a5 + 0.1n
    let a5f = a5 + 4.0n
    let a5e = a5 + 4.1n
    let b0r = b0 + 0.1n
    let b0f = b0 + 4.0n
    let b0e = b0 + 4.1n
    let b1r = b1 + 0.1n
    let b1f = b1 + 4.0n
    let b1e = b1 + 4.1n
    let b2r = b2 + 0.1n
    let b2f = b2 + 4.0n
    let b2e = b2 + 4.1n
    let b3r = b3 + 0.1n
    let b3f = b3 + 4.0n
    let b3e = b3 + 4.1n
    let b4r = b4 + 0.1n
    let b4f = b4 + 4.0n
    let b4e = b4 + 4.1n
    let b5r = b5 + 0.1n
    let b5f = b5 + 4.0n
    let b5e = b5 + 4.1n
    alter @vstart[pwl] = [ 0 0 $&a0 0 $&a0r $&vs $&a0f $&vs $&a0e 0 $&a1 0 $&a1r $&vs $&a1f $&vs $&a1e 0 $&a2 0 $&a2r $&vs $&a2f $&vs $&a2e 0 $&a3 0 $&a3r $&vs $&a3f $&vs $&a3e 0 $&a4 0 $&a4r $&vs $&a4f $&vs $&a4e 0 $&a5 0 $&a5r $&vs $&a5f $&vs $&a5e 0 ]
    alter @vstop[pwl] = [ 0 0 $&b0 0 $&b0r $&vs $&b0f $&vs $&b0e 0 $&b1 0 $&b1r $&vs $&b1f $&vs $&b1e 0 $&b2 0 $&b2r $&vs $&b2f $&vs $&b2e 0 $&b3 0 $&b3r $&vs $&b3f $&vs $&b3e 0 $&b4 0 $&b4r $&vs $&b4f $&vs $&b4e 0 $&b5 0 $&b5r $&vs $&b5f $&vs $&b5e 0 ]
    echo "first start moved to $&tfirst_now s"
    break
  end
  let check = check + 50n
end
let tend_now = tfirst_now + 580n
delete all
stop when time > $&tend_now
resume
wrdata convert_wave.txt v(xdut.fb) v(xdut.ri) v(start) v(xdut.vctrl) v(xdut.arm_start)

* offset of the code at tt: the mean error of the six codes of the convert run at tt of 2026-12-21 03:19
* (build/h4/convert_tt2, commit 7299b70), 13.02 ps
* Only one of that run's six starts was within 20 ps, because the loop settled with fb about 24 ps after ri.
let offset = 13.02e-12
let vsupply = v(vdd)[0]
let half = vsupply / 2
echo 5.0e-9 7.9e-9 13.7e-9 27.3e-9 66.1e-9 160.0e-9 > intervals.txt
echo $&offset > convert_setup.txt
echo > codes.txt
let first_start = -1
meas tran first_start when v(start)=$&half rise=1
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
