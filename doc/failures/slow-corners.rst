Slow corners: loads out of triode
=================================

At slow_hot and slow_cold (ss, 1.08 V) the first circuit fails most rows: the
DF loop gain reaches 3.03 and 2.69 (mean plus 3 sigma), S11 is -5.04 and
-4.81 dB, and the start-up transient never settles at slow_hot (schematic,
``signoff run signoff/pribal.toml``, 2026-12-23).

Cause: the loads, 16 um and 60 um at 0.13 um, cannot carry the branch
currents at a 0.25 V drop when the supply is 1.08 V and the PMOS threshold is
high, even with VBP at its floor of about 0.05 V (operating point, run by
hand at the two slow corners). The common-mode loop then
loses control, the mean drop grows to about 0.37 V, the loads leave triode,
and their gm rises above their gds, which pushes the cross-coupled loop gain
past one.

Attempts so far, each run by hand at the four corners with the kit's corner
models, outside ``signoff``:

1. Wider loads (18 to 24 um for M3, with M4 at 3.75 times) and drops from
   0.17 to 0.25 V: the slow-corner loop gain fell to between 0.75 and 1.7,
   but no variant kept the typical lowest gain above 15 dB, the loop gain
   under 0.8 and S11 under -8 dB at the slow corners together.
2. A common-mode amplifier with 16 um mirrors and a 24 um pair: its DC loop
   gain at typical rose from 13.8 to 23 dB, but at slow_hot the amplifier
   saturated with VBP at its floor and the loop lost its unity crossing, so
   the change was taken back.

Fix: none yet. The drop that the common-mode loop holds is fixed, while the
load overdrive that keeps the loads in triode moves with the corner, so the
next step is a reference that tracks the load overdrive rather than a fixed
drop under VDD.
