Load length of 0.3 um costs the band edge
=========================================

With triode loads of 0.3 um length, sized for 1.4 mA at a 0.2 V drop, the core
gain fell from 20 dB at 100 MHz to 13 dB at 1.4 GHz in ac runs made by hand on
an early draft of the core with ideal bias sources.

Cause: the loads' gate capacitance appears at both outputs, once through the
coupling capacitors and once as the cross-coupled Cgd, which the differential
signal doubles. With about 0.7 pF per output the DF gain-bandwidth is
2 gm1 / C, near 10 GHz.

Fix: loads of minimum length (16 um and 60 um at 0.13 um), about five times
less gate area for the same conductance, and a 0.25 V drop. In the first circuit the lowest
gain in band was then 16.6 dB at typical (schematic, ``signoff run signoff/pribal.toml``,
2026-12-23). This departs from the load length of 0.3 um or more in Pribal
architecture (Blocks), and VBP sat at 0.15 V at typical, under the 0.25 V
that Pribal architecture (Design rules) asks for at the slow corners, so that
rule was listed. The second operating point keeps the 0.13 um length with
wider loads and a tracking reference (see the note on the slow corners).
