Noise figure above the specification
====================================

The specification allows 4.5 dB across 400 MHz to 1.4 GHz at every corner.
The second circuit read 5.82 dB at typical and 6.21 dB at slow_hot with the
extracted core, because its triode loads carried three quarters of each
node's current at a 0.18 V drop and a noise current at XP reaches the output
exactly as one at IN does. The loads alone took 1.49 of F - 1.

Cause of the remaining miss on the first cuts of the third circuit: the
slow_hot corner at the band edge. With the
loads rebuilt (rppd carrying about three quarters of each node's current at
a 0.37 V drop, 0.3 um PMOS), the load terms fell to a third, and the figure
at typical is now under the limit. At slow_hot and 1.4 GHz the CS device, the
sink and the followers still add 0.41, 0.42 and 0.39 of F - 1, because gm2
drops with the hot mobility, the sink has only 0.32 V at IN, and the core
gain falls about 2.5 dB from 400 MHz to 1.4 GHz.

Attempts on the third circuit, each run on hand-edited copies of the cells'
netlists with the kit's corner models, outside ``signoff`` (scratch decks,
2026-12-24, schematic with no gain-step cell unless noted). NF is the highest
value over 400 MHz, 900 MHz and 1.4 GHz.

.. list-table::
   :header-rows: 1

   * - Attempt
     - typ (dB)
     - slow_hot (dB)
     - Largest terms at slow_hot, 1.4 GHz
   * - 1. Loads rebuilt: R3 2 and R4 5 bars of 2u x 4.2u, M3 2 and M4 5
       units of 8u/0.3u, REF at 0.75 of the overdrive, M1 8 units,
       M2 16 units
     - 4.38
     - 5.01
     - M2 0.60, followers 0.49, loads 0.63, sink 0.34
   * - 2. M1 down to 5 units (less capacitance on XP and IN), M2 at 20
       units with its current (5.4 mA), R4 and M4 at 7 for balance
     - 4.08
     - 4.70
     - M2 0.45, followers 0.43, loads 0.63, sink 0.34
   * - 3. M1 at 4 units, the sink at 0.5 um with 6 units, a denser CG
       replica so IN sits 15 mV higher
     - 4.19
     - 4.66
     - M2 0.41, sink 0.42, followers 0.39, loads 0.61

Six follower units at 1.3 mA each read 4.59 dB at slow_hot but drew
12.95 mW at typical, over the power row. A 0.2 um load length raised the
gain but added 0.07 to M3's term.

Fix: a fourth pass took the CG current down to 1.33 mA (the load and sink
terms scale with it at a given drop), the load PMOS to 5 um units (a
smaller share of current in the noisier device and less gate on XP),
R4 and M4 to 4.5 times R3 and M3, and M1 to three units. With the
loop-driven gain-step cell and the extracted core, ``signoff run
signoff/pribal.toml`` (started 2026-12-24 03:12 UTC) reads 3.94 dB at typ,
4.45 dB at slow_hot, 3.39 dB at slow_cold and 3.57 dB at fast_cold, so the
row is met with 0.05 dB to spare at slow_hot. With the final gain-step cell
(three and nine branch units, loop and fixed) the run started 2026-12-24
04:18 UTC reads 3.95, 4.48, 3.41 and 3.58 dB, 0.02 dB under the limit at
slow_hot. The stretch row of 3.5 dB at
typ is still missed.
