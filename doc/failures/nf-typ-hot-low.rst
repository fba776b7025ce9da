Noise figure at typical devices, low supply and the hot end
===========================================================

With typical devices at 1.08 V and 85 C and typical passives, the extracted
noise figure read 4.52 dB at 1.4 GHz, where the gain is lowest, against the
specification's 4.5 dB (``signoff sim benches/crossings_extracted.toml ac
noise --corner typ_hot_low``, started 2026-12-25 04:52 UTC, with the
estimated gate resistance of M1, M7 and M2). The corner lies inside the
specification's ranges, but neither the sign-off corners nor the crossings
on the schematic held typical devices at the low supply and the hot end, so
no bench had seen it.

Cause: the loads were rebalanced for M3's coupling corner with CXN at 0.6 pF
(note on M3's coupling network with its corner inside the band), which costs
XN's gain at the band edge. With typical devices at 1.08 V and 85 C the
1.4 GHz gain is lowest, and the followers (0.49 of F - 1), the sink (0.39)
and M3's load (0.36) were referred through it (noise bench budget, same
corner).

Fix: CXN falls to 0.52 pF, with CF4 at two 79 fF units to keep the outputs
balanced (note on the imbalance at fast_cold with the estimated gate
resistance, whose table holds the attempts). The corner is now a row of the
crossings on the extracted core (``benches/crossings_extracted.toml``, run
by ``make crossings``). With the drawn circuit it reads 4.48 dB (``make
crossings``, 2026-12-25), and the same set reads 4.47 dB with fast devices
at 1.32 V and 85 C and bcs passives. At 1.08 V and 85 C with bcs passives the extracted noise figure still reads
4.56 dB with fast devices and 4.58 dB with slow ones, over the limit, and is
listed in ``signoff/pending``.
