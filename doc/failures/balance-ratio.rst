Imbalance with M4 at exactly three times M3
===========================================

With gm2 = 3 gm1 and M4 = 3 M3, the outputs differed by up to 3.5 dB.

Cause: balance needs the net conductance at XN, g2 - gm4, to be n times the
one at XP, g1 - gm3. The CG device adds its output conductance gds1 at XP
only, and the cascoded CS device adds almost none at XN, so equal scaling of
the loads leaves XN short.

Fix: M4 at 3.75 times M3, and M1 at 0.18 um length to lower gds1. The
imbalance is now 0.76 dB at typical without mismatch (schematic,
``signoff sim signoff/pribal.toml ac --corner typ --samples 0``).
