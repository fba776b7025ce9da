Common-mode loop opened on one side of the reference
====================================================

With the tracking reference in place, the common-mode bench read a DC loop
gain of only 2.6 dB and a phase margin of 132 to 141 degrees (schematic,
``signoff sim`` on the exploration netlist, 2026-12-23).

Cause: the bench opens the loop at the bias cell's VBP output, but MR, the
reference's copy of the loads, took its gate from the same output inside
the cell. The reference path stayed closed around the amplifier as local
feedback, so the bench measured only the part of the loop that runs
through the loads.

Fix: pribal_bias has an input VBPS, joined to VBP at the top level, which
feeds MR's gate, so MR sees VBP as the loads see it and the break opens
both paths. The loop now reads 16 to 24 dB of DC gain, a unity crossing of
1.2 to 2.6 MHz and 94 to 99 degrees of margin at the four corners.
