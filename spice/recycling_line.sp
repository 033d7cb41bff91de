* recycling_line: eight delay_elements in a ring with the twist at element 0, the tap buffers and their equal loads
.subckt recycling_line ri rib sel selb vbn vbp ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 y7 ph0b ph4b ph11b ph15b vdd vss

* element 0 takes the twisted feedback y7 (fb) or the injected edge
x0 y7 yb7 ri rib sel selb y0 yb0 vbn vbp vdd vss delay_element

* elements 1 to 7
x1 yb0 y0 vdd vdd vss vdd y1 yb1 vbn vbp vdd vss delay_element
x2 yb1 y1 vdd vdd vss vdd y2 yb2 vbn vbp vdd vss delay_element
x3 yb2 y2 vdd vdd vss vdd y3 yb3 vbn vbp vdd vss delay_element
x4 yb3 y3 vdd vdd vss vdd y4 yb4 vbn vbp vdd vss delay_element
x5 yb4 y4 vdd vdd vss vdd y5 yb5 vbn vbp vdd vss delay_element
x6 yb5 y5 vdd vdd vss vdd y6 yb6 vbn vbp vdd vss delay_element
x7 yb6 y6 vdd vdd vss vdd y7 yb7 vbn vbp vdd vss delay_element

* tap buffers, ph k on yb k and ph k+8 on y k
xt0 yb0 ph0 vdd vss tap_buffer
xt1 yb1 ph1 vdd vss tap_buffer
xt2 yb2 ph2 vdd vss tap_buffer
xt3 yb3 ph3 vdd vss tap_buffer
xt4 yb4 ph4 vdd vss tap_buffer
xt5 yb5 ph5 vdd vss tap_buffer
xt6 yb6 ph6 vdd vss tap_buffer
xt7 yb7 ph7 vdd vss tap_buffer
xt8 y0 ph8 vdd vss tap_buffer
xt9 y1 ph9 vdd vss tap_buffer
xt10 y2 ph10 vdd vss tap_buffer
xt11 y3 ph11 vdd vss tap_buffer
xt12 y4 ph12 vdd vss tap_buffer
xt13 y5 ph13 vdd vss tap_buffer
xt14 y6 ph14 vdd vss tap_buffer
xt15 y7 ph15 vdd vss tap_buffer

* one unit inverter on every tap; ph0b and ph4b enter the logic's clock drivers, ph0b and ph11b the window,
* ph15b the detector
xl0 ph0 ph0b vdd vss cmos_inv
xl1 ph1 phb1 vdd vss cmos_inv
xl2 ph2 phb2 vdd vss cmos_inv
xl3 ph3 phb3 vdd vss cmos_inv
xl4 ph4 ph4b vdd vss cmos_inv
xl5 ph5 phb5 vdd vss cmos_inv
xl6 ph6 phb6 vdd vss cmos_inv
xl7 ph7 phb7 vdd vss cmos_inv
xl8 ph8 phb8 vdd vss cmos_inv
xl9 ph9 phb9 vdd vss cmos_inv
xl10 ph10 phb10 vdd vss cmos_inv
xl11 ph11 ph11b vdd vss cmos_inv
xl12 ph12 phb12 vdd vss cmos_inv
xl13 ph13 phb13 vdd vss cmos_inv
xl14 ph14 phb14 vdd vss cmos_inv
xl15 ph15 ph15b vdd vss cmos_inv

* estimated wire loads of the inverted taps, those that leave the block run further
cwl0 ph0b vss 3f
cwl1 phb1 vss 0.5f
cwl2 phb2 vss 0.5f
cwl3 phb3 vss 0.5f
cwl4 ph4b vss 3f
cwl5 phb5 vss 0.5f
cwl6 phb6 vss 0.5f
cwl7 phb7 vss 0.5f
cwl8 phb8 vss 0.5f
cwl9 phb9 vss 0.5f
cwl10 phb10 vss 0.5f
cwl11 ph11b vss 1f
cwl12 phb12 vss 0.5f
cwl13 phb13 vss 0.5f
cwl14 phb14 vss 0.5f
cwl15 ph15b vss 3f
.ends
