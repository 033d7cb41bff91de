* taps: first-level tap positions over a reference cycle in lock, registers as load with their clocks running
.include $ROOT/spice/ref_buffer.sp
.include $ROOT/spice/inject.sp
.include $ROOT/spice/pfd.sp
.include $ROOT/spice/recycling_line.sp
.include $ROOT/spice/charge_pump.sp
.include $ROOT/spice/loop_core.sp
.include $ROOT/spice/logic_io.sp

* run modes
* search = 1 powers the free ring alone for the lock-voltage search, search = 0 the loop. vstart is the
* vctrl at which the loop starts, set by the search, and cycles the number of reference cycles of the
* main run after its first injection.
.param search = 1 vstart = 0.9 cycles = 2
.param tmain = {7n+cycles*50n+0.5n}

* supply, reference and enable; the first reference edge crosses mid-rail at 5.5 ns
vdd vdd 0 {vdd * (1 - search)}
vref ref_in 0 pulse(0 {vdd * (1 - search)} 5n 1n 1n 24n 50n)
rref ref_in ref 50
* The co-simulated logic keeps its state from the previous transient and sees no falling edge of an
* enable that starts low, so a 100 ps enable pulse before the start resets it.
ven en_in 0 pwl(0 0 0.2n 0 0.25n {vdd * (1 - search)} 0.3n {vdd * (1 - search)} 0.35n 0 0.5n 0 0.6n {vdd * (1 - search)})
ren en_in enable 50
vlow low 0 0

* register clocks, as hits of the start and stop channels at rates unrelated to the line
vclk_start clk_start_in 0 pulse(0 {vdd * (1 - search)} 11n 100p 100p 10n 37n)
rclk_start clk_start_in clk_start 50
vclk_stop clk_stop_in 0 pulse(0 {vdd * (1 - search)} 23n 100p 100p 10n 43n)
rclk_stop clk_stop_in clk_stop 50

* the loop and the logic
xcore ref enable last_lap vctrl vbuf fb ri ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 ph0b ph4b vdd 0 loop_core
xlogic vdd 0 ph0 ph4 ph0b ph4b enable low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low last_lap arm_start arm_stop code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12 code13 code14 code15 ready overflow tm_pre tm_con logic_io

* tap loads of the two channels
* Each tap carries a sense-amplifier flip-flop input and a sync_select nand3 input (as an inverter of the
* same gate area) in each channel.
xs_start0 clk_start ph0 ph8 q_start0 qb_start0 vdd 0 saff
xs_start1 clk_start ph1 ph9 q_start1 qb_start1 vdd 0 saff
xs_start2 clk_start ph2 ph10 q_start2 qb_start2 vdd 0 saff
xs_start3 clk_start ph3 ph11 q_start3 qb_start3 vdd 0 saff
xs_start4 clk_start ph4 ph12 q_start4 qb_start4 vdd 0 saff
xs_start5 clk_start ph5 ph13 q_start5 qb_start5 vdd 0 saff
xs_start6 clk_start ph6 ph14 q_start6 qb_start6 vdd 0 saff
xs_start7 clk_start ph7 ph15 q_start7 qb_start7 vdd 0 saff
xn_start0 ph0 n_start0 vdd 0 cmos_inv wn=1.5 wp=0.84
xn_start1 ph1 n_start1 vdd 0 cmos_inv wn=1.5 wp=0.84
xn_start2 ph2 n_start2 vdd 0 cmos_inv wn=1.5 wp=0.84
xn_start3 ph3 n_start3 vdd 0 cmos_inv wn=1.5 wp=0.84
xn_start4 ph4 n_start4 vdd 0 cmos_inv wn=1.5 wp=0.84
xn_start5 ph5 n_start5 vdd 0 cmos_inv wn=1.5 wp=0.84
xn_start6 ph6 n_start6 vdd 0 cmos_inv wn=1.5 wp=0.84
xn_start7 ph7 n_start7 vdd 0 cmos_inv wn=1.5 wp=0.84
xn_start8 ph8 n_start8 vdd 0 cmos_inv wn=1.5 wp=0.84
xn_start9 ph9 n_start9 vdd 0 cmos_inv wn=1.5 wp=0.84
xn_start10 ph10 n_start10 vdd 0 cmos_inv wn=1.5 wp=0.84
xn_start11 ph11 n_start11 vdd 0 cmos_inv wn=1.5 wp=0.84
xn_start12 ph12 n_start12 vdd 0 cmos_inv wn=1.5 wp=0.84
xn_start13 ph13 n_start13 vdd 0 cmos_inv wn=1.5 wp=0.84
xn_start14 ph14 n_start14 vdd 0 cmos_inv wn=1.5 wp=0.84
xn_start15 ph15 n_start15 vdd 0 cmos_inv wn=1.5 wp=0.84
xs_stop0 clk_stop ph0 ph8 q_stop0 qb_stop0 vdd 0 saff
xs_stop1 clk_stop ph1 ph9 q_stop1 qb_stop1 vdd 0 saff
xs_stop2 clk_stop ph2 ph10 q_stop2 qb_stop2 vdd 0 saff
xs_stop3 clk_stop ph3 ph11 q_stop3 qb_stop3 vdd 0 saff
xs_stop4 clk_stop ph4 ph12 q_stop4 qb_stop4 vdd 0 saff
xs_stop5 clk_stop ph5 ph13 q_stop5 qb_stop5 vdd 0 saff
xs_stop6 clk_stop ph6 ph14 q_stop6 qb_stop6 vdd 0 saff
xs_stop7 clk_stop ph7 ph15 q_stop7 qb_stop7 vdd 0 saff
xn_stop0 ph0 n_stop0 vdd 0 cmos_inv wn=1.5 wp=0.84
xn_stop1 ph1 n_stop1 vdd 0 cmos_inv wn=1.5 wp=0.84
xn_stop2 ph2 n_stop2 vdd 0 cmos_inv wn=1.5 wp=0.84
xn_stop3 ph3 n_stop3 vdd 0 cmos_inv wn=1.5 wp=0.84
xn_stop4 ph4 n_stop4 vdd 0 cmos_inv wn=1.5 wp=0.84
xn_stop5 ph5 n_stop5 vdd 0 cmos_inv wn=1.5 wp=0.84
xn_stop6 ph6 n_stop6 vdd 0 cmos_inv wn=1.5 wp=0.84
xn_stop7 ph7 n_stop7 vdd 0 cmos_inv wn=1.5 wp=0.84
xn_stop8 ph8 n_stop8 vdd 0 cmos_inv wn=1.5 wp=0.84
xn_stop9 ph9 n_stop9 vdd 0 cmos_inv wn=1.5 wp=0.84
xn_stop10 ph10 n_stop10 vdd 0 cmos_inv wn=1.5 wp=0.84
xn_stop11 ph11 n_stop11 vdd 0 cmos_inv wn=1.5 wp=0.84
xn_stop12 ph12 n_stop12 vdd 0 cmos_inv wn=1.5 wp=0.84
xn_stop13 ph13 n_stop13 vdd 0 cmos_inv wn=1.5 wp=0.84
xn_stop14 ph14 n_stop14 vdd 0 cmos_inv wn=1.5 wp=0.84
xn_stop15 ph15 n_stop15 vdd 0 cmos_inv wn=1.5 wp=0.84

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

.ic v(vctrl)={vstart * (1 - search)}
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
* the lock band. ri's rises count from 0.5 ns, after the operating point, from which ri crosses mid-rail
* at once; counted from there, the first cycle read 30 to 41 ns late and the secant left the lock band.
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
      meas tran ri_first when v(ri)=$&half rise=1 td=0.5n
      meas tran ri_second when v(ri)=$&half rise=2 td=0.5n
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
  save v(fb) v(ri) v(clk_start) v(clk_stop) v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(ph8) v(ph9) v(ph10) v(ph11) v(ph12) v(ph13) v(ph14) v(ph15)
  run
  wrdata taps_wave.txt v(fb) v(ri) v(clk_start) v(clk_stop) v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(ph8) v(ph9) v(ph10) v(ph11) v(ph12) v(ph13) v(ph14) v(ph15)
end
rusage all
.endc
.end
