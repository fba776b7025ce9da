Slow corners: loads out of triode
=================================

At slow_hot and slow_cold (ss, 1.08 V) the first circuit failed most rows.
The DF loop gain reached 3.03 and 2.69 (mean plus 3 sigma) and S11 was
-5.04 and -4.81 dB (schematic, ``signoff run signoff/pribal.toml``,
2026-12-23, first circuit).

Cause: the common-mode loop held a fixed drop of 0.25 V under VDD, while
the overdrive that the loads can reach shrinks at ss and 1.08 V. The loads
could not carry the branch currents, VBP sat at its floor, the mean drop
grew, the loads left triode, and their gm rose above their gds.

Two attempts on the first circuit (wider loads with smaller drops, and a
wider common-mode amplifier) did not close the rows.

Fix: a reference that tracks the loads' overdrive. RT and RB divide the
span from VDD to VX, where the PMOS MR, a copy of the loads' length with
its gate on VBP as the loads see it (VBPS), sits one threshold above VBP.
The reference therefore stays 0.35 of the loads' overdrive under VDD, and
each load's |Vds| over its overdrive is 0.35 to 0.44 at every corner. The
loads were widened to 32 um and 72 um so that VBP stays at 0.14 V or
more at the slow corners, and the DF loop gain is 0.22 to 0.30 nominal
(startup and loopgain benches, schematic, 2026-12-23). VBP at slow_cold
still sits under the 0.1 V above the amplifier's floor that Pribal
architecture (Design rules) asks for, so that rule is listed.
