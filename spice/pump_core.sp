* pump_core: steering pairs of the charge pump, its up and down sources and their replica leg
* ratio sets the line-tracking part of Icp as a multiple of the line's bias current (the 9 um / 0.5 um vbn diode
* in delay_bias). The corner sense adds a current that is large where the transistors are slow.
.subckt pump_core up upb dn dnb vctrl dump nbias rep vbn vdd vss ratio=0.8

* reference from the line's bias, with a resistor floor
xmref pbias vbn vss vss sky130_fd_pr__nfet_01v8_lvt w={ratio} l=0.5 ad={ratio*0.29} as={ratio*0.29} pd={2*ratio+0.58} ps={2*ratio+0.58}   $ ratio/9 of the vbn diode, times 4 in the up mirror; sets G at ff, where the corner sense gives nothing
xrfloor pbias vss vss sky130_fd_pr__res_high_po_0p35 l=880                                    $ about 1 uA, keeps the pump alive with vbn at 0

* corner sense
* The sense compares a copy of the line current with what a short LVT device draws when biased from a long
* regular diode at a quarter of that current. The short device draws about 2 times the diode current at tt,
* 1 at ss and 4 to 5 at ff, so the difference flows at tt and ss and is cut off at ff. The line's K_T falls
* at ss, where the element's unstarved delay takes most of the lap, and this current makes up for it.
xmc pc vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=2.25 l=0.5 ad=0.653 as=0.653 pd=5.08 ps=5.08         $ a quarter of the vbn diode
xpc pc pc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58                 $ long, for mirror accuracy at a few uA
xpr dr pc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58                 $ same as xpc
xdr dr dr vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58                     $ long regular channel, little short-channel spread
xol px dr vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58             $ short LVT channel for the widest corner spread against xdr
xpx px px vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58                 $ holds xol's drain near 1 V as in its sizing
xpxo sense px vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58             $ same as xpx
xcw sense pc wc vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58           $ cascode, so the line copy does not grow as sense rises and the cut-off at ff stays sharp
xmw wc vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=4.6 l=0.5 ad=1.334 as=1.334 pd=9.78 ps=9.78         $ 0.51 of the line current; from a search over the six corner and temperature pairs
xdp sense sense vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58               $ regular threshold, so it does not leak once cut off at ff, 125 C
xpe ne sense vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58                  $ same as xdp
xdn ne ne vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58                 $ long, for mirror accuracy
xme pbias ne vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58              $ twice xdn, times 4 in the up mirror; from the same search
xpdiode pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58      $ low overdrive, the up source has 0.3 V at the top of the range

* up source, four times the diode
xpup sup pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58

* down source, its gate set by the replica leg's amplifier
xndn sdn nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58      $ low overdrive, 0.25 V at the bottom of the range

* steering pairs: 10 um pfets and 2 um nfets; the narrower nfets move the loop's balance by less between ff and ss
xsu1 vctrl upb sup vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ a weaker switch lifts sup into the source's triode at ss
xsu2 dump up sup vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsd1 vctrl dn sdn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58     $ light gates for 100 ps pulses; at 4 um the loop balanced 12 ps earlier at ff and 8 ps later at ss
xsd2 dump dnb sdn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* half-size dummies on vctrl, driven in antiphase, take up the channel charge and gate feedthrough that the
* vctrl switches leave at each pulse edge
xdu vctrl up vctrl vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xdd vctrl dnb vctrl vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* replica leg, never switched: the amplifier holds rep at vctrl through the down gate, so the down source sinks
* the up source's current at the lock voltage. Driving the main leg's dump node instead let the gate wind up
* while a long dn pulse starved that node, and the loop emptied vctrl after enable.
xpupr rsup pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58     $ copies of the sources and of the closed switches
xsur rep vss rsup vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsdr rep vdd rsdn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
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
cw_pc pc vss 1f
cw_dr dr vss 1f
cw_px px vss 1f
cw_sense sense vss 1f
cw_wc wc vss 1f
cw_ne ne vss 1f
.ends
