* ring probe: eight delay_elements in a twisted ring with delay_bias
vdd vdd 0 {vdd}
vctrl vctrl 0 0.8
xb vctrl vbn vbp vdd 0 delay_bias
x0 y7 yb7 0 vdd 0 vdd y0 yb0 vbn vbp vdd 0 delay_element
x1 yb0 y0 0 vdd 0 vdd y1 yb1 vbn vbp vdd 0 delay_element
x2 yb1 y1 0 vdd 0 vdd y2 yb2 vbn vbp vdd 0 delay_element
x3 yb2 y2 0 vdd 0 vdd y3 yb3 vbn vbp vdd 0 delay_element
x4 yb3 y3 0 vdd 0 vdd y4 yb4 vbn vbp vdd 0 delay_element
x5 yb4 y4 0 vdd 0 vdd y5 yb5 vbn vbp vdd 0 delay_element
x6 yb5 y5 0 vdd 0 vdd y6 yb6 vbn vbp vdd 0 delay_element
x7 yb6 y6 0 vdd 0 vdd y7 yb7 vbn vbp vdd 0 delay_element
.ic v(y0)=0 v(yb0)={vdd} v(y1)=0 v(yb1)={vdd} v(y2)=0 v(yb2)={vdd} v(y3)=0 v(yb3)={vdd} v(y4)=0 v(yb4)={vdd} v(y5)=0 v(yb5)={vdd} v(y6)=0 v(yb6)={vdd} v(y7)=0 v(yb7)={vdd}
.control
foreach vc 0 0.5 0.7 0.8 0.9 1.0 1.2 1.5
  alter vctrl dc=$vc
  tran 5p 60n
  meas tran t1 when v(y0)=0.9 rise=2
  meas tran t2 when v(y0)=0.9 rise=5
  meas tran idd avg i(vdd) from=20n to=60n
  meas tran vbn avg v(vbn) from=20n to=60n
  meas tran vbp avg v(vbp) from=20n to=60n
  let period=(t2-t1)/3
  echo "vc = $vc"
  print period idd vbn vbp
end
.endc
.end
