* inject: arming, injection window and reference edge for element 0
.subckt inject ref_int ref_copy ph0b ph4b ph11b fbi last_lap enable vbn vbp sel selb selq stq rirb ri rib rp_tap vdd vss

* enable complement
xen enable enb vdd vss cmos_inv

* ri window: a latch set in lap 15 from ph0 to ph4 (ph0 high, ph4 low, last_lap high), cleared once ri, fb
* and sel are all high or by enable low. ri takes its starting state here, between element 0's two edges of
* the lap, because the arming that follows must come well before the reference edge. Set from ph8, as sel is,
* the flip-flops were armed only 0.3 ns before fb at tt, after the reference edge of a locked loop.
xph0 ph0b ph0 vdd vss cmos_inv
xseta ph0 ph4b last_lap setab vdd vss cmos_nand3 wn=1.26 wp=0.84
xclr rib_load fbi sel clrb vdd vss cmos_nand3 wn=1.26 wp=0.84     $ ri injected (rib low), so rp_tap carries the detector alone
xclr2 clrb clr vdd vss cmos_inv
xaq setab aqb aq vdd vss cmos_nand2 wn=1.28 wp=1.68
xaqb aq clrb enable aqb vdd vss cmos_nand3

* start window, from enable low until the first injection is done
xst clr vdd enable stq stqb vdd vss dffr

* ri window or the start window, and its complement for the ri and arming paths
xgo aq stqb gob vdd vss cmos_nor2 wn=0.84 wp=1.68
xgo2 gob go vdd vss cmos_inv

* arming: the same gates as ri, one replica element (its inputs crossed) and three gates, so the flip-flops
* are released about when ri has taken its starting state, and let go only after go has fallen, so the state
* cannot return to ri. A reference edge before the arming is flagged late by the detector. With a second
* replica element, as on ri's path, the arming came 0.26 ns before the reference edge at tt -40 C and a lag
* of 275 ps was flagged late at ss -40 C.
xaa gob vss aan vdd vss cmos_nor2 wn=0.84 wp=1.68
xaab go vss aabn vdd vss cmos_nor2 wn=0.84 wp=1.68
xaa2 aan aa vdd vss cmos_inv wn=0.84 wp=1.68
xaab2 aabn aab vdd vss cmos_inv wn=0.84 wp=1.68
xa1 aab aa vdd vdd vss vdd a1 a1b vbn vbp vdd vss delay_element   $ inputs crossed for the inversion of the element it replaces
xam a1b notarmed vdd vss cmos_inv wn=0.84 wp=1.68
xamb a1 a1m vdd vss cmos_inv wn=0.84 wp=1.68          $ the same load on a1
xarm notarmed armed vdd vss cmos_inv
xa1l a1 a1l vdd vss tap_buffer                         $ the replica's outputs carry a line node's tap load
xa1bl a1b a1bl vdd vss tap_buffer
xrrb notarmed enb rirb vdd vss cmos_nor2 wn=0.84 wp=1.68

* reference edge: ri and rib rest high, take the starting state (ri low) from go, and flip on the reference
xri ref_int vdd rirb riq riqb vdd vss dffr

* The replica elements tie their unused inputs high, as the line's elements do. With b low, the open pfet of
* the unused branch hung its switch node on the output, and ri took 124 to 129 ps from 50 to 70 % of the supply
* at ss -40 C where fb takes 67 to 77 ps, so the detector saw ri about 55 ps late (doc/failures.rst).
* ri's element is driven by another element, whose outputs carry a line node's loads, so that ri rises the way
* fb does, led by rib. Driven straight from the gates, ri rose to mid-rail in 90 ps on the charge of the
* starving node and then crawled while the keeper held it against rib, so its tap switched 50 ps later after
* ri's mid-rail crossing than ph15 after fb's at tt -40 C (20 ps at ff), and the loop settled fb that much late.
xra gob riq ran vdd vss cmos_nor2 wn=0.84 wp=1.68
xrab riqb vss rabn vdd vss cmos_nor2 wn=0.84 wp=1.68
xra2 ran ra vdd vss cmos_inv wn=0.84 wp=1.68
xrab2 rabn rab vdd vss cmos_inv wn=0.84 wp=1.68
xr0 ra rab vdd vdd vss vdd r0 r0b vbn vbp vdd vss delay_element
xr0l r0 r0l vdd vss tap_buffer                      $ tap buffer and unit inverter, as on a line node
xr0bl r0b r0bl vdd vss tap_buffer
xr0i r0l r0li vdd vss cmos_inv
xr0bi r0bl r0bli vdd vss cmos_inv
xrep r0 r0b vdd vdd vss vdd ri rib vbn vbp vdd vss delay_element
xrt ri rp_tap vdd vss tap_buffer                    $ ri carries fb's load, element 0 and a tap buffer, whose output is the
*                                                     detector's reference, as ph15's tap buffer on fb is its feedback
xrtb rib rib_tap vdd vss tap_buffer                 $ the same on rib
xrtl rib_tap rib_load vdd vss cmos_inv              $ the tap's unit inverter

* sel window: a latch set in lap 15 from ph8 to ph11 (ph0 low, ph11 low) once armed, after element 0's
* mid-lap edge, and cleared with the ri window
xsetb ph0b ph11b armed setb vdd vss cmos_nand3 wn=1.26 wp=0.84
xsq setb selqb selq vdd vss cmos_nand2 wn=1.28 wp=1.68
xsqb selq clrb enable selqb vdd vss cmos_nand3
xgs selq stqb gsb vdd vss cmos_nor2 wn=0.84 wp=1.68
xgs2 gsb gs vdd vss cmos_inv

* sel path: two inverters to element 0's switch gates
* No replica element here. With one, sel rose only 6 to 180 ps before ri at ss -40 C, later the later fb was,
* and element 0's switches were still turning on as ri arrived, so the first lap after each injection took
* 0.75 of the last error into the next and the loop rang (doc/failures.rst). sel and selb are one gate apart,
* which is harmless, since the set waits for element 0's mid-lap edge and both of its inputs are then low.
xsm gs s1m vdd vss cmos_inv wn=0.84 wp=1.68
xsmb gsb s1mb vdd vss cmos_inv wn=0.84 wp=1.68
xsd s1m sel vdd vss cmos_inv wn=1.68 wp=3.36         $ element 0's four switch gates on each side
xsdb s1mb selb vdd vss cmos_inv wn=1.68 wp=3.36

* estimated wire loads
cw1 sel vss 4f
cw2 selb vss 3f
cw3 ri vss 2f
cw4 rib vss 2f
cw7 gob vss 2f
cw8 rirb vss 2f
cw9 clr vss 1f
cw10 selq vss 1f
cw11 selqb vss 1f
cw12 aq vss 1f
cw13 aqb vss 1f
cw14 armed vss 1f
.ends
