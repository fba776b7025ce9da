Gain-step glitch at the fast crossing
=====================================

With the loads rebalanced for M3's coupling corner, the largest OUTP - OUTN
excursion after a gain_low edge reads 12.6 mV at ff with wcs passives,
1.32 V and -20 C, against the project's 10 mV, where it read 9.3 mV before
(``make crossings``, schematic, 2026-12-25). At the four sign-off corners it
reads 5.3 to 8.1 mV (extracted, signoff run started 2026-12-25 01:21 UTC),
against 3.5 to 5.5 mV before.

Cause: not found. At fast_cold the glitch moved by less than 0.01 mV when
MCL went back to 8u, RFB back to 2.6 kohm, RFP back to 2.4 um or RFN to
2.1 um (gainstep bench on hand-edited netlists, 2026-12-25), so it follows
the core's new load split and not the bias or the branches.

Fix: none yet. The case is listed in ``signoff/pending``.
