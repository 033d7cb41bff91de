* charge_pump: current-steering pump with its replica amplifier, dump buffer and preset
.subckt charge_pump up upb dn dnb enable vctrl vbuf vbn vdd vss
xcore up upb dn dnb vctrl vbuf ndrive rep vbn vdd vss pump_core
xamp rep vctrl ndrive abias vdd vss pump_buffer
xbuffer vctrl vbuf vbuf bbias vdd vss pump_buffer
xpreset enable vctrl vdd vss preset

* estimated wire load
cw_ndrive ndrive vss 1f
cw_abias abias vss 1f
cw_bbias bbias vss 1f
.ends
