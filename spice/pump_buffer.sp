* pump_buffer: folded-cascode amplifier of the pump, the replica leg's amplifier and the dump node's buffer
.subckt pump_buffer inp inn out nbias vdd vss

* bias current from a poly resistor, so that the cascode gate below keeps its drop over the whole vctrl range
xb1 pb vss vss sky130_fd_pr__res_high_po_0p35 l=100                                           $ about 2 uA
xb2 pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb3 nbias pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb4 nbias nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cascode gate: a diode like the cascodes below a resistor of a fifth of the bias resistor, about 0.2 V
xb5 vr vdd vss sky130_fd_pr__res_high_po_0p35 l=18
xb6 pc pc vr vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb7 pc nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* top sources, 2.5 times the bias current each
xp3 fa pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xp4 fb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* two input pairs: native for vctrl near ground, LVT near the top of the range
xi1 fa inp tl vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xi2 fb inn tl vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xt1 tl nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi3 fa inp tn vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xi4 fb inn tn vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xt2 tn nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cascodes and the bottom mirror
xp5 fc pc fa vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp6 out pc fb vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn7 fc fc vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn8 out fc vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* estimated wire loads
cw_pb pb vss 1f
cw_nbias nbias vss 1f
cw_pc pc vss 1f
cw_fa fa vss 1f
cw_fb fb vss 1f
cw_fc fc vss 1f
cw_tl tl vss 1f
cw_tn tn vss 1f
cw_out out vss 1f
.ends
