* inject: injection window and reference edge for element 0, with its detector copy
.subckt inject ref_int ref_copy ph8 ph15 last_lap enable vbn vbp sel selb ri rib ri_copy_tap vdd vss

* window, set at ph8 of lap 15 and cleared once ri and fb are both high
xclr ph15 ri_tap clrb vdd vss cmos_nand2
xclr2 clrb clr vdd vss cmos_inv
xsel ph8 last_lap clrb selq selqb vdd vss dffr

* start window, open from enable low until the first injection is done
xst clr vdd enable stq stqb vdd vss dffr
xen1 selqb stq sel vdd vss cmos_nand2 wn=1.28 wp=1.68
xen2 sel selb vdd vss cmos_inv wn=0.84 wp=1.68

* reference edge, held low outside the window and while enable is low
xrr1 sel enable rirbn vdd vss cmos_nand2
xrr2 rirbn rirb vdd vss cmos_inv
xri ref_int vdd rirb riq riqb vdd vss dffr
xrep riqb riq vss vdd vss vdd ri rib vbn vbp vdd vss delay_element
xrt ri ri_tap vdd vss tap_buffer                    $ same load as the tap buffer on fb

* detector copy of the same path, with the same loads
xcp ref_copy vdd rirb cpq cpqb vdd vss dffr
xcrep cpqb cpq vss vdd vss vdd ri_copy rib_copy vbn vbp vdd vss delay_element
xcld vss vdd ri_copy rib_copy vss vdd dcy dcyb vbn vbp vdd vss delay_element
xct ri_copy ri_copy_tap vdd vss tap_buffer

* tap output dummies, matching what ph15 drives in the detector
xdr1 ri_tap dr1 vdd vss cmos_inv wn=0.84 wp=0.84    $ the fbg nand3 input
xdr2 ri_tap dr2 vdd vss cmos_inv                    $ the fbb inverter

* estimated wire loads
cw1 sel vss 3f
cw2 selb vss 2f
cw3 ri vss 2f
cw4 ri_copy vss 2f
cw5 rirb vss 2f
cw6 clr vss 1f
.ends
