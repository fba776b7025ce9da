Gain step with the common-mode loop driving the branches
========================================================

With the loads carried mostly by rppd, the second circuit's gain-step cell
(switches to VSS in series with rppd, 7 and 10 units) gave a step of only 8.8
to 10.6 dB and a low-gain imbalance of 2.6 to 2.7 dB on the third core
(ac_low bench, extracted core, 2026-12-24), because its ratio followed the
old loads and the main PMOS could no longer absorb the rppd spread.

The cell was redrawn so that the common-mode loop sets the branch current in
low gain: the branch gates (GB) are joined to VBP. Three faults came up on the
way (schematic runs, 2026-12-24), each with its fix:

- A pull-up and a pass device ramped by one RC let the reference move before
  the branches had joined VBP on the way to low gain, so VBP fell to its
  floor and the glitch reached 30 to 70 mV. A sequencer of the kit's
  inverters and NAND gates with an RC delay of about 15 us now joins the
  branches before the reference leaves and returns the reference before the
  branches leave.
- With every branch on VBP the loop held the drop against the CS stage's
  rectified current, so low gain compressed early (-19.0 dBm at slow_cold).
  Only one unit in three follows the loop; the others are fixed units on a
  slow RC from SW, with longer rppd, and they hold the gain.
- At power-up the sequencer's delay capacitor started discharged, so the
  branches were on at the end of the supply ramp and the start-up bench read
  VBP at 0.58 V. The delay capacitor now sits on VDD, so the branches stay
  off through the ramp.

Low gain balances on gm2 over gm1 rather than on the loads' 4.5, because the
gds1 feedback is small there: two and nine loop units, in the loads' ratio,
gave 3.0 dB of low-gain imbalance, and three to nine gives
0.4 to 0.7 dB with no mismatch. The operating points in low gain also needed
gmin=1e-13 in ac_low and reltol=1e-4 in the low-gain sweep (see the benches'
notes).
