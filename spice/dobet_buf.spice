* Dobet input buffer
* INV1 is a self-biased class-A inverter with split gates: the nfet gate is biased through Rf
* from INV1's output, the pfet gate from a resistor-fed pfet mirror, and the sine reaches both
* through their own MIM. The mirror sets the current; the nfet then finds its own Vgs, so INV1
* keeps its overdrive at ss, -40 C, where Vtn + |Vtp| comes within 0.15 V of 1.62 V and a
* one-gate inverter has none. INV2 and INV3 are replicas at INV1's current density: each nfet
* gate is DC-coupled to the stage before, each pfet gate is fed from the same mirror, so each
* trip point equals INV1's output level by construction at every corner.

.subckt dobet_buf in ck vdd vss

* ---- current reference
* Iref = (vdd - Vsg)/Rref, about 20 uA at tt (13 uA ss_cold, 30 uA ff_cold); the diode pfet is
* 1/9 of INV1's pfet, same length, so INV1 carries 9 Iref.
Xrref pm vss vss sky130_fd_pr__res_high_po_0p35 l=25
Xpm pm pm vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- INV1
* input coupling: 12.1 um squares of MIM (about 2 fF/um2), about 300 fF each, over ten times the
* gate they drive, so the 50 ohm signal is not divided down. The bottom plate (second terminal)
* faces the 50 ohm side, so its substrate parasitic does not load a gate.
Xccn gn in sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
Xccp gp in sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1

* nfet self-bias: 150 um of 0p35 poly, about 165 kOhm; with INV1's gain of about 8 below 100 MHz
* it puts the input high-pass pole near 30 MHz (loop bench).
Xrf gn stage1 vss sky130_fd_pr__res_high_po_0p35 l=150
* pfet bias from the mirror: 300 um, about 330 kOhm, with Ccp a pole near 2 MHz, far under fmin,
* and large against the mirror's 1/gm so that the sine is not shunted.
Xrbp gp pm vss sky130_fd_pr__res_high_po_0p35 l=300

* 4.5/9 um: about 180 uA at tt; the gates' gm (about 3 mS) against some 25 fF at stage1 gives a
* gain near 6 at 2.7 GHz.
Xn1 stage1 gn vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xp1 stage1 gp vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58

* ---- INV2, replica at INV1's density, a third of its size
* pfet gate: mirror through 150 kOhm, signal through 75 fF (6.1 um square) from stage1; the
* bottom plate faces the bias node, keeping its parasitic off stage1. Pole near 15 MHz.
Xc2 stage1 gp2 sky130_fd_pr__cap_mim_m3_1 w=8.6 l=8.6
Xrb2 gp2 pm vss sky130_fd_pr__res_high_po_0p35 l=150
Xn2 stage2 stage1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xp2 stage2 gp2 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58

* ---- INV3, clock driver, replica at twice INV2
* drives the 2/3 stage's clocked gates (about 13 um of gate, 20 fF) and the ck wire
Xc3 stage2 gp3 sky130_fd_pr__cap_mim_m3_1 w=8.6 l=8.6
Xrb3 gp3 pm vss sky130_fd_pr__res_high_po_0p35 l=150
* nfet 7.2 um (5 um before FFm): a shorter high phase of the clock at ss_cold gives the 2/3
* stage's precharge (ck low) more of the period (design review B13; row clock_high_time)
Xn3 ck stage2 vss vss sky130_fd_pr__nfet_01v8 w=7.2 l=0.15 ad=2.088 as=2.088 pd=14.98 ps=14.98
Xp3 ck gp3 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58

.ends dobet_buf
