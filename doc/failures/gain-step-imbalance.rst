High-gain imbalance after the gain step
=======================================

With the gain-step cell in place, the high-gain imbalance row read 1.81 dB
(mean plus three sigma of 30 samples) at slow_hot, over its 1.5 dB limit,
against 1.30 dB before (``signoff run signoff/pribal.toml``, 2026-12-23). The
nominal imbalance at slow_hot grew from -0.24 dB at 400 MHz to -0.84 dB at
1.4 GHz, with OUTN the larger.

Cause: the off branches add drain and wire capacitance in the ratio 7 to 10,
while the conductance of XN is 2.35 times that of XP. XP therefore gained
more capacitance for its conductance, and its pole fell further than XN's.

Fix: CBN, a 250 fF cap_cmim from XN to VSS in ``pribal_gain_step``, which
restores the roll-off of XN. At slow_hot the nominal imbalance is 0.48 dB and
the row reads 1.35 dB, and it is 1.07 to 1.29 dB at the other corners
(``signoff sim signoff/pribal.toml ac`` at the four corners with 30 samples).
An 80 fF cap left 1.68 dB. The lowest in-band gain falls from 16.14 to
15.71 dB at typ.
