Common-mode loop short of range at the slow corners
===================================================

At slow_hot XCM sits 30 mV under REF, and at slow_cold 23 mV, so the loads
run at 0.8 of their overdrive instead of the reference's 0.75 (operating
points of the final sizing, schematic, 2026-12-24). The common-mode loop's
DC gain reads 4.3 dB at slow_hot and 8.1 dB at slow_cold, against 23 dB at
typ (cmloop bench, schematic).

Cause: the VBP clamp. MCL, a follower from VCL, holds VBP at 0.19 V or more
at slow_hot, and the loads now want VBP near 0.17 V there, so the clamp
sources about 3 uA into VBP and the amplifier's pair runs 30 percent out of
balance. A wider input pair (8u/0.5u) and a wider output mirror (32u/1u)
moved the error by 7 mV or less. With MCL removed the error fell to 12 mV
at slow_hot and 14 mV at slow_cold, and a shorter RCL (5u) with a narrower
MCL (4u) gave 18 mV and 16 mV.

The clamp keeps VBP inside the amplifier's range while the gain step hands
over, so it stays as drawn until the gain-step bench has been run with a
lower floor. The row is on ``signoff/pending``.

With the longer load bars of the note on M3's coupling network, MCL is 11u
wide, which holds VBP at slow_cold at 0.153 V. XCM now sits 50 mV under REF
at slow_hot and 35 mV at slow_cold, and the loop's DC gain at slow_hot has
fallen to 0.2 dB (extracted, signoff run started 2026-12-25 01:21 UTC).
