CS current ahead of the CG current on the way up
================================================

With the loads carried mostly by rppd, the first cut of the third circuit
let VBP settle to within 5 mV only 4.1 us after the ramp began, and XN sat
0.1 V under its final value for 2 us (scratch start-up transient, typ,
2026-12-24). The start-up bench refuses such a run, because VBP must settle
before its last window.

Cause: the rise of IN couples through CIN (10.8 pF) into G2 and, through
RCS, into VBCS. With RFB at 52 kohm that charge took RFB (CFB + CIN), about
0.75 us, to leave, and VBCS overshot by 23 mV. The CS current ran high
while the CG current was still arriving, so XN fell under XP and the
common-mode loop chased the difference for microseconds. A larger RCS made
it worse, and a faster VGCG filter (RFG 15.6 kohm) raised the largest
XP - XN swing in a 50 ns window to 56 to 124 mV.

Fix: RFB is 0.5 um by 5 um (2.6 kohm). VBP settles by 2.5 us, and the
largest window swing is 23 to 40 mV at the four corners (scratch
transients of the final sizing, 2026-12-24). The VBCS filter's own corner
is 16 MHz, still 25 times under the band, and its noise at VBCS is shunted
by CFB and CIN.

RFB has since fallen to 1.1 kohm, which keeps the CS current in step with the
CG current under the load change described in the note on M3's coupling
network.
