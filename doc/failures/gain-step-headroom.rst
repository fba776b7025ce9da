Low-gain drop held up by the common-mode amplifier
==================================================

The first gain-step cell, four branch units on XP and five on XN with RT
shunted by 8 kohm, gave a step of 9.6 dB at typ. XCM stopped at 1.10 V
while REF had moved to 1.165 V, and a shorter RSH moved nothing
(operating point and AC runs of the exploration netlist, typ and
slow_cold).

Cause: with REF within 0.1 V of VDD, the tail of the amplifier's input
pair sits one Vgs under REF and the drain of MB one PMOS diode under
VDD, so MB runs with 75 mV across it and the amplifier loses its gain.
The loop then holds VBP near 0.2 V instead of pulling the loads further
on, and the mean drop stays near 0.09 V. At slow_cold the limit is lower
still, XCM at VDD - 0.12 V. A longer pair (1 um by 1 um) kept MB in
saturation but put XCM 44 mV off REF in high gain at slow_cold.

Fix: more branch conductance, so that the loads need less overdrive at a
given drop. With seven units on XP (56 ohm) and ten on XN (39 ohm) the
branches carry 0.9 to 1.1 mA of I1 and the mean drop is 0.06 to 0.08 V
at every corner. RSH is 0.5 um by 30 um, which puts REF at the top of the
amplifier's range (1.12 V at typ) rather than far beyond it. The step is
11.0 dB at typ and 11.1 to 12.1 dB at the other corners, against the
12 dB that Pribal architecture (Gain step) plans. A lower drop needs a
level shift at the amplifier's inputs.
