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

Fix: M4's gate off XP, and a lift for XP at the band edge
----------------------------------------------------------

The driving-point admittance of each node, with the source's EMF at zero and
a current injected there (extracted core, typ, 1.4 GHz, 2026-12-24), read
0.64 pF over 3.7 mS at XP (173 ps) against 1.13 pF over 14.3 mS at XN
(79 ps). With CF4 shrunk to a few femtofarads XP fell to 0.43 pF: about
0.2 pF of XP's capacitance was M4's gate (nine 5 um by 0.3 um units), which
XP drove through the 2.7 pF of CF4, and the gain-step branches added
another 67 fF.

Two changes to the coupling networks follow from that:

- CF4 becomes two cap_cmim of 7.5 um (about 86 fF each). In series with
  M4's gate it passes about half of XP's swing to M4, and XP carries about
  half of that gate. The cut in the XN boost also moves the imbalance up as
  a whole, which sets CF4's size.
- RF3 and CF3 become 1.1 kohm and 97 fF. With M3's gate their high-pass
  corner lies near 1 GHz, so M3's share of the double feedback grows across
  the band and lifts XP's gain where its pole takes it away.

Attempts, each on the extracted netlist edited by hand and run with the
benches' own decks and posts at the four corners, no mismatch (2026-12-24).
Slope is the change of OUTP over OUTN from 400 MHz to 1.4 GHz at typ; the
figures are the largest imbalance over the corners and the lowest in-band
gain at slow_hot:

.. list-table::
   :header-rows: 1

   * - Coupling networks
     - Slope at typ (dB)
     - Imbalance, worst corner (dB)
     - Gain at slow_hot (dB)
   * - as before: CF4 2 x 30 um, CF3 30 um, RF3 16 um
     - 1.49
     - 2.17
     - 15.33
   * - CF4 2 x 10 um
     - 1.39
     - 1.10 (typ and slow_hot only)
     - 15.59
   * - CF3 6 um and RF3 4 um, CF4 2 x 6 um
     - 0.65
     - 0.74
     - 15.69
   * - CF3 8 um and RF3 2 um, CF4 2 x 6.5 um
     - 0.45
     - 0.65
     - 15.67

Under the 6.5 um CF4, drawn and extracted, the 30-sample imbalance read mean
plus three sigma of 1.04 dB at typ, 1.10 dB at slow_hot, 1.13 dB at
slow_cold and 1.52 dB at fast_cold (``signoff sim signoff/pribal.toml ac``
and the other short benches at the four corners, 2026-12-24); fast_cold sat
0.45 dB above the others with sigma 0.28 dB. CF4 at 7.5 um moves every
corner down by about 0.24 dB, which balances fast_cold against slow_hot
(nominal 0.41 and 0.67 dB). The DF loop gain falls from 0.12 to about 0.02,
so the DF now lifts the gain mainly toward the band edge. The lowest in-band
gain rises by about 0.45 dB and the noise figure falls by about 0.1 dB at
slow_hot.

With the 7.5 um CF4, the sign-off run (``signoff run signoff/pribal.toml``,
started 2026-12-24 07:43 UTC) reads mean plus three sigma of 1.14 dB at typ,
1.39 dB at slow_hot, 1.44 dB at slow_cold and 1.24 dB at fast_cold, within
the specification's 1.5 dB. The 1.0 dB that the work aims at is not reached:
the spread between the corners (about 0.45 dB at 400 MHz) and sigma (0.19 to
0.25 dB) now set the figure, and the row stays listed against that aim in
``signoff/pending``.

The in-band corner on M3's network has since been withdrawn, because the
specification puts both corners well below 400 MHz. The loads now give the
balance at the band edge (note on M3's coupling network with its corner
inside the band).
