# mc-window

Written by `python3 -m sweeps.record mc-window` (`make mc-window`) on 2026-12-25, on the netlists that `signoff sim` takes by default: the extracted dobet_core (C extraction) where a bench includes the core, the schematic elsewhere. Each line is one run as `signoff sim` printed it: the bench's figures, or why the run gave none.

## fp-to-mc delay at 2.7 GHz, N = 71, ss_cold

```
signoff sim signoff/dobet.toml top --corner ss_cold --samples 0 -j 6 --at n=71 --at fin=2.7e9 --at vin_pp=0.4 --at mc_delay=1e-10,2.5e-10,3.2e-10,4e-10,5.5e-10,7e-10,8.5e-10,1e-09,1.03e-09,1.15e-09,1.3e-09,1.45e-09,1.6e-09,1.75e-09,1.9e-09,2.05e-09,2.2e-09,2.35e-09,2.5e-09,2.65e-09,2.8e-09,2.95e-09,3.1e-09,3.25e-09,3.4e-09,3.55e-09,3.7e-09,3.85e-09,4e-09 --at frac_en=0 --at frac=0 --at order=0
```

    top ss_cold fin=2700000000.0 frac=0.0 frac_en=0.0 mc_delay=1e-10 n=71.0 order=0.0 vin_pp=0.4: expect_cycles=71, settle_s=8.2593e-08, release_s=1.005e-08, n_port=71, frac_en_port=0, frac_port=0, order_port=0, dither_port=0, err_cycles=0, periods=9, cycles_min=71, cycles_max=71, idd_ma=1.2769
    top ss_cold fin=2700000000.0 frac=0.0 frac_en=0.0 mc_delay=2.5e-10 n=71.0 order=0.0 vin_pp=0.4: expect_cycles=71, settle_s=8.2593e-08, release_s=1.005e-08, n_port=71, frac_en_port=0, frac_port=0, order_port=0, dither_port=0, err_cycles=0, periods=9, cycles_min=71, cycles_max=71, idd_ma=1.2768
    top ss_cold fin=2700000000.0 frac=0.0 frac_en=0.0 mc_delay=3.2e-10 n=71.0 order=0.0 vin_pp=0.4: expect_cycles=71, settle_s=8.2593e-08, release_s=1.005e-08, n_port=71, frac_en_port=0, frac_port=0, order_port=0, dither_port=0, err_cycles=0, periods=9, cycles_min=71, cycles_max=71, idd_ma=1.2768
    top ss_cold fin=2700000000.0 frac=0.0 frac_en=0.0 mc_delay=4e-10 n=71.0 order=0.0 vin_pp=0.4: expect_cycles=71, settle_s=8.2593e-08, release_s=1.005e-08, n_port=71, frac_en_port=0, frac_port=0, order_port=0, dither_port=0, err_cycles=0, periods=9, cycles_min=71, cycles_max=71, idd_ma=1.2768
    top ss_cold fin=2700000000.0 frac=0.0 frac_en=0.0 mc_delay=5.5e-10 n=71.0 order=0.0 vin_pp=0.4: expect_cycles=71, settle_s=8.2593e-08, release_s=1.005e-08, n_port=71, frac_en_port=0, frac_port=0, order_port=0, dither_port=0, err_cycles=0, periods=9, cycles_min=71, cycles_max=71, idd_ma=1.2769
    top ss_cold fin=2700000000.0 frac=0.0 frac_en=0.0 mc_delay=7e-10 n=71.0 order=0.0 vin_pp=0.4: expect_cycles=71, settle_s=8.2593e-08, release_s=1.005e-08, n_port=71, frac_en_port=0, frac_port=0, order_port=0, dither_port=0, err_cycles=0, periods=9, cycles_min=71, cycles_max=71, idd_ma=1.2769
    top ss_cold fin=2700000000.0 frac=0.0 frac_en=0.0 mc_delay=8.5e-10 n=71.0 order=0.0 vin_pp=0.4: expect_cycles=71, settle_s=8.2593e-08, release_s=1.005e-08, n_port=71, frac_en_port=0, frac_port=0, order_port=0, dither_port=0, err_cycles=0, periods=9, cycles_min=71, cycles_max=71, idd_ma=1.277
    top ss_cold fin=2700000000.0 frac=0.0 frac_en=0.0 mc_delay=1e-09 n=71.0 order=0.0 vin_pp=0.4: expect_cycles=71, settle_s=8.2593e-08, release_s=1.005e-08, n_port=71, frac_en_port=0, frac_port=0, order_port=0, dither_port=0, err_cycles=0, periods=9, cycles_min=71, cycles_max=71, idd_ma=1.277
    top ss_cold fin=2700000000.0 frac=0.0 frac_en=0.0 mc_delay=1.03e-09 n=71.0 order=0.0 vin_pp=0.4: expect_cycles=71, settle_s=8.2593e-08, release_s=1.005e-08, n_port=71, frac_en_port=0, frac_port=0, order_port=0, dither_port=0, err_cycles=0, periods=9, cycles_min=71, cycles_max=71, idd_ma=1.277
    top ss_cold fin=2700000000.0 frac=0.0 frac_en=0.0 mc_delay=1.15e-09 n=71.0 order=0.0 vin_pp=0.4: expect_cycles=71, settle_s=8.2593e-08, release_s=1.005e-08, n_port=71, frac_en_port=0, frac_port=0, order_port=0, dither_port=0, err_cycles=0, periods=9, cycles_min=71, cycles_max=71, idd_ma=1.2768
    top ss_cold fin=2700000000.0 frac=0.0 frac_en=0.0 mc_delay=1.3e-09 n=71.0 order=0.0 vin_pp=0.4: expect_cycles=71, settle_s=8.2593e-08, release_s=1.005e-08, n_port=71, frac_en_port=0, frac_port=0, order_port=0, dither_port=0, err_cycles=0, periods=9, cycles_min=71, cycles_max=71, idd_ma=1.2765
    top ss_cold fin=2700000000.0 frac=0.0 frac_en=0.0 mc_delay=1.45e-09 n=71.0 order=0.0 vin_pp=0.4: expect_cycles=71, settle_s=8.2593e-08, release_s=1.005e-08, n_port=71, frac_en_port=0, frac_port=0, order_port=0, dither_port=0, err_cycles=1, periods=9, cycles_min=70, cycles_max=70, idd_ma=1.2797
    top ss_cold fin=2700000000.0 frac=0.0 frac_en=0.0 mc_delay=1.6e-09 n=71.0 order=0.0 vin_pp=0.4: expect_cycles=71, settle_s=8.2593e-08, release_s=1.005e-08, n_port=71, frac_en_port=0, frac_port=0, order_port=0, dither_port=0, err_cycles=1, periods=9, cycles_min=70, cycles_max=70, idd_ma=1.2798
    top ss_cold fin=2700000000.0 frac=0.0 frac_en=0.0 mc_delay=1.75e-09 n=71.0 order=0.0 vin_pp=0.4: expect_cycles=71, settle_s=8.2593e-08, release_s=1.005e-08, n_port=71, frac_en_port=0, frac_port=0, order_port=0, dither_port=0, err_cycles=1, periods=9, cycles_min=70, cycles_max=70, idd_ma=1.2798
    top ss_cold fin=2700000000.0 frac=0.0 frac_en=0.0 mc_delay=1.9e-09 n=71.0 order=0.0 vin_pp=0.4: expect_cycles=71, settle_s=8.2593e-08, release_s=1.005e-08, n_port=71, frac_en_port=0, frac_port=0, order_port=0, dither_port=0, err_cycles=1, periods=9, cycles_min=70, cycles_max=70, idd_ma=1.2808
    top ss_cold fin=2700000000.0 frac=0.0 frac_en=0.0 mc_delay=2.05e-09 n=71.0 order=0.0 vin_pp=0.4: expect_cycles=71, settle_s=8.2593e-08, release_s=1.005e-08, n_port=71, frac_en_port=0, frac_port=0, order_port=0, dither_port=0, err_cycles=0, periods=9, cycles_min=71, cycles_max=71, idd_ma=1.2779
    top ss_cold fin=2700000000.0 frac=0.0 frac_en=0.0 mc_delay=2.2e-09 n=71.0 order=0.0 vin_pp=0.4: expect_cycles=71, settle_s=8.2593e-08, release_s=1.005e-08, n_port=71, frac_en_port=0, frac_port=0, order_port=0, dither_port=0, err_cycles=0, periods=9, cycles_min=71, cycles_max=71, idd_ma=1.2779
    top ss_cold fin=2700000000.0 frac=0.0 frac_en=0.0 mc_delay=2.35e-09 n=71.0 order=0.0 vin_pp=0.4: expect_cycles=71, settle_s=8.2593e-08, release_s=1.005e-08, n_port=71, frac_en_port=0, frac_port=0, order_port=0, dither_port=0, err_cycles=0, periods=9, cycles_min=71, cycles_max=71, idd_ma=1.2778
    top ss_cold fin=2700000000.0 frac=0.0 frac_en=0.0 mc_delay=2.5e-09 n=71.0 order=0.0 vin_pp=0.4: expect_cycles=71, settle_s=8.2593e-08, release_s=1.005e-08, n_port=71, frac_en_port=0, frac_port=0, order_port=0, dither_port=0, err_cycles=0, periods=9, cycles_min=71, cycles_max=71, idd_ma=1.2776
    top ss_cold fin=2700000000.0 frac=0.0 frac_en=0.0 mc_delay=2.65e-09 n=71.0 order=0.0 vin_pp=0.4: expect_cycles=71, settle_s=8.2593e-08, release_s=1.005e-08, n_port=71, frac_en_port=0, frac_port=0, order_port=0, dither_port=0, err_cycles=0, periods=9, cycles_min=71, cycles_max=71, idd_ma=1.2771
    top ss_cold fin=2700000000.0 frac=0.0 frac_en=0.0 mc_delay=2.8e-09 n=71.0 order=0.0 vin_pp=0.4: expect_cycles=71, settle_s=8.2593e-08, release_s=1.005e-08, n_port=71, frac_en_port=0, frac_port=0, order_port=0, dither_port=0, err_cycles=0, periods=9, cycles_min=71, cycles_max=71, idd_ma=1.2769
    top ss_cold fin=2700000000.0 frac=0.0 frac_en=0.0 mc_delay=2.95e-09 n=71.0 order=0.0 vin_pp=0.4: expect_cycles=71, settle_s=8.2593e-08, release_s=1.005e-08, n_port=71, frac_en_port=0, frac_port=0, order_port=0, dither_port=0, err_cycles=0, periods=9, cycles_min=71, cycles_max=71, idd_ma=1.2769
    top ss_cold fin=2700000000.0 frac=0.0 frac_en=0.0 mc_delay=3.1e-09 n=71.0 order=0.0 vin_pp=0.4: expect_cycles=71, settle_s=8.2593e-08, release_s=1.005e-08, n_port=71, frac_en_port=0, frac_port=0, order_port=0, dither_port=0, err_cycles=0, periods=9, cycles_min=71, cycles_max=71, idd_ma=1.2769
    top ss_cold fin=2700000000.0 frac=0.0 frac_en=0.0 mc_delay=3.25e-09 n=71.0 order=0.0 vin_pp=0.4: expect_cycles=71, settle_s=8.2593e-08, release_s=1.005e-08, n_port=71, frac_en_port=0, frac_port=0, order_port=0, dither_port=0, err_cycles=0, periods=9, cycles_min=71, cycles_max=71, idd_ma=1.2769
    top ss_cold fin=2700000000.0 frac=0.0 frac_en=0.0 mc_delay=3.4e-09 n=71.0 order=0.0 vin_pp=0.4: expect_cycles=71, settle_s=8.2593e-08, release_s=1.005e-08, n_port=71, frac_en_port=0, frac_port=0, order_port=0, dither_port=0, err_cycles=0, periods=9, cycles_min=71, cycles_max=71, idd_ma=1.2769
    top ss_cold fin=2700000000.0 frac=0.0 frac_en=0.0 mc_delay=3.55e-09 n=71.0 order=0.0 vin_pp=0.4: expect_cycles=71, settle_s=8.2593e-08, release_s=1.005e-08, n_port=71, frac_en_port=0, frac_port=0, order_port=0, dither_port=0, err_cycles=0, periods=9, cycles_min=71, cycles_max=71, idd_ma=1.2768
    top ss_cold fin=2700000000.0 frac=0.0 frac_en=0.0 mc_delay=3.7e-09 n=71.0 order=0.0 vin_pp=0.4: expect_cycles=71, settle_s=8.2593e-08, release_s=1.005e-08, n_port=71, frac_en_port=0, frac_port=0, order_port=0, dither_port=0, err_cycles=0, periods=9, cycles_min=71, cycles_max=71, idd_ma=1.2768
    top ss_cold fin=2700000000.0 frac=0.0 frac_en=0.0 mc_delay=3.85e-09 n=71.0 order=0.0 vin_pp=0.4: expect_cycles=71, settle_s=8.2593e-08, release_s=1.005e-08, n_port=71, frac_en_port=0, frac_port=0, order_port=0, dither_port=0, err_cycles=0, periods=9, cycles_min=71, cycles_max=71, idd_ma=1.2768
    top ss_cold fin=2700000000.0 frac=0.0 frac_en=0.0 mc_delay=4e-09 n=71.0 order=0.0 vin_pp=0.4: expect_cycles=71, settle_s=8.2593e-08, release_s=1.005e-08, n_port=71, frac_en_port=0, frac_port=0, order_port=0, dither_port=0, err_cycles=0, periods=9, cycles_min=71, cycles_max=71, idd_ma=1.2769

Division holds for mc_delay from 0.1 to 1.3 ns around the bench's 1.03 ns; it breaks at no swept value below and at 1.45 ns. Slack of the path from fp through the counters and the interface buf_2 to FFm's input: at least 0.27 ns and less than 0.42 ns (the mc delay may grow that much over the bench's); its early side: at least 0.93 ns.

## fp-to-mc delay at 2.7 GHz, N = 71, ff_cold

```
signoff sim signoff/dobet.toml top --corner ff_cold --samples 0 -j 6 --at n=71 --at fin=2.7e9 --at vin_pp=0.4 --at mc_delay=1e-10,2.5e-10,3.2e-10,4e-10,5.5e-10,7e-10,8.5e-10,1e-09,1.03e-09,1.15e-09,1.3e-09,1.45e-09,1.6e-09,1.75e-09,1.9e-09,2.05e-09,2.2e-09,2.35e-09,2.5e-09,2.65e-09,2.8e-09,2.95e-09,3.1e-09,3.25e-09,3.4e-09,3.55e-09,3.7e-09,3.85e-09,4e-09 --at frac_en=0 --at frac=0 --at order=0
```

    top ff_cold fin=2700000000.0 frac=0.0 frac_en=0.0 mc_delay=1e-10 n=71.0 order=0.0 vin_pp=0.4: expect_cycles=71, settle_s=8.2593e-08, release_s=1.005e-08, n_port=71, frac_en_port=0, frac_port=0, order_port=0, dither_port=0, err_cycles=0, periods=8, cycles_min=71, cycles_max=71, idd_ma=2.1736
    top ff_cold fin=2700000000.0 frac=0.0 frac_en=0.0 mc_delay=2.5e-10 n=71.0 order=0.0 vin_pp=0.4: expect_cycles=71, settle_s=8.2593e-08, release_s=1.005e-08, n_port=71, frac_en_port=0, frac_port=0, order_port=0, dither_port=0, err_cycles=0, periods=8, cycles_min=71, cycles_max=71, idd_ma=2.1734
    top ff_cold fin=2700000000.0 frac=0.0 frac_en=0.0 mc_delay=3.2e-10 n=71.0 order=0.0 vin_pp=0.4: expect_cycles=71, settle_s=8.2593e-08, release_s=1.005e-08, n_port=71, frac_en_port=0, frac_port=0, order_port=0, dither_port=0, err_cycles=0, periods=8, cycles_min=71, cycles_max=71, idd_ma=2.1735
    top ff_cold fin=2700000000.0 frac=0.0 frac_en=0.0 mc_delay=4e-10 n=71.0 order=0.0 vin_pp=0.4: expect_cycles=71, settle_s=8.2593e-08, release_s=1.005e-08, n_port=71, frac_en_port=0, frac_port=0, order_port=0, dither_port=0, err_cycles=0, periods=8, cycles_min=71, cycles_max=71, idd_ma=2.1735
    top ff_cold fin=2700000000.0 frac=0.0 frac_en=0.0 mc_delay=5.5e-10 n=71.0 order=0.0 vin_pp=0.4: expect_cycles=71, settle_s=8.2593e-08, release_s=1.005e-08, n_port=71, frac_en_port=0, frac_port=0, order_port=0, dither_port=0, err_cycles=0, periods=8, cycles_min=71, cycles_max=71, idd_ma=2.1735
    top ff_cold fin=2700000000.0 frac=0.0 frac_en=0.0 mc_delay=7e-10 n=71.0 order=0.0 vin_pp=0.4: expect_cycles=71, settle_s=8.2593e-08, release_s=1.005e-08, n_port=71, frac_en_port=0, frac_port=0, order_port=0, dither_port=0, err_cycles=0, periods=8, cycles_min=71, cycles_max=71, idd_ma=2.1734
    top ff_cold fin=2700000000.0 frac=0.0 frac_en=0.0 mc_delay=8.5e-10 n=71.0 order=0.0 vin_pp=0.4: expect_cycles=71, settle_s=8.2593e-08, release_s=1.005e-08, n_port=71, frac_en_port=0, frac_port=0, order_port=0, dither_port=0, err_cycles=0, periods=8, cycles_min=71, cycles_max=71, idd_ma=2.1734
    top ff_cold fin=2700000000.0 frac=0.0 frac_en=0.0 mc_delay=1e-09 n=71.0 order=0.0 vin_pp=0.4: expect_cycles=71, settle_s=8.2593e-08, release_s=1.005e-08, n_port=71, frac_en_port=0, frac_port=0, order_port=0, dither_port=0, err_cycles=0, periods=8, cycles_min=71, cycles_max=71, idd_ma=2.1735
    top ff_cold fin=2700000000.0 frac=0.0 frac_en=0.0 mc_delay=1.03e-09 n=71.0 order=0.0 vin_pp=0.4: expect_cycles=71, settle_s=8.2593e-08, release_s=1.005e-08, n_port=71, frac_en_port=0, frac_port=0, order_port=0, dither_port=0, err_cycles=0, periods=8, cycles_min=71, cycles_max=71, idd_ma=2.1735
    top ff_cold fin=2700000000.0 frac=0.0 frac_en=0.0 mc_delay=1.15e-09 n=71.0 order=0.0 vin_pp=0.4: expect_cycles=71, settle_s=8.2593e-08, release_s=1.005e-08, n_port=71, frac_en_port=0, frac_port=0, order_port=0, dither_port=0, err_cycles=0, periods=8, cycles_min=71, cycles_max=71, idd_ma=2.1735
    top ff_cold fin=2700000000.0 frac=0.0 frac_en=0.0 mc_delay=1.3e-09 n=71.0 order=0.0 vin_pp=0.4: expect_cycles=71, settle_s=8.2593e-08, release_s=1.005e-08, n_port=71, frac_en_port=0, frac_port=0, order_port=0, dither_port=0, err_cycles=0, periods=8, cycles_min=71, cycles_max=71, idd_ma=2.1737
    top ff_cold fin=2700000000.0 frac=0.0 frac_en=0.0 mc_delay=1.45e-09 n=71.0 order=0.0 vin_pp=0.4: expect_cycles=71, settle_s=8.2593e-08, release_s=1.005e-08, n_port=71, frac_en_port=0, frac_port=0, order_port=0, dither_port=0, err_cycles=0, periods=8, cycles_min=71, cycles_max=71, idd_ma=2.1735
    top ff_cold fin=2700000000.0 frac=0.0 frac_en=0.0 mc_delay=1.6e-09 n=71.0 order=0.0 vin_pp=0.4: expect_cycles=71, settle_s=8.2593e-08, release_s=1.005e-08, n_port=71, frac_en_port=0, frac_port=0, order_port=0, dither_port=0, err_cycles=0, periods=8, cycles_min=71, cycles_max=71, idd_ma=2.1734
    top ff_cold fin=2700000000.0 frac=0.0 frac_en=0.0 mc_delay=1.75e-09 n=71.0 order=0.0 vin_pp=0.4: expect_cycles=71, settle_s=8.2593e-08, release_s=1.005e-08, n_port=71, frac_en_port=0, frac_port=0, order_port=0, dither_port=0, err_cycles=0, periods=8, cycles_min=71, cycles_max=71, idd_ma=2.1736
    top ff_cold fin=2700000000.0 frac=0.0 frac_en=0.0 mc_delay=1.9e-09 n=71.0 order=0.0 vin_pp=0.4: expect_cycles=71, settle_s=8.2593e-08, release_s=1.005e-08, n_port=71, frac_en_port=0, frac_port=0, order_port=0, dither_port=0, err_cycles=0, periods=8, cycles_min=71, cycles_max=71, idd_ma=2.1745
    top ff_cold fin=2700000000.0 frac=0.0 frac_en=0.0 mc_delay=2.05e-09 n=71.0 order=0.0 vin_pp=0.4: expect_cycles=71, settle_s=8.2593e-08, release_s=1.005e-08, n_port=71, frac_en_port=0, frac_port=0, order_port=0, dither_port=0, err_cycles=0, periods=8, cycles_min=71, cycles_max=71, idd_ma=2.1746
    top ff_cold fin=2700000000.0 frac=0.0 frac_en=0.0 mc_delay=2.2e-09 n=71.0 order=0.0 vin_pp=0.4: expect_cycles=71, settle_s=8.2593e-08, release_s=1.005e-08, n_port=71, frac_en_port=0, frac_port=0, order_port=0, dither_port=0, err_cycles=0, periods=8, cycles_min=71, cycles_max=71, idd_ma=2.1747
    top ff_cold fin=2700000000.0 frac=0.0 frac_en=0.0 mc_delay=2.35e-09 n=71.0 order=0.0 vin_pp=0.4: expect_cycles=71, settle_s=8.2593e-08, release_s=1.005e-08, n_port=71, frac_en_port=0, frac_port=0, order_port=0, dither_port=0, err_cycles=1, periods=9, cycles_min=70, cycles_max=70, idd_ma=2.1798
    top ff_cold fin=2700000000.0 frac=0.0 frac_en=0.0 mc_delay=2.5e-09 n=71.0 order=0.0 vin_pp=0.4: expect_cycles=71, settle_s=8.2593e-08, release_s=1.005e-08, n_port=71, frac_en_port=0, frac_port=0, order_port=0, dither_port=0, err_cycles=1, periods=9, cycles_min=70, cycles_max=70, idd_ma=2.1806
    top ff_cold fin=2700000000.0 frac=0.0 frac_en=0.0 mc_delay=2.65e-09 n=71.0 order=0.0 vin_pp=0.4: expect_cycles=71, settle_s=8.2593e-08, release_s=1.005e-08, n_port=71, frac_en_port=0, frac_port=0, order_port=0, dither_port=0, err_cycles=1, periods=9, cycles_min=70, cycles_max=70, idd_ma=2.1804
    top ff_cold fin=2700000000.0 frac=0.0 frac_en=0.0 mc_delay=2.8e-09 n=71.0 order=0.0 vin_pp=0.4: expect_cycles=71, settle_s=8.2593e-08, release_s=1.005e-08, n_port=71, frac_en_port=0, frac_port=0, order_port=0, dither_port=0, err_cycles=0, periods=8, cycles_min=71, cycles_max=71, idd_ma=2.1749
    top ff_cold fin=2700000000.0 frac=0.0 frac_en=0.0 mc_delay=2.95e-09 n=71.0 order=0.0 vin_pp=0.4: expect_cycles=71, settle_s=8.2593e-08, release_s=1.005e-08, n_port=71, frac_en_port=0, frac_port=0, order_port=0, dither_port=0, err_cycles=0, periods=8, cycles_min=71, cycles_max=71, idd_ma=2.1743
    top ff_cold fin=2700000000.0 frac=0.0 frac_en=0.0 mc_delay=3.1e-09 n=71.0 order=0.0 vin_pp=0.4: expect_cycles=71, settle_s=8.2593e-08, release_s=1.005e-08, n_port=71, frac_en_port=0, frac_port=0, order_port=0, dither_port=0, err_cycles=0, periods=8, cycles_min=71, cycles_max=71, idd_ma=2.1735
    top ff_cold fin=2700000000.0 frac=0.0 frac_en=0.0 mc_delay=3.25e-09 n=71.0 order=0.0 vin_pp=0.4: expect_cycles=71, settle_s=8.2593e-08, release_s=1.005e-08, n_port=71, frac_en_port=0, frac_port=0, order_port=0, dither_port=0, err_cycles=0, periods=8, cycles_min=71, cycles_max=71, idd_ma=2.1735
    top ff_cold fin=2700000000.0 frac=0.0 frac_en=0.0 mc_delay=3.4e-09 n=71.0 order=0.0 vin_pp=0.4: expect_cycles=71, settle_s=8.2593e-08, release_s=1.005e-08, n_port=71, frac_en_port=0, frac_port=0, order_port=0, dither_port=0, err_cycles=0, periods=8, cycles_min=71, cycles_max=71, idd_ma=2.1735
    top ff_cold fin=2700000000.0 frac=0.0 frac_en=0.0 mc_delay=3.55e-09 n=71.0 order=0.0 vin_pp=0.4: expect_cycles=71, settle_s=8.2593e-08, release_s=1.005e-08, n_port=71, frac_en_port=0, frac_port=0, order_port=0, dither_port=0, err_cycles=0, periods=8, cycles_min=71, cycles_max=71, idd_ma=2.1734
    top ff_cold fin=2700000000.0 frac=0.0 frac_en=0.0 mc_delay=3.7e-09 n=71.0 order=0.0 vin_pp=0.4: expect_cycles=71, settle_s=8.2593e-08, release_s=1.005e-08, n_port=71, frac_en_port=0, frac_port=0, order_port=0, dither_port=0, err_cycles=0, periods=8, cycles_min=71, cycles_max=71, idd_ma=2.1735
    top ff_cold fin=2700000000.0 frac=0.0 frac_en=0.0 mc_delay=3.85e-09 n=71.0 order=0.0 vin_pp=0.4: expect_cycles=71, settle_s=8.2593e-08, release_s=1.005e-08, n_port=71, frac_en_port=0, frac_port=0, order_port=0, dither_port=0, err_cycles=0, periods=8, cycles_min=71, cycles_max=71, idd_ma=2.1735
    top ff_cold fin=2700000000.0 frac=0.0 frac_en=0.0 mc_delay=4e-09 n=71.0 order=0.0 vin_pp=0.4: expect_cycles=71, settle_s=8.2593e-08, release_s=1.005e-08, n_port=71, frac_en_port=0, frac_port=0, order_port=0, dither_port=0, err_cycles=0, periods=8, cycles_min=71, cycles_max=71, idd_ma=2.1734

Division holds for mc_delay from 0.1 to 2.2 ns around the bench's 0.32 ns; it breaks at no swept value below and at 2.35 ns. Slack of the path from fp through the counters and the interface buf_2 to FFm's input: at least 1.88 ns and less than 2.03 ns (the mc delay may grow that much over the bench's); its early side: at least 0.22 ns.
