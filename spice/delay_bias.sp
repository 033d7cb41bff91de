* delay_bias: starving biases vbn and vbp from vctrl, with a supply-tracking share
.subckt delay_bias vctrl vbn vbp vdd vss

* control leg
xmc vbp vctrl sc vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58        $ long L keeps the gain near linear
xrc sc vss vss sky130_fd_pr__res_high_po_0p35 l=2                                           $ degeneration tames the square law

* supply-tracking leg, sets the floor and makes the current rise with vdd
xrs vbp vss vss sky130_fd_pr__res_high_po_0p35 l=120

* pmos diode, 1.5 times smaller than each starving pfet
xmp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ wide for headroom at ss, 1.62 V

* mirror into the nmos diode, 1.5 times smaller than each starving nfet
xmm vbn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmn vbn vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* decoupling, so hits do not kick the bias
xcn vbn vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcp vdd vbp sky130_fd_pr__cap_mim_m3_1 w=10 l=10

.ends
