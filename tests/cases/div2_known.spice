* dobet_div2 as drawn with the enlarged output inverter, by hand
.subckt dobet_div2 ck q qn vdd vss
xp1 p1 qn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xp2 x ck p1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.13 pd=2.26 ps=1.15
xn1 x qn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp3 y ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn2 y x n2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.13 pd=2.26 ps=1.15
xn3 n2 ck vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.13 as=0.24 pd=1.15 ps=2.26
xp4 qn y vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xn4 qn y n4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.13 pd=2.26 ps=1.15
xn5 n4 ck vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.13 as=0.24 pd=1.15 ps=2.26
xp6 q qn vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.435 as=0.87 pd=3.58 ps=7.16
xn6 q qn vss vss sky130_fd_pr__nfet_01v8
+ w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends dobet_div2
