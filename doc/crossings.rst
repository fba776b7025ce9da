Crossings
=========

This file is written by ``tools/crossings.tcl`` (``make crossings``) from
``signoff sim benches/crossings.toml ac ac_low noise startup gainstep --corner CORNER --samples 0``,
run on 2026-12-25 on the schematic. Each crossing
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
     - 18.056
     - -9.3385
     - 0.65323
     - 3.4346
     - 0.11459
     - 60.914
     - 0.31565
     - 12.295
     - -11.571
     - 39.918
     - 9.8503
     - power 12.5297 mW (at most 12)
   * - fast_hot_low
     - ff
     - 1.08
     - 85
     - bcs
     - 15.463
     - -8.8146
     - 0.75198
     - 4.7238
     - 0.0011963
     - 18.26
     - 0.25294
     - 12.406
     - -11.546
     - 18.655
     - 4.6486
     - nf 4.72378 dB (at most 4.5)
   * - fast_wcs
     - ff
     - 1.32
     - -20
     - wcs
     - 18.056
     - -8.7056
     - 0.6834
     - 3.5044
     - 0.10616
     - 49.867
     - 0.36865
     - 13.158
     - -11.312
     - 36.298
     - 12.591
     - power 13.6726 mW (at most 12)
   * - slow_bcs
     - ss
     - 1.08
     - 85
     - bcs
     - 15.177
     - -9.2431
     - 0.70754
     - 4.7318
     - 0.0011174
     - 22.275
     - 0.21234
     - 11.079
     - -11.484
     - 18.535
     - 7.231
     - nf 4.73184 dB (at most 4.5)
