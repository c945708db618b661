# fmin-low

Written by `python3 -m sweeps.record fmin-low` (`make fmin-low`) on 2026-12-25, on the netlists that `signoff sim` takes by default: the extracted dobet_core (C extraction) where a bench includes the core, the schematic elsewhere. Each line is one run as `signoff sim` printed it: the bench's figures, or why the run gave none.

## presc below the fmin search's 50 MHz floor at ff_hot, 400 mVpp

```
signoff sim signoff/dobet.toml presc --corner ff_hot --samples 0 -j 4 --at fin=4e7,4.25e7,4.5e7,4.75e7,5e7,5.25e7 --at mc=0,1 --at vin_pp=0.4
```

    presc ff_hot fin=40000000.0 mc=0.0 vin_pp=0.4: expect_cycles=8, settle_s=1e-06, bias_v=1.0237, ck_mean_v=0.99981, err_cycles=0, periods=12, cycles_min=8, cycles_max=8
    presc ff_hot fin=40000000.0 mc=1.0 vin_pp=0.4: expect_cycles=9, settle_s=1e-06, bias_v=1.0238, ck_mean_v=0.99983, err_cycles=4, periods=13, cycles_min=5, cycles_max=9
    presc ff_hot fin=42500000.0 mc=0.0 vin_pp=0.4: expect_cycles=8, settle_s=9.4118e-07, bias_v=1.0237, ck_mean_v=0.99954, err_cycles=0, periods=12, cycles_min=8, cycles_max=8
    presc ff_hot fin=42500000.0 mc=1.0 vin_pp=0.4: expect_cycles=9, settle_s=9.4118e-07, bias_v=1.0237, ck_mean_v=0.99957, err_cycles=4, periods=13, cycles_min=5, cycles_max=9
    presc ff_hot fin=45000000.0 mc=0.0 vin_pp=0.4: expect_cycles=8, settle_s=8.8889e-07, bias_v=1.0236, ck_mean_v=0.99929, err_cycles=0, periods=12, cycles_min=8, cycles_max=8
    presc ff_hot fin=45000000.0 mc=1.0 vin_pp=0.4: expect_cycles=9, settle_s=8.8889e-07, bias_v=1.0237, ck_mean_v=0.99933, err_cycles=4, periods=13, cycles_min=5, cycles_max=9
    presc ff_hot fin=47500000.0 mc=0.0 vin_pp=0.4: expect_cycles=8, settle_s=8.421e-07, bias_v=1.0236, ck_mean_v=0.99907, err_cycles=0, periods=12, cycles_min=8, cycles_max=8
    presc ff_hot fin=47500000.0 mc=1.0 vin_pp=0.4: expect_cycles=9, settle_s=8.421e-07, bias_v=1.0236, ck_mean_v=0.99911, err_cycles=4, periods=13, cycles_min=5, cycles_max=9
    presc ff_hot fin=50000000.0 mc=0.0 vin_pp=0.4: expect_cycles=8, settle_s=8e-07, bias_v=1.0236, ck_mean_v=0.99887, err_cycles=0, periods=12, cycles_min=8, cycles_max=8
    presc ff_hot fin=50000000.0 mc=1.0 vin_pp=0.4: expect_cycles=9, settle_s=8e-07, bias_v=1.0236, ck_mean_v=0.9989, err_cycles=0, periods=10, cycles_min=9, cycles_max=9
    presc ff_hot fin=52500000.0 mc=0.0 vin_pp=0.4: expect_cycles=8, settle_s=7.619e-07, bias_v=1.0235, ck_mean_v=0.99868, err_cycles=0, periods=12, cycles_min=8, cycles_max=8
    presc ff_hot fin=52500000.0 mc=1.0 vin_pp=0.4: expect_cycles=9, settle_s=7.619e-07, bias_v=1.0236, ck_mean_v=0.99871, err_cycles=0, periods=10, cycles_min=9, cycles_max=9

mc = 0: divides from 40 MHz up; failing points: none.

mc = 1: divides from 50 MHz up; failing points: 40 MHz, 42.5 MHz, 45 MHz, 47.5 MHz.
