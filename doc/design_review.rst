Design review
=============

The plan was reviewed once before design work, by reviewers who saw only the requirements and the
plan, and a second time by reading the plan against the specification (R and S rows). The first
landing was then reviewed from runs of its benches at the other corners and from a rebuild of a
proposed buffer (B1 to B8), then from runs of the drawn core off the rows' grid (B9 to B13) and
from a reading of the retimed modulus plan (M rows), and last from a reading of the fractional-N
mode and the drawn hierarchy against the counters, their constraints, the top bench and the
sign-off configurations (H rows). Each finding below was shown with a failing case. The last column names the test or run that covers it, or the stage of the
work that will bring it while it is still pending (see ``signoff/pending``).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Decoding mode = mc . qa . qb puts the /3 decision 2 to 4 input cycles after the fp edge
       that clocks the counters. The counters' own delay (0.35 ns fast, 1.5 ns slow) makes mc act
       in the same cycle at ff and one cycle late at ss, so a swallow is lost.
     - serious
     - mode = mc . not(qa) . not(qb): the decision falls in the last q23 period of the fp cycle,
       about 8 input cycles after fp rises, and the window closes before the next fp edge. mc and
       tc come straight from flip-flops, and the top bench delays fp to mc and tc by the
       counters' own delay at the corner's supply (kit Liberty sums).
     - rows function_typical and function, project row function_2g7 (N = 71 at 2.7 GHz, every
       corner). Run: ``make mc-window`` (``doc/mc_window.md``, extracted core with FFm and the
       routed clock net's 59 fF, 2026-12-25) swept the fp-to-mc delay from 0.1 to 4 ns at
       2.7 GHz, N = 71. At ss_cold division held from 0.1 to 1.3 ns and broke from 1.45 to
       1.9 ns (70 cycles), so the bench's 1.03 ns lies at least 0.27 ns below the late edge; at
       ff_cold (bench 0.32 ns) it held from 0.1 to 2.2 ns and broke from 2.35 to 2.65 ns,
       1.88 ns of slack. No early edge was found at either corner. The flow holds mc to settle
       within 1.3 ns (``flow/dobet_logic.sdc``).
   * - R2
     - Kit cells at ss and 1.60 V are 1.5 to 2 times slower than at tt. A 2/3 stage sized for
       4.5 GHz at tt reaches only 2.2 to 2.9 GHz at ss.
     - serious
     - The geometric program sizes dobet_div23 at ss_hot and ss_cold, 1.62 V, for 3.3 GHz.
       Typical speed is an outcome.
     - row prescaler at 2.7 GHz at ss_hot and ss_cold; the model bench's transistor fmax is
       pending (model, logic and datasheet).
   * - R3
     - The E-TSPC stages have ratioed nodes, and none of the locked corners is skewed, so a /9
       failure at sf, 1.62 V would pass every row.
     - serious
     - The geometric program's dominance constraints use the sf and fs strength ratios at
       1.62 V. The presc bench runs at sf and fs, hot and cold, 1.62 V, once before the corners
       count as closed.
     - ``tests/test_gp.py`` (dominance constraints active). Run: ``make crossings``
       (``doc/crossings.md``, on the extracted core) ran the clock, loop, core, presc and top
       benches at sf and fs, 1.62 V, hot and cold, at ss with low passives and at ff, 105 C,
       1.62 V. The clock, the core alone and the presc bench at 500 MHz held everywhere; presc
       at sf_cold, 2.7 GHz, mc = 1 divided by 10 (err_cycles 1) and top at sf_cold gave too few
       periods: the modulus window of B8, listed in ``signoff/pending``.
   * - R4
     - Rows marked extracted would have simulated the schematic, because the drawn unit
       dobet_core is a parent of the listed leaf cells.
     - serious
     - Once drawn, dobet_core replaces buf, div23 and div2 in the cell list, and its own
       configuration of kind analog carries DRC and LVS.
     - Done: ``signoff/dobet_core.toml`` (kind analog) carries DRC, LVS and C extraction of
       the gdstk drawing (``layout/core.py``); in ``signoff/dobet.toml`` dobet_core (layout,
       parasitics "c") replaces dobet_buf, dobet_div23 and dobet_div2, and the estimated wire
       capacitors are gone from its hierarchy. ``signoff run signoff/dobet.toml --only spec -v``
       names the extracted dobet_core for the presc, clock, top and fmin benches. The loop, bias
       and core benches still instantiate the blocks' schematics (``signoff/pending``).
   * - R5
     - Rf of 30 to 80 kOhm puts the input high-pass pole at 115 to 216 MHz.
     - minor
     - Rf of at least 120 kOhm nominal, chosen from INV1's gain printed by the loop bench.
     - loop bench (rf_kohm, inv1_gain, input_pole_mhz beside pm_deg, at every corner). Run:
       with Rf taken from a DC current (B7) the loop bench prints 129 to 173 kOhm and an input
       pole of 3.4 to 13.6 MHz at the nfet gate and 2.0 to 2.5 MHz at the pfet gate over the five
       corners (schematic buffer); the fmin search on the extracted core finds no failure down
       to its 50 MHz floor at ff_hot (its earlier 226.6 MHz was the transient's step, B11).
   * - R6
     - With Rf open the bias sits still and settle_mv reads 0; with the input running an
       instantaneous reading is off by up to 180 mV.
     - minor
     - settle_mv from averages over whole input cycles, and the bench fails unless the final
       bias equals INV1's output DC within 50 mV.
     - bias bench (settle_mv, and rf_drop_mv, the final bias against INV1's output), at every
       corner.
   * - R7
     - A signed model error of -5 % meets a lone maximum of 10 only by being negative.
     - minor
     - fmax_err_pct = abs(model - tran) / tran x 100, and the transistor search fails at its
       ceiling instead of clamping.
     - row model_fmax (``model.bench.error_pct`` takes the absolute value; the search raises
       an error when the core still divides at its 8 GHz ceiling or fails at its 2.7 GHz floor).
       Tests: ``tests/test_model.py`` (test_error_pct_both_ways, with the model 10 % above and
       10 % below; test_search_fails_at_the_ceiling_and_the_floor).
   * - R8
     - The current budget of 1.65 mA exceeded the 1.5 mA stretch row.
     - minor
     - Budget cut to 1.45 mA (buffer 0.5 mA).
     - stretch row supply_current_stretch (printed, not gating).
   * - S1
     - The model took fmax from the 2/3 stage's loop alone. A buffer that stops clocking the
       divider at 4 GHz would hide behind a 5.5 GHz figure if the transistor search drove
       dobet_presc from kit inverters.
     - serious
     - The model's fmax is the lowest of the buffer, 2/3 loop and modulus path limits, and the
       transistor search drives dobet_core from the 50 ohm, 400 mVpp sine with mc = 0 and 1.
     - row model_fmax, bench ``model`` (``model/bench.py``): the model's fmax is the lowest of
       the buffer's limit (from its small-signal gain at the clock), the 2/3 loop's (each
       E-TSPC node settled inside its clock phase) and the modulus path's; the transistors' fmax
       is stepped up from 2.7 GHz on the extracted dobet_core from the 50 ohm, 400 mVpp sine
       with mc = 0 and 1 (B10). At every corner the 2/3 loop binds (tt 4.08 GHz against the
       buffer's 5.56, ss_cold 2.98 against the modulus path's 3.22). Model against transistors
       in ``make signoff`` (2026-12-25): tt 4.079 / 4.032 GHz (1.2 %), ss_hot 3.088 / 2.865
       (7.8 %), ss_cold 2.978 / 2.865 (4.0 %), ff_hot 4.669 / 4.524 (3.2 %), ff_cold 4.806 /
       5.262 (8.7 %); the limit of 10 % is met at every corner, the design target of 5 % at tt,
       ss_cold and ff_hot.
       The kit-inverter prescaler (``signoff sim signoff/dobet.toml core --corner tt --at
       fin=5e9,6e9,7e9,8e9``, schematic, run before the core was drawn) divides at 6 GHz with
       mc = 0: a search on it would have read about 1.5 times the extracted core's figure.
   * - B1
     - The one-gate self-biased inverter has no overdrive at ss_cold: trip point 0.70 V, about
       3 uA in the 4.5 um nfet, inv1_gain_2g7 0.72, the output stuck.
     - serious
     - INV1's gates split, each through its own 300 fF MIM: the pfet gate from a
       resistor-fed diode pfet (1/18 of INV1's pfet), the nfet gate through Rf from INV1's output.
     - project rows clock_low, clock_high, clock_high_time_min and clock_high_time_max at 2.7 GHz
       and 300 MHz, every corner, on the extracted core; rows prescaler, function and
       sensitivity_300mv at ss_cold; the loop bench (inv1_gain_2g7 2.6 to 3.2 at the five
       corners, schematic buffer).
   * - B2
     - INV2 DC-coupled at a fixed trip point is 161 mV off INV1's output at ss_cold and -78 mV
       at ff_hot: INV3 stays between 0.98 and 1.72 V.
     - serious
     - INV2 and INV3 replica-biased: nfet gates DC-coupled, pfet gates from the same mirror through
       their own res_high_po and a 150 fF MIM. On the drawn core the slow corners' high time ran
       to 60 %; INV3's nfet is trimmed 25 % above the replica ratio.
     - the clock rows at every corner and their mismatch rows (20 samples at tt); the crossing
       runs at sf and fs (``doc/crossings.md``).
   * - B3
     - An AC-coupled, self-biased INV2 moves B1 into INV2 (0.43 to 0.91 V at ss_cold).
     - serious
     - not used: INV2 is a replica (B2).
     - the clock rows, as B2.
   * - B4
     - A gain row would sign off a dead clock (inv1 gain 4.98 with no clock at the divider).
     - serious
     - the buffer is judged by the clock at the 2/3 stage's input: at most 0.1 V low, at least
       vdd - 0.1 V high, high 40 to 60 % of every period, 300 mVpp at 2.7 GHz and 300 MHz.
     - the clock rows (bench clock, ``dobet/clock.py`` with its tests), every corner and 20
       mismatch samples.
   * - B5
     - A dynamic node loses its state at 105 C: 7 cycles where 9 are due at 300 MHz at ff_hot.
     - serious
     - traced to charge sharing from the modulus stack's middle node into a1 at ff, 105 C. With
       FFm the stack is drawn as one bare diffusion (nq2 on a1, no contact on m1), and a keeper
       (gates b1 and ck) holds a1 low while b1 stays high in the evaluation, where q2's rise
       couples into a1 through nq2 (``doc/failures.md``).
     - project rows core_low_frequency and core_300mhz (core alone at 100 and 300 MHz, every
       corner; the planted fault weak_pq1 miscounts at ss_cold with mc = 1 at both and is aimed
       at the shorter 300 MHz row); the fmin row at ff_hot (50 MHz, the search's floor,
       with the 20 ps step of B12).
   * - B6
     - The geometric program's delay model reads 2.5 times too fast (9.35 GHz predicted).
     - minor
     - refit to the E-TSPC stage's own simulated delays: one factor for each of seven branch
       kinds and a 36 ps clock term, fitted to the twelve transitions that the model bench
       measures at ss_hot and ss_cold (``python3 -m gp.stage_fit``); predicted transitions
       within 10.5 %, the program's fmax at the drawn widths 2.884 GHz at ss_hot (transistors
       2.968) and 2.720 GHz at ss_cold (2.715). The refit's own sizes were drawn and lost
       2.7 GHz at ss_cold. Since FFm the program sizes the whole stage with the drawn wiring from
       the extraction (``python3 -m gp.wires``), and the netlist carries its widths (B13).
     - ``python3 -m gp.compare`` (program against the model bench's figures);
       ``tests/test_stage_fit.py``.
   * - B7
     - The loop bench printed the resistor's instance parameter, not its resistance.
     - minor
     - Rf from a DC current of 100 nA through the drawn instance at the corner.
     - loop bench rf_kohm: 150.2 at tt, 160.7 at ss_cold, 173.2 at ss_hot (schematic buffer).
   * - B8
     - Found here, on the drawn core: mode is combinational and its edges, about one input cycle
       behind q23 at ss, fall on the q2 pulses where the 2/3 stage decides the /3 near 2.2 to
       2.7 GHz: by 8 or by 10 where 9 is due, depending on the decode's sizes.
     - serious
     - closed by the retiming flip-flop FFm (B9) after three decode sizings had moved the band.
     - rows prescaler, prescaler_between, sensitivity_300mv, function and function_2g7 at every
       corner, and divides_drawn, on the extracted core.
   * - B9
     - The modulus control has failing bands between the rows' frequencies: by 8 at ss_hot 2.50
       and 2.55 GHz, by 10 and by 8 at tt 3.4 and 3.6 GHz. A combinational mode comes a fixed
       time after the period's ck edge and crosses the 2 T decision at some frequency.
     - serious
     - The retiming flip-flop FFm inside dobet_div23: a TSPC flip-flop clocked by qk, its own
       copy of q23 taken from q1, samples mc . not(qa) . not(qb) (e = mcn + qb made statically,
       qa in FFm's input stack). Both edges of mode come at most 490 ps after the period's ck
       edge at ss_cold, 2.7 GHz.
     - project rows mode_margin (the least time from an edge of mode to the ck edge that ends its
       decision, at least 100 ps; 252 ps at ss_cold) and ffm_setup (xm settled at least 10 % of T
       before FFm's clock; 16.7 % at ss_cold), bench ``modulus`` (``dobet/modulus.py`` with its
       tests), 2.7 GHz, mc = 1, every corner; project row prescaler_between (0.75, 1.3, 1.9, 2.35,
       2.45 and 2.6 GHz, mc = 1, every corner), extracted core. Run: ``make scan``
       (``doc/scan.md``, ``doc/scan.csv``, extracted core, 2026-12-25): the presc bench from
       0.15 GHz in steps of at most 3 % to the first failure above 2.7 GHz, mc = 0 and 1, at the
       five corners, 105 to 123 points each; no point fails below the first failure, which comes
       at 4.084 GHz at tt, 2.950 GHz at ss_hot, 2.950 GHz (mc = 1) and 3.224 GHz (mc = 0) at
       ss_cold, 4.597 and 4.734 GHz at ff_hot, 5.329 and 5.489 GHz at ff_cold.
   * - B10
     - The transistor fmax bisected between the model's own figure less and plus 10 %: 4.146 GHz
       at tt, above a failing band at 3.4 to 3.6 GHz.
     - serious
     - ``model/bench.py`` steps up from 2.7 GHz by 10 %, then by 2 % inside the last passing
       step, mc = 0 and 1, and steps down by 2 % where 2.7 GHz fails; the model's modulus limit
       is written from FFm's timing conditions (``model/dobet.py``), and its loop limit takes a
       node as settled within 30 % of the supply.
     - row model_fmax on the stepped figure; ``tests/test_model.py`` (a failing band below the
       top returns its lower edge, a failure at 2.7 GHz the step-down figure, a scan that never
       fails or never passes fails at its ends). The recorded 3 % scan (``make scan``) finds no
       band: its highest passing points (3.965, 2.864, 2.864, 4.463 and 5.173 GHz at tt, ss_hot,
       ss_cold, ff_hot and ff_cold, the lower of mc = 0 and 1) lie within one 3 % step of the
       model bench's stepped figures.
   * - B11
     - fmin at ff_hot (226.6 MHz) was read as FF2's hold race at a 190 ps clock edge.
     - serious
     - the race was the transient's step (267 ps at 150 MHz), not the circuit: with the step
       capped at 20 ps the fmin search finds no failure down to its 50 MHz floor. The clock
       bench prints the clock's 20-80 % edges at 100 and 300 MHz.
     - row fmin (50 MHz at ff_hot, the search's floor); stretch rows clock_rise_time and
       clock_fall_time (at most 92.6 ps at ff_hot, 100 MHz, extracted core). Run: ``make
       fmin-low`` (``doc/fmin_low.md``, extracted core): below the floor the prescaler divides
       by 8 down to 40 MHz and by 9 down to 50 MHz, failing at 47.5 MHz and below, where DIV2b's
       nodes, held through qa's phase of three input periods, drift away (``doc/failures.md``,
       "The model's fmin"). The model's fmin now judges those nodes: 51.0 MHz at ff_hot (row
       fmin_model, printed) beside the transistors' 47.5 to 50 MHz.
   * - B12
     - The presc bench's step of 0.04 / fin (267 ps at 150 MHz) was longer than the clock's edge.
     - minor
     - every transient bench caps its step at 20 ps (the modulus bench at 5 ps).
     - the presc, core, top, fmin and model benches; the fmin row, core_low_frequency and core_300mhz.
   * - B13
     - The slow-cold corner had no speed margin under mismatch: 5 of 20 samples stopped at
       ss_cold, 2.7 GHz, 400 mVpp, with the extracted core's fmax at 2.715 GHz.
     - serious
     - the 2/3 stage resized by the geometric program at the slow corners with the drawn wiring
       and FFm (floors and ceilings from simulation where its delays are blind), the layout
       compacted (bare stacks, the second flip-flop beside the buffer), INV3's nfet from 5 to
       7.2 um so that the clock's high share at ss_cold falls from 54 to 51 %; nc2, pq2, pb2 and
       nf1 set after the program for q2's fall (``doc/failures.md``). The 2.97 GHz target is not
       reached: the first precharge of a1 after a mode period binds with mc = 1, and one sample in
       20 at ss_cold still divides wrongly.
     - project row prescaler_2g7_mismatch (20 samples at ss_hot and ss_cold, 2.7 GHz, mc = 0 and
       1: 79 of 80 runs divide, listed in ``signoff/pending``); stretch row fmax_transistors; the
       2.97 GHz target stands in ``signoff/pending``. Run: ``make mismatch-300mv``
       (``doc/mismatch_300mv.md``): at 300 mVpp, mc = 1, every one of 20 samples divides at
       ss_hot (2.5 and 2.7 GHz) and at ss_cold, 2.5 GHz; at ss_cold, 2.7 GHz six fail, so the
       datasheet gives 400 mVpp above 2.5 GHz.
   * - M1
     - FFm's clock-to-output of 150 ps was assumed; a TSPC stage like DIV2a takes 351 ps into its
       load, which puts mode near 610 ps at 2.7 GHz.
     - serious
     - FFm sized by the program with the stage; its clock qk taken from q1 by its own inverters,
       so DIV2a's load stays off it; mode's later edge comes 490 ps after the period's ck edge at
       ss_cold and 476 ps at ss_hot, 2.7 GHz, against the plan's 585 ps (modulus bench,
       mode_delay_ps).
     - row mode_margin at every corner (bench ``modulus``, extracted core).
   * - M2
     - An upward 2 % scan in CI would take 201 runs.
     - serious
     - 10 % steps, then 2 % inside the last passing one (4 to 12 runs a corner); the full 2 %
       scan is a recorded run.
     - bench ``model`` (``fmax_steps`` printed); the recorded scan: ``make scan``
       (``doc/scan.md``).
   * - M3
     - The mc timing budget left out the interface buf_2, the decode and FFm's setup.
     - minor
     - the whole path to FFm's input, from the mc-window sweep rerun with FFm.
     - Run: ``make mc-window`` (``doc/mc_window.md``, extracted core with FFm, routed clock
       net): the counters' clock-to-mc delay may grow by at least 0.27 ns over the bench's at
       ss_cold and 1.88 ns at ff_cold, 2.7 GHz, N = 71, before a swallow is lost; rows function
       and function_2g7 at every corner.
   * - M4
     - A band scan from 0.1 GHz would fail on FF2's race, not on the modulus.
     - minor
     - the scan starts at 0.15 GHz (and the race was the step, B11).
     - ``make scan`` (``doc/scan.md``): from 0.15 GHz no point fails below the first failure
       above 2.7 GHz at any corner.
   * - M5
     - The current target was already spent before FFm (1.47 mA against 1.45).
     - minor
     - FFm's current budgeted in the program (0.9 mA for the stage); the stretch row gates nothing.
     - row supply_current (1.698 mA at tt, limit 3 mA); stretch row supply_current_stretch
       (missed, ``signoff/pending``).
   * - H1
     - The modulator's 70 or so flip-flops on the counters' clock net (the flow builds no tree
       there) would slow clkbuf_4 at ss_n40C_1v60 from 0.35 to 0.86 ns; fp to mc grows by about
       0.78 ns against less than 0.57 ns of mc-window slack at ss_cold, 2.7 GHz, so N = 71 loses
       a swallow.
     - serious
     - The modulator and the N register run on two kit clock gates (dlclkp_1, enable tc), so the
       counters' net carries their 13 clock pins and two gate pins. The top bench's clock-net
       load and the SDC's clock edge are taken from the placed net again, and the mc window is
       measured again.
     - rows function and function_2g7 at every corner; the flow's rows (logic_period to
       logic_route): the clk net carries 59.8 fF and a 0.38 ns edge at ss_n40C_1v60, and the
       top bench and the SDC take them; Run: ``make mc-window`` (``doc/mc_window.md``): with
       that load division holds at ss_cold, 2.7 GHz, up to a clock-to-mc delay of 1.3 ns, at
       least 0.27 ns over the bench's 1.03 ns (0.42 ns with the 33 fF estimate before), and the
       routed logic gives 1.19 ns at ss_n40C_1v60 against the SDC's 1.3 ns.
   * - H2
     - With the flow's cell set a ripple adder stage costs about 0.4 ns at the slow corner; the
       modulator's path (clock-to-Q, three stages, combiner, N_int + y, setup) comes to 6 to 9 ns
       against one fp cycle of 2.857 ns.
     - serious
     - The gated domains are generated clocks of 8 fp cycles (P >= 8), with a register between
       the accumulators and a delay-matched combiner; N_int + y is formed inside the gated domain
       and only the counters' load mux follows the N register, whose path into the counters is
       timed in one fp cycle from the gated edge with the gate's latency.
     - the flow's setup and hold rows with the generated clocks (``flow/dobet_logic.sdc``); the
       cocotb bench's gate part: each gate opens only after a tc cycle, never twice within 8 fp
       cycles (599,240 checks, 0 failures).
   * - H3
     - The phase-noise formula is referred to the VCO, not to the divider output: at N = 100,
       fout = 25 MHz, order 3, 1 MHz it gives -92.8 dBc/Hz, where the divider output sees
       -132.8 dBc/Hz.
     - serious
     - The model labels it as referred to the VCO output before the loop's \|H(f)\|^2 and prints
       the divider-output value beside it.
     - ``tests/test_sdm.py`` (the known answer), Run: ``make sdm-noise``
       (``doc/sdm_noise.md``: -92.8 dBc/Hz from the formula and from the simulated sequence).
   * - H4
     - Loading the counters from an N register that resets to a constant would put the first tc
       of N = 100 on edge 10 instead of 14 in integer mode.
     - minor
     - In integer mode the counters load n directly; the N register is used only once the gated
       edge has set use_frac in fractional mode.
     - the logic bench's integer parts, unchanged at 113,522 checks and 0 failures
       (``python3 -B -m logic.tb``).
   * - H5
     - 2483.5 MHz / 42 MHz is 59, below 64; F + d formed as a 20-bit word wraps to 0 at
       F = 2^20 - 1 with dither on.
     - minor
     - fout <= fvco / 67 at order 3 (N_int 67 to 507), a defined behaviour outside the range
       (modulator held at zero, frac_err); the dither bit is the first accumulator's carry-in,
       so the mean is N_int + (F + 1/2) / 2^20.
     - the cocotb bench's parts exact (F = 2^20 - 1 with dither on, bit-exact) and range (N_int
       66, 67, 507, 508 at order 3, and the edges of orders 1 and 2).
   * - H6
     - Five more configurations (four leaves and the macro), each run in turn, would add 12 to
       15 minutes to CI.
     - minor
     - One short row a leaf, the configurations run side by side.
     - the drawn hierarchy, not built yet (``signoff/pending``).
   * - H7
     - After the split no flat-core run reaches ss_cold at 2.7 GHz, where the margin is least.
     - minor
     - The flat core's row includes ss_cold at 2.7 GHz; the macro's row runs the top bench on
       its extraction.
     - the drawn hierarchy, not built yet (``signoff/pending``).
   * - H8
     - The kit's buf_2 and clkbuf_4 placed alone leave their nwell floating, and LVS of the macro
       fails on VPB.
     - minor
     - The kit's tap cell beside them.
     - the drawn hierarchy, not built yet (``signoff/pending``).
