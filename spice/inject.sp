* inject: arming, injection window and reference edge for element 0, with its detector copy
.subckt inject ref_int ref_copy ph0b ph11b fbi last_lap enable vbn vbp sel selb selq rirb ri rib rp_tap vdd vss

* enable complement
xen enable enb vdd vss cmos_inv

* window: a latch set in lap 15 while ph0b is high and ph11 low (ph8 to ph11) and cleared once ri, fb and sel
* are all high or by enable low. last_lap is high from ph12 of lap 14 to ph12 of lap 15, so it meets the set
* window of lap 15 alone, and the latch sets about four gates after ph8 where a flip-flop took eight.
xset ph0b ph11b last_lap setb vdd vss cmos_nand3 wn=1.26 wp=0.84
xclr ri_tap fbi sel clrb vdd vss cmos_nand3 wn=1.26 wp=0.84
xclr2 clrb clr vdd vss cmos_inv
xsq setb selqb selq vdd vss cmos_nand2 wn=1.28 wp=1.68
xsqb selq clrb enable selqb vdd vss cmos_nand3

* start window, from enable low until the first injection is done
xst clr vdd enable stq stqb vdd vss dffr

* window request, selq or the start window, and its complement for the ri and sel paths
xgo selq stqb gob vdd vss cmos_nor2 wn=0.84 wp=1.68
xgo2 gob go vdd vss cmos_inv

* arming, from sel
* The ri flip-flops are released only once sel is up, because sel follows ri's starting state by design. An
* arming latch set by last_lap a lap earlier let a reference edge that came before the window flip the
* flip-flop while ri still rested high, so no edge reached element 0 and the cycle was lost unflagged.
* A reference edge before sel is flagged late instead. The flip-flops let go after sel has fallen, so after go,
* and the starting state can no longer return to ri.
xna sel notarmed vdd vss cmos_inv
xrrb notarmed enb rirb vdd vss cmos_nor2 wn=0.84 wp=1.68

* reference edge: ri and rib rest high, take the starting state (ri low) from go, and flip on the reference
xri ref_int vdd rirb riq riqb vdd vss dffr
xra gob riq ra vdd vss cmos_nor2 wn=0.84 wp=1.68
xrab riqb vss rab vdd vss cmos_nor2 wn=0.84 wp=1.68
xrep ra rab vss vdd vss vdd ri rib vbn vbp vdd vss delay_element
xrt ri ri_tap vdd vss tap_buffer                    $ ri carries fb's load, element 0 and a tap buffer
xrtb rib rib_tap vdd vss tap_buffer                 $ the same on rib
xrtl rib_tap rib_load vdd vss cmos_inv              $ the tap's unit inverter

* sel path: the same gate and replica as ri and then two inverters, so sel follows ri by a designed margin
xsa gob vss sa vdd vss cmos_nor2 wn=0.84 wp=1.68
xsab go vss sab vdd vss cmos_nor2 wn=0.84 wp=1.68
xs1 sa sab vss vdd vss vdd s1 s1b vbn vbp vdd vss delay_element
xsm s1b s1m vdd vss cmos_inv wn=0.84 wp=1.68
xsmb s1 s1mb vdd vss cmos_inv wn=0.84 wp=1.68
xsd s1m sel vdd vss cmos_inv wn=1.68 wp=3.36         $ element 0's four switch gates on each side
xsdb s1mb selb vdd vss cmos_inv wn=1.68 wp=3.36
xs1l s1 s1l vdd vss tap_buffer                      $ the replica's outputs carry a line node's tap load
xs1bl s1b s1bl vdd vss tap_buffer

* detector copy of the reference path, stage for stage and with the same loads
xcp ref_copy vdd rirb cpq cpqb vdd vss dffr
xca gob cpq ca vdd vss cmos_nor2 wn=0.84 wp=1.68
xcab cpqb vss cab vdd vss cmos_nor2 wn=0.84 wp=1.68
xcrep ca cab vss vdd vss vdd ri_copy rib_copy vbn vbp vdd vss delay_element
xcld vdd vss ri_copy rib_copy vdd vss dcy dcyb vbn vbp vdd vss delay_element   $ element 0 as it stands at an injection
xct ri_copy rp_tap vdd vss tap_buffer
xctb rib_copy rpb_tap vdd vss tap_buffer
xctl rpb_tap rpb_load vdd vss cmos_inv
xcdy dcy dcy_tap vdd vss tap_buffer                 $ element 0's outputs each drive a tap buffer
xcdyb dcyb dcyb_tap vdd vss tap_buffer

* estimated wire loads
cw1 sel vss 4f
cw2 selb vss 3f
cw3 ri vss 2f
cw4 rib vss 2f
cw5 ri_copy vss 2f
cw6 rib_copy vss 2f
cw7 gob vss 2f
cw8 rirb vss 2f
cw9 clr vss 1f
cw10 selq vss 1f
cw11 selqb vss 1f
.ends
