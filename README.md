# Dobet

Dobet is the dual-modulus feedback divider of an integer-N 2.4 GHz synthesizer on SKY130
(sky130A, transistor level). It takes the VCO sine, 300 to 400 mVpp from 50 ohm at up to 2.7 GHz,
and gives one CMOS pulse every N = 8P + S input cycles (64 <= N <= 511), from 1.62 to 1.98 V and
-40 to 105 C. The analog blocks are hand-written SPICE on nfet_01v8 and pfet_01v8; the 2/3 stage's
E-TSPC flip-flops are sized by geometric programming; the pulse-swallow counters are
synthesisable SystemVerilog and join the transistor benches through ngspice's d_cosim.

This is a first cut: every block is built and the whole divider divides at typical; the other
corners, the model, the logic flow and the layout are still open (`signoff/pending`).

## Block diagram

```
        vdda domain (transistors)                                         vddd domain (logic)
 in --[Cc]--+--INV1--+--INV2--INV3-- ck --> DIV23 --q23--> DIV2a --qa--> DIV2b --qb = fp
 (50 ohm)   |        |   dobet_buf          ^  E-TSPC        TSPC          TSPC      |
            +--[Rf]--+  self-biased         |  dobet_div23   dobet_div2 (twice)      +--> clkbuf_4 (kit) --> counters.clk
                                            |  mode = mc . not(qa) . not(qb)         |      P = n[8:3], S = n[2:0]
                                            +--- mc <-- buf_2 (kit) <----------------|--------- counters.mc (a flop)
                                                                                     |
                                   dobet_retime (static FF, clk = fp) <-- buf_2 (kit) <--------- counters.tc (a flop)
                                            |
                                       dobet_obuf --> out (50 fF)
```

dobet_presc = dobet_div23 + 2 x dobet_div2; dobet_core = dobet_buf + dobet_presc; dobet = core,
retime, obuf and the kit cells at the interface. The counters (`rtl/dobet_counters.sv`) run in
Icarus inside the top bench.

## Results

All figures come from one run of `signoff run signoff/dobet.toml` (what `make test` runs) on
the **schematic**, with junction areas and estimated wire loads; none is from an extracted layout
or a model yet. The limits are the specification's (`signoff/dobet.limits.toml`).

| row | limit | tt | ss_hot | ss_cold | ff_hot | ff_cold | status |
|---|---|---|---|---|---|---|---|
| function_typical: N = 64, 71 at 2.5 GHz, 400 mVpp (err_cycles) | 0 | 0 | - | - | - | - | met |
| function: N = 64, 71 at 2.5 GHz (err_cycles) | 0 | 0 | 0 | output stuck | 0 | 0 | open at ss_cold |
| function_2g7 (project row): N = 71 at 2.7 GHz (err_cycles) | 0 | 0 | 0 | output stuck | 0 | 0 | open at ss_cold |
| prescaler: /8 and /9, 0.5 to 2.7 GHz, 400 mVpp (err_cycles) | 0 | 0 | 0 | 0 up to 1.6 GHz; no division from 2.2 GHz | 1 (500 MHz, mc = 0) | 0 | open |
| sensitivity_300mv: 2.5 GHz, 300 mVpp (err_cycles) | 0 | 0 | 0 | output stuck | 0 | 0 | open at ss_cold |
| sensitivity_300mv_mismatch: 20 samples, tt (err_cycles) | 0 | 0 | - | - | - | - | met |
| fmin at ff_hot (MHz) | <= 300 | - | - | - | not measured | - | open |
| prescaler_4ghz (stretch): core alone at 4 GHz (err_cycles) | 0 | 0 | - | - | - | - | met |
| supply_current: 2.5 GHz, N = 100 (mA) | <= 3 | 0.722 | - | - | - | - | met |
| supply_current_stretch (mA) | <= 1.5 | 0.722 | - | - | - | - | met |
| bias_startup: 100 ns after a 10 us ramp, input running (mV) | <= 100 | 0.0067 | 0.0081 | 0.011 | 0.0089 | 0.024 | met |
| bias_loop_stability: phase margin (deg) | >= 60 | 95.9 | 92.7 | 86.2 | 99.2 | 98.6 | met |
| model_fmax, logic_* rows | | | | | | | not built |

Other figures: the loop bench prints Rf = 150.4 kOhm, INV1's gain 11.6 at 100 MHz and 6.0 at
2.7 GHz, and the input high-pass pole at 42.4 MHz (`signoff sim signoff/dobet.toml loop --corner tt`,
schematic). The geometric program predicts a slow-corner fmax of 9.35 GHz for the 2/3 stage's
flip-flops at 0.467 mA (`python3 -m gp.size_div23`, a model of the fitted devices, not a simulation
of the netlist).

## Setting up and running

On a fresh machine with the tools of the machine image (ngspice, Icarus, the kit in $PDK_ROOT):

    make          # installs the Python packages and compiles the counters for d_cosim
    make test     # unit tests, then `signoff run` on every configuration in signoff/

`make test` needs `signoff`, the project's sign-off command, on PATH. Its last line is the
verdict, and only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that all that failed is
listed in `signoff/pending`. The whole of `.ci/run` took about six minutes on 8 cores.

While working on one bench: `signoff sim signoff/dobet.toml BENCH --corner tt`.

## Files

- `spice/`: one block a file, hand-written (sizes of `dobet_div23` from the geometric program).
- `benches/`: ngspice decks, one a bench; `dobet/measure.py` counts the input cycles of each
  output period; `dobet/fmin.py` is the fmin search.
- `gp/`: device characterisation (`python3 -m gp.characterise`, writes `gp/fit.json`) and the
  2/3 stage's sizing (`python3 -m gp.size_div23`); `dobet/gp.py` is the solver.
- `rtl/`: the counters, their d_cosim wrapper, and `rtl/liberty_delays.py` (the counters' delay
  from the kit Liberty).
- `doc/design_review.rst`: the review's findings and what covers each; `doc/failures.md`: design
  failures met, with cause and fix.
- `signoff/`: the configuration, the locked limits, and the pending list.
