* leak: current drawn from vctrl by every device on it, with the test mux off and the pump idle
.include $ROOT/spice/charge_pump.sp

* vctrl forced through a sense source
vdd vdd 0 {vdd}
vctrl vforce 0 0.5
vsense vforce vctrl 0

* pad driven through 50 ohm, with its load
vatest pad_in 0 0
rpad pad_in atest 50
cpad atest 0 10p
xpad_n 0 atest sky130_fd_pr__diode_pw2nd_05v5 area=4 perim=8
xpad_p atest vdd sky130_fd_pr__diode_pd2nw_05v5 area=4 perim=8

* enabled, pump idle, mux off
ven enable 0 {vdd}
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
vpre pre_in 0 0
rpre pre_in tm_pre 50
vcon con_in 0 0
rcon con_in tm_con 50

* everything on vctrl: the line's bias and the bias copy of each channel (control gates), the pump's
* steering devices, its buffer input and the preset's hold switch, the filter and the test mux
xbias vctrl vbn vbp vdd 0 delay_bias
xbias_start vctrl start_vbn start_vbp vdd 0 delay_bias
xbias_stop vctrl stop_vbn stop_vbp vdd 0 delay_bias
xpump up upb dn dnb enable vctrl vbuf vbn vdd 0 charge_pump
xfilter vctrl 0 loop_filter
xmux vctrl vbuf atest tm_pre tm_con vdd 0 test_mux

.options noinit
.control
save i(vsense) v(vdd)
op
let supply = v(vdd)
let top = supply - 0.3
if top > 1.5
  let top = 1.5
end
set top = $&top
set supply = $&supply
set worst = 0
set failed = 0

* vctrl and the pad at both ends of their ranges
* The first-cut loop locks between 0.78 V (ff) and 1.24 V (ss). vctrl runs from 0.5 V to 1.5 V, or to
* 0.3 V below the supply where that is lower, since the up source cannot drive it higher.
foreach vc 0.5 $top
  foreach pad 0 $supply
    alter vctrl dc=$vc
    alter vatest dc=$pad
    tran 1n 300n
    let leak = 1e3
    meas tran leak avg i(vsense) from=200n to=300n
    if abs(leak) < 1e-3
      let magnitude = abs(leak)*1e9
      echo "vctrl $vc V, atest $pad V: $&magnitude nA"
      let previous = $worst
      if magnitude > previous
        set worst = $&magnitude
      end
    else
      set failed = 1
    end
  end
end
if $failed = 0
  let leak_na = $worst
  print leak_na
end
rusage all
.endc
.end
