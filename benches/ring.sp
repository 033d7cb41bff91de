* ring: free twisted ring of line elements, lap against vctrl, lock, slope, supply sensitivity and taps

* supplies, line and bias apart so that each current can be read
vline vline 0 {vdd}
vbias vbias 0 {vdd}
vctrl vctrl 0 0.9

* line bias
xb vctrl vbn vbp vbias 0 delay_bias

* ring, wired as in recycling_line with element 0's unused b inputs high
x0 y7 yb7 vline vline 0 vline y0 yb0 vbn vbp vline 0 delay_element
x1 yb0 y0 vline vline 0 vline y1 yb1 vbn vbp vline 0 delay_element
x2 yb1 y1 vline vline 0 vline y2 yb2 vbn vbp vline 0 delay_element
x3 yb2 y2 vline vline 0 vline y3 yb3 vbn vbp vline 0 delay_element
x4 yb3 y3 vline vline 0 vline y4 yb4 vbn vbp vline 0 delay_element
x5 yb4 y4 vline vline 0 vline y5 yb5 vbn vbp vline 0 delay_element
x6 yb5 y5 vline vline 0 vline y6 yb6 vbn vbp vline 0 delay_element
x7 yb6 y6 vline vline 0 vline y7 yb7 vbn vbp vline 0 delay_element

* tap buffers, ph k on yb k and ph k+8 on y k
xt0 yb0 ph0 vline 0 tap_buffer
xt1 yb1 ph1 vline 0 tap_buffer
xt2 yb2 ph2 vline 0 tap_buffer
xt3 yb3 ph3 vline 0 tap_buffer
xt4 yb4 ph4 vline 0 tap_buffer
xt5 yb5 ph5 vline 0 tap_buffer
xt6 yb6 ph6 vline 0 tap_buffer
xt7 yb7 ph7 vline 0 tap_buffer
xt8 y0 ph8 vline 0 tap_buffer
xt9 y1 ph9 vline 0 tap_buffer
xt10 y2 ph10 vline 0 tap_buffer
xt11 y3 ph11 vline 0 tap_buffer
xt12 y4 ph12 vline 0 tap_buffer
xt13 y5 ph13 vline 0 tap_buffer
xt14 y6 ph14 vline 0 tap_buffer
xt15 y7 ph15 vline 0 tap_buffer

* the logic's clock inverter on every tap
xu0 ph0 u0 vline 0 cmos_inv
xu1 ph1 u1 vline 0 cmos_inv
xu2 ph2 u2 vline 0 cmos_inv
xu3 ph3 u3 vline 0 cmos_inv
xu4 ph4 u4 vline 0 cmos_inv
xu5 ph5 u5 vline 0 cmos_inv
xu6 ph6 u6 vline 0 cmos_inv
xu7 ph7 u7 vline 0 cmos_inv
xu8 ph8 u8 vline 0 cmos_inv
xu9 ph9 u9 vline 0 cmos_inv
xu10 ph10 u10 vline 0 cmos_inv
xu11 ph11 u11 vline 0 cmos_inv
xu12 ph12 u12 vline 0 cmos_inv
xu13 ph13 u13 vline 0 cmos_inv
xu14 ph14 u14 vline 0 cmos_inv
xu15 ph15 u15 vline 0 cmos_inv

.ic v(y0)=0 v(yb0)={vdd} v(y1)=0 v(yb1)={vdd} v(y2)=0 v(yb2)={vdd} v(y3)=0 v(yb3)={vdd} v(y4)=0 v(yb4)={vdd} v(y5)=0 v(yb5)={vdd} v(y6)=0 v(yb6)={vdd} v(y7)=0 v(yb7)={vdd}

.control
save v(y0) v(y3) v(x3.sp1) v(x3.sn1) i(vline) i(vbias)
+ v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(ph8) v(ph9) v(ph10) v(ph11) v(ph12) v(ph13) v(ph14) v(ph15)

* Vectors stay in the plot of the run that made them, so whatever passes between runs is kept as a string.
let supply = @vline[dc]
let half = supply / 2
set supplys = "$&supply"
set vh = "$&half"
set target = 3.125e-9
set fast = 2.4038e-9

* lap against vctrl from the rail down, 40 ps steps, fourth lap after start; 0.2 V steps, then 0.1 V steps
* once the line runs at less than 1.6 times the lock speed
set vcs = "$supplys"
set lapest = 3.5e-9
set vprev = 0
set lapprev = 0
set lock_ok = 0
set fast_ok = 0
set lapvdd = 0
set vstep = 0.2
set halvings = 0
repeat 16
  alter vctrl dc = $vcs
  let tstop = 5.6 * $lapest
  tran 40p $&tstop
  let r1 = -1
  let r2 = -1
  meas tran r1 when v(y0)=$vh rise=4
  meas tran r2 when v(y0)=$vh rise=5
  if r1 <= 0 or r2 <= r1
    * a line far slower than the estimate gets one run three times as long
    let tstop = 16.8 * $lapest
    tran 40p $&tstop
    let r1 = -1
    let r2 = -1
    meas tran r1 when v(y0)=$vh rise=4
    meas tran r2 when v(y0)=$vh rise=5
  end
  if r1 <= 0 or r2 <= r1
    echo "sweep: vctrl $vcs V, the ring did not run"
    * a line stopped below the control leg's threshold: halve the step from the last point that ran, twice at most
    if $lapprev = 0 or $halvings >= 2
      break
    end
    let count = $halvings + 1
    set halvings = "$&count"
    let half = $vstep / 2
    set vstep = "$&half"
    let next = $vprev - $vstep
    set vcs = "$&next"
    continue
  end
  let lap = r2 - r1
  let lapns = lap * 1e9
  echo "sweep: vctrl $vcs V lap $&lapns ns"
  if $lapvdd = 0
    set lapvdd = "$&lap"
  end
  let est = 1.3 * lap
  if $lapprev > 0
    if $fast_ok = 0 and lap >= $fast and $lapprev < $fast
      let v = $vprev + ($vcs - $vprev) * (1/$fast - 1/$lapprev) / (1/lap - 1/$lapprev)
      set vfast = "$&v"
      set fast_ok = 1
    end
    if $lock_ok = 0 and lap >= $target and $lapprev < $target
      let v = $vprev + ($vcs - $vprev) * (1/$target - 1/$lapprev) / (1/lap - 1/$lapprev)
      set vlock = "$&v"
      set vfar = "$vcs"
      set lapfar = "$&lap"
      set vprevlock = "$vprev"
      set lapprevlock = "$lapprev"
      set lock_ok = 1
    end
    * next lap from the speed extrapolated in a straight line, with a floor
    let speed = 2/lap - 1/$lapprev
    if speed < 0.4/lap
      let speed = 0.4/lap
    end
    let est = 1.2 / speed
  end
  if lap >= $target
    break
  end
  if lap > 0.6 * $target and $vstep > 0.1
    set vstep = 0.1
  end
  set vprev = "$vcs"
  set lapprev = "$&lap"
  let next = $vcs - $vstep
  if next < 0.1
    break
  end
  set vcs = "$&next"
  set lapest = "$&est"
end

* lock confirmed within 1 % at 20 ps steps over laps 6 and 7, once the bias has settled from the start; the
* sweep's bracket is narrowed by false position, so a steep slope near the control leg's threshold cannot
* throw the next try out of it
if $lock_ok = 1
  set lock_ok = 0
  set vfast_side = "$vprevlock"
  set lapfast_side = "$lapprevlock"
  set vslow_side = "$vfar"
  set lapslow_side = "$lapfar"
  repeat 4
    alter vctrl dc = $vlock
    let tstop = 10.8 * $target
    tran 20p $&tstop
    let r1 = -1
    let r2 = -1
    meas tran r1 when v(y0)=$vh rise=6
    meas tran r2 when v(y0)=$vh rise=8
    if r1 <= 0 or r2 <= r1
      break
    end
    let lap = (r2 - r1) / 2
    set laplock = "$&lap"
    if abs(lap / $target - 1) < 1e-2
      set lock_ok = 1
      break
    end
    if lap > $target
      set vslow_side = "$vlock"
      set lapslow_side = "$&lap"
    else
      set vfast_side = "$vlock"
      set lapfast_side = "$&lap"
    end
    let v = $vfast_side + ($vslow_side - $vfast_side) * (1/$target - 1/$lapfast_side) / (1/$lapslow_side - 1/$lapfast_side)
    set vlock = "$&v"
  end
end

if $lock_ok = 1
  * taps over lap 7 against an even spacing of that lap
  let t0 = -1
  let t1 = -1
  meas tran t0 when v(ph0)=$vh rise=7
  meas tran t1 when v(ph0)=$vh rise=8
  let lapm = t1 - t0
  let worst = 0
  let taps_ok = 1
  foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let tk = -1
    meas tran tk when v(ph$k)=$vh rise=1 td=$&t0
    if tk < t0
      let taps_ok = 0
    end
    let dev = abs(tk - t0 - $k * lapm / 16)
    if dev > worst
      let worst = dev
    end
  end
  let tap_error_ps = worst * 1e12

  * supply currents over the same lap
  let iline = 0
  let ibias = 0
  meas tran iline avg i(vline) from=$&t0 to=$&t1
  meas tran ibias avg i(vbias) from=$&t0 to=$&t1
  let line_ua = -iline * 1e6
  let line_mw = -iline * $supplys * 1e3
  let bias_mw = -ibias * $supplys * 1e3

  * starving devices of element 3 in the same lap: Vds at the output's 50 % crossing, and its least value
  * while the output moves from 30 % to 70 %
  let vdsat_p = abs(@m.x3.xsp1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let vdsat_n = abs(@m.x3.xsn1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  let low = 0.3 * $supplys
  let high = 0.7 * $supplys
  let ta = -1
  let tm = -1
  let tb = -1
  let vtop = -1
  let vmid = -1
  meas tran ta when v(y3)=$&low rise=1 td=$&t0
  meas tran tm when v(y3)=$vh rise=1 td=$&ta
  meas tran tb when v(y3)=$&high rise=1 td=$&tm
  meas tran vmid find v(x3.sp1) at=$&tm
  meas tran vtop max v(x3.sp1) from=$&ta to=$&tb
  let sat_ok = 0
  if ta > t0 and tm > ta and tb > tm and vmid > 0 and vtop > 0
    let sat_ok = 1
  end
  let vsd_p = $supplys - vmid
  let sat_margin_p_mv = (vsd_p - vdsat_p) * 1e3
  let sat_band_p_mv = ($supplys - vtop - vdsat_p) * 1e3
  let ta = -1
  let tm = -1
  let tb = -1
  let vds_n = -1
  let vlow = -1
  meas tran ta when v(y3)=$&high fall=1 td=$&t0
  meas tran tm when v(y3)=$vh fall=1 td=$&ta
  meas tran tb when v(y3)=$&low fall=1 td=$&tm
  meas tran vds_n find v(x3.sn1) at=$&tm
  meas tran vlow min v(x3.sn1) from=$&ta to=$&tb
  if ta < t0 or tm < ta or tb < tm or vds_n <= 0 or vlow <= 0
    let sat_ok = 0
  end
  let sat_margin_n_mv = (vds_n - vdsat_n) * 1e3
  let sat_band_n_mv = (vlow - vdsat_n) * 1e3
  set lockplot = $curplot

  * slope at lock, 25 mV either side
  let kt_ok = 0
  let v = $vlock + 0.025
  alter vctrl dc = $&v
  let tstop = 6.6 * $target
  tran 40p $&tstop
  let r1 = -1
  let r2 = -1
  meas tran r1 when v(y0)=$vh rise=5
  meas tran r2 when v(y0)=$vh rise=6
  if r1 > 0 and r2 > r1
    let lap = r2 - r1
    set lapup = "$&lap"
    let v = $vlock - 0.025
    alter vctrl dc = $&v
    let tstop = 6.6 * $target
    tran 40p $&tstop
    let r1 = -1
    let r2 = -1
    meas tran r1 when v(y0)=$vh rise=5
    meas tran r2 when v(y0)=$vh rise=6
    if r1 > 0 and r2 > r1
      let lap = r2 - r1
      let kt = 16 * (lap - $lapup) / 0.05 * 1e9
      set kts = "$&kt"
      set kt_ok = 1
    end
  end

  * supply sensitivity at lock, 20 mV either side
  let s_ok = 0
  let v = $supplys + 0.02
  alter vctrl dc = $vlock
  alter vline dc = $&v
  alter vbias dc = $&v
  let tstop = 6.6 * $target
  tran 40p $&tstop
  let r1 = -1
  let r2 = -1
  meas tran r1 when v(y0)=$vh rise=5
  meas tran r2 when v(y0)=$vh rise=6
  if r1 > 0 and r2 > r1
    let lap = r2 - r1
    set lapup = "$&lap"
    let v = $supplys - 0.02
    alter vline dc = $&v
    alter vbias dc = $&v
    let tstop = 6.6 * $target
    tran 40p $&tstop
    let r1 = -1
    let r2 = -1
    meas tran r1 when v(y0)=$vh rise=5
    meas tran r2 when v(y0)=$vh rise=6
    if r1 > 0 and r2 > r1
      let lap = r2 - r1
      let s = (($lapup - lap) / (($lapup + lap) / 2)) / (0.04 / $supplys)
      set ss = "$&s"
      set s_ok = 1
    end
  end
end

* figures
let lap_vdd_ns = $lapvdd * 1e9
print lap_vdd_ns
if $fast_ok = 1
  let fast30_vctrl = $vfast
  print fast30_vctrl
end
if $lock_ok = 1
  let lock_vctrl = $vlock
  let lock_lap_ns = $laplock * 1e9
  print lock_vctrl lock_lap_ns
  setplot $lockplot
  if taps_ok = 1
    print tap_error_ps
  end
  print line_ua line_mw bias_mw
  if sat_ok = 1
    print vsd_p vdsat_p sat_margin_p_mv sat_band_p_mv vds_n vdsat_n sat_margin_n_mv sat_band_n_mv
  end
  if $kt_ok = 1
    let kt_ns_per_v = $kts
    print kt_ns_per_v
  end
  if $s_ok = 1
    let supply_sens = $ss
    print supply_sens
  end
end
rusage time
.endc
.end
