# mc-window

Written by `python3 -m sweeps.record mc-window` (`make mc-window`) on 2026-12-25, on the netlists that `signoff sim` takes by default: the extracted dobet_core (C extraction) where a bench includes the core, the schematic elsewhere. Each line is one run as `signoff sim` printed it: the bench's figures, or why the run gave none.

## fp-to-mc delay at 2.7 GHz, N = 71, ss_cold

```
signoff sim signoff/dobet.toml top --corner ss_cold --samples 0 -j 4 --at n=71 --at fin=2.7e9 --at vin_pp=0.4 --at mc_delay=1e-10,2.5e-10,3.2e-10,4e-10,5.5e-10,7e-10,8.5e-10,1e-09,1.03e-09,1.15e-09,1.3e-09,1.45e-09,1.6e-09,1.75e-09,1.9e-09,2.05e-09,2.2e-09,2.35e-09,2.5e-09,2.65e-09,2.8e-09,2.95e-09,3.1e-09,3.25e-09,3.4e-09,3.55e-09,3.7e-09,3.85e-09,4e-09
```

    top ss_cold fin=2700000000.0 mc_delay=1e-10 n=71.0 vin_pp=0.4: expect_cycles=71, settle_s=8.2593e-08, err_cycles=0, periods=9, cycles_min=71, cycles_max=71, idd_ma=1.264
    top ss_cold fin=2700000000.0 mc_delay=2.5e-10 n=71.0 vin_pp=0.4: expect_cycles=71, settle_s=8.2593e-08, err_cycles=0, periods=9, cycles_min=71, cycles_max=71, idd_ma=1.2639
    top ss_cold fin=2700000000.0 mc_delay=3.2e-10 n=71.0 vin_pp=0.4: expect_cycles=71, settle_s=8.2593e-08, err_cycles=0, periods=9, cycles_min=71, cycles_max=71, idd_ma=1.2639
    top ss_cold fin=2700000000.0 mc_delay=4e-10 n=71.0 vin_pp=0.4: expect_cycles=71, settle_s=8.2593e-08, err_cycles=0, periods=9, cycles_min=71, cycles_max=71, idd_ma=1.2639
    top ss_cold fin=2700000000.0 mc_delay=5.5e-10 n=71.0 vin_pp=0.4: expect_cycles=71, settle_s=8.2593e-08, err_cycles=0, periods=9, cycles_min=71, cycles_max=71, idd_ma=1.2639
    top ss_cold fin=2700000000.0 mc_delay=7e-10 n=71.0 vin_pp=0.4: expect_cycles=71, settle_s=8.2593e-08, err_cycles=0, periods=9, cycles_min=71, cycles_max=71, idd_ma=1.2639
    top ss_cold fin=2700000000.0 mc_delay=8.5e-10 n=71.0 vin_pp=0.4: expect_cycles=71, settle_s=8.2593e-08, err_cycles=0, periods=9, cycles_min=71, cycles_max=71, idd_ma=1.264
    top ss_cold fin=2700000000.0 mc_delay=1e-09 n=71.0 vin_pp=0.4: expect_cycles=71, settle_s=8.2593e-08, err_cycles=0, periods=9, cycles_min=71, cycles_max=71, idd_ma=1.2641
    top ss_cold fin=2700000000.0 mc_delay=1.03e-09 n=71.0 vin_pp=0.4: expect_cycles=71, settle_s=8.2593e-08, err_cycles=0, periods=9, cycles_min=71, cycles_max=71, idd_ma=1.2641
    top ss_cold fin=2700000000.0 mc_delay=1.15e-09 n=71.0 vin_pp=0.4: expect_cycles=71, settle_s=8.2593e-08, err_cycles=0, periods=9, cycles_min=71, cycles_max=71, idd_ma=1.2641
    top ss_cold fin=2700000000.0 mc_delay=1.3e-09 n=71.0 vin_pp=0.4: expect_cycles=71, settle_s=8.2593e-08, err_cycles=0, periods=9, cycles_min=71, cycles_max=71, idd_ma=1.2637
    top ss_cold fin=2700000000.0 mc_delay=1.45e-09 n=71.0 vin_pp=0.4: expect_cycles=71, settle_s=8.2593e-08, err_cycles=0, periods=9, cycles_min=71, cycles_max=71, idd_ma=1.2627
    top ss_cold fin=2700000000.0 mc_delay=1.6e-09 n=71.0 vin_pp=0.4: expect_cycles=71, settle_s=8.2593e-08, err_cycles=1, periods=9, cycles_min=70, cycles_max=70, idd_ma=1.2666
    top ss_cold fin=2700000000.0 mc_delay=1.75e-09 n=71.0 vin_pp=0.4: expect_cycles=71, settle_s=8.2593e-08, err_cycles=1, periods=9, cycles_min=70, cycles_max=70, idd_ma=1.2667
    top ss_cold fin=2700000000.0 mc_delay=1.9e-09 n=71.0 vin_pp=0.4: expect_cycles=71, settle_s=8.2593e-08, err_cycles=1, periods=9, cycles_min=70, cycles_max=70, idd_ma=1.267
    top ss_cold fin=2700000000.0 mc_delay=2.05e-09 n=71.0 vin_pp=0.4: expect_cycles=71, settle_s=8.2593e-08, err_cycles=1, periods=9, cycles_min=70, cycles_max=70, idd_ma=1.2683
    top ss_cold fin=2700000000.0 mc_delay=2.2e-09 n=71.0 vin_pp=0.4: expect_cycles=71, settle_s=8.2593e-08, err_cycles=0, periods=9, cycles_min=71, cycles_max=71, idd_ma=1.265
    top ss_cold fin=2700000000.0 mc_delay=2.35e-09 n=71.0 vin_pp=0.4: expect_cycles=71, settle_s=8.2593e-08, err_cycles=0, periods=9, cycles_min=71, cycles_max=71, idd_ma=1.265
    top ss_cold fin=2700000000.0 mc_delay=2.5e-09 n=71.0 vin_pp=0.4: expect_cycles=71, settle_s=8.2593e-08, err_cycles=0, periods=9, cycles_min=71, cycles_max=71, idd_ma=1.2648
    top ss_cold fin=2700000000.0 mc_delay=2.65e-09 n=71.0 vin_pp=0.4: expect_cycles=71, settle_s=8.2593e-08, err_cycles=0, periods=9, cycles_min=71, cycles_max=71, idd_ma=1.2644
    top ss_cold fin=2700000000.0 mc_delay=2.8e-09 n=71.0 vin_pp=0.4: expect_cycles=71, settle_s=8.2593e-08, err_cycles=0, periods=9, cycles_min=71, cycles_max=71, idd_ma=1.2641
    top ss_cold fin=2700000000.0 mc_delay=2.95e-09 n=71.0 vin_pp=0.4: expect_cycles=71, settle_s=8.2593e-08, err_cycles=0, periods=9, cycles_min=71, cycles_max=71, idd_ma=1.264
    top ss_cold fin=2700000000.0 mc_delay=3.1e-09 n=71.0 vin_pp=0.4: expect_cycles=71, settle_s=8.2593e-08, err_cycles=0, periods=9, cycles_min=71, cycles_max=71, idd_ma=1.264
    top ss_cold fin=2700000000.0 mc_delay=3.25e-09 n=71.0 vin_pp=0.4: expect_cycles=71, settle_s=8.2593e-08, err_cycles=0, periods=9, cycles_min=71, cycles_max=71, idd_ma=1.264
    top ss_cold fin=2700000000.0 mc_delay=3.4e-09 n=71.0 vin_pp=0.4: expect_cycles=71, settle_s=8.2593e-08, err_cycles=0, periods=9, cycles_min=71, cycles_max=71, idd_ma=1.264
    top ss_cold fin=2700000000.0 mc_delay=3.55e-09 n=71.0 vin_pp=0.4: expect_cycles=71, settle_s=8.2593e-08, err_cycles=0, periods=9, cycles_min=71, cycles_max=71, idd_ma=1.264
    top ss_cold fin=2700000000.0 mc_delay=3.7e-09 n=71.0 vin_pp=0.4: expect_cycles=71, settle_s=8.2593e-08, err_cycles=0, periods=9, cycles_min=71, cycles_max=71, idd_ma=1.2639
    top ss_cold fin=2700000000.0 mc_delay=3.85e-09 n=71.0 vin_pp=0.4: expect_cycles=71, settle_s=8.2593e-08, err_cycles=0, periods=9, cycles_min=71, cycles_max=71, idd_ma=1.2639
    top ss_cold fin=2700000000.0 mc_delay=4e-09 n=71.0 vin_pp=0.4: expect_cycles=71, settle_s=8.2593e-08, err_cycles=0, periods=9, cycles_min=71, cycles_max=71, idd_ma=1.2639

Division holds for mc_delay from 0.1 to 1.45 ns around the bench's 1.03 ns; it breaks at no swept value below and at 1.6 ns. Slack of the path from fp through the counters and the interface buf_2 to FFm's input: at least 0.42 ns and less than 0.57 ns (the mc delay may grow that much over the bench's); its early side: at least 0.93 ns.

## fp-to-mc delay at 2.7 GHz, N = 71, ff_cold

```
signoff sim signoff/dobet.toml top --corner ff_cold --samples 0 -j 4 --at n=71 --at fin=2.7e9 --at vin_pp=0.4 --at mc_delay=1e-10,2.5e-10,3.2e-10,4e-10,5.5e-10,7e-10,8.5e-10,1e-09,1.03e-09,1.15e-09,1.3e-09,1.45e-09,1.6e-09,1.75e-09,1.9e-09,2.05e-09,2.2e-09,2.35e-09,2.5e-09,2.65e-09,2.8e-09,2.95e-09,3.1e-09,3.25e-09,3.4e-09,3.55e-09,3.7e-09,3.85e-09,4e-09
```

    top ff_cold fin=2700000000.0 mc_delay=1e-10 n=71.0 vin_pp=0.4: expect_cycles=71, settle_s=8.2593e-08, err_cycles=0, periods=8, cycles_min=71, cycles_max=71, idd_ma=2.1578
    top ff_cold fin=2700000000.0 mc_delay=2.5e-10 n=71.0 vin_pp=0.4: expect_cycles=71, settle_s=8.2593e-08, err_cycles=0, periods=8, cycles_min=71, cycles_max=71, idd_ma=2.1578
    top ff_cold fin=2700000000.0 mc_delay=3.2e-10 n=71.0 vin_pp=0.4: expect_cycles=71, settle_s=8.2593e-08, err_cycles=0, periods=8, cycles_min=71, cycles_max=71, idd_ma=2.1578
    top ff_cold fin=2700000000.0 mc_delay=4e-10 n=71.0 vin_pp=0.4: expect_cycles=71, settle_s=8.2593e-08, err_cycles=0, periods=8, cycles_min=71, cycles_max=71, idd_ma=2.1578
    top ff_cold fin=2700000000.0 mc_delay=5.5e-10 n=71.0 vin_pp=0.4: expect_cycles=71, settle_s=8.2593e-08, err_cycles=0, periods=8, cycles_min=71, cycles_max=71, idd_ma=2.1578
    top ff_cold fin=2700000000.0 mc_delay=7e-10 n=71.0 vin_pp=0.4: expect_cycles=71, settle_s=8.2593e-08, err_cycles=0, periods=8, cycles_min=71, cycles_max=71, idd_ma=2.1577
    top ff_cold fin=2700000000.0 mc_delay=8.5e-10 n=71.0 vin_pp=0.4: expect_cycles=71, settle_s=8.2593e-08, err_cycles=0, periods=8, cycles_min=71, cycles_max=71, idd_ma=2.1578
    top ff_cold fin=2700000000.0 mc_delay=1e-09 n=71.0 vin_pp=0.4: expect_cycles=71, settle_s=8.2593e-08, err_cycles=0, periods=8, cycles_min=71, cycles_max=71, idd_ma=2.1578
    top ff_cold fin=2700000000.0 mc_delay=1.03e-09 n=71.0 vin_pp=0.4: expect_cycles=71, settle_s=8.2593e-08, err_cycles=0, periods=8, cycles_min=71, cycles_max=71, idd_ma=2.1578
    top ff_cold fin=2700000000.0 mc_delay=1.15e-09 n=71.0 vin_pp=0.4: expect_cycles=71, settle_s=8.2593e-08, err_cycles=0, periods=8, cycles_min=71, cycles_max=71, idd_ma=2.1578
    top ff_cold fin=2700000000.0 mc_delay=1.3e-09 n=71.0 vin_pp=0.4: expect_cycles=71, settle_s=8.2593e-08, err_cycles=0, periods=8, cycles_min=71, cycles_max=71, idd_ma=2.158
    top ff_cold fin=2700000000.0 mc_delay=1.45e-09 n=71.0 vin_pp=0.4: expect_cycles=71, settle_s=8.2593e-08, err_cycles=0, periods=8, cycles_min=71, cycles_max=71, idd_ma=2.1579
    top ff_cold fin=2700000000.0 mc_delay=1.6e-09 n=71.0 vin_pp=0.4: expect_cycles=71, settle_s=8.2593e-08, err_cycles=0, periods=8, cycles_min=71, cycles_max=71, idd_ma=2.1577
    top ff_cold fin=2700000000.0 mc_delay=1.75e-09 n=71.0 vin_pp=0.4: expect_cycles=71, settle_s=8.2593e-08, err_cycles=0, periods=8, cycles_min=71, cycles_max=71, idd_ma=2.1578
    top ff_cold fin=2700000000.0 mc_delay=1.9e-09 n=71.0 vin_pp=0.4: expect_cycles=71, settle_s=8.2593e-08, err_cycles=0, periods=8, cycles_min=71, cycles_max=71, idd_ma=2.1586
    top ff_cold fin=2700000000.0 mc_delay=2.05e-09 n=71.0 vin_pp=0.4: expect_cycles=71, settle_s=8.2593e-08, err_cycles=0, periods=8, cycles_min=71, cycles_max=71, idd_ma=2.1588
    top ff_cold fin=2700000000.0 mc_delay=2.2e-09 n=71.0 vin_pp=0.4: expect_cycles=71, settle_s=8.2593e-08, err_cycles=0, periods=8, cycles_min=71, cycles_max=71, idd_ma=2.1589
    top ff_cold fin=2700000000.0 mc_delay=2.35e-09 n=71.0 vin_pp=0.4: expect_cycles=71, settle_s=8.2593e-08, err_cycles=1, periods=9, cycles_min=70, cycles_max=70, idd_ma=2.164
    top ff_cold fin=2700000000.0 mc_delay=2.5e-09 n=71.0 vin_pp=0.4: expect_cycles=71, settle_s=8.2593e-08, err_cycles=1, periods=9, cycles_min=70, cycles_max=70, idd_ma=2.1645
    top ff_cold fin=2700000000.0 mc_delay=2.65e-09 n=71.0 vin_pp=0.4: expect_cycles=71, settle_s=8.2593e-08, err_cycles=1, periods=9, cycles_min=70, cycles_max=70, idd_ma=2.1644
    top ff_cold fin=2700000000.0 mc_delay=2.8e-09 n=71.0 vin_pp=0.4: expect_cycles=71, settle_s=8.2593e-08, err_cycles=0, periods=8, cycles_min=71, cycles_max=71, idd_ma=2.1594
    top ff_cold fin=2700000000.0 mc_delay=2.95e-09 n=71.0 vin_pp=0.4: expect_cycles=71, settle_s=8.2593e-08, err_cycles=0, periods=8, cycles_min=71, cycles_max=71, idd_ma=2.1589
    top ff_cold fin=2700000000.0 mc_delay=3.1e-09 n=71.0 vin_pp=0.4: expect_cycles=71, settle_s=8.2593e-08, err_cycles=0, periods=8, cycles_min=71, cycles_max=71, idd_ma=2.1579
    top ff_cold fin=2700000000.0 mc_delay=3.25e-09 n=71.0 vin_pp=0.4: expect_cycles=71, settle_s=8.2593e-08, err_cycles=0, periods=8, cycles_min=71, cycles_max=71, idd_ma=2.1579
    top ff_cold fin=2700000000.0 mc_delay=3.4e-09 n=71.0 vin_pp=0.4: expect_cycles=71, settle_s=8.2593e-08, err_cycles=0, periods=8, cycles_min=71, cycles_max=71, idd_ma=2.1579
    top ff_cold fin=2700000000.0 mc_delay=3.55e-09 n=71.0 vin_pp=0.4: expect_cycles=71, settle_s=8.2593e-08, err_cycles=0, periods=8, cycles_min=71, cycles_max=71, idd_ma=2.1578
    top ff_cold fin=2700000000.0 mc_delay=3.7e-09 n=71.0 vin_pp=0.4: expect_cycles=71, settle_s=8.2593e-08, err_cycles=0, periods=8, cycles_min=71, cycles_max=71, idd_ma=2.1577
    top ff_cold fin=2700000000.0 mc_delay=3.85e-09 n=71.0 vin_pp=0.4: expect_cycles=71, settle_s=8.2593e-08, err_cycles=0, periods=8, cycles_min=71, cycles_max=71, idd_ma=2.1576
    top ff_cold fin=2700000000.0 mc_delay=4e-09 n=71.0 vin_pp=0.4: expect_cycles=71, settle_s=8.2593e-08, err_cycles=0, periods=8, cycles_min=71, cycles_max=71, idd_ma=2.1577

Division holds for mc_delay from 0.1 to 2.2 ns around the bench's 0.32 ns; it breaks at no swept value below and at 2.35 ns. Slack of the path from fp through the counters and the interface buf_2 to FFm's input: at least 1.88 ns and less than 2.03 ns (the mc delay may grow that much over the bench's); its early side: at least 0.22 ns.
