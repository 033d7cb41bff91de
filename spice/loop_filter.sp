* loop_filter: MIM integrating capacitor on vctrl
.subckt loop_filter vctrl vss

* four 50 um squares, about 5 pF each
xc0 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50   $ G = Icp K_T / C is sized against 20 pF
xc1 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xc2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xc3 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50

.ends
