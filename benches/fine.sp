* fine: one hit channel on a free-running twisted ring, hits swept across one tap
.include $ROOT/spice/hit_channel.sp
.param vc=0.85 tdpin=2n hper=20n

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
save ph0 hit q0 q1 q2 q3 q4 q5 q6 q7 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 xch.a1 xch.a2 xch.a3 xch.a4 xch.a5 xch.a6 xch.a7 xch.a8 xch.a9
let vh = @vdd[dc] / 2
let target = 3.125e-9
let hits = 13

* lap period search on vctrl, secant from a guess by supply, measured on the fifth lap because the free ring drifts for four
let vc = 0.89
if @vdd[dc] lt 1.7
  let vc = 1.2
end
if @vdd[dc] gt 1.9
  let vc = 0.8
end
let vlast = 0
let plast = 0
let n = 0
let period = 0
while n lt 6
  alterparam vc = $&vc
  reset
  tran 20p 16n
  let r1 = -1
  let r2 = -1
  let tp = -1
  let th = -1
  meas tran r1 when v(ph0)=$&vh rise=4
  meas tran r2 when v(ph0)=$&vh rise=5
  meas tran tp when v(pin)=$&vh rise=1
  meas tran th when v(hit)=$&vh rise=1
  let period = r2 - r1
  echo "search: vctrl $&vc lap $&period"
  if abs(period - target) lt 0.002 * target
    break
  end
  if period le 0
    let vnext = vc + 0.1
  else
  if n = 0 or plast le 0
    let vnext = vc + 0.03
  else
    let vnext = vc + (target - period) * (vc - vlast) / (period - plast)
  end
  end
  let vlast = vc
  let plast = period
  let vc = vnext
  if vc gt 1.6
    let vc = 1.6
  end
  if vc lt 0.4
    let vc = 0.4
  end
  let n = n + 1
end

* keep the search results as strings, because vectors stay in the plot of their run
set vcs = "$&vc"
set r1s = "$&r1"
set periods = "$&period"

* hits stepped by one LSB against the ring, starting a quarter tap before ph4
let tap = period / 16
let lsb = tap / 8
let delay = th - tp
let first = r2 + 3.75 * tap - delay
let spacing = 2 * period + lsb
let tstop = first + (hits - 1) * spacing + 2.8e-9
alterparam tdpin = $&first
alterparam hper = $&spacing
reset
tran 20p $&tstop
let vh = @vdd[dc] / 2
let vc = $vcs
let r1 = $r1s
let period = $periods

let m1 = -1
let m2 = -1
meas tran m1 when v(ph0)=$&vh rise=5
meas tran m2 when v(ph0)=$&vh rise=25
if m1 gt 0 and m2 gt 0
  let lap = (m2 - m1) / 20 * 1e9
  echo "vctrl = $&vc"
  echo "lap_period_ns = $&lap"
end

* fine steps at the arbiter inputs, first hit
foreach k 1 2 3 4 5 6 7 8 9
  let tx = -1
  meas tran tx when v(xch.a$k)=$&vh rise=1
  let ta$k = tx
end
let good = ta1 gt 0 and ta2 gt 0 and ta3 gt 0 and ta4 gt 0 and ta5 gt 0 and ta6 gt 0 and ta7 gt 0 and ta8 gt 0 and ta9 gt 0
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
let monotonic = 1
let complete = 1
let previous = -1
foreach i 1 2 3 4 5 6 7 8 9 10 11 12 13
  let th = -1
  meas tran th when v(hit)=$&vh rise=$i
  if th lt 0
    let complete = 0
  else
    let ts = th + 2.3e-9
    let ones = 0
    let edges = 0
    let qlast = -1
    foreach k 0 1 2 3 4 5 6 7
      let qv = -1
      meas tran qv find v(q$k) at=$&ts
      let bit = qv gt vh
      if $k = 0
        let q0bit = bit
      else
        let edges = edges + abs(bit - qlast)
      end
      let qlast = bit
      let ones = ones + bit
    end
    let count = 0
    foreach k 0 1 2 3 4 5 6 7 8 9
      let fv = -1
      meas tran fv find v(f$k) at=$&ts
      let count = count + (fv gt vh)
    end
    let phase = q0bit * (ones - 1) + (1 - q0bit) * (15 - ones)
    if edges gt 1
      let phase = -1
      let monotonic = 0
    end
    let tfrom = th - 1.2 * period
    let tref = -1
    meas tran tref when v(ph0)=$&vh rise=last from=$&tfrom to=$&th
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
.endc
.end
