Design review
=============

The plan was reviewed before any circuit was drawn (rows 1 to 10), and the
first circuit and the revised plan were reviewed again (rows 11 to 27). Rows 28
to 35 were met while the circuit, the gain step and its benches were built.
Rows 36 to 52 come from the review of the second circuit, its layout, model
and benches, and are worked in the third circuit. Rows 53 to 56 were found
in the third circuit. Each
row is a failing case, what it would break, what the design does about it,
and where this project checks it. The rows of the specification named here
run in CI through ``signoff/pribal.toml`` and ``signoff/pribal_core.toml``,
and whatever is still open is on ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 30 20

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - The triode loads rectify. Under a large tone their mean current falls,
       the mean drop rises, the DF boost grows and the gain runs away.
     - breaks P1dB
     - A common-mode amplifier in ``pribal_bias`` holds the mean drop of the
       loads through VBP, so rectification turns into more overdrive.
     - ``p1db`` and ``cm_loop`` rows; the compression bench prints
       ``expansion_max_db`` and ``xcm_shift_mv``
   * - 2
     - A plain diode replica of M2 sits 0.5 V below M2's drain, and DIBL puts
       the CS current 35 to 45 percent high.
     - breaks imbalance
     - M2 is cascoded by M7, and the replica copies the M2 and M7 stack.
     - ``imbalance`` row; the startup bench prints ``cs_ratio``
   * - 3
     - Miller capacitance of an uncascoded M2 loads the CIN divider, costing
       gain and balance.
     - breaks imbalance and gain
     - The cascode cuts the gate load, and CIN is over 8 times the stack's gate
       capacitance.
     - ``gain``, ``imbalance`` and ``s11`` rows
   * - 4
     - The DF raises the CG input resistance, so S11 misses at the slow corner.
     - breaks S11
     - M1 is sized with the DF-raised input resistance and M2's gate load in
       view; its length of 0.18 um lowers the output conductance that the DF
       multiplies.
     - ``s11`` row at every corner
   * - 5
     - The noise budget priced the loads as resistors, but their channel noise
       is not cancelled.
     - breaks NF at slow_hot
     - Budget rebuilt term by term. The first circuit still reads far above
       it (see the note on noise), so the row stays open.
     - ``nf`` row; ``nf_typ_stretch`` row
   * - 6
     - A load gate fixed by an open-loop replica drops VBP to 0.08 V at the
       slow corners.
     - breaks S11 and P1dB at slow_hot
     - The common-mode loop replaces the open-loop replica, and its reference
       tracks the loads' overdrive. VBP sits at 0.14 to 0.16 V at the slow
       corners, under the rule's 0.1 V above the amplifier's floor.
     - ``vbp_v`` printed by the startup bench; ``rule-vbp-slow`` on
       ``signoff/pending``
   * - 7
     - VGCG = IN + VGS1 needs more than the supply at slow_cold.
     - costs a margin
     - IN sits near 0.3 V, set by the CG replica on RIN, and the replica is
       fed by a long PMOS mirror.
     - ``vgcg_v`` and ``in_v`` printed by the startup bench at every corner
   * - 8
     - One coupling capacitor driving both load gates gives unequal coupling
       and systematic imbalance.
     - costs a margin
     - CF4 = 3 CF3 and RF4 = RF3 / 3.
     - ``imbalance`` row
   * - 9
     - A resistor's instance temperature does not set its noise in ngspice,
       so the NF drifts with the corner temperature.
     - wrong figure at the corners
     - The source resistor is noiseless and F = 1 + inoise^2 / (4 k 290 Rs).
     - known-answer cases ``nf_term_25c``, ``nf_term_85c``, ``nf_pad_25c``,
       ``nf_pad_85c`` in ``make test``
   * - 10
     - A planted fault that draws M4 at M3's size kills every row at once, so
       it proves nothing.
     - weak fault
     - Replaced by swapped common-mode amplifier inputs, caught by the tone
       transient after the supply ramp.
     - ``[[fault]]`` ``cm_inputs_swapped`` in ``signoff/pribal.toml``, which
       must fail the ``function`` row
   * - 11
     - The first circuit ran a DF loop gain of 0.48 with gm1 of 20 mS. Its core gain fell from 26.5 dB at 100 MHz to 19.9 dB at 1.35 GHz, Re(Zin) from 110 to 42 ohm, and at ss and 1.08 V the pair relaxed.
     - breaks NF, S11, loop gain and start-up at the slow corners
     - Second operating point: gm1 about 29 mS at 1.7 mA, gain set by gm1 over the load conductance, DF loop gain 0.22 to 0.30 nominal. The 0.15 that the design rules ask at typical is not reached and is listed.
     - ``loop_gain`` row; ``core_gain_400m_db``, ``core_gain_1g4_db``, ``rin_min_ohm`` and ``rin_max_ohm`` of the ac bench; ``rule-df-loop-typ`` on ``signoff/pending``
   * - 12
     - The loads were priced at a tenth of their noise. A triode PMOS makes about twice 4kT (gds + gm), and a current at XP reaches the output like one at IN.
     - breaks NF at every corner
     - Loads share their conductance with rppd bars, and the noise bench prints every budget term. NF is still about 5.8 dB at typical.
     - ``nf`` row (open); the noise bench's ``excess_*`` figures
   * - 13
     - The kit's rfmode model gives every NMOS instance about 40 ohm of gate resistance whatever its fingers.
     - wrong NF on the schematic, and a different one after extraction
     - Each estimate is written beside its device. The extracted netlist restores each unit of M1, M7 and M2 as m copies of one 4 um rfmode=1 finger, which the kit gives 40/m ohm, and adds a series resistor up to the estimate. The schematic carries 40 ohm per unit, above the estimate.
     - ``excess_cs_gate_900m`` and ``excess_cs_gate_1g4``; ``layout/restore_rfmode.tcl``; the noise budget fails on a netlist whose RF devices have no substrate network
   * - 14
     - A triode rule of Vds at 0.6 of the overdrive allows gm3 = 1.5 gds3, which puts the DF loop gain near 1.5.
     - breaks loop gain and start-up
     - A reference that tracks the loads' overdrive holds the ratio at 0.35 to 0.44 at every corner.
     - ``load3_ratio`` and ``load4_ratio`` of the startup bench; ``loop_gain`` row
   * - 15
     - M4's gate capacitance, seen at XP through CF4 and its Cgd, droops the core by 1.7 to 3.4 dB at 1.4 GHz.
     - breaks gain
     - n near 2, minimum-length loads. The devices alone put about 0.8 pF on XP, over the 0.45 pF budget, and the core gain at 1.4 GHz falls 1.6 to 2.3 dB under its 400 MHz value. The gain row is met.
     - ``gain`` row at both configurations; ``rule-node-capacitance`` on ``signoff/pending``
   * - 16
     - With IN at 0.4 V, VGCG reaches about 1.0 V at slow_cold, above VDD - 0.15 V.
     - breaks the VGCG rule and the sink's margin
     - RIN sets IN at 0.40 V at typical and 0.34 V at slow_cold, where VGCG is 0.90 V. The sink is degenerated by 52 ohm.
     - ``vgcg_v`` and ``in_v`` of the startup bench at every corner
   * - 17
     - A shunt between XP and XN for the gain step meets node conductances that differ by n, giving 8.6 dB of imbalance in low gain.
     - breaks the gain step's balance
     - Switched branches beside each load, with the reference switched with them. The branch ratio is 10 to 7 rather than n (row 29).
     - ``gain_step`` and ``low_imbalance`` rows at every corner
   * - 18
     - The start-up bench judged only the last microsecond of OUTP - OUTN, so the 13-cycle relaxation after the ramp and any common-mode oscillation went unseen.
     - a missed oscillation
     - The bench prints the largest XP - XN and XCM swing in any 50 ns window, with project rows on both.
     - ``ramp_relaxation`` and ``ramp_common_mode`` rows
   * - 19
     - Each compression level was held 0.3 us while the common-mode loop and bias filters settle over about 0.2 us, so P1dB read about 0.4 dB optimistic.
     - wrong P1dB
     - Levels in a loop of 1 us each, two windows per level that must agree within 0.05 dB, power from the measured EMF.
     - ``p1db`` row; known-answer cases ``comp_settling``, ``comp_rising`` and ``comp_falling``
   * - 20
     - The loop-gain break at G4 also opened the common-mode loop, and its sweep started at 1 MHz.
     - wrong loop gain
     - The break sits in series with CF4, between C4 and G4, and the sweep starts at 1 kHz.
     - ``loop_gain`` row
   * - 21
     - The common-mode margin read 164 degrees at slow_hot, where the DF loop had a return ratio of 2.2.
     - a false pass
     - The cmloop deck also opens the DF path and refuses a margin where the DF loop gain reaches one.
     - ``cm_loop`` row; known-answer case ``cm_df``
   * - 22
     - S11 was taken from the current into IN, leaving the ESD pair out, and power was taken before the supply resistor.
     - small errors in S11 and power
     - S11 at the pad with the ESD pair inside, power at VDD with IBIAS included.
     - ``s11`` and ``power`` rows
   * - 23
     - The schematics were device grids joined by labels, written by a script.
     - unreadable topology
     - Drawn xschem schematics with a symbol for each cell; the generator is gone.
     - ``make schematic-png``
   * - 24
     - Switched PMOS devices alone as low-gain loads scale 1.6 times from typ to fast_cold and would starve the main loads.
     - breaks the gain step at fast_cold
     - Each switched branch is a PMOS switch in series with rppd (seven units of 20 um and 2 um by 3 um on XP, ten on XN). At fast_cold the XP branch carries about half of I1.
     - ``gain_step``, ``low_s11`` and ``gainstep_settle`` rows at every corner
   * - 25
     - A reference that steps at once while the switch gates ramp leaves no device carrying the branch current on the way back to high gain.
     - an astable state at each change
     - The reference moves through an RC matched to the gates (200 kohm and 20 pF each), VBP is clamped between about 40 mV and 1 V, and the dwell is 4096 cycles with the counter full after reset.
     - ``gainstep_settle`` and ``gainstep_glitch`` rows at every corner; ``control_bench`` and ``control_reset`` rows
   * - 26
     - Low-gain P1dB rises about 6 dB, not 12, because the CG device cuts off near -13.5 dBm.
     - an unmet promise
     - The low-gain sweep reaches 0 dBm. No clip near -13.5 dBm was seen: the gain first rises about 1.2 dB and falls 1 dB only near -1 dBm (typ), so the row asks for -13 dBm, 12 dB above high gain's limit.
     - ``low_p1db`` row at every corner
   * - 27
     - In low gain Re(Zin) falls to about 27 ohm at fast_cold, so S11 is near -9.8 dB at 1.4 GHz.
     - eats the S11 margin in low gain
     - The low-gain S11 row is taken over the band at every corner, ESD included.
     - ``low_s11`` row
   * - 28
     - With the tracking reference, the common-mode bench opened the loop at the bias output while the reference's copy of the loads took VBP inside the cell, so the bench read 2.6 dB of loop gain.
     - a wrong margin
     - pribal_bias senses VBP through its own input VBPS, joined to VBP at the top level, so the break opens both paths.
     - ``cm_loop`` row
   * - 29
     - Branches in the ratio n put 2.1 to 2.5 dB of imbalance between the outputs in low gain, because the CS stage reaches XN with about 1.8 times gm1 through the CIN divider, not n times.
     - breaks the low-gain balance
     - Ten branch units on XN for seven on XP.
     - ``low_imbalance`` row; note on low-gain balance in ``doc/failures``
   * - 30
     - With REF within 0.1 V of VDD the common-mode amplifier's input pair leaves saturation, so the low-gain drop stops near 0.09 V and the step near 9.6 dB.
     - a short gain step
     - More branch conductance, so the loads need less overdrive, and REF kept at the top of the amplifier's range. The step is 10.6 to 11.9 dB (extracted, signoff run started 2026-12-23 22:14 UTC) rather than the planned 12 dB.
     - ``gain_step`` row; note on low-gain headroom in ``doc/failures``
   * - 31
     - Icarus runs once in an ngspice process, so an AC run after the mixed-signal transient meets a dead co-simulation.
     - a void gainstep run
     - The deck drops the co-simulation with ``alterparam`` and ``reset`` after the transient, and takes the AC runs on a DC level at GAINLOW.
     - ``gainstep_step`` row
   * - 32
     - A low-gain compression sweep with 20 ps steps took about 31 minutes at typ, over CI's time.
     - CI over 30 minutes
     - Both sweeps take 40 ps steps, which moved P1dB 0.05 dB at typ in high gain. The low-gain sweep has five levels and ngspice's default reltol, which moved its P1dB by 0.2 dB at typ.
     - ``p1db`` and ``low_p1db`` rows
   * - 33
     - The off branches add capacitance in the ratio 7 to 10 against node conductances in the ratio 1 to 2.35, so XP rolls off early and the high-gain imbalance reached 1.81 dB at slow_hot.
     - breaks the imbalance row
     - CBN, 250 fF from XN to VSS in the gain-step cell, which costs 0.4 dB of the lowest in-band gain.
     - ``imbalance`` row; note on high-gain imbalance in ``doc/failures``
   * - 34
     - With the gain step, its benches and the model, the extracted sign-off took 2616 s: Magic's 68 row-end dummies were simulated as full MOS devices, ngspice solved with SPARSE 1.3, and every sweep level, the first too, lasted 0.6 us.
     - CI over 30 minutes
     - The restored netlist leaves out MOS devices with all terminals on one net, the transient decks use KLU, the first level lasts 0.4 us, the high-gain sweep drops -21 dBm, and the low-gain sweep's row comes first among the project rows. P1dB moved less than 0.01 dB.
     - ``p1db``, ``low_p1db`` and ``model_gain`` rows, CI's time; note on the sign-off time in ``doc/failures``
   * - 35
     - Without the dummies the mismatch draws follow the schematic's, and the imbalance (extracted, signoff run of 2026-12-23 22:14 UTC) reads 1.52 dB at typ, 1.5004 dB at slow_cold and 1.65 dB at fast_cold, the low-gain imbalance 1.52 dB at fast_cold, against 1.08 to 1.36 dB with the dummies in. In low gain the solver can also reach a second operating point (4.8 ohm input).
     - misses the imbalance rows; a wrong low-gain state
     - Both rows are met on the third circuit with its coupling networks retuned (row 45). The ac, ac_low and loop-gain decks take gmin=1e-13, a nodeset on VDD and the outputs, and ``noopiter``, with which all 364 mismatch runs at the four corners solved (note on the false operating point of the low-gain sweep). The 4.8 ohm low-gain state is still listed in ``signoff/pending``.
     - ``imbalance`` and ``low_imbalance`` rows; note on the sign-off time in ``doc/failures``
   * - 36
     - A noise current at XP reaches the output exactly as one at IN does, so each load adds Rs times its noise conductance to F - 1 whatever the double feedback does. The second circuit's loads took 1.49 of F - 1 and read 5.82 dB at typ.
     - breaks the noise figure at every corner
     - The loads are rebuilt: rppd carries about three quarters of each node's current (R3 2 and R4 8 bars of 2u x 6u), a small 0.3 um PMOS (2 and 11 units of 5u) keeps the rest, and the tracking reference puts the drop at 0.75 of the loads' overdrive (about 0.37 V). The load terms fell from 1.49 to about 0.45 of F - 1 at typ.
     - ``nf`` row; the noise bench's ``excess_load_m3_900m`` to ``excess_load_m4_1g4`` terms
   * - 37
     - At 400 MHz the 0.13 um load's flicker noise still counts, and a 0.3 um load is 13 to 20 percent quieter per siemens in band.
     - a small error at the band's low edge
     - The loads are 0.3 um long, and the start-up bench's threshold probes follow that length.
     - ``nf`` row at 400 MHz; the load terms
   * - 38
     - The old triode rule kept the loads deep in triode, where they are noisiest, against a loop-gain limit that the PMOS's share of current now bounds.
     - breaks the noise figure
     - Loads at 0.7 to 0.8 of their overdrive, each PMOS carrying 20 to 27 percent of its node's current. The DF loop gain is 0.11 to 0.14 nominal.
     - start-up bench's ``load3_ratio``, ``load4_ratio``, ``load3_share`` and ``load4_share``; ``loop_gain`` row
   * - 39
     - The model's gain row compares a fit with the sweep that it was fitted to, so it reads the fit's own residual and cannot fail.
     - a row that cannot fail
     - Open: the model bench is rebuilt from block runs in the next step of the work, and the finding is listed in ``signoff/pending``.
     - ``model_gain`` row, once rebuilt
   * - 40
     - The model's P1dB sits about 2.7 dB above the transistors' at typ, and no row checks it.
     - a wrong model
     - Open, with row 39.
     - a model P1dB row, once added
   * - 41
     - ``signoff/pribal_core.toml`` listed the undrawn cells, so its gain row could not be judged.
     - an open row for nothing
     - The drawn core is listed alone. The bias generator, the followers and the gain step enter its deck through ``[spice] include`` as schematic fixtures.
     - ``pribal_core`` gain row
   * - 42
     - The tone bench's bias record started 1.2 us before the tone, so ``bias_settled_us`` printed the record's length at every corner.
     - a figure that cannot fail as printed
     - The bias is recorded from the end of the supply ramp, so the real hold time prints.
     - ``tone_bias_settled`` row; known-answer case ``tone_late``
   * - 43
     - The low-gain compression sweep's settling check had been loosened to 0.2 dB.
     - an eased gate
     - 0.05 dB restored, with a dwell of 1.4 to 1.8 us at the three levels nearest compression. Settled, the low-gain P1dB reads 0.7 to 0.8 dB lower than before.
     - ``low_p1db`` row
   * - 44
     - The high-gain sweep stopped at -12 dBm, above slow_cold's P1dB, so a corner that compressed higher gave only a bound.
     - a figure that cannot be read
     - The sweep runs to -9 dBm, and a sweep whose last level is under 1 dB of compression fails its run.
     - ``p1db`` row; known-answer cases of the compression measurement
   * - 45
     - Thirty mismatch samples carry about 0.3 dB of sampling error on the imbalance's mean plus three sigma, so the verdict rode on the draw.
     - a verdict by chance
     - CF4 is two 79 fF units, so XP carries about two fifths of M4's gate, and the loads balance the band edge (rows 53 and 54). Mean plus three sigma on the extracted core reads 0.94 to 1.29 dB with 30 samples (signoff run started 2026-12-25 10:55 UTC) and 0.84 to 1.19 dB with 200 (``make supply``, started 12:04 UTC), so the 30-sample verdict agrees with the 200-sample one within its sampling error. The 1.0 dB aim is listed in ``signoff/pending``.
     - ``imbalance`` row; the 200-sample record in the datasheet
   * - 46
     - The layout script held a row placer, a track router, an order generator and a clearance search, R4's centroid sat off the axis, M3 and M4 used different cells, VGCG was decoupled on one side and the rings were tied at two corners.
     - weak matching and grounding, and a generator
     - ``layout/pribal_core.tcl`` is 401 lines of placements and straight wires. M3 and M4 share one cell in one row (M4 M4 M3 M4 M4 M4 M4 M4 M3 M4 M4), R3 is split around the nine R4 bars, VGCG has a MIM at each end of the cascode row, the rings are strapped at every unit gap and each gate strap is fed from both ends.
     - ``drc``, ``lvs`` and the layout fault in ``signoff/pribal_core.toml``; the layout picture
   * - 47
     - The core rolled off 3 dB across the band, so the followers added 0.53 of F - 1 at 1.4 GHz.
     - breaks the noise figure at the band edge
     - M1 has three units instead of eight, the load PMOS units are 5 um wide, and the core gain at 1.4 GHz rose, so the follower term at 1.4 GHz fell from 0.53 to 0.33 of F - 1 at typ. With CF4 cut (row 45) the core falls 2.1 dB across the band at typ, which stays on ``signoff/pending``.
     - ``nf`` row at 1.4 GHz; the ac bench's ``core_gain_400m_db`` and ``core_gain_1g4_db``
   * - 48
     - At slow_hot the sink sat 30 mV inside triode, and XCM sat 42 mV under its reference.
     - sink noise and the common-mode loop at the low supply
     - M6 is six units of 36u/0.5u, about 60 mV in saturation at slow_hot (scratch operating point). XCM still sits 30 mV under REF at slow_hot, because the VBP clamp holds VBP up there (note on the common-mode floor, listed in ``signoff/pending``).
     - start-up bench's bias points; ``cm_loop`` row
   * - 49
     - A fixed 0.45 V drop would rail VBP at both slow corners with wcs rppd.
     - breaks the common-mode loop at the slow corners
     - The reference holds the drop at 0.75 of the loads' overdrive (0.5 um and 0.3 um divider RT and RB, MR at the loads' length), so the drop is about 0.37 V at every corner and VBP stays at 0.15 V or more at slow_cold.
     - start-up bench's ``vbp_v`` and load ratios at every corner; ``cm_loop`` row
   * - 50
     - At the reachable drop the loads still cost 0.6 to 0.7 of F - 1, and the budget did not close at slow_hot.
     - breaks the noise figure at slow_hot
     - Levers worked in turn and recorded in the noise figure note: the loads, a smaller CG device at 1.33 mA, a CS stage at four times gm1, 5 um load units and a lighter gain-step cell. The extracted figure is 3.95 dB at typ and 4.48 dB at slow_hot (signoff run started 2026-12-24 04:18 UTC).
     - ``nf`` row; the noise bench's terms
   * - 51
     - With rppd carrying most of each load, the gain step's branches must carry two thirds of the current, and rail-driven switches would rail VBP at slow_hot and turn the main PMOS off at fast_cold.
     - breaks the gain step
     - In low gain, branch units whose gates a sequencer joins to VBP let the loop set the branch current, beside fixed units on a slow RC that hold the gain under rectified current, three units on XP and nine on XN. The step is 11.2 to 13.3 dB (signoff run started 2026-12-25 10:55 UTC).
     - the project's gain-step rows; the gainstep bench's settling
   * - 52
     - The 0.45 pF node rule was set for a lower node impedance; at 213 to 240 ohm the node must carry 0.32 to 0.36 pF.
     - breaks gain and noise at 1.4 GHz, or power
     - M1 and the load units were sized down, the XP wiring thinned (102 fF extracted) and CF4 cut to 2 x 79 fF, which takes about three fifths of M4's gate off XP; XP's driving-point capacitance is 0.50 pF at typ and 1.4 GHz (extracted, a current injected at XP in the typ ac deck of the signoff run started 2026-12-25 06:05 UTC), so the rule stays on ``signoff/pending``.
     - ``gain`` row at 1.4 GHz; the ac bench's core gain at both edges; ``power`` row
   * - 53
     - M3's coupling network had its corner inside the band (677 to 896 MHz).
     - departs from the technique
     - RF3 is a 16 um bar, corner 122 to 161 MHz; the loads balance the band edge.
     - ``coupling_corner_m3`` and ``coupling_corner_m4`` rows
   * - 54
     - With M1, M7 and M2 at their estimated gate resistance, the imbalance read 1.60 dB at fast_cold.
     - breaks the imbalance row
     - CF4 grows to 2 x 79 fF, which lifts OUTN; CXN falls to 0.52 pF.
     - ``imbalance`` row
   * - 55
     - At tt, 1.08 V and 85 C the extracted noise figure read 4.52 dB at 1.4 GHz.
     - breaks the noise figure inside the ranges
     - CXN at 0.52 pF returns XN's band-edge gain.
     - ``typ_hot_low`` of ``make crossings``
   * - 56
     - On a stiff supply the imbalance read 1.54 dB at fast_cold over 200 samples.
     - breaks the imbalance row
     - Two CS replica units cut the spread of M2's current.
     - ``make supply``
