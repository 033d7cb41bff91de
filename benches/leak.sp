* leak: current drawn from vctrl by the test mux while it is off
.include $ROOT/spice/charge_pump.sp

vdd vdd 0 {vdd}
vctrl vctrl 0 0.5
vsense vctrl vctrl_mux 0
vatest pad_in 0 0
rpad pad_in atest 50

* product wiring, pump idle and enabled
ven enable 0 {vdd}
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
xbias vctrl vbn vbp vdd 0 delay_bias
xpump up upb dn dnb enable vctrl vbuf vbn vdd 0 charge_pump

* mux off, pad with its load
vpre pre_in 0 0
rpre pre_in tm_pre 50
vcon con_in 0 0
rcon con_in tm_con 50
xmux vctrl_mux vbuf atest tm_pre tm_con vdd 0 test_mux
cpad atest 0 10p
xpad_n 0 atest sky130_fd_pr__diode_pw2nd_05v5 area=4 perim=8
xpad_p atest vdd sky130_fd_pr__diode_pd2nw_05v5 area=4 perim=8

.control
save i(vsense) v(vdd)
op
let supply = v(vdd)
set supply = $&supply
set worst = 0
set failed = 0
foreach vc 0.5 1.5
  foreach pad 0 $supply
    alter vctrl dc=$vc
    alter vatest dc=$pad
    tran 1n 300n
    let leak = 1e3
    meas tran leak avg i(vsense) from=200n to=300n
    if abs(leak) < 1
      let magnitude = abs(leak)*1e9
      echo "vctrl $vc atest $pad leak $&magnitude nA"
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
.endc
.end
