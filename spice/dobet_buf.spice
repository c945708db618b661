* Dobet input buffer

.subckt dobet_buf in ck vdd vss

* input coupling
* The bottom plate faces the 50 ohm pad side, so its substrate parasitic does not load the bias node.
Xcc gate in sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
cp_in in vss 4f

* self-bias feedback
Xrf gate stage1 vss sky130_fd_pr__res_high_po_0p35 l=150

* first inverter, class A at its trip point
Xn1 stage1 gate vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
Xp1 stage1 gate vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58

* second inverter
Xn2 stage2 stage1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xp2 stage2 stage1 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* clock driver
Xn3 ck stage2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xp3 ck stage2 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* inner wiring
cw_gate gate vss 2f
cw_stage1 stage1 vss 2f
cw_stage2 stage2 vss 3f

.ends dobet_buf
