Crossings
=========

This file is written by ``tools/crossings.tcl`` (``make crossings``) from
``signoff sim benches/crossings.toml ac noise startup --corner CORNER --samples 0``,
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
     - Misses
   * - slow_cold_high
     - ss
     - 1.32
     - -20
     - wcs
     - 17.814
     - -8.7586
     - 0.28913
     - 5.0881
     - no value
     - no value
     - no value
     - nf 5.08813 dB (at most 4.5); startup printed no figures (measure startup: build/crossings/slow_cold_high/spec/startup/slow_cold_high/startup.dat: VBP last enters 0.005 V of its final value at 4.2253e-06 s, after the last window starts at 4e-06 s)
   * - fast_hot_low
     - ff
     - 1.08
     - 85
     - bcs
     - 15.561
     - -8.6321
     - 0.36216
     - 6.7173
     - 0.39056
     - 18.441
     - 0.2877
     - nf 6.71733 dB (at most 4.5)
   * - fast_wcs
     - ff
     - 1.32
     - -20
     - wcs
     - 17.655
     - -8.411
     - 0.1989
     - 5.386
     - no value
     - no value
     - no value
     - nf 5.38598 dB (at most 4.5); startup printed no figures (measure startup: build/crossings/fast_wcs/spec/startup/fast_wcs/startup.dat: VBP last enters 0.005 V of its final value at 4.28436e-06 s, after the last window starts at 4e-06 s)
   * - slow_bcs
     - ss
     - 1.08
     - 85
     - bcs
     - 15.767
     - -8.6759
     - 0.50873
     - 6.468
     - 0.31855
     - 16.363
     - 0.16546
     - nf 6.468 dB (at most 4.5)
