* line speed at the preset: the free ring on the vctrl the preset settles to
* the second run starts powered, from its operating point
.param ringon=0
vdd vdd 0 pwl(0 {vdd*ringon} 10n {vdd})
ven en_in 0 0
ren en_in enable 1k

* preset and loop filter from power-up
xpreset enable vctrl vdd 0 preset
xfilter vctrl 0 loop_filter

* ring, powered only for the second run, wired and loaded as in the ring bench
vring vring 0 {vdd*ringon}
xbias vctrl vbn vbp vring 0 delay_bias
x0 y7 yb7 vring vring 0 vring y0 yb0 vbn vbp vring 0 delay_element
x1 yb0 y0 vring vring 0 vring y1 yb1 vbn vbp vring 0 delay_element
x2 yb1 y1 vring vring 0 vring y2 yb2 vbn vbp vring 0 delay_element
x3 yb2 y2 vring vring 0 vring y3 yb3 vbn vbp vring 0 delay_element
x4 yb3 y3 vring vring 0 vring y4 yb4 vbn vbp vring 0 delay_element
x5 yb4 y4 vring vring 0 vring y5 yb5 vbn vbp vring 0 delay_element
x6 yb5 y5 vring vring 0 vring y6 yb6 vbn vbp vring 0 delay_element
x7 yb6 y6 vring vring 0 vring y7 yb7 vbn vbp vring 0 delay_element
xt0 yb0 ph0 vring 0 tap_buffer
xt1 yb1 ph1 vring 0 tap_buffer
xt2 yb2 ph2 vring 0 tap_buffer
xt3 yb3 ph3 vring 0 tap_buffer
xt4 yb4 ph4 vring 0 tap_buffer
xt5 yb5 ph5 vring 0 tap_buffer
xt6 yb6 ph6 vring 0 tap_buffer
xt7 yb7 ph7 vring 0 tap_buffer
xt8 y0 ph8 vring 0 tap_buffer
xt9 y1 ph9 vring 0 tap_buffer
xt10 y2 ph10 vring 0 tap_buffer
xt11 y3 ph11 vring 0 tap_buffer
xt12 y4 ph12 vring 0 tap_buffer
xt13 y5 ph13 vring 0 tap_buffer
xt14 y6 ph14 vring 0 tap_buffer
xt15 y7 ph15 vring 0 tap_buffer
xu0 ph0 u0 vring 0 cmos_inv
xu1 ph1 u1 vring 0 cmos_inv
xu2 ph2 u2 vring 0 cmos_inv
xu3 ph3 u3 vring 0 cmos_inv
xu4 ph4 u4 vring 0 cmos_inv
xu5 ph5 u5 vring 0 cmos_inv
xu6 ph6 u6 vring 0 cmos_inv
xu7 ph7 u7 vring 0 cmos_inv
xu8 ph8 u8 vring 0 cmos_inv
xu9 ph9 u9 vring 0 cmos_inv
xu10 ph10 u10 vring 0 cmos_inv
xu11 ph11 u11 vring 0 cmos_inv
xu12 ph12 u12 vring 0 cmos_inv
xu13 ph13 u13 vring 0 cmos_inv
xu14 ph14 u14 vring 0 cmos_inv
xu15 ph15 u15 vring 0 cmos_inv

.ic v(y0)=0 v(yb0)={vdd} v(y1)=0 v(yb1)={vdd} v(y2)=0 v(yb2)={vdd} v(y3)=0 v(yb3)={vdd} v(y4)=0 v(yb4)={vdd} v(y5)=0 v(yb5)={vdd} v(y6)=0 v(yb6)={vdd} v(y7)=0 v(yb7)={vdd}
.options klu
.control
save v(vctrl) v(y0)

* settling from 0 V, ring unpowered
tran 1n 1u uic
let settled = 1e3
meas tran settled find v(vctrl) at=1u
let low = settled - 0.01
let reached = 1
meas tran reached when v(vctrl)=low rise=last
let settle_ok = 0
if settled < 1e3
  if reached < 1
    let settle_ok = 1
  end
end
if settle_ok = 1
  let preset_vctrl = settled
  let preset_settle_ns = reached*1e9
  print preset_vctrl preset_settle_ns
end
set preset_ok = $&settle_ok
set preset_level = $&settled

* free ring on the preset's operating point
alterparam ringon=1
reset
* laps 10 to 12, once the line's bias has settled from the start
tran 20p 50n
let half = @vdd[dc] / 2
let start = 1e3
let stop = 0
let vfree = 1e3
meas tran start when v(y0)=$&half rise=10
meas tran stop when v(y0)=$&half rise=12
meas tran vfree find v(vctrl) at=50n
if $preset_ok = 1
  if stop > start
    let lap = (stop - start)/2
    let preset_fast_pct = 100*(3.125e-9/lap - 1)
    let drift_mv = abs(vfree - $preset_level)*1e3
    let lap_ns = lap * 1e9
    print lap_ns preset_fast_pct drift_mv
  end
end
.endc
.end
