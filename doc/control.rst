Gain-step control
=================

``pribal_gain_control`` decides when the LNA switches between high and low gain. It is a
small synthesisable SystemVerilog block (``rtl/pribal_gain_control.sv``) clocked by the
receiver's 32 MHz reference clock. The AGC's request passes through two flip-flops, and the
gain then follows the synchronised request, but never more often than once in a dwell of
``DWELL_CYCLES`` clock cycles (4096 by default, 128 us). A transmitter that sits at the AGC
threshold therefore cannot make the gain chatter, and every change has time to settle before
the next one.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ``clk``
     - input
     - receiver reference clock, 32 MHz (31.25 ns)
   * - ``rst_n``
     - input
     - active-low asynchronous reset, which selects high gain
   * - ``request_low``
     - input
     - AGC request for low gain, asynchronous to ``clk``
   * - ``gain_low``
     - output
     - high in low gain, drives the switched-branch buffer and the common-mode reference switch

The parameter ``DWELL_CYCLES`` sets the dwell. The product uses the default of 4096, and the
testbench also runs a short dwell of 16 cycles.

Operation
---------

The dwell counter counts down to zero and holds there. The gain can change only on a rising
edge where the counter is zero and the synchronised request differs from ``gain_low``. The
change reloads the counter with ``DWELL_CYCLES - 1``, so two changes are always at least
``DWELL_CYCLES`` cycles apart. A request that changes while the dwell is still running waits
for it to run out, and a request that returns to its old value before then is never served.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - Latency from ``request_low`` to ``gain_low``, dwell over
     - 2 to 3 clock cycles (62.5 to 93.8 ns)
   * - Shortest time between two changes
     - ``DWELL_CYCLES`` cycles (128 us)
   * - Earliest change after reset is released
     - on the ``DWELL_CYCLES``-th rising edge (about 128 us)

Reset
-----

Reset puts ``gain_low`` low (high gain) at once, without a clock, and loads the dwell counter
full. "Full" means that the whole dwell is still to run, so the first change can come only a
full dwell after reset is released, and no change lands inside the start-up of the bias and
common-mode loops. A request that is already present at reset is served once that dwell is
over.

Note that with an even ``DWELL_CYCLES``, such as 4096, the release of ``rst_n`` is safe even
when it is not synchronous to ``clk``. On the first edge after release only the first
synchroniser flop and the least significant bit of the counter can change, and ``gain_low``
cannot change before the counter reaches zero.

Verification
------------

You run both testbenches with ``make control`` or through signoff::

    signoff sim signoff/pribal.toml control --corner typ --out build/control/sim

``benches/control.tcl`` compiles each testbench with Icarus (``iverilog -g2012``) at dwells of
4096 and 16 cycles, runs it, and prints ``failures`` and ``reset_unknowns``. A compile error, a
crash or a missing summary line makes it exit with an error and print no figure.

``benches/control_tb.sv`` compares ``gain_low`` on every falling clock edge with a reference
model that counts the edges since the last change. It also checks that changes are at least a
dwell apart, and that a request which has been stable for three edges is served once the dwell
is over. Its stimulus covers a request held through reset, requests that toggle faster than
the dwell (down to every four cycles), slower than the dwell, within one cycle of it, pulses
shorter than a cycle, and reset asserted in low gain. Request edges are placed away from both
clock edges to avoid races with the sampling in the model.

``benches/control_reset_tb.sv`` asserts reset with the clock stopped and ``request_low``
unknown, runs the clock in reset with the request floating, and counts every sample of
``gain_low`` that is ``x`` or ``z`` from then on, through two releases.

.. list-table::
   :header-rows: 1

   * - Testbench
     - Dwell (cycles)
     - Checks or samples
     - Gain changes
     - Result
   * - control_tb
     - 4096
     - 390,722
     - 56
     - 0 failures
   * - control_tb
     - 16
     - 1,823
     - 52
     - 0 failures
   * - control_reset_tb
     - 4096
     - 16,434
     - ``-``
     - 0 unknowns
   * - control_reset_tb
     - 16
     - 114
     - ``-``
     - 0 unknowns

These figures come from ``signoff sim signoff/pribal.toml control --corner typ`` on
2026-12-23, which took about 3 s.

The planted fault ``dwell_not_cleared`` (``tests/faults/dwell_not_cleared.patch``) removes the
reload of the counter on a change. The patched block then follows every request within the
synchroniser latency, and the same bench reported 56,272 failures.

Physical flow
-------------

``flow/control_flow.tcl`` (``make control-flow``) hardens the block with the kit's stock
OpenROAD flow (ORFS, platform ihp-sg13g2) in ``build/control/flow``, or in the signoff run
folder. It deletes that folder first, because the flow skips every step whose result is
already present. The flow repairs timing at both the slow (1.08 V, 125 C) and fast (1.32 V,
-40 C) standard-cell corners. The script then loads the routed ``6_final.odb`` with its
extracted SPEF, once with each library alone, and prints the worst setup and hold slack over
both. It also prints the violations left by detailed routing (DRC errors and antenna nets).

The constraints are in ``flow/pribal_gain_control.sdc``. The clock has a period of 31.25 ns,
with 0.2 ns of setup and 0.05 ns of hold uncertainty and a derate of 5 percent on both early
and late paths. ``rst_n`` and ``gain_low`` take 20 percent of the period outside the block.
``request_low`` is asynchronous, so its path to the first synchroniser flop is bounded at
5 ns and has no hold check. That bound gives the worst setup slack. Register and reset paths
have more than 23 ns.

.. list-table::
   :header-rows: 1

   * - Library
     - Setup slack (ns)
     - Hold slack (ns)
   * - slow, 1.08 V, 125 C
     - 4.715
     - 0.384
   * - fast, 1.32 V, -40 C
     - 4.885
     - 0.132

The routed block has 79 cells (15 flip-flops) in 1,426 um2, on a die of 11,500 um2 that is set
mostly by the flow's power ring. Detailed routing left no violations. These results come
from ``signoff sim signoff/pribal.toml control_flow --corner typ`` on 2026-12-23, which took
about 50 s.

The flow's ``make lvs`` fails as installed, so it is not run.
