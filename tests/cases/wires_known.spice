* two nets of the 2/3 stage, its ports and DIV2a's and DIV2b's nets, extracted by hand
.subckt dobet_core in mc fp vdd vss
X0 xpresc_xdiv23_a1 ck vdd vdd sky130_fd_pr__pfet_01v8 ad=0.3 pd=2.9 as=0.3 ps=2.9 w=1 l=0.15
C0 xpresc_xdiv23_a1 vss 2e-15
C1 vss xpresc_xdiv23_a1 1.5f
C2 xpresc_xdiv23_a1 xpresc_xdiv23_q1 0.25fF
C3 xpresc_xdiv23_q1 vdd 4e-15
C4 ck vss 10f
C5 ck xpresc_xdiv23_b1
+ 500a
C6 xpresc_q23 vss 3f
C7 fp xpresc_qa 1f
C8 xpresc_xdiv23_m1 vss 1f
C9 xpresc_xdiv23_f1 vss 1f
C10 xpresc_xdiv23_qn1 vss 1f
C11 xpresc_xdiv23_a2 vss 1f
C12 xpresc_xdiv23_b2 vss 1f
C13 xpresc_xdiv23_f2 vss 1f
C14 xpresc_xdiv23_q2 vss 1f
C15 xpresc_xdiv2a_x vss 7f
C16 xpresc_qan vss 0.5f
C17 xpresc_xdiv2b_y vss 2f
.ends dobet_core
