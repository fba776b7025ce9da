Crossings
=========

This file is written by ``tools/crossings.tcl`` (``make crossings``) from
``signoff sim benches/crossings.toml ac ac_low noise startup gainstep --corner CORNER --samples 0``,
run on 2026-12-23 on the schematic. Each crossing
runs once, outside CI. A miss names the specification's row and its limit.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD (V)
     - Temp (C)
     - Passives
     - ac.gain_min_db
     - ac.s11_max_db
     - ac.imbalance_max_db
     - noise.nf_max_db
     - startup.quiet_pp_mv
     - startup.xpxn_window_pp_mv
     - startup.vbp_v
     - ac_low.step_db
     - ac_low.s11_max_db
     - gainstep.settle_us
     - gainstep.glitch_pp_mv
     - Misses
   * - slow_cold_high
     - ss
     - 1.32
     - -20
     - wcs
     - 17.212
     - -8.6448
     - 0.28142
     - 5.1589
     - no value
     - no value
     - no value
     - 10.93
     - -9.6876
     - 26.53
     - 2.7827
     - nf 5.15887 dB (at most 4.5); startup printed no figures (measure startup: build/crossings/slow_cold_high/spec/startup/slow_cold_high/startup.dat: VBP last enters 0.005 V of its final value at 4.22491e-06 s, after the last window starts at 4e-06 s)
   * - fast_hot_low
     - ff
     - 1.08
     - 85
     - bcs
     - 15.064
     - -8.5619
     - 0.34269
     - 6.8028
     - 0.39364
     - 19.92
     - 0.28902
     - 11.519
     - -10.429
     - 17.465
     - 2.2424
     - nf 6.80277 dB (at most 4.5)
   * - fast_wcs
     - ff
     - 1.32
     - -20
     - wcs
     - 17.088
     - -8.301
     - 0.2545
     - 5.4507
     - no value
     - no value
     - no value
     - 12.001
     - -9.3546
     - 26.426
     - 2.4018
     - nf 5.45074 dB (at most 4.5); startup printed no figures (measure startup: build/crossings/fast_wcs/spec/startup/fast_wcs/startup.dat: VBP last enters 0.005 V of its final value at 4.28439e-06 s, after the last window starts at 4e-06 s)
   * - slow_bcs
     - ss
     - 1.08
     - 85
     - bcs
     - 15.876
     - -8.2698
     - 0.31995
     - 6.4055
     - 0.34823
     - 19.531
     - 0.18708
     - 11.207
     - -10.571
     - 17.559
     - 3.3072
     - nf 6.40554 dB (at most 4.5)
