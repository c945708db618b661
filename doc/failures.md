# Design failures

Each failure met while building Dobet: symptom, cause, fix. Open ones say so and stand in
`signoff/pending` too.

All figures here are from the schematic (junction areas, estimated wire loads), from
`signoff run signoff/dobet.toml` (the corner runs) or `signoff sim signoff/dobet.toml BENCH
--corner tt` (the 7 GHz presc run and the bias bench's timing).

## Every deck ran twice

- Symptom: a presc run took twice as long as its analysis, and its `param` measures printed a
  value and then `failed`; in the bias deck, `rf_drop_mv` came out as `failed` whenever it was
  negative.
- Cause: `ngspice -b` runs the deck's own analysis after a `.control` block that already ran it;
  the second pass re-evaluates the measures, and ngspice cannot re-insert a negative number into a
  `param` measure.
- Fix: each control block that runs the analysis ends with `quit`; `rf_drop_mv` takes the
  magnitude, which is what the bias row's 50 mV check needs. `tests/test_netlists.py` holds every
  deck to one run on one thread.

## A stuck output counted as a divider running at the input rate

- Symptom: the presc bench at 7 GHz, tt, reported 99 output periods of 0 or 1 input cycles.
- Cause: fp was stuck at 1.8 V with a ripple of 5 uV; the edge counter set its threshold halfway
  between the output's extremes, so the ripple crossed it on every input cycle.
- Fix: `dobet/measure.py` fails a run whose output swings less than 0.8 V (half the lowest
  supply) or whose source swings less than 0.1 V, as a dead input; tests in
  `tests/test_measure.py` hold a stuck output with ripple and a dead source to that.

## The bias bench took nine minutes

- Symptom: one corner of the bias bench ran for about nine minutes.
- Cause: the step limit of 1/20 of an input period holds for the whole 10 us supply ramp
  (500,000 steps), and the deck ran twice (above).
- Fix: one run. With the input running from the start, as the bench requires, a corner takes
  about four minutes.

## ff_hot, 100 to 500 MHz: periods of 6 to 7 cycles where 8 or 9 are due

- Symptom: the presc bench at ff_hot, 500 MHz, mc = 0 gave one period of 7 cycles; the core
  bench (prescaler alone, 25 ps clock edges) gave err_cycles 1 to 2 at 100 and 300 MHz at ff_hot
  while tt and ff_cold divided; the fmin search failed at its 500 MHz top.
- Cause: not leakage of a held node but charge sharing in the modulus stack of dobet_div23. With
  mode low, the node m1 between nq2 (then on a1) and nmode charged from a1 through nq2 to 1.3 V
  (core bench) or 1.9 to 2.2 V (through the buffer); when q2 rose with a1 held low, m1 dumped that
  charge into a1 and lifted it to 0.6 to 0.9 V, where nb1 conducts at ff, 105 C and discharges b1
  (the held-high precharged node) within about 2 ns (hand reruns of the core bench's run.sp at
  ff_hot, 100 MHz, with the stage's inner nodes saved).
- First fix, dropped: a weak q1-gated keeper on b1 held the core bench but lost b1 through the
  buffer, where a1 reached 0.8 to 0.9 V. Second, dropped on the drawn core: a pfet on q2 that
  empties m1 while q2 is low; on the extraction the emptied m1 then took charge from a1 while it
  precharged, and the presc bench lost a /9 cycle at ss_cold, 2.5 and 2.7 GHz.
- Fix: nmode sits on a1 and nq2 under it (widths unchanged), drawn with a1 on the shared middle
  drain of nmode's two fingers. With mode low, nmode keeps a1 apart from m1 in every /2 cycle.
  `signoff sim signoff/dobet.toml core --at fin=1e8,3e8 --at mc=0,1` divides at every corner
  (schematic; project rows core_low_frequency and core_300mhz).

## ss_cold: the prescaler stops above 1.6 GHz

- Symptom: at ss_cold (1.62 V, -40 C) the presc bench divides at 0.5 to 1.6 GHz, gives no whole
  output period at 2.2 GHz, and its output is stuck at 2.5 and 2.7 GHz; the top bench's output
  is stuck too, and its analog current fell to 0.077 mA (0.72 mA at tt). The loop bench printed
  inv1_gain_2g7 = 0.72 there (5.96 at tt), and the clock's mean at the divider was 0.14 V.
- Cause: the buffer. INV1 had one gate for both devices, self-biased through Rf, so it sat where
  the nfet and pfet carry the same current at the same gate voltage: at ss, -40 C, Vtn + |Vtp|
  comes within about 0.15 V of 1.62 V, the trip point was 0.70 V and the 4.5 um nfet carried
  about 3 uA. No size moves that: the thresholds fix the current density. INV2 and INV3, DC-coupled
  and sized to INV1's trip point, followed it.
- Fix: INV1's gates are split, each fed through its own 300 fF MIM: the pfet gate from a
  resistor-fed diode pfet (a mirror, 1/9 of INV1's pfet), the nfet gate through Rf from INV1's
  output, so the mirror sets the current and the nfet finds its own Vgs. INV2 and INV3 are
  replicas at INV1's current density (nfet gate DC-coupled, pfet gate from the same mirror
  through its own res_high_po and a 75 fF MIM), so each trip point equals INV1's output level at
  every corner. `signoff sim signoff/dobet.toml loop` now prints inv1_gain_2g7 = 2.50 at ss_cold
  (3.54 tt, 4.18 ff_cold), and `signoff sim signoff/dobet.toml clock --at fin=2.7e9,3e8` a clock
  from -0.02 V to vdd + 0.05 V high 45 to 57 % of the period at the five corners (schematic).

## A period counted one cycle long where the output edge falls on an input crossing

- Symptom: with the new buffer, the presc bench at ss_cold 2.2 GHz, mc = 1, printed err_cycles 1:
  periods of 9, 9, 10, 9 ... cycles, while the output edges came every 9.003 to 9.001 input
  periods.
- Cause: the measurement counted the input's rising crossings between two output edges. The
  output edges fell within picoseconds of an input crossing and drifted across it as the divider
  settled, so one window caught that crossing at both ends.
- Fix: each output edge's place among the input's crossings is taken as a fractional index, and
  a period's count is the rounded difference (`dobet/measure.py`); a test with output edges
  dithered by a few ps across input crossings holds it.

## The new buffer lost its clock on the drawn core

- Symptom: the buffer that gave a full clock at every corner on the schematic gave no clock
  period at 2.7 GHz at tt, ss_hot and ss_cold on the C extraction of the drawn core
  (`signoff sim signoff/dobet.toml clock --at fin=2.7e9`), and a clock from 0.47 V at ff_hot.
- Cause: wiring. With the passives in a row beside the inverters, the stage nodes ran across
  them: 26.6 fF on stage1 and 17.4 fF on stage2 against 2 and 3 fF estimated, and 20 to 24 fF on
  the bias nodes of INV2's and INV3's pfet gates, which divided the 75 fF coupling MIMs. INV1's
  output swung 0.76 Vpp where the schematic gave 1.43 Vpp, and INV2's large-signal pull-down,
  stronger than its pull-up at ss, pulled stage2's mean 0.3 V under INV3's trip point.
- Fix: the bias resistors and input MIMs first, Rf, C2 and C3 next to the inverters (stage1
  16.8 fF, stage2 9.1 fF); INV1 6/18 um, INV2 4/12 um, INV3 5/12 um (the nfet trimmed up 25 %
  against the slow corners' high time), 150 fF stage MIMs, a 25 um reference resistor (about
  28 uA). The clock on the extraction then reaches 0.03 V and vdd at the five corners, high 49
  to 57 % of the period at 2.7 GHz. Cost: the analog current at tt rose from 0.75 to 1.47 mA
  (`signoff sim signoff/dobet.toml top --corner tt --at n=100`).

## The modulus window on the drawn core

- Symptom: on the extraction the presc bench with mc = 1 divided by 8 or 10 in places at the
  slow corners, not monotonic in frequency: by 8 at ss_hot 2.50 and 2.55 GHz, by 10 at tt 3.4 GHz
  and by 8 at 3.6 GHz, while the frequencies between divided.
- Cause: mode = mc . not(qa) . not(qb) was combinational and fed the first flip-flop's input
  stage directly. Its edges came a fixed time after the ck edge that started their q23 period
  (866 ps rising, 708 ps falling at ss_hot), while the /3 is decided in the ck-low phase that
  ends 2 T after that edge: a fixed delay crosses 2 T at some frequency of the range.
- Three decode sizings moved the failing band without clearing it (decode nfets 0.42 to 1 um,
  the nmode/nq2 stack swapped, decode pfets 4.2 um).
- Fix: a retiming flip-flop FFm inside dobet_div23 samples the decode on the rising edge of qk,
  a copy of q23 taken from q1, so both edges of mode come one flip-flop delay after the period's
  start (about 500 ps at ss_cold, 2.7 GHz, against 741 ps to the decision's end). The rows
  prescaler, prescaler_between (0.75 to 2.6 GHz), sensitivity_300mv, function and divides_drawn
  divide at every corner (`signoff sim signoff/dobet.toml presc top --corner C`, extracted core).

## Layout script: DRC and LVS findings while drawing the core

- Contacts 0.165 um wide or too close (KLayout licon.3, ct.1, licon.2, ct.2; Magic licon.1,
  mcon.1): centred contacts off the 5 nm grid, each edge snapped alone. Fix: the contact centres
  are snapped (`cuts()` in `layout/core.py`).
- met1 enclosure of mcon under 0.06 um (m1.5): mcons at the very ends of the li1 strip. Fix: a
  0.06 um margin.
- Magic diff/tap.10 at the row ends: the n-well ended flush with the tap strip. Fix: it runs
  0.2 um past the row ends.
- nsd.5a and psd.5a at the row ends (2 each, at the left and right ends of the vdd and vss tap
  strips): the tap implants ended flush with the tap strips; the sign-off's KLayout deck and
  Magic's rules do not report it. Fix: `Row.rails()` runs the implants 0.125 um past the row
  ends, and `layout/implants.py` checks the enclosure (`tests/test_implants.py`).
- A resistor end on vss was cut off from the rail: a passive's rail terminal reached only its
  own track. Fix: a rail's track meets the rail at the device column nearest its users.
- The first planted layout fault (the div2 ck bridge removed) crashed the script instead of
  failing LVS, because the feeds land on that bridge; the tool does not count a failed build as a
  catch. Fix: the fault removes the bridge of node y instead.

## The model's first modulus limit read 1.57 GHz at tt

- Symptom: the first model bench at tt gave fmax_model 1.57 GHz, set by the modulus path, where
  the extracted core divides by 8 and 9 up to 4.15 GHz (`signoff sim signoff/dobet.toml model
  --corner tt --samples 0 --at search=0`, then with the search).
- Cause: that form took the modulus path as a deadline, mode settled before the next q2 rise,
  measured at 1 GHz as one input period for 638 ps of path. mode = mc . not(qa) . not(qb) is high
  for one whole /2 period of the 2/3 stage whichever period that is: a slower path moves the
  swallowed period later, it does not lose it. What the path's delay decides is where mode's edges
  fall against the q2 pulses (the modulus window, above), a band, not a limit.
- Fix: the modulus limit is now the rate the path can follow (2 / t_div2a, 4 / t_div2b,
  2 / t_mode), 7.2 GHz at tt; the window stays outside the model and is said so in
  `model/dobet.py`. The fmax rows then read 1.4 to 5.9 % from the transistors.

## The model's lower limit is not the transistors' (a step artifact)

- Symptom: the model gave fmin 41 to 69 MHz, the fmin search on the extracted core 226.6 MHz at
  ff_hot; probe runs at 150 MHz showed q1 and a2 falling before b2 evaluated (FF2's hold race,
  design review B11).
- Cause: neither the modulus window nor a hold race in the circuit. The presc deck's step limit
  was 0.04 / fin, 267 ps at 150 MHz, longer than the clock's 20-80 % edge (83 ps at ff_hot,
  100 MHz): the race was decided by the integrator's truncation control. With the step capped
  at 20 ps the same search on the same core found no failure down to its 50 MHz floor.
- Fix: every transient bench caps its step at 20 ps (the modulus bench at 5 ps); the clock bench
  prints the clock's 20-80 % edges at 100 and 300 MHz (rows clock_rise_time and clock_fall_time,
  printed). The fmin row reads the search's floor, 50 MHz, at ff_hot.

## The geometric program's delays three times short

- Symptom: `python3 -m gp.size_div23` predicted a 106.9 ps period, 9.35 GHz, at its sizing corners
  (ss_hot and ss_cold, 1.62 V). On the extracted core the model bench's fmax search stops at
  2.968 GHz (ss_hot) and 2.715 GHz (ss_cold), and the twelve E-TSPC transitions it measures (clock
  edge at half supply to a quarter supply from the rail, 1 GHz) take 72 to 321 ps where the program
  gave 31 to 98 ps: 54 to 73 % short (`python3 -m gp.compare`, figures of
  `signoff sim signoff/dobet.toml model --corner CORNER --samples 0`).
- Cause: each branch delay was 0.69 R C from device tables of single devices stepped by 5 ps gate
  edges into a fixed load, a 50 % delay from an ideal input. The stage's nodes must come within a
  quarter supply of the rail (ln 4 / ln 2 = 2 for one RC), are driven by a clock with 55 to 60 ps
  20-80 % edges and by each other's slow edges, and carry the extraction's wiring; pq1 and pq2
  lose more to nc1 and nc2 than the fight term gives; the 15 ps clock slope was short too.
- Fix: `python3 -m gp.stage_fit` fits one factor on each of seven kinds of branch and one clock
  term to those transitions at both corners (least squares of the relative error, each corner
  with its own device tables, at the drawn widths); `gp/stage_fit.json` holds the figures and the
  fit. The factors run from 2.26 (evaluate) to 6.11 (ratioed pull-up), the clock term is 36 ps,
  and the clock's measured high share (0.533 and 0.526) replaces the even split. The predicted
  transitions now lie within 10.5 % of the simulated ones (b2's precharge at ss_cold; all others
  within 7.2 %), the 2/3 stage's delay (not fitted) within +8.3 and -2.3 %, and the program's fmax
  at the drawn widths is 2.884 GHz at ss_hot (transistors 2.968, -2.8 %) and 2.720 GHz at ss_cold
  (2.715, +0.2 %).
- Sizes: the refit moves 18 of the 20 widths beyond the 5 nm grid (nmode +1.375 um, po -0.670 um,
  pq1 +0.425 um, pb1 -0.400 um, ...) and predicts 2.880 GHz for its own sizes against 2.625 GHz for
  the drawn ones at the worst of the two corners; that gain is not simulated. The netlist and the
  layout keep the drawn sizes; `python3 -m gp.size_div23` prints the refit's beside them.
- Open: the resize was drawn and simulated and is not kept (next entry): the factors were fitted at
  the drawn widths only. The program still loads a1 with nq2's drain at
  full junction, where the drawn stack puts nmode's shared middle drain.

## The counters lost their setup slack with the N < 64 rule

- Symptom: the counters' flow (`signoff sim signoff/dobet.toml logic_flow --corner tt`) gave
  setup slack -0.252 ns at ss_n40C_1v60 with the 5 % derate once N below 64 was taken as 64; it
  had closed at +0.263 ns before.
- Cause: tc and mc were registered from the next-state mux (tc <= program_next == 1), so their
  paths ran from program_count through the reload compare, the reload mux and the new clamp of
  the load (program_count[2] to tc through nor2, nand4, o21ba, and4bb: 2.81 ns).
- Fix: both are decoded from the present counts (tc <= program_count == 2, since the load is at
  least 8; mc from the reload compare and swallow_count > 1). The flow now closes at +0.274 ns
  (9.6 % of the period, under the 10 % design target by 0.012 ns), hold +0.122 ns; the cocotb
  bench (113,522 checks) and the reset test pass unchanged.

## The refit's sizes, drawn, lost ss_cold at 2.7 GHz (not kept)

- Symptom: dobet_div23 redrawn at the refit program's widths (18 of 20 moved; nmode 4.84 um on four
  fingers, pb2 0.97 um; DRC and LVS clean, 2739 um2) stopped dividing at 2.7 GHz at ss_cold (presc
  bench: 5 and 6 output periods, mc = 0 and 1; function_2g7 too) and lowered the transistors' fmax
  from 2.715 to under 2.7 GHz at ss_cold, 2.968 to 2.869 at ss_hot, 4.146 to 4.033 at tt and 5.537
  to 5.371 at ff_cold (ff_hot rose from 5.102 to 5.290). It cleared the modulus-window misses at
  ss_hot (sensitivity_300mv mc = 1 and function N = 71 read 0), and the planted weak_pq1 fault no
  longer failed core_low_frequency. Runs: `signoff sim signoff/dobet.toml model|presc|top|core
  --corner C --samples 0` on a copy with the new sizes.
- Cause: the refit was fitted at the drawn widths only, and its form still loads a1 with nq2's
  drain where the drawn stack puts nmode's, which the refit widened; on the resized core it reads
  a1's rise 13.2 % and b2's precharge 12.3 % fast at ss_cold (`python3 -m gp.compare`). A refit
  of the corrected a1 load to both cores left b2's precharge 11.1 % off, outside the fit's 11 %.
- Fix: none kept; the drawn sizes stand. The program needs a form that fits both cores within its
  tolerance (nmode's drain on a1, separate precharge factors for b1 and b2) before another resize.

## FFm: a four-high decode stack left xm short of its rail

- Symptom: with the decode merged into FFm's input stage as four pfets in series (q23, mcn, qb,
  qa), xm rose 1.05 V in 400 ps at ss_cold on the extraction and the flip-flop never sampled a
  one: the prescaler divided by 8 with mc = 1.
- Fix: e = mcn + qb is made statically beforehand (a NAND of mc and not(qb)), which leaves three
  pfets in series; the stack is drawn as two mirrored halves of 2 um (probe runs of the presc
  deck with xm, ym, mode and qk saved, `build/` scratch configuration including
  signoff/dobet.toml).

## FFm: the stack's inner nodes lifted xm at ff, 105 C

- Symptom: at ff_hot, 300 and 500 MHz, mc = 1, mode went high one q23 period early and stayed
  high for two: periods of 10 where 9 are due.
- Cause: the clocked pfet sat at the vdd end of xm's stack. When qa fell while qk was still high,
  the charged inner nodes shared into the floating xm (0.65 V), and at ff, 105 C xny1 then
  leaked the precharged ym away over the long high phase, so mode rose without a clock edge.
- Fix: the clocked pfet sits next to xm (vdd - e - qa - qk - xm), so while qk is high xm sees
  none of the inner nodes. The presc bench divides at ff_hot from 150 MHz up.

## m1 precharged to vdd lifted a1 at ff_hot

- Symptom: two small pfets in series (gates q2 and mode) that charged the modulus stack's middle
  node m1 while both were low made the prescaler divide by 6 or 7 at ff_hot, 150 to 500 MHz.
- Cause: in every /2 cycle q2 rose with a1 held low in the ck-high phase; m1, now at vdd and
  routed to the pfets (3 fF), gave its charge to a1 (from 0.2 to 1.0 V), nb1 turned on and b1
  partly discharged.
- Fix: removed; m1 is a bare diffusion between nq2 and nmode with no contact.

## The modulus stack's order: a penalty either way

- Symptom: with nmode on a1 and a bare m1, the presc bench divided by 10 at ss_cold, 2.7 GHz,
  mc = 1: after the /3 decision a1's precharge also charged nmode's channel (mode still high)
  and the emptied m1, and q1 rose a cycle late. With nq2 on a1 the same happened one period
  later (the first q2 pulse after a mode period, m1 empty, nq2's channel on), and at ff, 100 and
  300 MHz (core bench, schematic) q2's rise coupled through nq2 into a held-low a1 (0.2 to
  0.6 V), which discharged b1 halfway and left q1 at half supply.
- Fix: nq2 on a1, with a keeper on a1 (xka, xkb: gates b1 and ck, minimum width) that holds a1
  low while ck is high and b1 stayed high. The ck inverter of the buffer (INV3) was given a
  stronger nfet (5 to 7.2 um), which moves the clock's high share at ss_cold from 54 to 51 %
  and gives a1's precharge the time: the 20 mismatch samples at ss_cold, 2.7 GHz, mc = 1 went
  from 8 failing to none (`signoff sim signoff/dobet.toml presc --corner ss_hot,ss_cold --at
  fin=2.7e9 --samples 20`, extracted core).
- Open: the first precharge after a mode period still sets the extracted core's fmax with
  mc = 1 at ss_cold, under the 2.97 GHz design target (`signoff/pending`).

## Mode's edge twice the schematic's on the drawn core

- Symptom: mode rose 255 ps after the period's ck edge on the schematic and 550 ps on the first
  drawing of FFm (ss_cold, 2.7 GHz).
- Cause: wiring: q23 (15 fF) clocked both DIV2a and FFm, mode ran 13 um to nmode, and q1 fell
  slowly through its ratioed pull-down, so q23, taken from q1 through two inverters, was high for
  two thirds of its period.
- Fix: FFm's clock qk is its own copy of q23 from q1 (first inverter switching high, so qk falls
  early in q1's fall), FFm's stage-2 stack widened and DIV2a's output inverter doubled; nc1 went
  from 0.77 to 1 um after 3 of 20 mismatch samples at ss_hot left q1 at 0.45 V. Both modulus
  timing rows are met at every corner (`signoff sim signoff/dobet.toml modulus`).

## The geometric program's sizes failed where its delays are blind

- Symptom: drawn at the program's widths, FFm never sampled a one at ss_cold (xm reached 0.85 V:
  the program gave xm 120 ps to spare), the core bench miscounted at ff, 100 MHz (b1 stopped at
  0.65 V with nb1 at 0.97 um), and q23's high share left xm too short a window.
- Cause: FFm's branches take factors fitted on the flip-flops' own transitions, and races
  (b1 against q1's rise through nq1 into a1) are not among the program's constraints.
- Fix: floors and ceilings from those simulations in `gp/size_div23.py` (FLOORS, CEILINGS: nc1,
  pk1, nk1, px1, nb1, the keeper), each with the run that set it, and the program solved again;
  the netlist carries its widths (`python3 -m gp.size_div23 --netlist`).

## The model read up to 13 % under the stepped transistor fmax

- Symptom: with the transistor fmax taken from the stepped scan (it had bisected inside the
  model's own bracket before, design review B10), the model's loop limit read 5.9 % under at tt,
  11.6 % at ff_cold (`signoff sim signoff/dobet.toml model --corner C --samples 0`, extracted
  core). Taking the slowest of each transition at 2.7 GHz besides the median made it 12.9 %.
- Cause: each E-TSPC transition had to come within a quarter supply of its rail inside its clock
  phase; q1's rise binds at every corner, and q1 goes on rising into the next phase while b1
  precharges, so the quarter asks too much.
- Fix: the loop limit takes a node as settled within 30 % of the supply (model.dobet.LOOP_SETTLE),
  a constant of the model chosen from this comparison at tt, ss_cold, ff_hot and ff_cold (all
  within 6.1 % at 30 %, 0.25 and 0.35 gave up to 11.6 and 10 %); the block benches still measure
  the quarter-supply transitions for the geometric program's refit.


## q2's fall: too slow at ss_hot, too early for b1 at ss_cold (mismatch)

- Symptom: at the program's widths (fixed point with the drawn wiring), 5 of 20 mismatch samples
  at ss_hot, 2.7 GHz, mc = 1 divided by 10 to 12 (row prescaler_2g7_mismatch; `signoff sim
  signoff/dobet.toml presc --corner ss_hot,ss_cold`, extracted core). The same widths one
  iteration earlier had passed all 80 runs.
- Cause: q2 fell through the 0.5 um nc2 only to 0.9 V in one ck-high phase, so the modulus stack
  held a1 low one cycle too long. A faster q2 fall couples into a1 through nq2's gate while b1
  evaluates: with nc2 at 0.7 um a1 sagged to 1.0 V at ss_cold, b1 stopped half way and q1 gave a
  runt of 1.3 V (4 of 20 samples; 2 of 20 at 0.6 um). As a floor in the program, nc2 moved every
  other width (nf1 3.81 um, na2 0.475 um) and q1 then stayed at 0.5 V in 2 of 20 samples at
  ss_hot. The program's delays see neither the mismatch nor the coupling.
- Fix: four widths set after the program (`gp/size_div23.py` AFTER_PROGRAM): nc2 0.6 um, pq2
  4.83 um (the program's dominance ratio), pb2 1.3 um, nf1 3.2 um so that b1 evaluates before the
  kick. At those widths all 80 runs divided; at the fixed point with the drawn wiring (nb2, nf2,
  ny, nmo moved by up to 20 nm) 79 of 80 do, sample 1 at ss_cold with mc = 1 giving /11 in half of
  its periods. Not closed: the stage has no margin at ss_cold under mismatch (design review B13,
  `signoff/pending`).

## The input MIM fault went uncaught

- Symptom: in `make signoff` the planted fault small_input_mim (xccn drawn a tenth of its size)
  no longer failed row clock_high_time_max: the clock was high for at most 57.4 % of the period
  at ss_cold, 2.7 GHz, 300 mVpp (limit 60 %), where the same fault gave 60.4 to 61.2 % before.
- Cause: INV3's nfet went from 5 to 7.2 um for the clock's high share at ss_cold (design review
  B13); the buffer now keeps its duty with a tenth of the input MIM on the nfet side, and the
  clock's levels stayed within 0.02 V of the rails at every corner in the fault's clock runs
  (other rows were not run with it).
- Fix: the fault stays in, listed as a miss in `signoff/pending`; a second circuit fault that
  moves the model's figures, small_c2_mim (the MIM into INV2's pfet gate a tenth of its size),
  fails clock_high_time_max at ss_hot and ss_cold (60.1 and 67.1 %).

## CI ran 35 minutes

- Symptom: `make signoff` took 2099 s for signoff/dobet.toml alone (spec 1359 s, faults 739 s),
  and stopped there, so signoff/dobet_core.toml did not run after a failure.
- Cause: the 20 ps step cap (design review B12) made every low-frequency run four to twelve
  times longer: the fault weak_pq1 reran the 20 core runs at 100 and 300 MHz on one core
  (736 s), and the clock bench's 5 ps cap cost 2031 s of CPU. The new rows added 110 presc runs.
- Fix: the clock bench caps its step at 20 ps like the others (edges read up to 4.4 ps long, in
  its deck); core_low_frequency split by frequency so that weak_pq1 reruns the 300 MHz row;
  `make signoff` runs every configuration whatever the first gives, on all cores.

## The model's fmin: 78 MHz against the transistors' 47.5 to 50 MHz

- Symptom: the model gave fmin 77.9 MHz at ff_hot (row fmin_model) while the fmin search on the
  extracted core divided at its 50 MHz floor; presc runs below the floor (`make fmin-low`,
  `doc/fmin_low.md`) fail with mc = 1 at 47.5 MHz and below (err_cycles 4).
- Cause: two faults of the hold measure. Its drift was the fastest slope in the middle of a ck
  phase, and the fastest one (77 mV/ns at 300 MHz) was q2 relaxing from 0.3 V above vdd after a
  coupled kick, not leakage. And it judged only the 2/3 stage's nodes through half an input
  period, while the probe runs at 40 to 50 MHz (presc deck with the /2 stages' and FFm's nodes
  saved, schematic and extracted core) showed DIV2b failing first: its x and y, held through
  qa's phase of three input periods with mc = 1, drift until qn (fpn) slips.
- Fix: `model/characterise.py` judges the held nodes of the 2/3 stage on ck, FFm's on qk, DIV2a's
  on q23 and DIV2b's on qa, each through the phases of its own clock in a hold run at 50 MHz (the
  search's floor), from samples inside the rails only, and carries each phase's excursion to the
  share of the supply at which a node is lost. At a quarter of the supply the model read
  61.1 MHz; the share is 30 % (HOLD_SHARE), which gives 51.0 MHz at ff_hot with DIV2b's x
  binding, a constant chosen from this one comparison as the loop limit's LOOP_SETTLE was.

## 300 mVpp at 2.7 GHz does not hold at ss_cold under mismatch

- Symptom: the recorded mismatch run at 300 mVpp (`make mismatch-300mv`, `doc/mismatch_300mv.md`)
  divides in every sample at ss_hot (2.5 and 2.7 GHz) and at ss_cold, 2.5 GHz, but at ss_cold,
  2.7 GHz, mc = 1 six of 20 samples fail (samples 7, 12, 13, 18 and 19 count wrong periods,
  sample 1 gives too few); the nominal runs divide.
- Cause: not examined beyond the record; it is the corner and frequency where the 2/3 stage has
  no margin under mismatch at 400 mVpp either (design review B13, `signoff/pending`).
- Fix: none in the circuit in this change. The datasheet's operating conditions give 300 mVpp
  up to 2.5 GHz at every corner and 400 mVpp above it; the record stands in the README.

## The first fractional top run divided as order 1

- Symptom: the top bench at tt, 2.5 GHz, N = 100, F = 2^17, order 3, gave err_cycles 2: the
  output periods were 100 with a 101 every eighth period, the model's order-1 sequence for F = 1/8.
- Cause: the logic's d_cosim wrapper took the 35 input nodes as one 35-bit port. ngspice's Icarus
  bridge keeps a port's value in one 32-bit word, so bits 32 to 34 (both order bits and
  dither_en) read whatever lies beside that word in the bridge's memory: here order read 1. A
  35-node digital deck with a wrapper that echoes those bits showed them lost. The integer runs
  never use them.
- Fix: `rtl/dobet_logic_cosim.sv` splits the one input vector over two ports of 24 and 11 bits;
  the bridge fills the ports in order, most significant bit first, so the deck's node order is
  unchanged. `tests/test_cosim.py` runs the wrapper through ngspice's bridge with the top bench's
  own node list at three words and orders, cycle by cycle against the model; the 35-bit wrapper
  fails it.

## The N register's one-cycle path failed by 1.64 ns

- Symptom: the first flow run of the logic with the modulator (`python3 flow/run.py`) closed
  every path but the one from the N register into the counters, which STA times in one fp
  cycle from the gated edge: -1.638 ns at ss_n40C_1v60.
- Cause: that path held the gate (0.53 to 0.80 ns with dlclkp_1 on 11 flip-flops), the N
  register's clock-to-output (0.9 to 1.0 ns), a mux between the N register and n, and then the
  counters' own clamp of N below 64 and their reload mux, five to six gate levels after the
  flip-flop.
- Fix, in two steps, each a flow run: gate_n became dlclkp_4 (0.51 ns) and the counters took
  the N register behind their clamp, through one mux (-0.673 ns); then the N register reads 0
  in integer mode and a flag beside it says whether its S is nonzero, so the load mux is an
  AND-OR and the path is two gate levels after the flip-flop (+0.114 ns). A third run kept the
  clamp's nets apart from the select with keep attributes, and the placer then put a larger
  gate and a buffer on use_frac's fanout (+0.032 ns); it was taken back. With the clock edge of
  the routed net (0.38 ns in place of 0.26 ns in the SDC) the N register's path had 0.177 ns;
  with mc held to the window of 1.3 ns that the routed net's load leaves (`make mc-window`) the
  last run gives 0.104 ns on that path and 0.049 ns on mc, 1.7 % of the period against the 10 %
  design target (`signoff/pending`, counters_setup_target).
