* delay_bias: starving biases vbn and vbp from vctrl through a degenerated control leg
.subckt delay_bias vctrl vbn vbp vdd vss s=1
* s scales every device's width and the resistor's conductance, so a copy at s < 1 gives the same vbn and vbp
* at s times the current, for a few elements of its own; the decoupling is not scaled, as it takes the same kicks

* control leg
xmc vbp vctrl sc vss sky130_fd_pr__nfet_01v8 w={60*s} l=1 nf=6 ad={8.7*s} as={11.6*s} pd={61.74*s} ps={82.32*s}   $ wide, so 1/gm stays below the resistor and the leg keeps its headroom at ss, 125 C
xrc sc vss vss sky130_fd_pr__res_high_po_0p35 l={1.9/s}                                           $ about 2.1 kohm, sets dI/dvctrl

* pmos diode, half of each starving pfet, in the starving pfet's fingers
xmp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w={18*s} l=0.5 nf=3 ad={3.48*s} as={3.48*s} pd={25.16*s} ps={25.16*s}

* mirror into the nmos diode, half of each starving nfet
xmm vbn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w={18*s} l=0.5 nf=3 ad={3.48*s} as={3.48*s} pd={25.16*s} ps={25.16*s}
xmn vbn vbn vss vss sky130_fd_pr__nfet_01v8_lvt w={9*s} l=0.5 nf=2 ad={1.305*s} as={2.61*s} pd={9.58*s} ps={19.16*s}

* decoupling, so hits do not kick the bias
xcn vbn vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcp vdd vbp sky130_fd_pr__cap_mim_m3_1 w=10 l=10

.ends
