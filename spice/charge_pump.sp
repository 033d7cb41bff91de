* charge_pump: current-steering pump with its dump buffer and preset
.subckt charge_pump up upb dn dnb enable vctrl vbuf vbn vdd vss
xcore up upb dn dnb vctrl vbuf nbias vbn vdd vss pump_core
xbuffer vctrl vbuf vbuf nbias vdd vss pump_buffer
xpreset enable vctrl vdd vss preset

* estimated wire load
cw_nbias nbias vss 1f
.ends
