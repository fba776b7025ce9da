Imbalance between the outputs
=============================

The first circuit, with M4 at three times M3, read up to 3.5 dB of
imbalance. At the second operating point the imbalance under mismatch was
2.28 dB (mean plus 3 sigma of 30 samples) at slow_cold (schematic,
``signoff sim`` on the exploration netlist, 2026-12-23).

Cause: balance needs the net conductance at XN, g2 - gm4, to be n times
the one at XP, g1 - gm3, but the CG device adds gds1 at XP only. At the
second operating point XP also carries more capacitance (the drains of
M1's 120 fingers) than XN, so XP's gain falls faster with frequency and the
imbalance grows from 0.1 dB at 100 MHz to 1.0 dB at 1.3 GHz at slow_cold.
The CS replica (16 um) set I2 with a spread of about 4 percent.

Attempts, each a 30-sample run at slow_cold:

1. R3 at 3.5 um, which centres the balance at mid-band: 1.61 dB.
2. The CS replica doubled (M2 over 16) and the sink mirror diode doubled
   (1:18 from 100 uA): 1.58 dB. Wider RF3 and RF4 moved nothing.
3. R3 at 3.75 um with both of the above, and CXN (0.29 pF) on XN, which
   slows XN towards XP's pole: 1.24 dB, at a cost of 0.4 dB of gain.

The third is the design now (the README table gives the run of record).
