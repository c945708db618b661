# Mismatch samples at 300 mVpp

Written by `python3 -m sweeps.mismatch` (`make mismatch-300mv`) on 2026-12-25: the presc bench on the extracted dobet_core, 20 fixed-seed mismatch samples at ss_hot and ss_cold, 2.5 and 2.7 GHz, mc = 1, a 300 mVpp sine from 50 ohm. A sample fails where err_cycles is not 0 or the run gave no figure.

```
signoff sim signoff/dobet.toml presc --corner ss_hot,ss_cold --samples 20 -j 2 --at fin=2.5e+09,2.7e+09 --at mc=1 --at vin_pp=0.3
```

| corner | fin | samples that divide | failing samples |
|---|---|---|---|
| ss_hot | 2.5 GHz | 20 of 20 | none |
| ss_hot | 2.7 GHz | 20 of 20 | none |
| ss_cold | 2.5 GHz | 20 of 20 | none |
| ss_cold | 2.7 GHz | 14 of 20 | 1 (7 whole output periods after 2e-08 s; at least 8 are needed), 7 (err_cycles 1), 12 (err_cycles 2), 13 (err_cycles 1), 18 (err_cycles 1), 19 (err_cycles 2) |

74 of 80 samples divide.

Nominal runs (no mismatch), as `signoff sim` printed them:

    presc ss_hot fin=2500000000.0 mc=1.0 vin_pp=0.3: expect_cycles=9, settle_s=2e-08, bias_v=0.96061, ck_mean_v=0.80408, err_cycles=0, periods=9, cycles_min=9, cycles_max=9
    presc ss_hot fin=2700000000.0 mc=1.0 vin_pp=0.3: expect_cycles=9, settle_s=2e-08, bias_v=0.96101, ck_mean_v=0.80526, err_cycles=0, periods=10, cycles_min=9, cycles_max=9
    presc ss_cold fin=2500000000.0 mc=1.0 vin_pp=0.3: expect_cycles=9, settle_s=2e-08, bias_v=0.93518, ck_mean_v=0.83702, err_cycles=0, periods=10, cycles_min=9, cycles_max=9
    presc ss_cold fin=2700000000.0 mc=1.0 vin_pp=0.3: expect_cycles=9, settle_s=2e-08, bias_v=0.93531, ck_mean_v=0.85719, err_cycles=0, periods=10, cycles_min=9, cycles_max=9
    presc ss_hot fin=2500000000.0 mc=1.0 vin_pp=0.3 mismatch: expect_cycles=9, settle_s=2e-08, bias_v=0.93735..0.97521(sigma 0.00881), ck_mean_v=0.79046..0.80935(sigma 0.00549), err_cycles=0, periods=9..10(sigma 0.444), cycles_min=9, cycles_max=9
    presc ss_hot fin=2700000000.0 mc=1.0 vin_pp=0.3 mismatch: expect_cycles=9, settle_s=2e-08, bias_v=0.93765..0.97576(sigma 0.00887), ck_mean_v=0.78245..0.81709(sigma 0.00903), err_cycles=0, periods=9..10(sigma 0.224), cycles_min=9, cycles_max=9
    presc ss_cold fin=2500000000.0 mc=1.0 vin_pp=0.3 mismatch: expect_cycles=9, settle_s=2e-08, bias_v=0.90965..0.95226(sigma 0.00987), ck_mean_v=0.81949..0.86792(sigma 0.0111), err_cycles=0, periods=10, cycles_min=9, cycles_max=9
    presc ss_cold fin=2700000000.0 mc=1.0 vin_pp=0.3 mismatch: 1 of 20 runs failed: the post of bench presc exited with 1: measure: error: 7 whole output periods after 2e-08 s; at least 8 are needed; see build/sweeps/mismatch-300mv/spec/presc/ss_cold_fin_2700000000.0_mc_1.0_vin_pp_0.3_sample_1/post.log
