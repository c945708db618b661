* TSPC divide-by-2
* Nine transistors and two output inverters. DIV2a runs at up to 1.35 GHz from q23 and DIV2b at
* up to 675 MHz; each series pair shares one diffusion with a bare middle node.
.subckt dobet_div2 ck q qn vdd vss

* input stage, transparent while ck is low
xp1 p1 qn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.195 as=0.29 pd=0.39 ps=2.58
xp2 x ck p1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.195 pd=2.58 ps=0.39
xn1 x qn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* precharged stage, evaluates on ck high
xp3 y ck vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2 y x n2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.195 pd=2.58 ps=0.39
xn3 n2 ck vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.195 as=0.29 pd=0.39 ps=2.58

* output stage; its node is the stored state, fed back as D, and drives the output inverter
xp4 qn y vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn4 qn y n4 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.246 pd=3.1 ps=0.39
xn5 n4 ck vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.246 as=0.365 pd=0.39 ps=3.1

* output inverter keeps the outer load off the dynamic node; q drives the next stage and FFm's
* decode, whose setup starts when qa falls, so it is twice the stage's own size
xp6 q qn vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.348 as=0.696 pd=2.98 ps=5.96
xn6 q qn vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
.ends dobet_div2
