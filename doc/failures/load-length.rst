Load length of 0.3 um costs the band edge
=========================================

With triode loads of 0.3 um length, sized for 1.4 mA at a 0.2 V drop, the core
gain fell from 20 dB at 100 MHz to 13 dB at 1.4 GHz, and the output gain at
1.4 GHz was under 13 dB.

Cause: the loads' gate capacitance appears at both outputs, once through the
coupling capacitors and once as the cross-coupled Cgd, which the differential
signal doubles. With about 0.7 pF per output the DF gain-bandwidth is
2 gm1 / C, near 10 GHz.

Fix: loads of minimum length (16 um and 60 um at 0.13 um), five times less gate
area for the same conductance, and a 0.25 V drop. This departs from the plan's
rule of 0.3 um or more, and VBP now sits at 0.15 V at typical, under the
0.25 V that the plan asks for at the slow corners, so that rule is listed on
``signoff/pending``.
