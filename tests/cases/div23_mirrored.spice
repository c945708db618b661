* the 2/3 stage with FFm: nq2 on a1 and nmode under it, the decode's pfet stack in two mirrored halves
.subckt dobet_div23 ck mc qa qb q23 vdd vss
xpa1 a1 ck vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.339 as=0.339 pd=2.92 ps=2.92
xnq1 a1 q1 vss vss sky130_fd_pr__nfet_01v8 w=1.55 l=0.15 ad=0.371 as=0.371 pd=3.14 ps=3.14
xnmode m1 mode vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.39 as=0.58 pd=0.39 ps=4.58
xnq2 a1 q2 m1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.39 pd=4.58 ps=0.39
xpb1 b1 ck vdd vdd sky130_fd_pr__pfet_01v8 w=2.075 l=0.15 ad=0.602 as=0.602 pd=4.73 ps=4.73
xnb1 b1 a1 f1 vss sky130_fd_pr__nfet_01v8 w=1.445 l=0.15 ad=0.419 as=0.217 pd=3.47 ps=1.59
xnf1 f1 ck vss vss sky130_fd_pr__nfet_01v8 w=3.99 l=0.15 ad=0.599 as=1.157 pd=4.14 ps=8.56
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
xpq2 q2 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=5.6 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
xnc2 q2 ck vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpk1 qk1 q1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnk1 qk1 q1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpk qk qk1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnk qk qk1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpqb qbn qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnqb qbn qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpe1 e mc vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpe2 e qbn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xne1 e mc se vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.164 pd=2.26 ps=0.39
xne2 se qbn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.164 as=0.244 pd=0.39 ps=2.26
xpx1 sx1 e vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.39 as=0.29 pd=0.39 ps=0.29
xpx2 sx2 qa sx1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.39 as=0.39 pd=0.39 ps=0.39
xpx3 xm qk sx2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.39 pd=4.58 ps=0.39
xpx1b sx1b e vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.39 as=0.29 pd=0.39 ps=0.29
xpx2b sx2b qa sx1b vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.39 as=0.39 pd=0.39 ps=0.39
xpx3b xm qk sx2b vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.39 pd=4.58 ps=0.39
xnx1 xm e vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnx2 xm qa vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpy ym qk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xny1 ym xm fy vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.29 as=0.195 pd=2.58 ps=0.39
xny2 fy qk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.195 as=0.29 pd=0.39 ps=2.58
xpmo mode ym vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.435 as=0.87 pd=3.58 ps=7.16
xnmo1 mode ym fm vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.293 pd=3.58 ps=0.39
xnmo2 fm qk vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.293 as=0.435 pd=0.39 ps=3.58
.ends dobet_div23
