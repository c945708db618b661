* Output buffer
.subckt dobet_obuf a out vdd vss

* taper of about 3, sized for 200 ps edges into 50 fF at ss
xp1 b a vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xn1 b a vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86

* two fingers each, sharing the drain
xp2a out b vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.29 as=0.58 pd=2.29 ps=4.58
xp2b out b vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.29 as=0.58 pd=2.29 ps=4.58
xn2a out b vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.15 as=0.29 pd=1.29 ps=2.58
xn2b out b vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.15 as=0.29 pd=1.29 ps=2.58

* wire, estimated
cw_b b vss 0.3f
.ends dobet_obuf
