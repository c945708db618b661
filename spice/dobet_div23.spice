* E-TSPC divide-by-2/3
* Every width is the geometric program's, on the 5 nm grid, from `python3 -m gp.size_div23 --netlist`
* (fit from `python3 -m gp.characterise`, delays refitted by `python3 -m gp.stage_fit`, wiring from
* `python3 -m gp.wires`), with the floors and ceilings it lists from simulations of the drawn core,
* and four widths it sets after the program (nf1, pb2, pq2, nc2: AFTER_PROGRAM, with the reason).
* tests/test_gp.py holds this file to that output.
.subckt dobet_div23 ck mc qa qb q23 vdd vss

* first flip-flop, input stage: a1 = not(q1 + q2.mode) while ck is low
* Ratioed node: the pull-downs must beat pa1 at sf, 1.62 V (GP dominance bound).
xpa1 a1 ck vdd vdd sky130_fd_pr__pfet_01v8 w=2.3 l=0.15 ad=0.667 as=0.667 pd=5.18 ps=5.18
* a1's keeper: while ck is high and b1 stayed high, a1 was sampled low and must stay low; q2's
* rise couples into it through nq2, which at ff and 100 MHz let nb1 discharge b1. Minimum width,
* so that it loses the race against b1's evaluation when a1 was high.
xka a1 b1 ak vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0819 pd=1.42 ps=0.39
xkb ak ck vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0819 as=0.1218 pd=0.39 ps=1.42
xnq1 a1 q1 vss vss sky130_fd_pr__nfet_01v8 w=2.525 l=0.15 ad=0.7322 as=0.7322 pd=5.63 ps=5.63
* the modulus stack: nq2 on a1, nmode under it, on one diffusion with m1 bare (no contact, no
* wire), two mirrored halves about a shared vss contact. With nmode on a1 instead, a1's precharge
* after each /3 decision had to fill nmode's channel and m1 while mode was still high.
xnq2 a1 q2 m1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.39 pd=4.58 ps=0.39
xnmode m1 mode vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.39 as=0.29 pd=0.39 ps=0.29
xnq2b a1 q2 m1b vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.39 pd=4.58 ps=0.39
xnmodeb m1b mode vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.39 as=0.29 pd=0.39 ps=0.29

* first flip-flop, precharged stage; nf1 set after the program (3.2 um) so that b1 evaluates
* before q2's fall couples into a1 through nq2
xpb1 b1 ck vdd vdd sky130_fd_pr__pfet_01v8 w=1.805 l=0.15 ad=0.5234 as=0.5234 pd=4.19 ps=4.19
xnb1 b1 a1 f1 vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
xnf1 f1 ck vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98

* first flip-flop, output stage; pq1 must win over nc1 at fs (k = 8)
xpq1 q1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnc1 q1 ck vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* q1 inverter, then the output inverter that drives DIV2a's clock q23
xpi1 qn1 q1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.64 l=0.15 ad=0.4756 as=0.4756 pd=3.86 ps=3.86
xni1 qn1 q1 vss vss sky130_fd_pr__nfet_01v8 w=0.99 l=0.15 ad=0.2871 as=0.2871 pd=2.56 ps=2.56
xpo q23 qn1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.965 l=0.15 ad=0.5698 as=0.5698 pd=4.51 ps=4.51
xno q23 qn1 vss vss sky130_fd_pr__nfet_01v8 w=0.775 l=0.15 ad=0.2247 as=0.2247 pd=2.13 ps=2.13

* second flip-flop, input stage: a2 = q1 while ck is low
xpa2 a2 ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.975 l=0.15 ad=0.2828 as=0.2828 pd=2.53 ps=2.53
xna2 a2 qn1 vss vss sky130_fd_pr__nfet_01v8 w=0.685 l=0.15 ad=0.1986 as=0.1986 pd=1.95 ps=1.95

* second flip-flop, precharged stage; pb2 set after the program (1.3 um) for pq2's larger gate
xpb2 b2 ck vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xnb2 b2 a2 f2 vss sky130_fd_pr__nfet_01v8 w=1.01 l=0.15 ad=0.2929 as=0.2929 pd=2.6 ps=2.6
xnf2 f2 ck vss vss sky130_fd_pr__nfet_01v8 w=1.595 l=0.15 ad=0.4625 as=0.4625 pd=3.77 ps=3.77

* second flip-flop, output stage; nc2 set after the program (0.6 um) so that q2 falls within one
* ck-high phase at ss_hot in every mismatch sample, pq2 8.05 times it (k = 8 at fs)
xpq2 q2 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=4.83 l=0.15 ad=1.4007 as=1.4007 pd=10.24 ps=10.24
xnc2 q2 ck vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78

* modulus retiming flip-flop (FFm): TSPC, clocked by qk, its own copy of q23 taken from q1 by two
* inverters, so that neither FFm's clocked gates nor its clock's delay ride on qn1; the first
* switches high (pfet 1.4, nfet 0.6), so qk falls early in q1's slow fall and xm has more time.
* mode = mc.not(qa).not(qb) sampled there: high for the q23 period after fp rises
xpk1 qk1 q1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
xnk1 qk1 q1 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xpk qk qk1 vdd vdd sky130_fd_pr__pfet_01v8 w=3.18 l=0.15 ad=0.9222 as=0.9222 pd=6.94 ps=6.94
xnk qk qk1 vss vss sky130_fd_pr__nfet_01v8 w=0.785 l=0.15 ad=0.2276 as=0.2276 pd=2.15 ps=2.15

* e = mcn + qb, static: mc and qb settle a q23 period before the sampling edge
xpqb qbn qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnqb qbn qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpe1 e mc vdd vdd sky130_fd_pr__pfet_01v8 w=0.855 l=0.15 ad=0.2479 as=0.2479 pd=2.29 ps=2.29
xpe2 e qbn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xne1 e mc se vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0819 pd=1.42 ps=0.39
xne2 se qbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0819 as=0.1218 pd=0.39 ps=1.42

* input stage with the rest of the decode merged: xm = not(e + qa) while qk is low
* The clocked pfet sits next to xm: while qk is high the stack's inner nodes cannot share their
* charge into xm when qa falls (at ff, 105 C a lifted xm leaks ym away through xny1). Three in
* series on one diffusion, two such stacks side by side about a shared vdd contact.
xpx1 sx1 e vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.39 as=0.29 pd=0.39 ps=0.29
xpx2 sx2 qa sx1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.39 as=0.39 pd=0.39 ps=0.39
xpx3 xm qk sx2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.39 pd=4.58 ps=0.39
xpx1b sx1b e vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.39 as=0.29 pd=0.39 ps=0.29
xpx2b sx2b qa sx1b vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.39 as=0.39 pd=0.39 ps=0.39
xpx3b xm qk sx2b vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.39 pd=4.58 ps=0.39
xnx1 xm e vss vss sky130_fd_pr__nfet_01v8 w=0.46 l=0.15 ad=0.1334 as=0.1334 pd=1.5 ps=1.5
xnx2 xm qa vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* precharged stage: ym = not(xm) once qk is high
xpy ym qk vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xny1 ym xm fy vss sky130_fd_pr__nfet_01v8 w=1.17 l=0.15 ad=0.3393 as=0.2281 pd=2.92 ps=0.39
xny2 fy qk vss vss sky130_fd_pr__nfet_01v8 w=1.17 l=0.15 ad=0.2281 as=0.3393 pd=0.39 ps=2.92

* output stage: mode = not(ym) once qk is high, held while qk is low; drives nmode
xpmo mode ym vdd vdd sky130_fd_pr__pfet_01v8 w=2.85 l=0.15 ad=0.8265 as=0.8265 pd=6.28 ps=6.28
xnmo1 mode ym fm vss sky130_fd_pr__nfet_01v8 w=0.935 l=0.15 ad=0.2712 as=0.1823 pd=2.45 ps=0.39
xnmo2 fm qk vss vss sky130_fd_pr__nfet_01v8 w=0.935 l=0.15 ad=0.1823 as=0.2712 pd=0.39 ps=2.45
.ends dobet_div23
