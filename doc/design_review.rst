Design review
=============

The plan was reviewed before any circuit was drawn, and again later from the
specification alone. Each row is a failing case worked by hand, what it would
break, what the design does about it, and where this project checks it. Rows
11 to 13 come from the second reading. The rows of the specification named
here run in CI through ``signoff/pribal.toml``, and whatever is still open is
on ``signoff/pending``.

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
     - The common-mode loop replaces the open-loop replica. The rule VBP of at
       least 0.25 V at the slow corners is not met by the first circuit.
     - ``vbp_v`` printed by the startup bench; listed on ``signoff/pending``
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
     - Replaced by swapped common-mode amplifier inputs, caught by the start-up
       transient.
     - not built yet; listed on ``signoff/pending``
   * - 11
     - A five-transistor common-mode amplifier with inputs near VDD cannot pull
       VBP down to 0.25 V at slow_cold.
     - breaks loop gain
     - The amplifier is a current-mirror OTA with an NMOS output mirror, and
       its output reaches about 0.05 V at the slow corners. There XCM still falls
       to 0.70 to 0.77 V (schematic operating point, run by hand at both slow
       corners), now because the loads are too narrow (see the note on the
       slow corners), so the case stays open.
     - ``vbp_v`` printed by the startup bench; ``cm_loop`` and ``loop_gain``
       rows; ``rule-vbp-slow`` on ``signoff/pending``
   * - 12
     - Extraction drops ``rfmode``, so the extracted core loses gate
       resistance and its noise reads low.
     - wrong figure after layout
     - The layout flow must set ``rfmode=1`` on every RF device of the
       extracted netlist, and the noise bench must refuse a netlist without
       it.
     - not built yet; listed on ``signoff/pending``
   * - 13
     - P1dB taken from the gain over V(IN) hides compression at the input,
       because the input resistance moves as the stage compresses.
     - wrong P1dB
     - P1dB divides the differential fundamental by the source EMF. The
       small-signal gain stays referred to V(IN).
     - ``comp_cubic`` known-answer case; compression bench
