* delay_element: differential current-starved inverting 2:1 mux with cross-coupled keepers
.subckt delay_element a ab b bb sel selb y yb vbn vbp vdd vss

* true side starving pair
* Drawn as fingers of 6 um (pfet) and 4.5 um (nfet) with shared drains, so sp1 and sn1 carry half the
* junction of a single finger; their charge reaches y before the starving device takes over.
xsp1 sp1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=0.5 nf=6 ad=5.22 as=6.96 pd=37.74 ps=50.32   $ twice the bias diode, wide for about 0.15 V of overdrive at lock
xsn1 sn1 vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=18 l=0.5 nf=4 ad=2.61 as=3.915 pd=19.16 ps=28.74  $ twice the bias diode, same current as the pfet

* true side, input a (sel low)
xpa1 pa1 sel sp1 vdd sky130_fd_pr__pfet_01v8_lvt w=7.2 l=0.35 nf=2 ad=1.044 as=2.088 pd=7.78 ps=15.56   $ static switch, wide so it drops tens of mV
xpa2 y a pa1 vdd sky130_fd_pr__pfet_01v8_lvt w=2.7 l=0.35 ad=0.783 as=0.783 pd=5.98 ps=5.98             $ LVT, turns on early in the input edge at ss
xna2 y a na1 vss sky130_fd_pr__nfet_01v8_lvt w=1.35 l=0.15 ad=0.3915 as=0.3915 pd=3.28 ps=3.28         $ half the pfet, the nfet is twice as strong
xna1 na1 selb sn1 vss sky130_fd_pr__nfet_01v8_lvt w=2.7 l=0.15 ad=0.783 as=0.783 pd=5.98 ps=5.98         $ static switch

* true side, input b (sel high)
xpb1 pb1 selb sp1 vdd sky130_fd_pr__pfet_01v8_lvt w=7.2 l=0.35 nf=2 ad=1.044 as=2.088 pd=7.78 ps=15.56  $ same as branch a so both inputs see one delay
xpb2 y b pb1 vdd sky130_fd_pr__pfet_01v8_lvt w=2.7 l=0.35 ad=0.783 as=0.783 pd=5.98 ps=5.98
xnb2 y b nb1 vss sky130_fd_pr__nfet_01v8_lvt w=1.35 l=0.15 ad=0.3915 as=0.3915 pd=3.28 ps=3.28
xnb1 nb1 sel sn1 vss sky130_fd_pr__nfet_01v8_lvt w=2.7 l=0.15 ad=0.783 as=0.783 pd=5.98 ps=5.98

* complement side starving pair
xsp2 sp2 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=0.5 nf=6 ad=5.22 as=6.96 pd=37.74 ps=50.32
xsn2 sn2 vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=18 l=0.5 nf=4 ad=2.61 as=3.915 pd=19.16 ps=28.74

* complement side, input ab
xpc1 pc1 sel sp2 vdd sky130_fd_pr__pfet_01v8_lvt w=7.2 l=0.35 nf=2 ad=1.044 as=2.088 pd=7.78 ps=15.56
xpc2 yb ab pc1 vdd sky130_fd_pr__pfet_01v8_lvt w=2.7 l=0.35 ad=0.783 as=0.783 pd=5.98 ps=5.98
xnc2 yb ab nc1 vss sky130_fd_pr__nfet_01v8_lvt w=1.35 l=0.15 ad=0.3915 as=0.3915 pd=3.28 ps=3.28
xnc1 nc1 selb sn2 vss sky130_fd_pr__nfet_01v8_lvt w=2.7 l=0.15 ad=0.783 as=0.783 pd=5.98 ps=5.98

* complement side, input bb
xpd1 pd1 selb sp2 vdd sky130_fd_pr__pfet_01v8_lvt w=7.2 l=0.35 nf=2 ad=1.044 as=2.088 pd=7.78 ps=15.56
xpd2 yb bb pd1 vdd sky130_fd_pr__pfet_01v8_lvt w=2.7 l=0.35 ad=0.783 as=0.783 pd=5.98 ps=5.98
xnd2 yb bb nd1 vss sky130_fd_pr__nfet_01v8_lvt w=1.35 l=0.15 ad=0.3915 as=0.3915 pd=3.28 ps=3.28
xnd1 nd1 sel sn2 vss sky130_fd_pr__nfet_01v8_lvt w=2.7 l=0.15 ad=0.783 as=0.783 pd=5.98 ps=5.98

* keepers on their own starving pair at a quarter of the main current, so the drive always wins
* At an eighth, the ring at ff, -40 C and low current fell into the common-mode state (every element's
* y and yb equal, alternating high and low along the ring), which the twist does not break.
xkp0 kp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9 l=0.5 ad=2.61 as=2.61 pd=18.58 ps=18.58        $ quarter of the main pfet
xkn0 kn vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=4.5 l=0.5 ad=1.305 as=1.305 pd=9.58 ps=9.58     $ quarter of the main nfet
xkp1 y yb kp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum, adds little load
xkn1 y yb kn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xkp2 yb y kp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xkn2 yb y kn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* estimated wire load
cwy y vss 1.5f
cwyb yb vss 1.5f
.ends
