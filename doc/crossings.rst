Crossings
=========

This file is written by ``tools/crossings.tcl`` (``make crossings``), run on 2026-12-25.
Each crossing runs once, outside CI. A miss names the specification's row and its limit.

Schematic view
--------------

``signoff sim benches/crossings.toml ac ac_low noise startup gainstep --corner CORNER --samples 0``
on the schematic.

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
     - 18.23
     - -9.3474
     - 0.38335
     - 3.3998
     - 0.11162
     - 59.017
     - 0.31544
     - 12.46
     - -11.554
     - 39.922
     - 9.845
     - power 12.8775 mW (at most 12)
   * - fast_hot_low
     - ff
     - 1.08
     - 85
     - bcs
     - 15.59
     - -8.8247
     - 0.53604
     - 4.6926
     - 0.0011531
     - 17.456
     - 0.25277
     - 12.522
     - -11.533
     - 18.655
     - 4.6445
     - nf 4.69258 dB (at most 4.5)
   * - fast_wcs
     - ff
     - 1.32
     - -20
     - wcs
     - 18.232
     - -8.7061
     - 0.40864
     - 3.4733
     - 0.10352
     - 47.747
     - 0.36843
     - 13.331
     - -11.297
     - 36.301
     - 12.583
     - power 14.0473 mW (at most 12)
   * - slow_bcs
     - ss
     - 1.08
     - 85
     - bcs
     - 15.298
     - -9.2627
     - 0.50704
     - 4.6963
     - 0.0010743
     - 21.406
     - 0.21221
     - 11.182
     - -11.47
     - 18.535
     - 7.2268
     - nf 4.69632 dB (at most 4.5)

Extracted view
--------------

``signoff sim benches/crossings_extracted.toml ac noise --corner CORNER --samples 0``
on the extracted core.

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
     - Misses
   * - typ_hot_low
     - tt
     - 1.08
     - 85
     - typ
     - 15.536
     - -8.3056
     - 0.40187
     - 4.4832
     - none
   * - fast_hot_high
     - ff
     - 1.32
     - 85
     - bcs
     - 16.172
     - -8.761
     - 0.41424
     - 4.4672
     - none
   * - fast_hot_low
     - ff
     - 1.08
     - 85
     - bcs
     - 15.525
     - -8.4661
     - 0.30357
     - 4.5639
     - nf 4.56393 dB (at most 4.5)
   * - slow_bcs
     - ss
     - 1.08
     - 85
     - bcs
     - 15.175
     - -8.8224
     - 0.29973
     - 4.5823
     - nf 4.58233 dB (at most 4.5)
