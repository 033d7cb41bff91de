* pump_core: steering pairs of the charge pump, its up and down sources and their replica leg
* ratio sets Icp as a multiple of the line's bias current (the 9 um / 0.5 um vbn diode in delay_bias).
.subckt pump_core up upb dn dnb vctrl dump nbias rep vbn vdd vss ratio=1.35

* reference from the line's bias, with a resistor floor
xmref pbias vbn vss vss sky130_fd_pr__nfet_01v8_lvt w={ratio} l=0.5 ad={ratio*0.29} as={ratio*0.29} pd={2*ratio+0.58} ps={2*ratio+0.58}   $ ratio/9 of the vbn diode, times 4 in the up mirror
xrfloor pbias vss vss sky130_fd_pr__res_high_po_0p35 l=600                                    $ 2 to 3 uA, keeps the pump alive with vbn at 0
xpdiode pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58      $ low overdrive, the up source has 0.3 V at the top of the range

* up source, four times the diode
xpup sup pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58

* down source, its gate set by the replica leg's amplifier
xndn sdn nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58      $ low overdrive, 0.25 V at the bottom of the range

* steering pairs, the pfets 2.5 times the nfets for the same drop; the detector drives them in that ratio
xsu1 vctrl upb sup vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ a weaker switch lifts sup into the source's triode at ss
xsu2 dump up sup vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsd1 vctrl dn sdn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58     $ light gates for 100 ps pulses
xsd2 dump dnb sdn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* half-size dummies on vctrl, driven in antiphase, take up the channel charge and gate feedthrough that the
* vctrl switches leave at each pulse edge
xdu vctrl up vctrl vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xdd vctrl dnb vctrl vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* replica leg, never switched: the amplifier holds rep at vctrl through the down gate, so the down source sinks
* the up source's current at the lock voltage. Driving the main leg's dump node instead let the gate wind up
* while a long dn pulse starved that node, and the loop emptied vctrl after enable.
xpupr rsup pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58     $ copies of the sources and of the closed switches
xsur rep vss rsup vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsdr rep vdd rsdn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xndnr rsdn nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* Miller compensation of the replica amplifier across the down source
* No nulling resistor: with one, its zero fell to a few MHz at ff -40 C, where the down source is strongest, and
* the loop gain flattened out instead of crossing unity. Its right-half-plane zero sits above 100 MHz.
xcc rep nbias sky130_fd_pr__cap_mim_m3_1 w=40 l=40   $ about 3.2 pF, 60 degrees at ss took more than 1.8 pF
xcrep rep vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20   $ about 0.8 pF, as the dump node

* dump node reservoir, the buffer's load
xcdump dump vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20   $ about 0.8 pF, takes a pulse's charge while the buffer catches up

* estimated wire load
cw_sup sup vss 2f
cw_sdn sdn vss 2f
cw_rsup rsup vss 2f
cw_rsdn rsdn vss 2f
cw_rep rep vss 2f
cw_pbias pbias vss 1f
cw_nbias nbias vss 1f
.ends
