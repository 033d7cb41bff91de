* loop_core: recycling line with its bias, injection, detector, charge pump and filter
.subckt loop_core ref enable last_lap vctrl vbuf fb ri ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 ph0b ph4b vdd vss
xbias vctrl vbn vbp vdd vss delay_bias
xref ref ref_int ref_copy ref_late vdd vss ref_buffer
* the injection path's three elements starve from a half-size bias copy of their own: they switch once a cycle,
* and on the line's bias their kick left the laps after each injection up to 18 ps long, decaying over the
* cycle (window runs of 2026-12-21 15:07, doc/failures.rst)
xbias_inj vctrl vbn_inj vbp_inj vdd vss inject_bias
xinj ref_int ref_copy ph0b ph4b ph11b fbi last_lap enable vbn_inj vbp_inj sel selb selq stq rirb ri rib rp_tap vdd vss inject
xpfd rp_tap ph15b fbi sel selq stq rirb ref_late enable up upb dn dnb vdd vss pfd
xline ri rib sel selb vbn vbp ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 fb ph0b ph4b ph11b ph15b vdd vss recycling_line
xpump up upb dn dnb enable vctrl vbuf vbn vdd vss charge_pump
xfilter vctrl vss loop_filter
.ends
