# top-511

Written by `python3 -m sweeps.record top-511` (`make top-511`) on 2026-12-25, on the netlists that `signoff sim` takes by default: the extracted dobet_core (C extraction) where a bench includes the core, the schematic elsewhere. Each line is one run as `signoff sim` printed it: the bench's figures, or why the run gave none.

## whole divider at the top of the range, N = 511 at 2.7 GHz; the fractional row's points run with N_int = 511, outside order 3's range, so every period is 511

```
signoff sim signoff/dobet.toml top --corner ss_cold,ff_hot --samples 0 -j 2 --at n=511 --at fin=2.7e9 --at vin_pp=0.4
```

    top ss_cold fin=2700000000.0 n=511.0 vin_pp=0.4: expect_cycles=511, settle_s=4.0852e-07, release_s=1.005e-08, n_port=511, frac_en_port=0, frac_port=0, order_port=0, dither_port=0, err_cycles=0, periods=8, cycles_min=511, cycles_max=511, idd_ma=1.266
    top ff_hot fin=2700000000.0 n=511.0 vin_pp=0.4: expect_cycles=511, settle_s=4.0852e-07, release_s=1.005e-08, n_port=511, frac_en_port=0, frac_port=0, order_port=0, dither_port=0, err_cycles=0, periods=8, cycles_min=511, cycles_max=511, idd_ma=2.3445
    top ss_cold fin=2700000000.0 frac=131072 frac_en=1 n=511.0 order=3 vin_pp=0.4: expect_cycles=511, settle_s=4.3852e-07, release_s=4.005e-08, n_port=511, frac_en_port=1, frac_port=1.3107e+05, order_port=3, dither_port=0, err_cycles=0, periods=24, periods_wrong=0, mean_cycles=511, mean_model_cycles=511
    top ss_cold fin=2700000000.0 frac=370631 frac_en=1 n=511.0 order=3 vin_pp=0.4: expect_cycles=511, settle_s=4.3852e-07, release_s=4.005e-08, n_port=511, frac_en_port=1, frac_port=3.7063e+05, order_port=3, dither_port=0, err_cycles=0, periods=24, periods_wrong=0, mean_cycles=511, mean_model_cycles=511
    top ff_hot fin=2700000000.0 frac=131072 frac_en=1 n=511.0 order=3 vin_pp=0.4: expect_cycles=511, settle_s=4.3852e-07, release_s=4.005e-08, n_port=511, frac_en_port=1, frac_port=1.3107e+05, order_port=3, dither_port=0, err_cycles=0, periods=24, periods_wrong=0, mean_cycles=511, mean_model_cycles=511
    top ff_hot fin=2700000000.0 frac=370631 frac_en=1 n=511.0 order=3 vin_pp=0.4: expect_cycles=511, settle_s=4.3852e-07, release_s=4.005e-08, n_port=511, frac_en_port=1, frac_port=3.7063e+05, order_port=3, dither_port=0, err_cycles=0, periods=24, periods_wrong=0, mean_cycles=511, mean_model_cycles=511
