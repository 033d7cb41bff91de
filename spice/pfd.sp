* pfd: phase detector on the window-gated feedback and injected reference, with a short designed overlap
.subckt pfd rp_tap ph15b fbi sel selq stq rirb ref_late enable up upb dn dnb vdd vss

* fb reaches this block through the line's unit inverter on ph15 (ph15b); ri's tap gets the same two inverters
xrpa rp_tap rpb vdd vss cmos_inv
xrpi rpb rpi vdd vss cmos_inv
xfbi ph15b fbi vdd vss cmos_inv

* loads that fb's path carries elsewhere: ph15b on the fixed-pulse gate, fbi on the clear gate in inject
xdrb vdd vdd rpb drb vdd vss cmos_nand3
xdri vdd rpi vdd dri vdd vss cmos_nand3 wn=1.26 wp=0.84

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

* three unit loads on fbi, so fb reaches the gates later than ri
* At lock the pump needs up about 45 ps wider than dn at mid-swing, because the pfet steering switches, with
* their sources near vctrl, conduct only in the bottom sixth of their gate swing and the nfet switches above
* about 60 %. With the paths equal the loop settled with fb 50 to 65 ps behind ri at tt 27 C, with two more
* inverters on fb about 26 ps ahead, and with these loads within 10 ps (loop runs of 2026-12-21 04:00 to 04:45).
xfd1 fbi fl1 vdd vss cmos_inv
xfd2 fbi fl2 vdd vss cmos_inv
xfd3 fbi fl3 vdd vss cmos_inv

* state flip-flops, out of reset from selq (a replica stage before sel) until sel has cleared
xw1 selq sel wn1 vdd vss cmos_nor2
xw2 wn1 wo vdd vss cmos_inv
xw3 wo enable wn2 vdd vss cmos_nand2
xw4 wn2 wrb vdd vss cmos_inv wn=0.84 wp=1.68
xfu rp vdd wrb upq upqb vdd vss dffr
xfd fbg vdd wrb dnq dnqb vdd vss dffr

* overlap: once both are set, killb ends both outputs; two inverters give the later output time to rise
xk upq dnq kill1 vdd vss cmos_nand2 wn=1.68 wp=0.84
xk2 kill1 kill2 vdd vss cmos_inv wn=0.84 wp=2.52
xk3 kill2 killb vdd vss cmos_inv wn=2.52 wp=2.52

* outputs; up also carries the late pulse (xb or lpb low)
xua upq killb blockb ua vdd vss cmos_nand3 wn=2.52 wp=2.52     $ block also ends an up already set by a reference edge that
xda dnq killb blockb da vdd vss cmos_nand3 wn=2.52 wp=2.52     $ passed while the late flag saw the ri flip-flop unarmed
xuo ua xb lpb uo vdd vss cmos_nand3 wn=2.52 wp=2.52

* drivers: on both sides the switch to vctrl turns first and the switch to the dump node one stage later, so
* the two pairs start and end alike; sized for the 10 um pfet and 4 um nfet switches
xub uo upb vdd vss cmos_inv wn=2.52 wp=5.04
xuu upb up vdd vss cmos_inv wn=2.52 wp=5.04
xdd da dn vdd vss cmos_inv wn=1.68 wp=3.36
xdb dn dnb vdd vss cmos_inv wn=1.26 wp=2.52

* a reference edge that came while the ri flip-flop was still held in reset is flagged late
xlr rirb rirbn vdd vss cmos_inv
xlt ref_late rirbn enable late lateb vdd vss dffr

* block the detector from then until the next injection is done, and give up instead from the late reference
* edge until ph15 rises in lap 15, which is the line's lag. A pulse that began only at sel was 0.8 ns whatever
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
xx block sel ph15b xb vdd vss cmos_nand3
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
cw10 lpb vss 0.5f
.ends
