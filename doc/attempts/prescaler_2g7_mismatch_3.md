# prescaler_2g7_mismatch, attempt 3: nc2 0.6 um and nf1 3.2 um after the program

Row: as in attempt 1.

- Change: nc2 0.6 um, pq2 4.83 um, pb2 1.3 um set after the program: 2 of 20 samples at ss_cold
  with mc = 1 still failed (the coupling of attempt 2). Then nf1 3.2 um as well, so that b1
  evaluates before q2's fall reaches a1 (`gp/size_div23.py` AFTER_PROGRAM).
- Run: the 20 samples of the row at ss_hot and ss_cold, mc = 0 and 1, rebuilt and re-extracted
  core; then the program solved again with the wiring of that extraction (the fixed point, which
  moved nb2, nf2, ny and nmo by up to 20 nm), and the row in `make signoff`.
- Result: all 80 runs divided before the fixed point; at the fixed point 79 of 80 divide, and
  sample 1 at ss_cold with mc = 1 gives err_cycles 2 (`make signoff`, 2026-12-25). Kept: the best
  figure. The stage has no margin at ss_cold under mismatch (design review B13).
