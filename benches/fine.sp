* fine: one hit channel on a free-running twisted ring, hits swept across one tap
.include $ROOT/spice/hit_channel.sp
.param vc=0.75 tdpin=2n hper=100n

vdd vdd 0 {vdd}
vctrl vctrl 0 {vc}

* line stand-in, a free twisted ring near lock
xb vctrl vbn vbp vdd 0 delay_bias
x0 y7 yb7 vdd vdd 0 vdd y0 yb0 vbn vbp vdd 0 delay_element
x1 yb0 y0 vdd vdd 0 vdd y1 yb1 vbn vbp vdd 0 delay_element
x2 yb1 y1 vdd vdd 0 vdd y2 yb2 vbn vbp vdd 0 delay_element
x3 yb2 y2 vdd vdd 0 vdd y3 yb3 vbn vbp vdd 0 delay_element
x4 yb3 y3 vdd vdd 0 vdd y4 yb4 vbn vbp vdd 0 delay_element
x5 yb4 y4 vdd vdd 0 vdd y5 yb5 vbn vbp vdd 0 delay_element
x6 yb5 y5 vdd vdd 0 vdd y6 yb6 vbn vbp vdd 0 delay_element
x7 yb6 y6 vdd vdd 0 vdd y7 yb7 vbn vbp vdd 0 delay_element
xt0 y0 ph0 vdd 0 tap_buffer
xt1 y1 ph1 vdd 0 tap_buffer
xt2 y2 ph2 vdd 0 tap_buffer
xt3 y3 ph3 vdd 0 tap_buffer
xt4 y4 ph4 vdd 0 tap_buffer
xt5 y5 ph5 vdd 0 tap_buffer
xt6 y6 ph6 vdd 0 tap_buffer
xt7 y7 ph7 vdd 0 tap_buffer
xt8 yb0 ph8 vdd 0 tap_buffer
xt9 yb1 ph9 vdd 0 tap_buffer
xt10 yb2 ph10 vdd 0 tap_buffer
xt11 yb3 ph11 vdd 0 tap_buffer
xt12 yb4 ph12 vdd 0 tap_buffer
xt13 yb5 ph13 vdd 0 tap_buffer
xt14 yb6 ph14 vdd 0 tap_buffer
xt15 yb7 ph15 vdd 0 tap_buffer

* other channel and the logic on each tap
cl0 ph0 0 4f
cl1 ph1 0 4f
cl2 ph2 0 4f
cl3 ph3 0 4f
cl4 ph4 0 4f
cl5 ph5 0 4f
cl6 ph6 0 4f
cl7 ph7 0 4f
cl8 ph8 0 4f
cl9 ph9 0 4f
cl10 ph10 0 4f
cl11 ph11 0 4f
cl12 ph12 0 4f
cl13 ph13 0 4f
cl14 ph14 0 4f
cl15 ph15 0 4f

* start pin from 50 ohm with 100 ps edges, arm from the logic
vpin pinsource 0 pulse(0 {vdd} {tdpin} 100p 100p 1.5n {hper})
rpin pinsource pin 50
varm armsource 0 pulse(0 {vdd} {tdpin-1.5n} 100p 100p 4.1n {hper})
rarm armsource arm 50

xch pin arm vctrl ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 q0 q1 q2 q3 q4 q5 q6 q7 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 hit vdd 0 hit_channel

* bridges into the logic
cq0 q0 0 5f
cq1 q1 0 5f
cq2 q2 0 5f
cq3 q3 0 5f
cq4 q4 0 5f
cq5 q5 0 5f
cq6 q6 0 5f
cq7 q7 0 5f
cf0 f0 0 5f
cf1 f1 0 5f
cf2 f2 0 5f
cf3 f3 0 5f
cf4 f4 0 5f
cf5 f5 0 5f
cf6 f6 0 5f
cf7 f7 0 5f
cf8 f8 0 5f
cf9 f9 0 5f
chit hit 0 5f

.ic v(y0)=0 v(yb0)={vdd} v(y1)=0 v(yb1)={vdd} v(y2)=0 v(yb2)={vdd} v(y3)=0 v(yb3)={vdd} v(y4)=0 v(yb4)={vdd} v(y5)=0 v(yb5)={vdd} v(y6)=0 v(yb6)={vdd} v(y7)=0 v(yb7)={vdd}

.control
option klu
save ph0 ph8 pin hit q0 q1 q2 q3 q4 q5 q6 q7 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 xch.a1 xch.a2 xch.a3 xch.a4 xch.a5 xch.a6 xch.a7 xch.a8 xch.a9

* Vectors stay in the plot of the run that made them, so whatever passes between runs is kept as a string.
let half = @vdd[dc] / 2
set vh = "$&half"
set target = 3.125e-9
set hits = 13

* lock search on the free ring: vctrl from 0.4 V up in 0.1 V steps until the lap is shorter than 3.125 ns,
* then false position on the speed inside that bracket, bisection after two tries on one side
* A measure runs only once the edges it asks for are counted in the run, because a failed measure keeps its
* old value. A stopped or disordered line counts as slow and has no lap.
set vcs = 0.4
set refining = 0
set locked = 0
set vslow = -1
set lapslow = 0
set vfast = -1
set lapfast = 0
set lastside = 0
set sameside = 0
repeat 16
  alter vctrl dc = $vcs
  tran 20p 50n
  set lapnow = 0
  let n = length(time)
  let up = v(ph0) gt $vh
  let edges = up[1,n-1] - up[0,n-2]
  let rises = nint(mean(edges gt 0) * (n - 1))
  let upb = v(ph8) gt $vh
  let edgesb = upb[1,n-1] - upb[0,n-2]
  let risesb = nint(mean(edgesb gt 0) * (n - 1))
  if rises ge 15 and risesb ge 15
    meas tran tr12 when v(ph0)=$vh rise=12
    meas tran tr13 when v(ph0)=$vh rise=13
    meas tran tr14 when v(ph0)=$vh rise=14
    meas tran tb12 when v(ph8)=$vh rise=12
    let lap = (tr14 - tr12) / 2
    let turn = (tb12 - tr12) / lap
    let turn = turn - floor(turn)
    let even = abs((tr14 - tr13) / (tr13 - tr12) - 1)
    if lap gt 0 and even lt 0.02 and turn gt 0.25 and turn lt 0.75
      set lapnow = "$&lap"
      set edge = "$&tr12"
    end
  end
  if $lapnow = 0
    echo "search: vctrl $vcs V, no steady lap"
  else
    let lapns = $lapnow * 1e9
    echo "search: vctrl $vcs V lap $&lapns ns"
    let miss = abs($lapnow / $target - 1)
    if miss lt 1e-3
      set locked = 1
      break
    end
  end

  * bracket: slow side (or stopped) below, fast side above
  let slow = 0
  if $lapnow = 0
    let slow = 1
  end
  if $lapnow gt $target
    let slow = 1
  end
  if slow = 1
    set vslow = "$vcs"
    set lapslow = "$lapnow"
    let side = 1
  else
    set vfast = "$vcs"
    set lapfast = "$lapnow"
    let side = 2
  end
  if side = $lastside
    let count = $sameside + 1
    set sameside = "$&count"
  else
    set sameside = 1
  end
  set lastside = "$&side"

  if $refining = 0
    if side = 1
      let next = $vcs + 0.1
      if next gt @vdd[dc] - 0.05
        echo "search: the line is slower than 3.125 ns up to the supply"
        break
      end
      set vcs = "$&next"
      continue
    end
    if $vslow lt 0
      echo "search: the line is faster than 3.125 ns at $vcs V, no bracket below"
      break
    end
    set refining = 1
    set sameside = 0
  end

  let next = ($vslow + $vfast) / 2
  if $lapslow gt 0 and $sameside lt 2
    let next = $vfast + ($vslow - $vfast) * (1 / $target - 1 / $lapfast) / (1 / $lapslow - 1 / $lapfast)
  end
  if abs($vslow - $vfast) lt 1e-4
    echo "search: bracket closed at $vcs V without a lap within 0.1 %"
    break
  end
  set vcs = "$&next"
end

if $locked = 0
  echo "lock search failed: no vctrl gives a 3.125 ns lap, so no figure is given"
else

  * pin to hit delay from the locked search run
  let up = v(pin) gt $vh
  let edges = up[1,n-1] - up[0,n-2]
  let pinrises = nint(mean(edges gt 0) * (n - 1))
  let up = v(hit) gt $vh
  let edges = up[1,n-1] - up[0,n-2]
  let hitrises = nint(mean(edges gt 0) * (n - 1))
  set delays = 0
  if pinrises ge 1 and hitrises ge 1
    meas tran tp when v(pin)=$vh rise=1
    meas tran th when v(hit)=$vh rise=1
    let delay = th - tp
    if delay gt 0
      set delays = "$&delay"
    end
  end
  if $delays = 0
    echo "search: the channel gave no hit, so no figure is given"
  else

    * hits stepped by one LSB against the ring, starting a quarter tap before ph4 of lap 12
    let tap = $lapnow / 16
    let lsb = tap / 8
    let first = $edge + 3.75 * tap - $delays
    let spacing = 2 * $lapnow + lsb
    let tstop = first + ($hits - 1) * spacing + 2.8e-9
    set laps = "$lapnow"
    alterparam vc = $vcs
    alterparam tdpin = $&first
    alterparam hper = $&spacing
    reset
    tran 20p $&tstop
    let vh = $vh
    let n = length(time)
    let tend = time[n-1]

    * the ring in the sweep run
    let up = v(ph0) gt vh
    let edges = up[1,n-1] - up[0,n-2]
    let rises = nint(mean(edges gt 0) * (n - 1))
    if rises ge 32
      meas tran m1 when v(ph0)=$vh rise=12
      meas tran m2 when v(ph0)=$vh rise=32
      let lap = (m2 - m1) / 20 * 1e9
      let vctrl = $vcs
      echo "vctrl = $&vctrl"
      echo "lap_period_ns = $&lap"
    end

    * fine steps at the arbiter inputs, first hit
    let good = 1
    foreach k 1 2 3 4 5 6 7 8 9
      let up = v(xch.a$k) gt vh
      let edges = up[1,n-1] - up[0,n-2]
      let rises = nint(mean(edges gt 0) * (n - 1))
      let ta$k = -1
      if rises ge 1
        meas tran tx when v(xch.a$k)=$vh rise=1
        let ta$k = tx
      else
        let good = 0
      end
    end
    if good
      let smin = 1
      let smax = 0
      foreach k 1 2 3 4 5 6 7 8
        let j = $k + 1
        let step = ta{$&j} - ta$k
        if step lt smin
          let smin = step
        end
        if step gt smax
          let smax = step
        end
      end
      let smin = smin * 1e12
      let smax = smax * 1e12
      echo "step_min_ps = $&smin"
      echo "step_max_ps = $&smax"
    end

    * code sweep, phase from the first level and count from the fine level
    set phasename = _phase
    set countname = _count
    set positionname = _position_ps
    let up = v(hit) gt vh
    let edges = up[1,n-1] - up[0,n-2]
    let hitrises = nint(mean(edges gt 0) * (n - 1))
    let up = v(ph0) gt vh
    let edges0 = up[1,n-1] - up[0,n-2]
    let later = time[1,n-1]
    let monotonic = 1
    let complete = 1
    let previous = -1
    foreach i 1 2 3 4 5 6 7 8 9 10 11 12 13
      let ts = -1
      let tfrom = -1
      if $i le hitrises
        meas tran th when v(hit)=$vh rise=$i
        let ts = th + 2.3e-9
        let tfrom = th - 1.2 * $laps
      end
      let before = nint(mean((edges0 gt 0) * (later gt tfrom) * (later le ts - 2.3e-9)) * (n - 1))
      if ts le 0 or ts gt tend or tfrom le 0 or before lt 1
        let complete = 0
      else
        let ones = 0
        let flips = 0
        let qlast = -1
        foreach k 0 1 2 3 4 5 6 7
          meas tran qv find v(q$k) at=$&ts
          let bit = qv gt vh
          if $k = 0
            let q0bit = bit
          else
            let flips = flips + abs(bit - qlast)
          end
          let qlast = bit
          let ones = ones + bit
        end
        let count = 0
        foreach k 0 1 2 3 4 5 6 7 8 9
          meas tran fv find v(f$k) at=$&ts
          let count = count + (fv gt vh)
        end
        let phase = q0bit * (ones - 1) + (1 - q0bit) * (15 - ones)
        if flips gt 1
          let phase = -1
          let monotonic = 0
        end
        meas tran tref when v(ph0)=$vh rise=last from=$&tfrom to=$&th
        let position = (th - tref) * 1e12
        echo "sweep_$i$phasename = $&phase"
        echo "sweep_$i$countname = $&count"
        echo "sweep_$i$positionname = $&position"
        let code = 8 * phase + 9 - count
        if previous ge 0
          if code lt previous or code gt previous + 2
            let monotonic = 0
          end
        end
        let previous = code
      end
    end
    if complete
      echo "sweep_monotonic = $&monotonic"
    end
  end
end
rusage time
.endc
.end
