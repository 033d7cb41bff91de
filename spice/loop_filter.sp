* loop_filter: MIM integrating capacitor on vctrl
.subckt loop_filter vctrl vss

* three 50 um squares, about 5 pF each
xc0 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50   $ 15 pF keeps the pump current for G = Icp K_T / C within its power
xc1 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xc2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50

.ends
