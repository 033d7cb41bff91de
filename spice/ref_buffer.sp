* ref_buffer: squares the reference pin into two matched branches, and an earlier one for the late flag
.subckt ref_buffer ref ref_int ref_copy ref_late vdd vss

* input stages
xi1 ref r1 vdd vss cmos_inv wn=0.42 wp=0.84     $ small input, squares the crystal edge
xi2 r1 ref_late vdd vss cmos_inv wn=1 wp=2      $ fans out to both branches and the late flip-flop

* matched branches, each loaded by one flip-flop clock
* ref_late is taken two stages before them, so that the late flip-flop samples the arming before the ri
* flip-flop does: an edge too early to be armed is then always flagged, and one at the boundary may be both.
xa1 ref_late a1 vdd vss cmos_inv wn=0.42 wp=0.84
xa2 a1 ref_int vdd vss cmos_inv wn=0.84 wp=1.68
xb1 ref_late b1 vdd vss cmos_inv wn=0.42 wp=0.84
xb2 b1 ref_copy vdd vss cmos_inv wn=0.84 wp=1.68

* estimated wire loads
cw1 r1 vss 1f
cw2 ref_late vss 2f
cwa ref_int vss 2f
cwb ref_copy vss 2f
.ends
