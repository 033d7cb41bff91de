* preset: holds vctrl where a replica of the delay_bias control leg carries a set current
.subckt preset enable vctrl vdd vss

* enable complement
xpi enable_b enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ twice the nfet
xni enable_b enable vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum

* reference current, a threshold over a poly resistor
xpon rtop enable vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58           $ powers the reference down once enabled
xr1 rtop gate2 vss sky130_fd_pr__res_high_po_0p35 l=60                                               $ a few uA into the sense device
xm1 gate2 vth vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58             $ long channel, so its gate voltage barely moves with the process corner
xm2 mirror gate2 vth vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58      $ low threshold for headroom at ss
xr2 vth vss vss sky130_fd_pr__res_high_po_0p35 l=40                                                  $ about 13 uA, from an operating-point check
xoff gate2 enable vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ holds the reference off once enabled

* mirror into the replica and the corner sense
* The LVT mirror leaks about 13 uA at ff, 125 C with its gate at vdd, so a regular-Vt header cuts it off.
xhead vmirror enable vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58    $ wide, about 30 mV drop at ss with the whole preset current
xpm1 mirror mirror vmirror vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58      $ wide for headroom at ss
xpm2 vpre mirror vmirror vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 m=8 ad=5.8 as=5.8 pd=40.58 ps=40.58   $ eight times the reference, before the corner sense takes its share
xpm3 vsense mirror vmirror vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58     $ one reference current into the sense diode
xpoff mirror enable_b vmirror vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ shuts the mirror once enabled

* corner sense
* A short LVT device biased from a long regular diode draws more at ff and less at ss than the
* reference predicts, so the replica gets less current at ff and more at ss, as the line needs.
xmd vsense vsense vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58             $ long regular channel, little corner spread, and its threshold tracks the sink's over temperature
xmx vpre vsense vss vss sky130_fd_pr__nfet_01v8_lvt w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38    $ short channel for corner spread, width and mirror ratio from an operating-point search against the ring's 10 to 30 % fast windows

* replica of the delay_bias control leg
xmr vpre vpre sc vss sky130_fd_pr__nfet_01v8 w=60 l=1 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32     $ same as delay_bias
xrr sc vss vss sky130_fd_pr__res_high_po_0p35 l=1.9                                                $ same as delay_bias
xpd vpre enable vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42     $ empties vpre once enabled

* hold switch onto vctrl
* A lone LVT pfet is used because, with vpre at ground once enabled, its gate sits above both
* terminals and it cannot leak onto vctrl. An nfet half would leak at zero gate-source voltage.
xph vpre enable vctrl vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ wide so 20 pF settles well within 1 us at ss, -40 C

* estimated wire load
cw_enable_b enable_b vss 1f
cw_rtop rtop vss 0.5f
cw_gate2 gate2 vss 1f
cw_vth vth vss 1f
cw_mirror mirror vss 1f
cw_vmirror vmirror vss 1f
cw_vsense vsense vss 1f
cw_vpre vpre vss 1f
cw_sc sc vss 0.5f
.ends
