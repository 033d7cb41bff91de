* ref_buffer: squares the reference pin into three matched branches
.subckt ref_buffer ref ref_int ref_copy ref_late vdd vss

* input stages
xi1 ref r1 vdd vss cmos_inv wn=0.42 wp=0.84     $ small input, squares the crystal edge
xi2 r1 r2 vdd vss cmos_inv wn=1 wp=2            $ fan-out three branches

* matched branches, each loaded by one flip-flop clock
xa1 r2 a1 vdd vss cmos_inv wn=0.42 wp=0.84
xa2 a1 ref_int vdd vss cmos_inv wn=0.84 wp=1.68
xb1 r2 b1 vdd vss cmos_inv wn=0.42 wp=0.84
xb2 b1 ref_copy vdd vss cmos_inv wn=0.84 wp=1.68
xc1 r2 c1 vdd vss cmos_inv wn=0.42 wp=0.84
xc2 c1 ref_late vdd vss cmos_inv wn=0.84 wp=1.68

* estimated wire loads
cw1 r1 vss 1f
cw2 r2 vss 2f
cwa ref_int vss 2f
cwb ref_copy vss 2f
cwc ref_late vss 2f
.ends
