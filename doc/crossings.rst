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
     - -9.3475
     - 0.3835
     - 3.3997
     - 0.11458
     - 60.668
     - 0.31565
     - 12.461
     - -11.554
     - 39.919
     - 9.8504
     - power 12.5297 mW (at most 12)
   * - fast_hot_low
     - ff
     - 1.08
     - 85
     - bcs
     - 15.591
     - -8.825
     - 0.53609
     - 4.6924
     - 0.0011963
     - 18.26
     - 0.25294
     - 12.523
     - -11.533
     - 18.655
     - 4.6482
     - nf 4.69239 dB (at most 4.5)
   * - fast_wcs
     - ff
     - 1.32
     - -20
     - wcs
     - 18.232
     - -8.7063
     - 0.40874
     - 3.4732
     - 0.10615
     - 49.494
     - 0.36865
     - 13.332
     - -11.297
     - 36.299
     - 12.591
     - power 13.6726 mW (at most 12)
   * - slow_bcs
     - ss
     - 1.08
     - 85
     - bcs
     - 15.3
     - -9.2629
     - 0.50701
     - 4.696
     - 0.0011173
     - 22.24
     - 0.21234
     - 11.183
     - -11.47
     - 18.535
     - 7.252
     - nf 4.69603 dB (at most 4.5)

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
     - 15.537
     - -8.3059
     - 0.40183
     - 4.483
     - none
   * - fast_hot_high
     - ff
     - 1.32
     - 85
     - bcs
     - 16.173
     - -8.7614
     - 0.41448
     - 4.4671
     - none
   * - fast_hot_low
     - ff
     - 1.08
     - 85
     - bcs
     - 15.526
     - -8.4664
     - 0.30363
     - 4.5637
     - nf 4.56374 dB (at most 4.5)
   * - slow_bcs
     - ss
     - 1.08
     - 85
     - bcs
     - 15.177
     - -8.8227
     - 0.2997
     - 4.582
     - nf 4.58203 dB (at most 4.5)
