* testmode: pad against vctrl and relock, test mode entered once the loop has shown lock
.include $ROOT/spice/ref_buffer.sp
.include $ROOT/spice/inject.sp
.include $ROOT/spice/pfd.sp
.include $ROOT/spice/recycling_line.sp
.include $ROOT/spice/charge_pump.sp
.include $ROOT/spice/loop_core.sp
.include $ROOT/spice/logic_io.sp

* run modes
* search = 1 powers the free ring alone for the lock-voltage search, search = 0 the loop, which starts at
* vstart. The main run shows lock over lockcycles reference cycles, then switches test mode on for
* oncycles and off for offcycles. The pad starts at vdd (padrail = 1), the rail farther from the lock
* voltage at every corner, or at vss (padrail = 0).
* Test mode precharges the pad for 16 cycles before vctrl is connected, so 30 cycles on leave room for a
* relock within 4 cycles of the connection and the ten cycles that show it.
.param search = 1 vstart = 0.9 padrail = 1 lockcycles = 10 oncycles = 30 offcycles = 12
.param ton = {5.5n+(lockcycles+0.5)*50n}
.param toff = {ton+oncycles*50n}
.param tmain = {toff+offcycles*50n}

* supply, reference, enable and test mode; the first reference edge crosses mid-rail at 5.5 ns, and test
* mode switches half a cycle after an injection
vdd vdd 0 {vdd * (1 - search)}
vref ref_in 0 pulse(0 {vdd * (1 - search)} 5n 1n 1n 24n 50n)
rref ref_in ref 50
* The co-simulated logic keeps its state from the previous transient and sees no falling edge of an
* enable that starts low, so a 100 ps enable pulse before the start resets it.
ven en_in 0 pwl(0 0 0.2n 0 0.25n {vdd * (1 - search)} 0.3n {vdd * (1 - search)} 0.35n 0 0.5n 0 0.6n {vdd * (1 - search)})
ren en_in enable 50
vtm tm_in 0 pwl(0 0 {ton} 0 {ton+0.1n} {vdd * (1 - search)} {toff} {vdd * (1 - search)} {toff+0.1n} 0)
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
xsearch_line vring 0 kick kickb search_vbn search_vbp sph0 sph1 sph2 sph3 sph4 sph5 sph6 sph7 sph8 sph9 sph10 sph11 sph12 sph13 sph14 sph15 sfb sph0b sph4b sph11b sph15b vring 0 recycling_line


.ic v(vctrl)={vstart * (1 - search)} v(atest)={padrail * vdd * (1 - search)}
.options klu bypass=1 noinit
.tran 20p {tmain} 0 100p
.control
set wr_singlescale
set wr_vecnames

* lock voltage of the free ring
* Secant steps on the lap rate from 0.8 V and 0.7 V, between which the line locks at every corner, each
* ring run timing its second lap only. The lap's slope against vctrl comes from the last of the two
* previous tries that lies at least 5 mV away, or else from one more run 20 mV higher.
save v(sph0) v(vring)
let rate_target = 16/50e-9
let vtry = 0.8
let vlast = 0
let rlast = 0
let vbefore = 0
let rbefore = 0
let vring_lock = 0
let rate_lock = 0
let lap_slope = 0
let sloping = 0
let tries = 0
repeat 9
  alter vsearch dc=$&vtry
  tran 20p 12n 0 100p
  let half = v(vring)[0]/2
  let ring_start = -1
  let ring_stop = -1
  meas tran ring_start when v(sph0)=$&half rise=2
  meas tran ring_stop when v(sph0)=$&half rise=3
  let rate = 0
  if ring_start > 0
    if ring_stop > ring_start
      let rate = 1/(ring_stop - ring_start)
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
    if rlast > 0
      if abs(vtry - vlast) > 0.005
        let lap_slope = (1/rate - 1/rlast)/(vtry - vlast)
        break
      end
    end
    if rbefore > 0
      if abs(vtry - vbefore) > 0.005
        let lap_slope = (1/rate - 1/rbefore)/(vtry - vbefore)
        break
      end
    end
    let sloping = 1
    let vtry = vtry + 0.02
  else
    if tries = 1
      let vnext = vtry - 0.1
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
    let vbefore = vlast
    let rbefore = rlast
    let vlast = vtry
    let rlast = rate
    let vtry = vnext
  end
end

* start voltage of the loop
* The loop's own first reference cycle from the ring's lock voltage corrects for the loop line's loads
* and mismatch. A second first cycle from the corrected voltage gives a secant step on the loop's own
* error, because the lap's slope curves too much over the first step for the ring's slope to land within
* the lock band.
setplot const
let loop_start = 0
let vprior = 0
let eprior = 0
if vring_lock > 0
  if lap_slope < 0
    let vcycle = vring_lock
    repeat 2
      alterparam search = 0
      alterparam vstart = $&vcycle
      reset
      save v(fb) v(ri) v(vdd)
      tran 20p 60n 0 100p
      let half = v(vdd)[0]/2
      let ri_first = -1
      let ri_second = -1
      let fb_lap15 = -1
      meas tran ri_first when v(ri)=$&half rise=1
      meas tran ri_second when v(ri)=$&half rise=2
      if ri_first > 0
        meas tran fb_lap15 when v(fb)=$&half rise=16 td=$&ri_first
      end
      let measured = 0
      if ri_second > 0
        if fb_lap15 > 0
          let measured = 1
        end
      end
      if measured = 0
        break
      end
      let first_error = fb_lap15 - ri_second
      echo "first cycle from $&vcycle V: fb - ri $&first_error s"
      if abs(first_error) < 5e-12
        let loop_start = vcycle
        break
      end
      if vprior = 0
        let loop_start = vcycle - first_error/(16*lap_slope)
      else
        let loop_start = vcycle - first_error*(vcycle - vprior)/(first_error - eprior)
      end
      let vprior = vcycle
      let eprior = first_error
      let vcycle = loop_start
    end
  end
end
print vring_lock loop_start

* main run
if loop_start > 0
  alterparam search = 0
  alterparam vstart = $&loop_start
  reset
  save v(fb) v(ri) v(enable) v(test_mode) v(tm_con) v(vctrl) v(atest)
  run
  wrdata testmode_wave.txt v(fb) v(ri) v(enable) v(test_mode) v(tm_con) v(vctrl) v(atest)
end
rusage all
.endc
.end
