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

* run modes
* The typical corner starts from the preset: the converter is enabled at 20 ns, once the operating point
* with enable low has put vctrl where the preset holds it, and converts from 400 ns. The ss and ff corners
* start at their own lock voltage, found by a free-ring search (search = 1, the converter unpowered) and a
* first loop cycle, and convert from 250 ns, four reference cycles after the first injection. The deck
* tells the corners apart by temperature, since it cannot see the process, and only tt runs at 27 C.
.param search = 0 vstart = 1.0 tenable = 20n tfirst = 400n
.param tend = {tfirst+600n}

* supply, reference, enable and test mode
vdd vdd 0 {vdd * (1 - search)}
vref ref_in 0 pulse(0 {vdd * (1 - search)} 37n 1n 1n 24n 50n)
rref ref_in ref 50
ven en_in 0 pwl(0 0 {tenable} 0 {tenable+0.1n} {vdd * (1 - search)})
ren en_in enable 50
vtm tm_in 0 0
rtm tm_in test_mode 50

* start and stop from 50 ohm sources with 100 ps edges
* Each start comes 55 ns after the last stop, once the logic has given its result and re-armed both
* channels. The intervals are 5.0, 7.9, 13.7, 27.3, 66.1 and 160.0 ns.
vstart start_in 0 pwl(0 0 {tfirst+0.0n} 0 {tfirst+0.1n} {vdd} {tfirst+4.0n} {vdd} {tfirst+4.1n} 0 {tfirst+60.0n} 0 {tfirst+60.1n} {vdd} {tfirst+64.0n} {vdd} {tfirst+64.1n} 0 {tfirst+122.9n} 0 {tfirst+123.0n} {vdd} {tfirst+126.9n} {vdd} {tfirst+127.0n} 0 {tfirst+191.6n} 0 {tfirst+191.7n} {vdd} {tfirst+195.6n} {vdd} {tfirst+195.7n} 0 {tfirst+273.9n} 0 {tfirst+274.0n} {vdd} {tfirst+277.9n} {vdd} {tfirst+278.0n} 0 {tfirst+395.0n} 0 {tfirst+395.1n} {vdd} {tfirst+399.0n} {vdd} {tfirst+399.1n} 0)
rstart start_in start 50
vstop stop_in 0 pwl(0 0 {tfirst+5.0n} 0 {tfirst+5.1n} {vdd} {tfirst+9.0n} {vdd} {tfirst+9.1n} 0 {tfirst+67.9n} 0 {tfirst+68.0n} {vdd} {tfirst+71.9n} {vdd} {tfirst+72.0n} 0 {tfirst+136.6n} 0 {tfirst+136.7n} {vdd} {tfirst+140.6n} {vdd} {tfirst+140.7n} 0 {tfirst+218.9n} 0 {tfirst+219.0n} {vdd} {tfirst+222.9n} {vdd} {tfirst+223.0n} 0 {tfirst+340.0n} 0 {tfirst+340.1n} {vdd} {tfirst+344.0n} {vdd} {tfirst+344.1n} 0 {tfirst+555.0n} 0 {tfirst+555.1n} {vdd} {tfirst+559.0n} {vdd} {tfirst+559.1n} 0)
rstop stop_in stop 50

* tester load on the test pad
cpad atest 0 10p

xdut ref start stop enable test_mode atest code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12 code13 code14 code15 ready overflow vdd 0 zamtofstamp

* temperature probe, read once by the control section
btemp celsius 0 v=temper

* lock-voltage search ring
* The line's own block on its own bias, started by a select pulse that hands element 0 from a static
* input to the feedback. Only ports are used, so the search follows a redesigned line.
vring vring 0 {vdd * search}
vkick kick_in 0 pwl(0 {vdd * search} 2n {vdd * search} 2.1n 0)
rkick kick_in kick 50
vkickb kickb_in 0 pwl(0 0 2n 0 2.1n {vdd * search})
rkickb kickb_in kickb 50
vsearch vsearch 0 0.9
xsearch_bias vsearch search_vbn search_vbp vring 0 delay_bias
xsearch_line vring 0 kick kickb search_vbn search_vbp sph0 sph1 sph2 sph3 sph4 sph5 sph6 sph7 sph8 sph9 sph10 sph11 sph12 sph13 sph14 sph15 sfb vring 0 recycling_line

.ic v(xdut.vctrl)={vstart * (1 - search)}
.options klu bypass=1 noinit
.tran 20p {tend} 0 100p
.control
set wr_singlescale
set wr_vecnames

* the corner's start: the preset at 27 C, else the lock voltage
* Vectors made after an analysis belong to its plot and vanish with the next one, so the values that must
* last are kept in the constants plot.
op
let preset_level = v(xdut.vctrl)
let temperature = v(celsius)
set preset_level = "$&preset_level"
set temperature = "$&temperature"
setplot const
let room = 0
if abs($temperature - 27) < 1
  let room = 1
end
let loop_start = 0
let first_start = 400e-9
if room = 1
  let loop_start = $preset_level
  print loop_start
else
  alterparam search = 1
  reset
  * lock voltage of the free ring, by secant steps on its lap rate from 1.1 V and 0.9 V, then the lap's
  * slope against vctrl from one more ring run 20 mV higher
  save v(sph0) v(vring)
  let rate_target = 16/50e-9
  let vtry = 1.1
  let vlast = 0
  let rlast = 0
  let vring_lock = 0
  let rate_lock = 0
  let lap_slope = 0
  let sloping = 0
  let tries = 0
  repeat 7
    alter vsearch dc=$&vtry
    tran 20p 18n 0 100p
    let half = v(vring)[0]/2
    let ring_start = -1
    let ring_stop = -1
    meas tran ring_start when v(sph0)=$&half rise=2
    meas tran ring_stop when v(sph0)=$&half rise=4
    let rate = 0
    if ring_start > 0
      if ring_stop > ring_start
        let rate = 2/(ring_stop - ring_start)
      end
    end
    echo "lock search: vctrl $&vtry V, lap rate $&rate per s"
    if sloping = 1
      if rate > 0
        let lap_slope = (1/rate - 1/rate_lock)/(vtry - vring_lock)
      end
      break
    end
    let tries = tries + 1
    if abs(rate - rate_target) < 1e-3*rate_target
      let vring_lock = vtry
      let rate_lock = rate
      let sloping = 1
      let vtry = vtry + 0.02
    else
      if tries = 1
        let vnext = vtry - 0.2
      else
        if rate = rlast
          let vnext = vtry + 0.1
        else
          let vnext = vtry + (rate_target - rate)*(vtry - vlast)/(rate - rlast)
        end
      end
      if vnext > 2
        let vnext = 2
      end
      if vnext < 0.3
        let vnext = 0.3
      end
      let vlast = vtry
      let rlast = rate
      let vtry = vnext
    end
  end

  * first cycle of the loop itself from there, to correct for the line's own mismatch and loads
  setplot const
  let loop_start = 0
  if vring_lock > 0
    if lap_slope < 0
      alterparam search = 0
      alterparam vstart = $&vring_lock
      alterparam tenable = 0.5n
      alterparam tfirst = 250n
      reset
      save v(xdut.fb) v(xdut.ri) v(vdd)
      tran 20p 92n 0 100p
      let half = v(vdd)[0]/2
      let ri_first = -1
      let ri_second = -1
      let fb_lap15 = -1
      meas tran ri_first when v(xdut.ri)=$&half rise=1
      meas tran ri_second when v(xdut.ri)=$&half rise=2
      if ri_first > 0
        meas tran fb_lap15 when v(xdut.fb)=$&half rise=16 td=$&ri_first
      end
      if ri_second > 0
        if fb_lap15 > 0
          let first_error = fb_lap15 - ri_second
          let loop_start = vring_lock - first_error/(16*lap_slope)
          echo "first cycle from $&vring_lock V: fb - ri $&first_error s"
        end
      end
    end
  end
  print vring_lock loop_start

  let first_start = 250e-9
end

* main run
if loop_start > 0
  alterparam vstart = $&loop_start
  reset
  save v(vdd) i(vdd) v(ready) v(start) v(xdut.fb) v(xdut.ri) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(code10) v(code11) v(code12) v(code13) v(code14) v(code15) @m.xdut.xlogic.xck0b.xp.msky130_fd_pr__pfet_01v8[id] @m.xdut.xlogic.xload_ph0.xp.msky130_fd_pr__pfet_01v8[id] @m.xdut.xlogic.xck4b.xp.msky130_fd_pr__pfet_01v8[id] @m.xdut.xlogic.xck4c.xp.msky130_fd_pr__pfet_01v8[id] @m.xdut.xlogic.xload_ph4.xp.msky130_fd_pr__pfet_01v8[id]
  run
  wrdata convert_wave.txt v(xdut.fb) v(xdut.ri) v(start)

  * offset of the code at tt: the mean error of the six codes in the clean-clone .ci/run of 2026-12-20 14:31
  * (commit 073e1a1, convert at tt), 21.16 ps
  let offset = 21.16e-12
  let vsupply = v(vdd)[0]
  let half = vsupply / 2
  echo 5.0e-9 7.9e-9 13.7e-9 27.3e-9 66.1e-9 160.0e-9 > intervals.txt
  echo $&offset > convert_setup.txt
  echo > codes.txt
  foreach n 1 2 3 4 5 6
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

  * supply power over the conversions, less the logic's clock-tree model, which the flow's power counts
  * The model's five stages draw from vdd through their pfets only, and ngspice gives a pfet's id as the
  * current from its source to its drain.
  let last = first_start + 599e-9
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
