* pump: up and down currents over the control range, the buffer's offset and stability, and start-up
.include $ROOT/spice/charge_pump.sp

vdd vdd 0 {vdd}
vctrl vctrl 0 {vdd/2}
xbias vctrl vbn vbp vdd 0 delay_bias

* steering driven through 1 kohm, idle
vup up_in 0 0
rup up_in up 1k
vupb upb_in 0 {vdd}
rupb upb_in upb 1k
vdn dn_in 0 0
rdn dn_in dn 1k
vdnb dnb_in 0 {vdd}
rdnb dnb_in dnb 1k

* dump buffer's loop broken between its output and its inverting input, replica loop closed
xcore up upb dn dnb vctrl dump ndrive rep vbn vdd 0 pump_core
xamp rep vctrl ndrive abias vdd 0 pump_buffer
xbuffer vctrl inn dump bbias vdd 0 pump_buffer
lbreak dump inn 1e3
cbreak inn drive 1
vdrive drive 0 dc 0 ac 1
cw_ndrive ndrive 0 1f

* replica loop broken between the replica node and its amplifier's input, dump buffer closed
xcorer up upb dn dnb vctrl dumpr ndriver repr vbn vdd 0 pump_core
xampr inpr vctrl ndriver abiasr vdd 0 pump_buffer
xbufferr vctrl dumpr dumpr bbiasr vdd 0 pump_buffer
lbreakr repr inpr 1e3
cbreakr inpr driver 1
vdriver driver 0 dc 0 ac 1
cw_ndriver ndriver 0 1f

* test mux with its pad load, off or precharging
vpre pre_in 0 0
rpre pre_in tm_pre 50
vcon con_in 0 0
rcon con_in tm_con 50
xmux vctrl dump atest tm_pre tm_con vdd 0 test_mux
cpad atest 0 10p
xpad_n 0 atest sky130_fd_pr__diode_pw2nd_05v5 area=4 perim=8
xpad_p atest vdd sky130_fd_pr__diode_pd2nw_05v5 area=4 perim=8

* the whole pump at rest with vctrl held by a source, and a copy of its core whose down-source gate and dump node
* are held where the buffer put them at rest, as they stay through a short pulse, for the steered currents
vhold hold 0 {vdd/2}
xpumph 0 vdd 0 vdd vdd hold vbufh vbnh vdd 0 charge_pump
xbiash hold vbnh vbph vdd 0 delay_bias
vcopy copy 0 {vdd/2}
vdrivec drivec 0 0.6
vdumpc dumpc 0 {vdd/2}
vupc upc_in 0 0
rupc upc_in upc 1k
vupbc upbc_in 0 {vdd}
rupbc upbc_in upbc 1k
vdnc dnc_in 0 0
rdnc dnc_in dnc 1k
vdnbc dnbc_in 0 {vdd}
rdnbc dnbc_in dnbc 1k
xcopy upc upbc dnc dnbc copy dumpc drivec dumpc vbnc vdd 0 pump_core
xbiasc copy vbnc vbpc vdd 0 delay_bias

* closed loop from power-up, preset released at 2 us
vramp vdd_ramp 0 pwl(0 0 100n {vdd})
ven en_in 0 pwl(0 0 2u 0 2.0001u {vdd})
ren en_in enable 50
vup2 up2 0 0
vupb2 upb2 vdd_ramp 0
vdn2 dn2 0 0
vdnb2 dnb2 vdd_ramp 0
xpump up2 upb2 dn2 dnb2 enable vctrl2 vbuf2 vbn2 vdd_ramp 0 charge_pump
xbias2 vctrl2 vbn2 vbp2 vdd_ramp 0 delay_bias
xfilter vctrl2 0 loop_filter
xmux2 vctrl2 vbuf2 atest2 0 0 vdd_ramp 0 test_mux
cpad2 atest2 0 10p

* start the operating-point search near rest, or the pad's precharge path can leave it on a railed solution
.nodeset v(dump)={vdd/2} v(inn)={vdd/2} v(repr)={vdd/2} v(inpr)={vdd/2} v(ndrive)=0.5 v(ndriver)=0.5 v(atest)={vdd/2} v(vbufh)={vdd/2} v(dumpc)={vdd/2}

.control
* start-up and the offset held once settled, printed whatever its size
* It runs first. Straight after an operating point its first 60 ns at ff took 1209 time points against 179
* after an ac run, and placed last it kept the bench at ff running 21 minutes (doc/failures.rst).
tran 1n 2.5u
let error = abs(v(vbuf2) - v(vctrl2))
meas tran t_supply when v(vdd_ramp)={0.9*vdd} rise=1
meas tran t_track when error=0.01 fall=last
meas tran error_end find error at=1.99u
let buffer_offset_mv = error_end*1e3
print buffer_offset_mv
if error_end < 0.01
  let buffer_start_ns = (t_track - t_supply)*1e9
  print buffer_start_ns
end
meas tran v_before find v(vctrl2) at=1.99u
meas tran v_after find v(vctrl2) at=2.4u
let preset_release_mv = abs(v_after - v_before)*1e3
print preset_release_mv

op
let supply = v(vdd)
set supply = "$&supply"
let top = v(vdd) - 0.3
set top = "$&top"

* loop gains, from the operating point that the nodesets start
* Each margin takes the phase at the crossing into -180 to 180 degrees. The unwrapped phase can land a turn
* off where the gain dips sharply below the crossing (the pad's switches at ss gave -373 degrees at 5 MHz).
* dump node alone, mux off
alter vdriver ac=0
ac dec 40 1k 10g
let gain = -v(dump)/v(inn)
let gain_db = db(gain)
let gain_phase = 180/pi*cph(gain)
meas ac f_alone when gain_db=0 fall=1
let margin_alone = 0
if f_alone > 0
  meas ac phase_alone find gain_phase at=f_alone
  let margin_alone = 180 + phase_alone - 360*floor((phase_alone + 180)/360)
end
set margin_alone = "$&margin_alone"

* pad being precharged
alter vpre dc=$supply
ac dec 40 1k 10g
let gain = -v(dump)/v(inn)
let gain_db = db(gain)
let gain_phase = 180/pi*cph(gain)
meas ac f_pad when gain_db=0 fall=1
let margin_pad = 0
if f_pad > 0
  meas ac phase_pad find gain_phase at=f_pad
  let margin_pad = 180 + phase_pad - 360*floor((phase_pad + 180)/360)
end
set margin_pad = "$&margin_pad"

* replica loop
alter vpre dc=0
alter vdrive ac=0
alter vdriver ac=1
ac dec 40 1k 10g
let gain = -v(repr)/v(inpr)
let gain_db = db(gain)
let gain_phase = 180/pi*cph(gain)
meas ac f_replica when gain_db=0 fall=1
let margin_replica = 0
if f_replica > 0
  meas ac phase_replica find gain_phase at=f_replica
  let margin_replica = 180 + phase_replica - 360*floor((phase_replica + 180)/360)
end
echo "margin_alone = $margin_alone"
echo "margin_pad = $margin_pad"
print margin_replica
if $margin_alone > 0 and $margin_pad > 0 and margin_replica > 0
  let phase_margin_deg = $margin_alone
  if $margin_pad < phase_margin_deg
    let phase_margin_deg = $margin_pad
  end
  if margin_replica < phase_margin_deg
    let phase_margin_deg = margin_replica
  end
  print phase_margin_deg
end


* steered currents and the buffer's offset at rest, from 0.25 V to vdd - 0.3 V in 50 mV steps
dc vhold 0.25 $top 0.05
set dcplot = "$curplot"
let vrest = hold
let offset_mv = 1e3*(vbufh - hold)
let drive_rest = v(xpumph.ndrive)
let points = length(vrest)
let icp_up = vrest*0
let icp_dn = vrest*0
let k = 0
while k < points
  let vk = vrest[k]
  let dk = drive_rest[k]
  let bk = vbufh[k]
  set vk = "$&vk"
  set dk = "$&dk"
  set bk = "$&bk"
  alter vcopy dc = $vk
  alter vdrivec dc = $dk
  alter vdumpc dc = $bk
  alter vupc dc = $supply
  alter vupbc dc = 0
  op
  let iu = i(vcopy)
  set iu = "$&iu"
  alter vupc dc = 0
  alter vupbc dc = $supply
  alter vdnc dc = $supply
  alter vdnbc dc = 0
  op
  let id = -i(vcopy)
  set id = "$&id"
  alter vdnc dc = 0
  alter vdnbc dc = $supply
  setplot $dcplot
  let icp_up[k] = $iu
  let icp_dn[k] = $id
  let k = k + 1
end
let mismatch = 100*(icp_dn - icp_up)/((icp_dn + icp_up)/2)
let mismatch_max_pct = vecmax(abs(mismatch))
let offset_max_mv = vecmax(abs(offset_mv))
let icp_min_ua = 1e6*vecmin(icp_up)
let icp_max_ua = 1e6*vecmax(icp_up)
print mismatch_max_pct offset_max_mv icp_min_ua icp_max_ua
print vrest icp_up icp_dn mismatch offset_mv

.endc
.end
