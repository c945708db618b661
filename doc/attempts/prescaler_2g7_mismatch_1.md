# prescaler_2g7_mismatch, attempt 1: nc2 as a floor of the geometric program

Row: the presc bench at 2.7 GHz, 400 mVpp, mc = 0 and 1, 20 fixed-seed mismatch samples at
ss_hot and ss_cold, extracted core (`signoff/dobet.toml`).

- Before: at the program's widths with the drawn wiring, 5 of 20 samples at ss_hot with mc = 1
  divided by 10 to 12: q2 fell through the 0.5 um nc2 only to 0.9 V in one ck-high phase, and the
  modulus stack held a1 low one cycle too long.
- Change: nc2 at least 0.6 um as a floor of the program (`gp/size_div23.py`), the program solved
  again; it moved the other widths with it (nf1 3.81 um, na2 0.475 um).
- Run: the 20 samples of the row at ss_hot and ss_cold, mc = 0 and 1, on the rebuilt and
  re-extracted core (the presc bench with the 2/3 stage's nodes saved; same draws as the row).
- Result: 2 of 20 samples at ss_hot with mc = 1 still failed, with q1 held at 0.5 V. Not kept.
