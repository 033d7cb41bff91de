* charge_pump: current-steering pump with its dump buffer and preset
.subckt charge_pump up upb dn dnb enable vctrl vbuf vbn vdd vss
xcore up upb dn dnb vctrl vbuf ndrive vbn vdd vss pump_core
xbuffer vbuf vctrl ndrive abias vdd vss pump_buffer
xpreset enable vctrl vdd vss preset

* estimated wire load
cw_ndrive ndrive vss 1f
cw_abias abias vss 1f
.ends
