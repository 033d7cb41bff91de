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

* run modes
* search = 1 powers the free ring alone for the lock-voltage search, with the converter unpowered, and
* search = 0 the converter, which starts at vstart.
.param search = 1 vstart = 0.9

* three conversions of the same 96.8 ns interval, each started 3 ns after a reference edge, so its stop falls
* in lap 15 of the next cycle, where a change of line speed has built up for a whole cycle
* The unstepped twin starts at 190.5 ns, three cycles after the first injection. The second conversion
* gets a +20 mV step 20 ns after its start at 340.5 ns, held, and the third starts four cycles after that
* step, at 540.5 ns, with the supply still 20 mV up, and gets a -20 mV step back 20 ns after its start.
vdd vdd 0 pwl(0 {vdd * (1 - search)} 360.5n {vdd * (1 - search)} 361.5n {(vdd + 0.02) * (1 - search)} 560.5n {(vdd + 0.02) * (1 - search)} 561.5n {vdd * (1 - search)})

* reference, enable and test mode
vref ref_in 0 pulse(0 {vdd * (1 - search)} 37n 1n 1n 24n 50n)
rref ref_in ref 50
ven en_in 0 pwl(0 0 0.5n 0 0.6n {vdd * (1 - search)})
ren en_in enable 50
vtm tm_in 0 0
rtm tm_in test_mode 50

* start and stop from 50 ohm sources with 100 ps edges
vstart start_in 0 pwl(0 0 190.5n 0 190.6n {vdd} 194.5n {vdd} 194.6n 0 340.5n 0 340.6n {vdd} 344.5n {vdd} 344.6n 0 540.5n 0 540.6n {vdd} 544.5n {vdd} 544.6n 0)
rstart start_in start 50
vstop stop_in 0 pwl(0 0 287.3n 0 287.4n {vdd} 291.3n {vdd} 291.4n 0 437.3n 0 437.4n {vdd} 441.3n {vdd} 441.4n 0 637.3n 0 637.4n {vdd} 641.3n {vdd} 641.4n 0)
rstop stop_in stop 50
cpad atest 0 10p

xdut ref start stop enable test_mode atest code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12 code13 code14 code15 ready overflow vdd 0 zamtofstamp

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
.tran 20p 700n 0 100p
.control
set wr_singlescale
set wr_vecnames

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

* main run
if loop_start > 0
  alterparam search = 0
  alterparam vstart = $&loop_start
  reset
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
end
rusage all
.endc
.end
