* balance: net pump charge per window against the delay of fb after ri, at a held control voltage
.include $ROOT/spice/pfd.sp
.include $ROOT/spice/charge_pump.sp

* lock voltage of the loop at this corner, told apart by the supply; make balance-table sets it per pair
.param vlock = {vdd < 1.7 ? 1.235 : (vdd < 1.9 ? 0.888 : 0.764)}
vdd vdd 0 {vdd}
vctrl vctrl 0 {vlock}

* control and window inputs: enable after 5 ns, a sel window every 10 ns, no late edge
ven enable 0 pwl(0 0 5n 0 5.1n {vdd})
vstq stq 0 {vdd}
vrirb rirb 0 {vdd}
vlate ref_late 0 0
vsel sel 0 pulse(0 {vdd} 21n 50p 50p 4n 10n)
vselq selq 0 pulse(0 {vdd} 20.9n 50p 50p 4n 10n)

* line nodes ri and fb with 120 ps edges in the middle of each window
* fb's period is 20 ps longer than ri's, so fb moves from 120 ps ahead of ri to 100 ps behind it in 12 windows.
vri ri 0 pulse(0 {vdd} 22.94n 120p 120p 4n 10n)
vfb fb 0 pulse(0 {vdd} 22.82n 120p 120p 4n 10.02n)

* ri's tap buffer, and fb's tap buffer and unit inverter with the line's wire load; fbi carries the clear gate
xrt ri rp_tap vdd 0 tap_buffer
xt15 fb ph15 vdd 0 tap_buffer
xl15 ph15 ph15b vdd 0 cmos_inv
cwl15 ph15b 0 3f
xclr rib_load fbi sel clrb vdd 0 cmos_nand3 wn=1.26 wp=0.84
vrl rib_load 0 0

* detector and pump; the pump's current into vctrl is the source's current
xbias vctrl vbn vbp vdd 0 delay_bias
xpfd rp_tap ph15b fbi sel selq stq rirb ref_late enable up upb dn dnb vdd 0 pfd
xpump up upb dn dnb enable vctrl vbuf vbn vdd 0 charge_pump

.options klu
.save i(vctrl) v(ri) v(fb)
.tran 5p 142n 0 20p
.control
set wr_singlescale
set wr_vecnames
run
wrdata balance_wave.txt i(vctrl) v(ri) v(fb)
.endc
.end
