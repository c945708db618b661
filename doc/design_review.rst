Design review
=============

The plan was reviewed once before design work, by reviewers who saw only the requirements and the
plan, and a second time by reading the plan against the specification. Each finding below was shown
with a failing case. The last column names the test or run that covers it, or the stage of the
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
       corner). The recorded sweep of the mc delay at 2.7 GHz is pending (corners and layout).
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
     - ``tests/test_gp.py`` (dominance constraints active); the skewed crossing runs are pending
       (corners and layout).
   * - R4
     - Rows marked extracted would have simulated the schematic, because the drawn unit
       dobet_core is a parent of the listed leaf cells.
     - serious
     - Once drawn, dobet_core replaces buf, div23 and div2 in the cell list, and its own
       configuration of kind analog carries DRC and LVS.
     - pending (corners and layout): ``signoff run signoff/dobet.toml --only spec -v`` then
       shows the extracted netlist for each row.
   * - R5
     - Rf of 30 to 80 kOhm puts the input high-pass pole at 115 to 216 MHz.
     - minor
     - Rf of at least 120 kOhm nominal, chosen from INV1's gain printed by the loop bench.
     - loop bench (rf_kohm, inv1_gain, input_pole_mhz beside pm_deg, at every corner); fmin row
       (pending: not measured yet).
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
     - pending (model, logic and datasheet).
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
     - pending (model, logic and datasheet): the rule is in the model_fmax row of
       ``signoff/pending``. The shortest runs at tt show how near the two limits lie in this
       design: dobet_core from the 50 ohm, 400 mVpp sine divides at 5 GHz with mc = 0 and 1 and
       gives no output at 6 GHz (``signoff sim signoff/dobet.toml presc --corner tt --at
       fin=3e9,4e9,5e9,6e9,7e9,8e9 --at vin_pp=0.4 --samples 0``); dobet_presc from kit inverters
       divides at 6 GHz with mc = 0 and miscounts by one with mc = 1 (``signoff sim
       signoff/dobet.toml core --corner tt --at fin=5e9,6e9,7e9,8e9``). The case did not show at
       typical, and the rule stands for the model.
