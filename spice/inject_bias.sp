* inject_bias: half-size copy of delay_bias for the injection path's elements
.subckt inject_bias vctrl vbn vbp vdd vss

* control leg, half of delay_bias's at the same current density
xmc vbp vctrl sc vss sky130_fd_pr__nfet_01v8 w=30 l=1 nf=6 ad=4.35 as=5.8 pd=30.87 ps=41.16   $ half width, so vbn and vbp match the line's bias
xrc sc vss vss sky130_fd_pr__res_high_po_0p35 l=3.8                                           $ twice the length, half the current

* pmos diode and mirror, half of delay_bias's
xmp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9 l=0.5 nf=3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmm vbn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9 l=0.5 nf=3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmn vbn vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=4.5 l=0.5 nf=2 ad=0.6525 as=1.305 pd=4.79 ps=9.58

* decoupling, the same as the line's, as the kicks are
xcn vbn vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcp vdd vbp sky130_fd_pr__cap_mim_m3_1 w=10 l=10

.ends
