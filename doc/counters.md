# Counters and modulus control

`rtl/dobet_counters.sv`: the pulse-swallow counters, clocked by fp (the prescaler's output).
They set the prescaler's modulus control mc and mark the end of each output period with tc.
`model/counters.py` is their model, fp cycle by fp cycle.

`rtl/dobet_logic.sv` is the top of the logic. It wraps the counters with the MASH 1-1-1
sigma-delta modulator of `rtl/dobet_sdm.sv` for the fractional-N mode. `model/sdm.py` is the
bit-exact model of the whole (`Logic` fp cycle by fp cycle, `Modulator` once a period). The
benches below run `dobet_logic` and compare it with `model/sdm.py`.

## Ports of dobet_logic

| port        | dir | width | meaning |
|-------------|-----|-------|---------|
| `clk`       | in  | 1  | fp; every action is on its rising edge |
| `rst_n`     | in  | 1  | reset, active low. The counters release through a two-flop synchroniser, the modulator at once |
| `n`         | in  | 9  | N_int. In integer mode the division ratio N = 8P + S itself |
| `frac`      | in  | 20 | F, the fractional word. The mean ratio is N_int + F / 2^20 |
| `frac_en`   | in  | 1  | 1 selects the fractional mode |
| `order`     | in  | 2  | the modulator's order, 1 to 3. 0 runs as 3 |
| `dither_en` | in  | 1  | 1 adds an LFSR bit (x^23 + x^18 + 1) as carry-in of the first accumulator. The mean ratio becomes N_int + (F + 1/2) / 2^20 |
| `mc`        | out | 1  | 1: the prescaler divides by 9. 0: by 8. Straight from a flip-flop |
| `tc`        | out | 1  | 1 in the last fp cycle of each output period. Straight from a flip-flop |
| `frac_err`  | out | 1  | 1 while frac_en = 1 and N_int is outside the order's range (below). Straight from a flip-flop |

`rtl/dobet_logic_cosim.sv` packs the ports into one vector each way for ngspice's d_cosim.

## Ports of dobet_counters

| port    | dir | width | meaning |
|---------|-----|-------|---------|
| `clk`   | in  | 1 | fp; every action is on its rising edge |
| `rst_n` | in  | 1 | reset, active low: asserted at once, released through a two-flop synchroniser |
| `n`     | in  | 9 | the division ratio N = 8P + S, P = n[8:3], S = n[2:0] |
| `mc`    | out | 1 | 1: the prescaler divides by 9; 0: by 8. Straight from a flip-flop |
| `tc`    | out | 1 | 1 in the last fp cycle of each output period. Straight from a flip-flop |

## Sequence

A period lasts P fp cycles. mc = 1 in the first S of them and 0 in the other P - S; tc = 1 in
the last. The period therefore spans 9S + 8(P - S) = 8P + S = N input cycles. mc and tc are
registered from the next state: the rising edge that starts an fp cycle sets that cycle's mc and
tc.

Examples: N = 71 (P = 8, S = 7) gives mc = 1 1 1 1 1 1 1 0 and tc = 0 0 0 0 0 0 0 1, 71 input
cycles; N = 64 (P = 8, S = 0) gives mc = 0 in all 8 fp cycles; N = 511 (P = 63, S = 7) gives
63 fp cycles, the first 7 with mc = 1.

n is read only at a reload, the rising edge after the tc cycle: a change of N takes effect with
the next period, and the period in progress keeps the old N. A change made in the tc cycle
itself is loaded at the edge that ends it. n is not synchronised to fp: it must be stable around
the reload edge, or the counters may load a mix of old and new bits for one period (a property of
the design, not simulated).

## N below 64

Pulse swallowing needs S <= P, which holds for every N from 64 to 511 (P >= 8 > 7 >= S). Below
64 the plain counters would not divide by N: P = 0 would wrap the program counter to a count of
64 fp cycles (512 + S input cycles), P < S would cut the swallowing short (9P input cycles), and
P = 1 would hold tc at 1.

**Definition: any N below 64 (n[8:6] = 0) is taken as 64.** The counters load P = 8, S = 0 and
divide by 64, the lowest ratio of the specification. For N from 64 to 511 nothing changes: the
load is n[8:3] and n[2:0] as before.

## Fractional mode

Two kit clock gates (`sky130_fd_sc_hd__dlclkp_1`, enable tc) pass only the reload edge of fp,
the edge after the tc cycle. `clk_sdm` clocks the modulator and `clk_n` the N register. The
counters load `n` while `use_frac` = 0 and the N register while `use_frac` = 1. The N register
holds 0 while `use_frac` = 0, and a flag `swallow_frac` beside it says whether its S is nonzero,
so the counters' load mux is an AND-OR of two gate levels: the path from `clk_n` into the
counters is timed in one fp cycle. In the
simulations the gated edge comes after fp's own, so at a reload the counters take the N register
as it stood before that edge.

At each gated edge the N register takes N_int + y, where y is the combiner's output from the
modulator's registers as they stood before the edge, and the accumulators then advance by F.
The counters load that value at the next reload. The period that starts at a reload therefore
lasts N_int + y, with y as the modulator's registers stood just before the reload before it. y = z^-2 c1 + z^-1 (1 - z^-1) c2 + (1 - z^-1)^2 c3, the
stages above the order left out, and ranges over 0..1 (order 1), -1..2 (order 2) and -3..4
(order 3).

From reset the first two periods are N_int. The first is loaded before any gated edge, the
second from an N register that holds N_int + 0. At N_int = 100, F = 0x5A3C7, order 3, the
model (`model.sdm.periods(100, 0x5A3C7)`) gives 100 100 100 100 100 100 101 100 101 99 101 101.

### Latency of a change

The inputs of the modulator are read only at the gated edges. Count the reloads from the one that
ends the period in which a change lands, as reload 1. The fp cycle of that period in which the
change lands makes no difference, the tc cycle included.

| change | the counters see it from | bench's first differing reload |
|--------|--------------------------|-------------------------------|
| `n` in integer mode | reload 1 | 1 (the `change` part) |
| `n` in fractional mode, in or out of range | reload 2 | 2, 2, 2 for each case |
| `order` | reload 2 at the earliest (the new combiner on the old registers) | 2 to 3 |
| `frac_en` 1 -> 0 | reload 2 (reload 1 still loads the N register) | 2, 2, 2 |
| `frac` | reload 5 at the earliest (F enters the first accumulator at reload 1, y two updates later, the N register one more) | 5 to 7 |
| `frac_en` 0 -> 1 | reload 2 loads the N register, which holds N_int + 0 for the first updates. The first y other than 0 reaches reload 5 at the earliest | 6 |

The third column is from `python3 -B -m logic.tb` (RTL on Icarus), which prints it for each
change landing in the first, a middle and the last fp cycle of a period. When it is later than the
second column, y happened to be the same with and without the change for those reloads. The
bench compares every period of each case with the model, so an RTL that took a change one reload
late or early fails.

### N_int range

N_int + y must stay within 64..511. The range of N_int is 64..510 for order 1, 65..509 for
order 2 and 67..507 for order 3 (and order 0). Outside it, with frac_en = 1, the modulator is
held cleared (the LFSR at its seed), the N register takes N_int as the counters take it (64
for N_int below 64) at every gated edge and
frac_err = 1 from the first gated edge on. Every period is then N_int (64 for N_int below 64).
When N_int comes back in range the modulator restarts from zero.

## Reset

- rst_n low clears the synchroniser, both counts, mc and tc at once, without an fp edge: mc = tc = 0.
- After rst_n rises, the synchroniser holds the counters through two fp rising edges; the third
  starts the first period, which loads N. mc and tc stay 0 until then, so the first tc comes on
  the (2 + P)th fp edge after the release.
- A reset pulse between two edges has the same effect as a longer one.
- The reset of the swallow count reaches no output: the first reload after reset loads it before
  mc is taken from it. The reset test cannot see it. It does see the resets of the program count,
  mc and tc: with each left out in turn, `logic.reset` printed 1795, 22 and 22 unknown samples
  (tried on copies; the mc case is kept as a planted fault).
- rst_n low clears the modulator (accumulators, carries, their delayed copies, the LFSR to its
  seed 0x5A3C96), the N register, use_frac and frac_err at once. The counters load n until the
  first gated edge sets use_frac.
- The reset of the N register reaches no output either: the first gated edge writes it one
  reload before the counters use it. With the reset of acc1, acc3, the LFSR, c1_d2, use_frac or
  frac_err left out in turn, `logic.reset` printed 3426, 3474, 3378, 3522, 3616 and 46 unknown
  samples (tried on copies, not kept), and 0 for the N register.

## Tests

| command | what it runs | prints | time (8-core machine, one core) |
|---------|--------------|--------|------|
| `python3 -B -m logic.tb` | cocotb bench (`logic/bench.py`) on Icarus, top `dobet_logic`, against `model/sdm.py` | `checks = 1529784`, `failures = 0` | 28 s |
| `python3 -B -m logic.reset` | plain SystemVerilog reset test (`logic/reset_tb.sv`) on Icarus, top `dobet_logic` | `unknown_outputs = 0` | 0.3 s |
| `python3 -m pytest -q tests/test_counters_model.py tests/test_logic.py` | the model, the scoring, both benches on a copy of the sources, with and without their planted faults | | 42 s |

Both benches read the clock gates from the kit's functional Verilog,
`$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog/primitives.v` and `sky130_fd_sc_hd.v`
(`$PDK_ROOT` defaults to `/opt/pdk`), as libraries with `-DFUNCTIONAL -DUNIT_DELAY=#0`. If
these files are missing, both stop with an error naming them. Both work in `$SIGNOFF_DIR`
(default `build/logic_tb`, `build/logic_reset`), write nothing into the sources, and exit
non-zero, printing no figure, when the simulation cannot run or does not finish. In sign-off
they are the command benches `logic_tb` and `logic_reset` of `signoff/dobet.toml` (rows
`logic_bench` and `logic_reset`); while working:
`signoff sim signoff/dobet.toml logic_tb --corner tt`.

`logic.tb` prints the checks and failures of each part on stderr. A run on this tree printed:

| part | mode | what | checks | failures |
|------|------|------|--------|----------|
| start | integer | reset at power-up | 8 | 0 |
| sweep | integer | every N from 0 to 511 | 99140 | 0 |
| change | integer | N changed mid-count | 6414 | 0 |
| reset | integer | rst_n mid-count | 7960 | 0 |
| exact | fractional | bit-exact from reset, 48 settings | 357888 | 0 |
| sequence | fractional | 4096 periods of one word | 118825 | 0 |
| frac_change | fractional | frac_en, order, F and n changed mid-run | 29806 | 0 |
| range | fractional | N_int at the edges of each order's range | 30180 | 0 |
| gates | both | every opening of clk_sdm and clk_n | 599240 | 0 |
| frac_err | both | frac_err in every fp cycle | 280323 | 0 |

The integer parts (start, sweep, change, reset) run with frac_en = frac = order = dither_en =
0 and gave 113522 checks, 0 failures, the same counts as the counters' own bench before the
top moved to `dobet_logic`. In every part mc and tc are checked in every fp cycle, and the length
of every whole period measured from mc and tc alone (`logic/check.py`, `PeriodMeter`) against
the model's loads.

- sweep: every N from 0 to 511 in a fixed-seed order, each for two whole periods and then a
  random number of fp cycles into the next, where the next N is set: each change lands mid-count;
- change: N changed in the first, a middle and the last fp cycle of a period, for eight pairs of
  N; the measured period lengths must show the old N up to the next reload, the new one after;
- reset: rst_n asserted in mid-count (mc and tc must clear at once), held 0 to 3 fp edges and
  released, at six N, in some cases with a new N from the release on; the first tc must come on
  the (2 + P)th edge.
- exact: N_int = 100, orders 1, 2, 3 and 0, dither off and on, F = 0, 1, 2^17, 2^19, 0x5A3C7
  and 2^20 - 1, each from reset for 256 periods. After every gated edge the N register,
  use_frac, frac_err and y (read by hierarchy, `dut.sdm`) are checked against `Modulator`.
- sequence: N_int = 100, F = 0x5A3C7, order 3, dither on, 4096 whole periods from reset. The
  measured lengths must equal `Logic.loads`, stay within 97..104, and sum to within 4 input
  cycles of 4096 (N_int + (F + 1/2) / 2^20) = 411043.78. They summed to 411042.
- frac_change: from a running modulator at N_int = 100, F = 0x5A3C7, order 3, the changes
  frac_en 0 -> 1 and 1 -> 0, order 3 -> 1 -> 2 -> 3, F 0x5A3C7 -> 2^19 and 1 -> 2^20 - 1,
  n 100 -> 300, 100 -> 508 (out of range) and 508 -> 100, each landing in the first, a middle and
  the last fp cycle of a period. The 16 periods from the one in which it lands must equal the
  model's loads and span as many input cycles. A copy of the model run on without the change
  gives the first differing reload (table above). A case the change does not alter stops the bench.
- range: F = 0x5A3C7 at N_int 66, 67, 507, 508 (order 3), 64, 65, 509, 510 (order 2) and
  63, 64, 510, 511 (order 1), 32 periods each from reset. Inside the range frac_err = 0 and the
  lengths stay within N_int + y and 64..511 and vary. Outside it frac_err = 1, the N register
  holds N_int as the counters take it (64 below 64) and every period is N_int.
- gates: each gated clock must open exactly at the fp edges that end a cycle in which tc was 1,
  once, and never twice within 8 fp cycles (`GateSpacing`). These checks run through every part
  and have a tally of their own, like frac_err, so the integer parts keep their counts.

`--n 64,71,100-110` runs the sweep on fewer N, and `--parts exact,range` only the parts named
(the pytest cases use both). `logic.reset` starts with every input and register unknown, asserts
rst_n while the clock and the other inputs are still unknown, runs the clock under reset and
writes the inputs in fractional mode (N_int = 100, F = 0x5A3C7, order 3, dither on), releases,
runs 300 fp cycles, goes to integer mode at N = 500, back to fractional mode at N_int = 200,
F = 2^20 - 1, order 2, resets in mid-count and releases in fractional mode. Every output bit
(mc, tc, frac_err) is sampled in the middle of every fp phase from the first assertion on, and
every X or Z sample counts.

Planted faults (`tests/faults/`, applied to a copy by the faults check and by tests/test_logic.py):

- `swallow_field.patch`: the integer load of the swallow count takes n[3:1]; `logic.tb` prints
  `failures = 4930`, of which 4429 in the integer parts (the figure of the counters' own bench)
  and the rest in the fractional parts' periods that load n (before use_frac is set).
- `mc_reset_dropped.patch`: mc left out of the reset; `logic.reset` prints `unknown_outputs = 22`.
- `sdm_late_difference.patch`: the combiner's second difference of c3 takes its first tap one
  update late (c3_d1 where c3 belongs). The mean ratio stays right (the sequence part's sum was
  411041). `logic.tb` prints `failures = 45932`, all while the fractional parts ran: exact 7860,
  sequence 31419, frac_change 6318, range 126, frac_err 209, and none in the integer parts.
