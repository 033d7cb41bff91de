* pump: stability and start-up of the charge pump's dump buffer
.include $ROOT/spice/charge_pump.sp

* near-lock control voltage of each corner, told apart by its supply
.param vlock = {vdd < 1.7 ? 1.25 : (vdd < 1.9 ? 0.8 : 0.65)}

vdd vdd 0 {vdd}
vctrl vctrl 0 {vlock}
xbias vctrl vbn vbp vdd 0 delay_bias

* detector idle, pump current steered into the dump node
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}

* loop broken between the buffer's output and its inverting input
xcore up upb dn dnb vctrl dump nbias vbn vdd 0 pump_core
xbuffer vctrl inn dump nbias vdd 0 pump_buffer
lbreak dump inn 1e3
cbreak inn drive 1
vdrive drive 0 dc 0 ac 1
cw_nbias nbias 0 1f

* test mux with its pad load, off or precharging
vpre pre_in 0 0
rpre pre_in tm_pre 50
vcon con_in 0 0
rcon con_in tm_con 50
xmux vctrl dump atest tm_pre tm_con vdd 0 test_mux
cpad atest 0 10p
xpad_n 0 atest sky130_fd_pr__diode_pw2nd_05v5 area=4 perim=8
xpad_p atest vdd sky130_fd_pr__diode_pd2nw_05v5 area=4 perim=8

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

.control
op
let supply = v(vdd)
set supply = $&supply

* dump node alone, mux off
ac dec 40 1k 10g
let gain = -v(dump)/v(inn)
let gain_db = db(gain)
let gain_phase = 180/pi*cph(gain)
meas ac f_alone when gain_db=0 fall=1
let margin_alone = 0
if f_alone > 0
  meas ac phase_alone find gain_phase at=f_alone
  let margin_alone = 180 + phase_alone
end
set margin_alone = $&margin_alone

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
  let margin_pad = 180 + phase_pad
end
if $margin_alone > 0 and margin_pad > 0
  let phase_margin_deg = $margin_alone
  if margin_pad < phase_margin_deg
    let phase_margin_deg = margin_pad
  end
  print phase_margin_deg
end

tran 1n 2.5u
let error = abs(v(vbuf2) - v(vctrl2))
meas tran t_supply when v(vdd_ramp)={0.9*vdd} rise=1
meas tran t_track when error=0.05 fall=last
meas tran error_end find error at=1.99u
if error_end < 0.05
  let buffer_start_ns = (t_track - t_supply)*1e9
  let buffer_offset_mv = error_end*1e3
  print buffer_start_ns buffer_offset_mv
end
meas tran v_before find v(vctrl2) at=1.99u
meas tran v_after find v(vctrl2) at=2.4u
let preset_release_mv = abs(v_after - v_before)*1e3
print preset_release_mv
.endc
.end
