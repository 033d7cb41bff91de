* line speed at the preset: the free ring on the vctrl the preset settles to
* the second run starts powered, from its operating point
.param ringon=0
vdd vdd 0 pwl(0 {vdd*ringon} 10n {vdd})
ven en_in 0 0
ren en_in enable 1k

* preset and loop filter from power-up
xpreset enable vctrl vdd 0 preset
xfilter vctrl 0 loop_filter

* ring, powered only for the second run
vring vring 0 {vdd*ringon}
xbias vctrl vbn vbp vring 0 delay_bias
x0 y7 yb7 0 vring 0 vring y0 yb0 vbn vbp vring 0 delay_element
x1 yb0 y0 0 vring 0 vring y1 yb1 vbn vbp vring 0 delay_element
x2 yb1 y1 0 vring 0 vring y2 yb2 vbn vbp vring 0 delay_element
x3 yb2 y2 0 vring 0 vring y3 yb3 vbn vbp vring 0 delay_element
x4 yb3 y3 0 vring 0 vring y4 yb4 vbn vbp vring 0 delay_element
x5 yb4 y4 0 vring 0 vring y5 yb5 vbn vbp vring 0 delay_element
x6 yb5 y5 0 vring 0 vring y6 yb6 vbn vbp vring 0 delay_element
x7 yb6 y6 0 vring 0 vring y7 yb7 vbn vbp vring 0 delay_element
xt0 y0 t0 vring 0 tap_buffer
xt1 y1 t1 vring 0 tap_buffer
xt2 y2 t2 vring 0 tap_buffer
xt3 y3 t3 vring 0 tap_buffer
xt4 y4 t4 vring 0 tap_buffer
xt5 y5 t5 vring 0 tap_buffer
xt6 y6 t6 vring 0 tap_buffer
xt7 y7 t7 vring 0 tap_buffer
xu0 yb0 u0 vring 0 tap_buffer
xu1 yb1 u1 vring 0 tap_buffer
xu2 yb2 u2 vring 0 tap_buffer
xu3 yb3 u3 vring 0 tap_buffer
xu4 yb4 u4 vring 0 tap_buffer
xu5 yb5 u5 vring 0 tap_buffer
xu6 yb6 u6 vring 0 tap_buffer
xu7 yb7 u7 vring 0 tap_buffer

.ic v(y0)=0 v(yb0)={vdd} v(y2)=0 v(yb2)={vdd} v(y4)=0 v(yb4)={vdd} v(y6)=0 v(yb6)={vdd}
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
tran 20p 40n
let start = 1e3
let stop = 0
let vfree = 1e3
meas tran start when v(y0)=0.9 rise=4
meas tran stop when v(y0)=0.9 rise=10
meas tran vfree find v(vctrl) at=40n
if $preset_ok = 1
  if stop > start
    let lap = (stop - start)/6
    let preset_fast_pct = 100*(3.125e-9/lap - 1)
    let drift_mv = abs(vfree - $preset_level)*1e3
    print lap preset_fast_pct drift_mv
  end
end
.endc
.end
