* fine: one hit channel on a free-running line, hits swept across two taps
.include $ROOT/spice/recycling_line.sp
.include $ROOT/spice/hit_channel.sp

vdd vdd 0 {vdd}
vctrl vctrl 0 0.75

* line stand-in, the line block as a free twisted ring with its b inputs at rest high
xb vctrl vbn vbp vdd 0 delay_bias
xline vdd vdd 0 vdd vbn vbp ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 fb ph0b ph4b ph11b ph15b vdd 0 recycling_line

* other channel on each tap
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

* start pin from 50 ohm with 100 ps edges, arm from the logic, both held low until the line is locked
vpin pinsource 0 pulse(0 {vdd} 1 100p 100p 1.5n 100n)
rpin pinsource pin 50
varm armsource 0 pulse(0 {vdd} 1 100p 100p 4.1n 100n)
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

.ic v(xline.y0)=0 v(xline.yb0)={vdd} v(xline.y1)=0 v(xline.yb1)={vdd} v(xline.y2)=0 v(xline.yb2)={vdd} v(xline.y3)=0 v(xline.yb3)={vdd} v(xline.y4)=0 v(xline.yb4)={vdd} v(xline.y5)=0 v(xline.yb5)={vdd} v(xline.y6)=0 v(xline.yb6)={vdd} v(fb)=0 v(xline.yb7)={vdd}

.control
option klu
save ph0 ph8 hit q0 q1 q2 q3 q4 q5 q6 q7 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 xch.a0 xch.a1 xch.a2 xch.a3 xch.a4 xch.a5 xch.a6 xch.a7 xch.a8 xch.a9 xch.s0 xch.s1 xch.s2 xch.s3 xch.s4 xch.s5 xch.s6 xch.s7 xch.s8 xch.s9

* search state in strings, which alter and stop can read
let half = @vdd[dc] / 2
set vh = "$&half"
let supply = @vdd[dc]
set vdds = "$&supply"
set target = 3.125e-9
set hits = 18

* lock search in one transient
* At each stop vctrl takes a step on the speed (target over lap, less one). After a step the lap settles with
* the line's bias, by a factor of about 0.55 a lap, so the run goes on for two to eight laps by the size of the
* step and then the lap is read over three more. A stopped or disordered line counts as slow. The sweep follows
* a lap within 0.07 %, and the post script checks the lap over the sweep against 0.1 %.
set vcs = 0.75
set locked = 0
set vslow = -1
set speedslow = 0
set vfast = -1
set speedfast = 0
set vlast = -1
set speedlast = 0
set slope = 4.5
set lastside = 0
set sameside = 0
alter vctrl dc = $vcs
stop when time > 19n
tran 20p 1u
repeat 10
  let n = length(time)
  let tnow = time[n-1]
  set lapnow = 0
  let up = v(ph0) gt $vh
  let edges = up[1,n-1] - up[0,n-2]
  let rises = nint(mean(edges gt 0) * (n - 1))
  let upb = v(ph8) gt $vh
  let edgesb = upb[1,n-1] - upb[0,n-2]
  let risesb = nint(mean(edgesb gt 0) * (n - 1))

  * last three laps, their evenness and the place of ph8 in the last one
  if rises ge 5 and risesb ge 4
    let index = rises - 3
    set rise0 = "$&index"
    let index = rises - 2
    set rise1 = "$&index"
    let index = rises - 1
    set rise2 = "$&index"
    set rise3 = "$&rises"
    set riseb = "$&risesb"
    meas tran tr0 when v(ph0)=$vh rise=$rise0
    meas tran tr1 when v(ph0)=$vh rise=$rise1
    meas tran tr2 when v(ph0)=$vh rise=$rise2
    meas tran tr3 when v(ph0)=$vh rise=$rise3
    meas tran tb when v(ph8)=$vh rise=$riseb
    let lap = (tr3 - tr0) / 3
    let turn = (tb - tr0) / lap
    let turn = turn - floor(turn)
    let drift = abs((tr3 - tr2) - (tr1 - tr0)) / lap
    if lap gt 0 and drift lt 0.02 and turn gt 0.25 and turn lt 0.75
      set lapnow = "$&lap"
    end
  end
  if $lapnow = 0
    echo "search: vctrl $vcs V, no steady lap"
  else
    let lapns = $lapnow * 1e9
    echo "search: vctrl $vcs V lap $&lapns ns"
    let miss = abs($lapnow / $target - 1)
    if miss lt 7e-4 and drift lt 1.5e-3
      set locked = 1
      break
    end
  end

  * bracket, slow side (or stopped) below and fast side above
  let speed = 0
  let side = 1
  if $lapnow gt 0
    let speed = $target / $lapnow - 1
    if speed gt 0
      let side = 2
    end
  end
  if side = 1
    set vslow = "$vcs"
    set speedslow = "$&speed"
  else
    set vfast = "$vcs"
    set speedfast = "$&speed"
  end
  if side = $lastside
    let count = $sameside + 1
    set sameside = "$&count"
  else
    set sameside = 1
  end
  set lastside = "$&side"

  * next vctrl on the speed's slope, 4.5 per volt until two readings at least 5 mV apart give it
  * Readings close together are left out of the slope, because a lap that is still settling bends it. A step
  * that leaves the bracket is replaced by false position, halved after two steps on one side.
  if $lapnow = 0
    let next = $vcs + 0.1
  else
    if $vlast ge 0
      if abs($vcs - $vlast) gt 5e-3 and abs(speed - $speedlast) gt 1e-6
        let gain = (speed - $speedlast) / ($vcs - $vlast)
        if gain gt 0
          set slope = "$&gain"
        end
      end
    end
    let next = $vcs - speed / $slope
    if abs(next - $vcs) gt 0.15
      let next = $vcs + 0.15 * (next - $vcs) / abs(next - $vcs)
    end
    if $vslow ge 0 and $vfast ge 0 and $speedslow lt 0
      if (next - $vslow) * (next - $vfast) ge 0
        let next = ($vslow + $vfast) / 2
        if $sameside lt 3
          let next = $vslow + ($vfast - $vslow) * $speedslow / ($speedslow - $speedfast)
        end
      end
    end
    set vlast = "$vcs"
    set speedlast = "$&speed"
  end
  if next gt $vdds - 0.05
    echo "search: the line is slower than 3.125 ns up to the supply"
    break
  end
  if next lt 0.3
    echo "search: the line is faster than 3.125 ns down to 0.3 V"
    break
  end
  if $vslow ge 0 and $vfast ge 0
    if abs($vslow - $vfast) lt 2e-5
      echo "search: bracket closed at $vcs V without a steady lap at lock"
      break
    end
  end
  * wait for the bias to settle within about 3e-4 of the lap before the three laps that are read
  let wait = 8
  if $lapnow gt 0
    let wait = ln(abs(speed) / 3e-4 + 1e-6) / 0.6
    if wait gt 8
      let wait = 8
    end
    if wait lt 2
      let wait = 2
    end
  end
  set vcs = "$&next"
  alter vctrl dc = $vcs
  let tnext = tnow + (wait + 3) * $target
  set tnexts = "$&tnext"
  delete all
  stop when time > $tnexts
  resume
end

if $locked = 0
  echo "lock search failed: no vctrl gives a 3.125 ns lap, so no figure is given"
else

  * sweep, hits stepped by one LSB against the line over two taps and one step
  * The first hit only leads in. It finds the channel's bias at rest, and every later hit finds it still
  * recovering from the hit before, so only hits with the same history are compared.
  let lsb = $target / 128
  let first = tnow + 2e-9
  let armed = first - 1.5e-9
  let spacing = 2 * $target + lsb
  let tend = first + ($hits - 1) * spacing + 3.2e-9
  set firsts = "$&first"
  set armeds = "$&armed"
  set spacings = "$&spacing"
  set tends = "$&tend"
  alter @vpin[pulse] = [ 0 $vdds $firsts 1e-10 1e-10 1.5e-9 $spacings ]
  alter @varm[pulse] = [ 0 $vdds $armeds 1e-10 1e-10 4.1e-9 $spacings ]
  delete all
  stop when time > $tends
  resume
  echo "vctrl = $vcs"
  echo "sweep_hits = $hits"

  set wr_singlescale
  set wr_vecnames
  set numdgt=10
  wrdata fine_wave.txt v(ph0) v(ph8) v(hit) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(f0) v(f1) v(f2) v(f3) v(f4) v(f5) v(f6) v(f7) v(f8) v(f9) v(xch.a0) v(xch.a1) v(xch.a2) v(xch.a3) v(xch.a4) v(xch.a5) v(xch.a6) v(xch.a7) v(xch.a8) v(xch.a9) v(xch.s0) v(xch.s1) v(xch.s2) v(xch.s3) v(xch.s4) v(xch.s5) v(xch.s6) v(xch.s7) v(xch.s8) v(xch.s9)
end
rusage time
.endc
.end
