* pump_buffer: unity-gain buffer that holds the pump's dump node at vctrl
.subckt pump_buffer inp inn out nbias vdd vss

* tail
xtail tail nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58   $ 2.3 times the 14 um nbias diode: at idle it makes up down less up on the dump node, which at ss, where up runs short of headroom, was more than a 16 um tail gave (output at the rail)

* input pair
xin1 load inp tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58   $ wide for near weak inversion, so vctrl can go low
xin2 out inn tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* mirror load
xld1 load load vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ small, its pole must sit well above the unity-gain frequency
xld2 out load vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* estimated wire load
cw_tail tail vss 1f
cw_load load vss 1f
.ends
