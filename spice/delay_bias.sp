* delay_bias: starving biases vbn and vbp from vctrl through a degenerated control leg
.subckt delay_bias vctrl vbn vbp vdd vss

* control leg
xmc vbp vctrl sc vss sky130_fd_pr__nfet_01v8 w=60 l=1 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32   $ wide, so 1/gm stays below the resistor and the leg keeps its headroom at ss, 125 C
xrc sc vss vss sky130_fd_pr__res_high_po_0p35 l=1.9                                            $ about 2.1 kohm, sets dI/dvctrl

* pmos diode, half of each starving pfet, in the starving pfet's fingers
xmp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=18 l=0.5 nf=3 ad=3.48 as=3.48 pd=25.16 ps=25.16

* mirror into the nmos diode, half of each starving nfet
xmm vbn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=18 l=0.5 nf=3 ad=3.48 as=3.48 pd=25.16 ps=25.16
xmn vbn vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=9 l=0.5 nf=2 ad=1.305 as=2.61 pd=9.58 ps=19.16

* decoupling, so hits do not kick the bias
xcn vbn vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcp vdd vbp sky130_fd_pr__cap_mim_m3_1 w=10 l=10

.ends
