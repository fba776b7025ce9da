Noise figure above the specification
====================================

The specification allows 4.5 dB. The first circuit read 7.1 dB at the band
edge and 6.7 dB at 900 MHz at typical. The second operating point reads
5.67 dB at typical and 6.18 dB at slow_hot with the extracted core, and
5.77 and 6.27 dB on the schematic (``signoff sim signoff/pribal.toml
noise``, 2026-12-23).

Cause: the triode loads. The noise bench splits F - 1 = 2.7 at typical and
900 MHz into load_m3 1.04, load_m4 0.45, cs_channel 0.34, sink 0.30 and
followers 0.26, with every other term under 0.07. A current injected at XP
reaches the differential output with the same transimpedance as a current
injected at IN (176 ohm each at 900 MHz, against 3.5 V/V from the source
EMF, typ, AC runs by hand on the exploration netlist), because gds1 carries
XP back to IN, where the CS stage amplifies it as signal. The load's noise
current therefore counts as if it flowed at the input, about twice the
power that the balanced analysis of the double-feedback paper (Section 4,
equations (3) to (6)) gives. The gds1 feedback is what sets the input match,
so it cannot simply be removed.

Attempts, each run by hand on a hand-written copy of the cells with the
kit's corner models, outside ``signoff``:

1. The architecture's operating point with narrow loads (20 um and 50 um,
   R3 390 ohm, R4 156 ohm, gm1 28.5 mS, DF loop gain 0.18): 5.13 dB at
   900 MHz at typical, but VBP fell below zero at both slow corners, so
   those loads cannot carry the branch currents there. The loads were
   widened to 32 um and 72 um, which costs about 0.4 dB.
2. gm1 of 34 mS at 1.9 mA (M1 608 um): 5.37 dB. The extra current raised
   the load conductance as much as gm1.
3. Followers of 200 um, 0.17 V of sink degeneration, M1 at 0.18 um and
   0.25 um, and M2 at 24 units: each moved the figure by 0.1 dB or less.

The row stays on ``signoff/pending`` with its value. The remaining levers
are a quieter load conductance (a larger rppd share, which lowers the DF
gain) and a lower gds1 with the match set another way.
