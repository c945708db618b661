# prescaler_2g7_mismatch, attempt 2: nc2 0.7 um after the program

Row: as in attempt 1.

- Change: the program's widths kept, then nc2 0.7 um, pq2 5.635 um (the program's dominance
  ratio of 8.05 over nc2) and pb2 1.5 um (for pq2's larger gate) set after it.
- Run: the 20 samples of the row at ss_hot and ss_cold, mc = 0 and 1, rebuilt and re-extracted
  core.
- Result: 20 of 20 at ss_hot; 4 of 20 at ss_cold with mc = 1 failed. The faster q2 fall coupled
  into a1 through nq2's gate while b1 evaluated: a1 sagged to 1.0 V, b1 stopped half way and q1
  gave a runt of 1.3 V. Not kept.
