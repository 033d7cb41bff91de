* pfd: tri-state phase-frequency detector with reset delay and window handling
.subckt pfd rp_tap sel selb ref_late ph15 enable up upb dn dnb vdd vss

* gated inputs, one nand3 each so both edges see the same gate
xgr rp_tap sel vdd rpn vdd vss cmos_nand3
xgr2 rpn rp vdd vss cmos_inv
xgf ph15 sel blockb fbn vdd vss cmos_nand3
xgf2 fbn fbg vdd vss cmos_inv

* detector flip-flops, held in reset while the window is closed or enable is low
xfu rp vdd prb upq upqb vdd vss dffr
xfd fbg vdd prb dnq dnqb vdd vss dffr

* reset after both are set; the steering pump has no dead zone, so the reset path is kept short, since pump mismatch costs phase in proportion to the pulse width
xb1 upq dnq bothn vdd vss cmos_nand2
xb2 bothn d1 vdd vss cmos_inv
xb6a sel enable sdis vdd vss cmos_nand2
xb7 sdis d1 prb vdd vss cmos_nor2

* a reference edge outside the window means the line is slow by more than the window
xlt ref_late selb enable late lateb vdd vss dffr

* block dn from then until the next injection is done, so that only up acts
xhd1 sel sd1 vdd vss cmos_inv
xhd2 sd1 sd2 vdd vss cmos_inv
xhd3 sd2 sd3 vdd vss cmos_inv                   $ two more stages: with two, the clock and the reset release
xhd4 sd3 sd4 vdd vss cmos_inv                   $ both came three gates after sel, and at ss -40 C hold never set
xhrb sel enable hrbn vdd vss cmos_nand2
xhrb2 hrbn hrb vdd vss cmos_inv
xhold sd4 late hrb hold holdb vdd vss dffr      $ clocked after its reset lets go, so the window's own edge sets it
xbk1 late hold blockb vdd vss cmos_nor2
xbk2 blockb block vdd vss cmos_inv
xfbb ph15 fbb vdd vss cmos_inv
xx block sel fbb xb vdd vss cmos_nand3

* dummies, so rp_tap carries what ph15 carries
xdp1 rp_tap dp1 vdd vss cmos_inv wn=0.64 wp=0.84
xdp2 rp_tap dp2 vdd vss cmos_inv

* outputs, the same gate on up and dn
xou upqb xb up vdd vss cmos_nand2 wn=1.28 wp=1.68
xod dnqb vdd dn vdd vss cmos_nand2 wn=1.28 wp=1.68
xoub up upb vdd vss cmos_inv wn=0.84 wp=1.68
xodb dn dnb vdd vss cmos_inv wn=0.84 wp=1.68

* estimated wire loads
cw1 rp vss 1f
cw2 fbg vss 1f
cw3 prb vss 2f
cw4 up vss 2f
cw5 dn vss 2f
cw6 upb vss 2f
cw7 dnb vss 2f
.ends
