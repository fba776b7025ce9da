M3's coupling network with its corner inside the band
=====================================================

The network that drives M3's gate from XN (CF3 97 fF, RF3 1.1 kohm, with
M3's gate) had its high-pass corner at 774 MHz at typ, 677 MHz at slow_hot,
678 MHz at slow_cold and 896 MHz at fast_cold, where the phase of V(G3)/V(XN)
falls to 45 degrees (coupling bench, extracted core, 2026-12-24). M4's
network read 95 to 124 MHz. The specification puts each corner well below
400 MHz, and the project's rows ``coupling_corner_m3`` and
``coupling_corner_m4`` now hold both at 200 MHz or less.

Cause: RF3 and CF3 had been sized for a corner near 1 GHz, so that M3's
feedback grew across the band and lifted XP where its pole takes it away
(note on the high-gain imbalance against the band edge). Over most of the
band M3's gate therefore followed XN with a phase lead and only part of its
swing. No row measured either network's corner.

Fix: RF3 becomes a 16 um bar like each RF4 bar (8.3 kohm), and CF3 shrinks
from 97 fF to 75 fF, which puts M3's corner at 122 to 161 MHz. The band-edge
balance that the in-band corner gave comes from the loads instead:

- R4 has eight bars where it had nine, and all load bars are 6 um long, so
  XN carries four times XP's rppd conductance, under n. XN's gain rises and
  it rolls off closer to XP.
- M4 has eleven units where it had nine, which keeps VBP at slow_cold above
  the row's 0.15 V with the longer bars.
- CXN grows from 0.29 pF to 0.6 pF, and CF4 shrinks from 2 x 86 fF to
  2 x 65 fF, which takes more of M4's gate off XP. M4's corner moves to 94 to
  124 MHz.
- In ``pribal_bias``, RFB falls from 2.6 kohm to 1.1 kohm, so the CS current
  arrives with the CG current at the end of the supply ramp, and MCL grows
  from 8u to 11u, which stiffens the VBP floor at slow_cold. In
  ``pribal_gain_step``, RFP grows from 2.4 um to 2.8 um, which re-centres the
  low-gain balance after the change of R4.

Attempts, each a hand-edited copy of the extracted netlist and schematic run
with the benches' own decks at the four corners (``signoff sim``, 30 samples
where the row has them, 2026-12-24 and 2026-12-25). Imbalance is mean plus
three sigma at typ, slow_hot, slow_cold and fast_cold; noise figure and gain
are the slow_hot figures:

.. list-table::
   :header-rows: 1

   * - Change from the circuit before
     - Imbalance (dB)
     - NF, gain (dB)
     - What failed
   * - RF3 16 um only
     - 1.36, 1.53, 1.56, 1.87
     - 4.35, 15.76
     - imbalance at three corners; the slope from 400 MHz to 1.4 GHz rose from 0.4 to 1.1 dB at typ
   * - and CF4 2 x 5 um, CF3 12 um, R3 4.6 um
     - 1.17, 1.42, 1.39, 1.52
     - 4.45, 15.61
     - imbalance at fast_cold, 0.05 dB of noise margin, M4's corner 180 MHz at fast_cold
   * - and CF4 2 x 5 um, CF3 12 um, R4 6.9 um, CXN 18 um
     - 1.08, 1.20, 1.19, 1.44
     - 4.40, 15.90
     - ramp_relaxation 54 mV at typ, ramp_vbp 0.146 V at slow_cold, low-gain imbalance 1.5 to 1.8 dB
   * - all load bars 6.2 um, R4 eight bars, M4 eleven units, MCL 16u
     - 1.12, 1.38, 1.40, 1.43
     - 4.33, 15.95
     - the common-mode loop gain under one at slow_hot, so ``cm_loop`` had no crossing; low-gain imbalance 1.60 dB
   * - the final sizing above with CF3 8 um, drawn and extracted
     - 1.03, 1.11, 1.22, 1.34
     - 4.43, 15.50
     - nothing in CI, but 1.60 dB at fast_cold with 200 samples (mean 0.79 dB, sigma 0.27 dB)
   * - and CF3 7 um, hand-edited
     - 1.07, 1.19, 1.31, 1.25
     - 4.43, 15.50
     - nothing; 1.43 dB at fast_cold with 200 samples

The start-up relaxation follows the ratio of the two nodes' load conductances
to their currents while VBP is held at VSS: eight R4 bars in place of nine
raised the largest XP - XN swing in a 50 ns window from 41 to 48 mV at typ,
and with RFB at 0.5 kohm it read 31 mV. Two decks found false operating points during
this work: the cmloop deck at fast_cold (VDD at 1.95 V, VGCG at 4e13 V) and the
noise deck at fast_cold (52 dB), and both now take the ac bench's operating
point options.

The drawn circuit (``signoff run signoff/pribal.toml``, started 2026-12-25
01:21 UTC) meets every row that the circuit before met, at every corner. The
imbalance reads 1.07 to 1.31 dB with 30 samples and 0.96 to 1.44 dB with 200
(``signoff sim signoff/pribal.toml ac --samples 200``, started 02:07 UTC).
The costs are smaller margins: the noise figure at slow_hot reads 4.43 dB
against 4.36 dB before, because CXN costs gain at the band edge, VBP at
slow_cold sits 3 mV over its row, the common-mode loop's DC gain at slow_hot
is 0.2 dB against 4.3 dB before, the gain-step glitch grew from 5.5 to
8.1 mV at fast_cold, and on the schematic view the noise figure at slow_hot
reads 4.52 dB, over its limit. The low-gain P1dB, already on the pending
list, fell from -15.13 to -15.63 dBm at slow_cold.
