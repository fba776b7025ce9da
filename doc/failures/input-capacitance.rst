Input capacitance from the CS gate
==================================

S11 reached -7.1 dB at 400 MHz with a 640 um M2.

Cause: the M2 gate, about 2 pF with its Cgd, sits on IN through CIN and made
the input look like 62 ohm in series with 3 pF at 400 MHz, while the DF raises
the real part at the low band edge.

Fix: M2 narrowed to 384 um at the same current, and M1 lengthened to 0.18 um
so that the DF multiplies a smaller gds1 into the input resistance. S11 was then
-8.79 dB at typical (schematic, same ac run as the imbalance note), with little
margin, and the slow corners miss (see the note on the slow corners).
