* pump_core: steering pairs of the charge pump and their current mirrors
.subckt pump_core up upb dn dnb vctrl dump nbias vbn vdd vss

* reference from the line's bias
xmref pbias vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58   $ 0.75 of the line's vbn diode, so Icp is 3 Ib after the 4x mirrors
xrfloor pbias vss vss sky130_fd_pr__res_high_po_0p35 l=100                                    $ a few uA, keeps the pump alive with vbn at 0
xpdiode pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58   $ wide for a small overdrive, the up source has little headroom at ss

* up source
xpup sup pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=1 m=4 ad=23.2 as=23.2 pd=160.58 ps=160.58   $ 4x the diode

* down source, through an nfet diode
xpn nbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58      $ 1x the diode
xndiode nbias nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=14 l=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ 4.6:1 to the down source, between 17 um (up 1.33 times dn at lock at tt) and 12.8 um (dn the stronger)
xndn sdn nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 m=4 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ 4x the diode

* up steering pair
xsu1 vctrl upb sup vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58   $ tens of mV at full current, the source needs the headroom
xsu2 dump up sup vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58

* down steering pair
xsd1 vctrl dn sdn vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58    $ half the pfet width for the same drop
xsd2 dump dnb sdn vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* dump node reservoir
xcdump dump vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20   $ about 0.8 pF, takes a pulse's charge while the buffer catches up

* estimated wire load
cw_sup sup vss 2f
cw_sdn sdn vss 2f
cw_pbias pbias vss 1f
cw_nbias nbias vss 1f
.ends
