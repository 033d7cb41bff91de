* gain: lock voltage and K_T of the free line, pump currents there, and the loop gain per reference cycle
.include $ROOT/spice/recycling_line.sp
.include $ROOT/spice/charge_pump.sp

* start of the search, the top of the pump's compliance
.param vhigh = {vdd - 0.3}

vdd vdd 0 {vdd}

* free line: sel low, element 0's b inputs at rest like elements 1 to 7
vring vring 0 {vhigh}
xbias vring vbn vbp vdd 0 delay_bias
xline vdd vdd 0 vdd vbn vbp ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 fb ph0b ph4b ph11b ph15b vdd 0 recycling_line
.ic v(xline.y0)=0 v(xline.y1)=0 v(xline.y2)=0 v(xline.y3)=0 v(xline.y4)=0 v(xline.y5)=0 v(xline.y6)=0 v(fb)=0
+ v(xline.yb0)={vdd} v(xline.yb1)={vdd} v(xline.yb2)={vdd} v(xline.yb3)={vdd} v(xline.yb4)={vdd} v(xline.yb5)={vdd} v(xline.yb6)={vdd} v(xline.yb7)={vdd}

* the whole pump at rest on its own bias copy with vctrl held by a source, and a copy of its core whose
* down-source gate and dump node are held where the buffer put them at rest, as through a short pulse
vddp vddp 0 {vdd}
vpump vctrl 0 {vhigh}
xpbias vctrl pvbn pvbp vdd 0 delay_bias
xpump 0 vddp 0 vddp vddp vctrl vbuf pvbn vddp 0 charge_pump
vcopy copy 0 {vhigh}
vdrive drive 0 0.6
vdump dumpc 0 {vhigh}
xcbias copy cvbn cvbp vdd 0 delay_bias
vup up_in 0 0
rup up_in up 1k
vupb upb_in 0 {vdd}
rupb upb_in upb 1k
vdn dn_in 0 0
rdn dn_in dn 1k
vdnb dnb_in 0 {vdd}
rdnb dnb_in dnb 1k
xcopy up upb dn dnb copy dumpc drive dumpc cvbn vdd 0 pump_core

* loop filter alone, for its capacitance
vfilter filter 0 dc 0.9 ac 1
xfilter filter 0 loop_filter

.options klu
.save v(ph0) v(vdd) v(vctrl) v(vbuf) v(xpump.ndrive) i(vpump) i(vcopy) i(vddp) v(vddp) i(vfilter)
.control

* supply and search range as vectors, since control lines do not see .param values
op
let vdd_value = v(vdd)
let vlow = 0.25
let vhigh = vdd_value - 0.3
let vstep = 0.05
let kstep = 0.01
let half = vdd_value/2
set vdd_value = "$&vdd_value"
set vlow = "$&vlow"
set vhigh = "$&vhigh"
set vstep = "$&vstep"
set kstep = "$&kstep"
set half = "$&half"
destroy all

* loop filter capacitance at 1 MHz
ac lin 1 1meg 1meg
let cfilter = abs(imag(i(vfilter)))/(2*pi*1e6)
set cfilter = "$&cfilter"
destroy all

* sixteen laps of the free line against vctrl: regula falsi on 1/T16, from both ends of the compliance
set vfast = $vhigh
set vslow = $vlow
set vc = $vhigh
set found = 0
set side = 0
repeat 14
  alter vring dc = $vc
  tran 20p 40n
  let t_a = 0
  let t_b = 0
  meas tran t_a when v(ph0)=$half rise=3
  meas tran t_b when v(ph0)=$half rise=7
  let t16 = 4*(t_b - t_a)
  let f = 0 - 2e7
  if t16 gt 0
    let f = 1/t16 - 2e7
  end
  set t16 = "$&t16"
  set f = "$&f"
  echo "ring: vctrl = $vc t16 = $t16"
  destroy all
  if $side = 0
    set ffast = $f
    set vc = $vlow
    set side = 1
    continue
  end
  if $side = 1
    set fslow = $f
    set side = 2
  else
    let inside = abs($f) lt 2e7*0.0002
    if inside
      set found = 1
      set vlock = $vc
      break
    end
    let faster = $f gt 0
    if faster
      set vfast = $vc
      set ffast = $f
    else
      set vslow = $vc
      set fslow = $f
    end
  end
  let bracket = $ffast gt 0 and $fslow lt 0
  if not bracket
    break
  end
  let vnext = $vfast + ($vslow - $vfast)*$ffast/($ffast - $fslow)
  set vc = "$&vnext"
end

* K_T from two runs kstep either side of the lock voltage
if $found = 1
  let vminus = $vlock - $kstep
  let vplus = $vlock + $kstep
  set vminus = "$&vminus"
  set vplus = "$&vplus"
  alter vring dc = $vminus
  tran 20p 40n
  let t_a = 0
  let t_b = 0
  meas tran t_a when v(ph0)=$half rise=3
  meas tran t_b when v(ph0)=$half rise=7
  let t16 = 4*(t_b - t_a)
  set tminus = "$&t16"
  destroy all
  alter vring dc = $vplus
  tran 20p 40n
  let t_a = 0
  let t_b = 0
  meas tran t_a when v(ph0)=$half rise=3
  meas tran t_b when v(ph0)=$half rise=7
  let t16 = 4*(t_b - t_a)
  set tplus = "$&t16"
  destroy all
  let slope = ($tminus - $tplus)/(2*$kstep)
  let kt_ok = $tminus gt 0 and $tplus gt 0 and slope gt 0
  set slope = "$&slope"
  if kt_ok
    set found = 2
  end
end

* pump at rest at the lock voltage, then the steered up and down currents with the buffer's state held
* The free line is stopped first. With it in the circuit the operating point failed at tt, 27 C, and ngspice
* fell back on a transient one that left the pump's replica loop unsettled (up and down 15 % apart).
if $found = 2
  alter vring dc = 0
  alter vpump dc = $vlock
  op
  let rest_drive = v(xpump.ndrive)
  let rest_dump = v(vbuf)
  let offset = v(vbuf) - v(vctrl)
  let power = -i(vddp)*v(vddp)
  set rest_drive = "$&rest_drive"
  set rest_dump = "$&rest_dump"
  set offset = "$&offset"
  set power = "$&power"
  destroy all
  alter vcopy dc = $vlock
  alter vdrive dc = $rest_drive
  alter vdump dc = $rest_dump
  alter vup dc = $vdd_value
  alter vupb dc = 0
  op
  let iup = i(vcopy)
  set iup = "$&iup"
  destroy all
  alter vup dc = 0
  alter vupb dc = $vdd_value
  alter vdn dc = $vdd_value
  alter vdnb dc = 0
  op
  let idn = -i(vcopy)
  set idn = "$&idn"
  destroy all
  let vctrl_lock = $vlock
  let kt_ns_per_v = $slope*1e9
  let icp_up_ua = $iup*1e6
  let icp_dn_ua = $idn*1e6
  let mismatch_pct = 100*($idn - $iup)/(($idn + $iup)/2)
  let buffer_offset_mv = 1e3*$offset
  let pump_power_uw = 1e6*$power
  let cfilter_pf = $cfilter*1e12
  let gain = (($iup + $idn)/2)*$slope/$cfilter
  print vctrl_lock kt_ns_per_v icp_up_ua icp_dn_ua mismatch_pct buffer_offset_mv pump_power_uw cfilter_pf gain
end
.endc
.end
