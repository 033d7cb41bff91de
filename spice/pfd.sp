* pfd: phase detector on the window-gated feedback and injected reference, with make-before-break pump drive
.subckt pfd rp_tap ph15b fbi sel selq stq rirb ref_late enable up upb dn dnb vdd vss

* fb reaches this block through the line's unit inverter on ph15 (ph15b); ri's tap gets the same two inverters
xrpa rp_tap rpb vdd vss cmos_inv
xrpi rpb rpi vdd vss cmos_inv
xfbi ph15b fbi vdd vss cmos_inv

* loads that fb's path carries elsewhere: ph15b and fbi on the late flip-flops, fbi on the clear gate in inject
xdrb rpb vss vss drb drbb vdd vss dffr          $ the late flip-flops' clock on ph15b
xdri vdd rpi vdd dri vdd vss cmos_nand3 wn=1.26 wp=0.84
xdre rpi vss vss dre dreb vdd vss dffr          $ and on fbi

* window gate, the same nand3 on both, opened two gates after sel
* rpi rests high with ri and must have fallen before the gate opens. When ri and sel took their states from
* one window, rp glitched at every opening and set the up flip-flop there, and the loop settled fb against
* sel, 1.3 to 1.9 ns from the reference.
xgr rpi wg blockb rpn vdd vss cmos_nand3
xgr2 rpn rp vdd vss cmos_inv
xgf fbi wg blockb fbn vdd vss cmos_nand3
xgf2 fbn fbg vdd vss cmos_inv

* the gate stays shut through the start window (stq low), where the line waits and fb may already be high,
* so a dn flip-flop set at enable cannot pull vctrl down until the first injection
xwg sd2 stq wgb vdd vss cmos_nand2
xwg2 wgb wg vdd vss cmos_inv

* state flip-flops, out of reset from selq (a replica stage before sel) until sel has cleared
xw1 selq sel wn1 vdd vss cmos_nor2
xw2 wn1 wo vdd vss cmos_inv
xw3 wo enable wn2 vdd vss cmos_nand2
xw4 wn2 wrb vdd vss cmos_inv wn=0.84 wp=1.68
xfu rp vdd wrb upq upqb vdd vss dffr
xfd fbg vdd wrb dnq dnqb vdd vss dffr

* overlap: once both are set, killb ends both outputs six stages later
* With two stages the overlap was about 100 ps and the up switch's gate got only to 0.1 to 0.3 V before it was
* released, so the pump's balance point moved with the switch threshold.
xk upq dnq kill1 vdd vss cmos_nand2 wn=1.68 wp=0.84
xk2 kill1 kill2 vdd vss cmos_inv wn=0.84 wp=2.52
xkd1 kill2 kd1 vdd vss cmos_inv
xkd2 kd1 kd2 vdd vss cmos_inv
xkd3 kd2 kd3 vdd vss cmos_inv
xkd4 kd3 kd4 vdd vss cmos_inv
xk3 kd4 killb vdd vss cmos_inv wn=2.52 wp=2.52

* pulses, one nand3 on each side
xua upq killb blockb ua vdd vss cmos_nand3 wn=2.52 wp=2.52     $ block also ends an up already set by a reference edge that
xda dnq killb blockb da vdd vss cmos_nand3 wn=2.52 wp=2.52     $ passed while the late flag saw the ri flip-flop unarmed

* two-stage copies of both pulses, every node with the same loads
xuc1 ua uc1 vdd vss cmos_inv wn=0.84 wp=1.68             $ drives the next stage and a dump driver's input
xuc2 uc1 uc2 vdd vss cmos_inv wn=0.84 wp=1.68
xdc1 da dc1 vdd vss cmos_inv wn=0.84 wp=1.68
xdc2 dc1 dc2 vdd vss cmos_inv wn=0.84 wp=1.68
xucl uc1 vdd ucl vdd vss cmos_nand2 wn=1.26 wp=2.52      $ dn's dump driver, as a load
xdcl dc2 vdd dcl vdd vss cmos_nand2 wn=2.52 wp=5.04      $ up's dump driver, as a load

* vctrl switches, on from the pulse until its copy has ended
* Each pump pair switches make-before-break at both edges: the dump switch is off only from the copy's start
* to the pulse's end, one stage inside the vctrl switch's time at either end. When the vctrl switch was turned
* off first, its source node floated and most of its channel charge went to vctrl, about 1 fC of net down
* charge a cycle, which held fb 35 to 50 ps behind ri at lock with ideal input edges.
xuo ua uc2 xlb uo vdd vss cmos_nand3 wn=2.52 wp=2.52     $ up also carries the late pulse (xlb low)
xub uo upb vdd vss cmos_inv wn=2.52 wp=10.08             $ the 10 um pfet switch; a fast rise ends up's pulse on time, about 6 to 10 ps earlier than with a 5 um pfet
xdo da dc2 vdd dn vdd vss cmos_nand3 wn=2.52 wp=2.52     $ the 2 um nfet switch, the same gate as up's

* dump switches
xuu uc2 xlb up vdd vss cmos_nand2 wn=2.52 wp=5.04        $ dump pfet switch and its dummy
xdb dc1 vdd dnb vdd vss cmos_nand2 wn=1.26 wp=2.52       $ dump nfet switch and its dummy

* late and fixed pulses
xlb1 xb lpb xlbn vdd vss cmos_nand2
xlb2 xlbn xlb vdd vss cmos_inv wn=0.84 wp=1.68           $ two gate inputs

* a reference edge that came while the ri flip-flop was still held in reset is flagged late
xlr rirb rirbn vdd vss cmos_inv
xlt ref_late rirbn enable late lateb vdd vss dffr

* block the detector from then until the next injection is done, and give up instead from the late reference
* edge until fb's next edge (below). A pulse that began only at sel was 0.8 ns whatever
* the lag, and a slow line crept in by 2 mV of vctrl every other cycle.
xhd1 sel sd1 vdd vss cmos_inv
xhd2 sd1 sd2 vdd vss cmos_inv
xhd3 sd2 sd3 vdd vss cmos_inv                   $ two more stages: with two, the clock and the reset release
xhd4 sd3 sd4 vdd vss cmos_inv                   $ both came three gates after sel, and at ss -40 C hold never set
xhrb sel enable hrbn vdd vss cmos_nand2
xhrb2 hrbn hrb vdd vss cmos_inv
xhold sd4 late hrb hold holdb vdd vss dffr      $ clocked after its reset lets go, so the window's own edge sets it
xbk1 late hold blockb vdd vss cmos_nor2
xbk2 blockb block vdd vss cmos_inv
xx block sel lendn xb vdd vss cmos_nand3
* The late pulse ends for good at the first edge of fb after the flag, in either direction: at fb's rise, which
* is the line's lag, or, where fb had already risen when the flag set, at its fall half a lap later. While the
* line waits at element 0 for the next reference edge its taps settle low, and a pulse gated by ph15 low alone
* stayed on for the rest of the cycle, which took vctrl from 805 to 964 mV at ss -40 C. Both flip-flops are
* held reset while the detector is not blocked.
xler fbi vdd block lendr lendrb vdd vss dffr
xlef ph15b vdd block lendf lendfb vdd vss dffr
xlen lendr lendf lendn vdd vss cmos_nor2
xlp late sd1 lpb vdd vss cmos_nand2

* estimated wire loads
cw1 rp vss 1f
cw2 fbg vss 1f
cw3 wrb vss 2f
cw4 killb vss 1f
cw5 up vss 2f
cw6 dn vss 2f
cw7 upb vss 2f
cw8 dnb vss 2f
cw9 uo vss 0.5f
cw12 xlb vss 0.5f
cw10 lpb vss 0.5f
cw11 rpb vss 3f                $ as ph15b
.ends
