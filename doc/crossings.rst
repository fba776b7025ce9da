Crossings
=========

This file is written by ``tools/crossings.tcl`` (``make crossings``) from
``signoff sim benches/crossings.toml ac ac_low noise startup gainstep --corner CORNER --samples 0``,
run on 2026-12-24 on the schematic. Each crossing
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
     - 18.403
     - -9.3558
     - 0.3421
     - 3.357
     - 0.14678
     - 60.779
     - 0.33599
     - 12.385
     - -11.559
     - 40.224
     - 6.834
     - power 12.5347 mW (at most 12)
   * - fast_hot_low
     - ff
     - 1.08
     - 85
     - bcs
     - 15.378
     - -8.8776
     - 0.81727
     - 4.7128
     - 0.0014716
     - 22.94
     - 0.27803
     - 12.229
     - -11.551
     - 18.655
     - 2.9654
     - nf 4.7128 dB (at most 4.5)
   * - fast_wcs
     - ff
     - 1.32
     - -20
     - wcs
     - 18.435
     - -8.7416
     - 0.322
     - 3.4372
     - 0.13684
     - 58.153
     - 0.387
     - 13.294
     - -11.297
     - 36.587
     - 9.2561
     - power 13.6772 mW (at most 12)
   * - slow_bcs
     - ss
     - 1.08
     - 85
     - bcs
     - 15.035
     - -9.2787
     - 0.8763
     - 4.729
     - 0.001367
     - 24.072
     - 0.2345
     - 10.848
     - -11.497
     - 18.535
     - 9.9463
     - nf 4.729 dB (at most 4.5)
