* the 2/3 stage's flip-flops as drawn before FFm, and one FFm device, by hand
.subckt dobet_div23 ck mc qa qb q23 vdd vss
xpa1 a1 ck vdd vdd sky130_fd_pr__pfet_01v8 w=1.17 l=0.15 ad=0.339 as=0.339 pd=2.92 ps=2.92
xnq1 a1 q1 vss vss sky130_fd_pr__nfet_01v8 w=1.28 l=0.15 ad=0.371 as=0.371 pd=3.14 ps=3.14
xnmode a1 mode m1 vss sky130_fd_pr__nfet_01v8 w=3.465 l=0.15 ad=0.502 as=1.005 pd=2.0 ps=7.51
xnq2 m1 q2 vss vss sky130_fd_pr__nfet_01v8 w=1.435 l=0.15 ad=0.215 as=0.416 pd=1.58 ps=3.45
xpb1 b1 ck vdd vdd sky130_fd_pr__pfet_01v8 w=2.075 l=0.15 ad=0.602 as=0.602 pd=4.73 ps=4.73
xnb1 b1 a1 f1 vss sky130_fd_pr__nfet_01v8 w=1.445 l=0.15 ad=0.419 as=0.217 pd=3.47 ps=1.59
xnf1 f1 ck vss vss sky130_fd_pr__nfet_01v8
+ w=3.99 l=0.15 ad=0.599 as=1.157 pd=4.14 ps=8.56
xpq1 q1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=6.15 l=0.15 ad=1.784 as=1.784 pd=12.88 ps=12.88
xnc1 q1 ck vss vss sky130_fd_pr__nfet_01v8 w=0.77 l=0.15 ad=0.223 as=0.223 pd=2.12 ps=2.12
xpi1 qn1 q1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.885 l=0.15 ad=0.547 as=0.547 pd=4.35 ps=4.35
xni1 qn1 q1 vss vss sky130_fd_pr__nfet_01v8 w=0.94 l=0.15 ad=0.273 as=0.273 pd=2.46 ps=2.46
xpo q23 qn1 vdd vdd sky130_fd_pr__pfet_01v8 w=3.87 l=0.15 ad=1.122 as=1.122 pd=8.32 ps=8.32
xno q23 qn1 vss vss sky130_fd_pr__nfet_01v8 w=1.455 l=0.15 ad=0.422 as=0.422 pd=3.49 ps=3.49
xpa2 a2 ck vdd vdd sky130_fd_pr__pfet_01v8 w=1.265 l=0.15 ad=0.367 as=0.367 pd=3.11 ps=3.11
xna2 a2 qn1 vss vss sky130_fd_pr__nfet_01v8 w=0.885 l=0.15 ad=0.257 as=0.257 pd=2.35 ps=2.35
xpb2 b2 ck vdd vdd sky130_fd_pr__pfet_01v8 w=1.27 l=0.15 ad=0.368 as=0.368 pd=3.12 ps=3.12
xnb2 b2 a2 f2 vss sky130_fd_pr__nfet_01v8 w=0.96 l=0.15 ad=0.278 as=0.144 pd=2.5 ps=1.11
xnf2 f2 ck vss vss sky130_fd_pr__nfet_01v8 w=1.91 l=0.15 ad=0.286 as=0.554 pd=2.06 ps=4.4
xpq2 q2 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
xnc2 q2 ck vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* the qb inverter; a device that is not the program's
xpqb qbn qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpd1 d1 mcn vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
.ends dobet_div23
.subckt dobet_div2 ck q qn vdd vss
xpa1 q ck vdd vdd sky130_fd_pr__pfet_01v8 w=9.99 l=0.15 ad=0.3 as=0.3 pd=2.9 ps=2.9
.ends dobet_div2
