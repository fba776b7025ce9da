High-gain imbalance against the band edge
=========================================

On the extracted core the imbalance between OUTP and OUTN reads 1.8 to
2.2 dB at typ and the slow corners with no mismatch, nearly all of it at
1.4 GHz (ac bench, extracted core, 2026-12-24).

Cause: XP's pole. XN carries 4.5 times XP's conductance but only about
twice its capacitance, so XP rolls off first. Balance needs XN's
capacitance at 4.5 times XP's, and every femtofarad added there lowers the
gain at 1.4 GHz. The trade, schematic, slow_hot, with the final core and
gain-step branches of three and nine 40u units (``signoff sim`` on
hand-edited netlists, 2026-12-24):

.. list-table::
   :header-rows: 1

   * - CXN
     - Imbalance (dB)
     - Lowest gain (dB)
     - NF (dB)
   * - none
     - 2.02
     - 16.41
     - not run
   * - 0.29 pF
     - 1.56
     - 15.76
     - 4.51
   * - 0.47 pF
     - 1.16
     - 15.31
     - 4.60
   * - 0.84 pF
     - 0.22
     - 14.43
     - 4.83

The extracted core adds about 0.4 dB of gain loss and more imbalance on
top, so a CXN that balances the outputs puts the gain row under 15 dB at
slow_hot. CXN stays at 0.29 pF, the gain row is met, and the imbalance row
is on ``signoff/pending``. Balance at the band edge needs a faster XP: less
wiring on XP (102 fF extracted), smaller gain-step branches on XP, or a
lower XN conductance ratio with a larger CS current.
