* Dobet input buffer
* INV1 is a self-biased class-A inverter with split gates: the nfet gate is biased through Rf
* from INV1's output, the pfet gate from a resistor-fed pfet mirror, and the sine reaches both
* through their own MIM. The mirror sets the current; the nfet then finds its own Vgs, so INV1
* keeps its overdrive at ss, -40 C, where Vtn + |Vtp| comes within 0.15 V of 1.62 V and a
* one-gate inverter has none. INV2 is a replica of INV1 at two thirds of its size (the same
* 1:3 n/p widths and current density): its nfet gate is DC-coupled to stage1 and its pfet gate fed
* from the same mirror, so its trip point equals INV1's output level at every corner. INV3 has
* INV2's pfet and bias but a wider nfet, so its trip point sits below stage2's level and the
* clock's high phase is shortened on purpose (see Xn3).
* Figures below are from an operating point and an AC run of this subcircuit alone at tt, ss_cold
* and ff_cold, 20 fF on ck, no input signal.

.subckt dobet_buf in ck vdd vss

* ---- current reference
* Iref = (vdd - Vsg)/Rref: 25 um of 0p35 poly, 26 kOhm, gives 29 uA at tt (17 uA ss_cold,
* 38 uA ff_cold). The diode pfet is 1/18 of INV1's pfet, same length; INV1 carries 14 Iref, less
* than 18 because its pfet sees a smaller Vsd than the diode.
Xrref pm vss vss sky130_fd_pr__res_high_po_0p35 l=25
Xpm pm pm vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- INV1
* input coupling: 12.1 um squares of MIM, 300 fF each, over ten times the gate they drive, so
* the 50 ohm signal is not divided down. The bottom plate (second terminal)
* faces the 50 ohm side, so its substrate parasitic does not load a gate.
Xccn gn in sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
Xccp gp in sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1

* nfet self-bias: 150 um of 0p35 poly, 150 kOhm from stage1 to gn; divided by 1 + INV1's gain
* (9 at 100 MHz) it is about 15 kOhm against Ccn, an input high-pass pole near 35 MHz.
Xrf gn stage1 vss sky130_fd_pr__res_high_po_0p35 l=150
* pfet bias from the mirror: 300 um, 300 kOhm, with Ccp a pole near 2 MHz, far under fmin,
* and large against the mirror's 1/gm so that the sine is not shunted.
Xrbp gp pm vss sky130_fd_pr__res_high_po_0p35 l=300

* 6/18 um (n/p): 414 uA at tt (197 uA ss_cold, 645 uA ff_cold); both gates' gm, 4.5 mS at tt,
* give a gain from the input to stage1 of 5.2 at 2.7 GHz into INV2.
Xn1 stage1 gn vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xp1 stage1 gp vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58

* ---- INV2, replica at INV1's density, two thirds of its size: 4/12 um, 267 uA at tt
* pfet gate: mirror through 150 um of poly (150 kOhm), signal through 153 fF (8.6 um square) from
* stage1; the bottom plate faces the bias node, keeping its parasitic off stage1. Pole near 7 MHz.
Xc2 stage1 gp2 sky130_fd_pr__cap_mim_m3_1 w=8.6 l=8.6
Xrb2 gp2 pm vss sky130_fd_pr__res_high_po_0p35 l=150
Xn2 stage2 stage1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xp2 stage2 gp2 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58

* ---- INV3, clock driver: INV2's pfet and bias network, a wider nfet; 424 uA at tt
* drives the 2/3 stage's clocked gates (13.2 um of gate, about 20 fF) and the ck wire
Xc3 stage2 gp3 sky130_fd_pr__cap_mim_m3_1 w=8.6 l=8.6
Xrb3 gp3 pm vss sky130_fd_pr__res_high_po_0p35 l=150
* nfet 7.2 um (5 um before FFm): a shorter high phase of the clock at ss_cold gives the 2/3
* stage's precharge (ck low) more of the period (design review B13; row clock_high_time)
Xn3 ck stage2 vss vss sky130_fd_pr__nfet_01v8 w=7.2 l=0.15 ad=2.088 as=2.088 pd=14.98 ps=14.98
Xp3 ck gp3 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58

.ends dobet_buf
