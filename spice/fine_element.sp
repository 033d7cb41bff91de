* fine_element: starved stage on the channel bias, loaded with k unit loads, buffered to the arbiter
.subckt fine_element in out vbn vbp vdd vss k=0

* starved stage, the line's a side at 1.25 times its width, timed on its falling edge
xsp sp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=45 l=0.5 nf=6 ad=6.525 as=8.7 pd=47.32 ps=63.1   $ 1.25 line starving pfets, resets the slow node, not timed
xpa pa vss sp vdd sky130_fd_pr__pfet_01v8 w=3.9 l=0.15 ad=1.131 as=1.131 pd=8.38 ps=8.38        $ stands for the line's select device
xpo slow in pa vdd sky130_fd_pr__pfet_01v8 w=1.95 l=0.15 ad=0.566 as=0.566 pd=4.48 ps=4.48      $ same input load in every element
xno slow in na vss sky130_fd_pr__nfet_01v8 w=0.975 l=0.15 ad=0.283 as=0.283 pd=2.53 ps=2.53
xna na vdd sn vss sky130_fd_pr__nfet_01v8 w=1.95 l=0.15 ad=0.566 as=0.566 pd=4.48 ps=4.48       $ stands for the line's select device
xsn sn vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=17.1 l=0.5 nf=4 ad=2.480 as=3.719 pd=18.86 ps=28.29 $ 0.95 line starving nfets, keeps the widest step under tau1/8 plus 20 % at -40 C

* unit loads, k plus a base of four, which keeps the charge shared from sn and na at the edge from bending the first steps
xlp vdd slow vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 m={k+4}
xln vss slow vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 m={k+4}

* output inverter, so the arbiter compares sharp edges and its threshold and kickback do not scale with k
xpb out slow vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18      $ one unit load on the slow node, drives one arbiter gate
xnb out slow vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88

* estimated wire load
cws slow vss 1f
cwo out vss 1f
.ends
