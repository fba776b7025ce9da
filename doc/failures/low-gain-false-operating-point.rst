False operating point of the low-gain sweep
===========================================

In the sign-off run started 2026-12-24 04:18 UTC the low-gain compression
sweep gave no P1dB at slow_hot: its first level moved 17 dB between its two
windows. The CI run after it hit the same at typ (13.9 dB).

Cause: the transient's first operating point, not the circuit. Op-only
copies of the deck at typ and slow_hot (extracted core, reltol 1e-3 as in the
sweep, 2026-12-24) ended Newton's iteration from zero on a point with VDD at
1.3 mV, 1.2 A through the fixture's 1 ohm supply resistor, OUTP and OUTN at
-0.73 V and one follower's isolation-box diode at -9.9 V carrying 4e28 A. No
device carries that current; the currents are so large that reltol's
tolerance on them grows with them and the iteration counts as converged. The
point is therefore a false solution of the solver, not a second state that
the circuit could hold.

Trials, op only, each at typ and slow_hot:

.. list-table::
   :header-rows: 1

   * - Change to the deck
     - typ
     - slow_hot
   * - ``.nodeset v(vdd)={vdd}``
     - true point
     - true point
   * - ``gmin=1e-13``
     - true point
     - false point
   * - ``vntol=1e-7``
     - false point
     - true point
   * - ``reltol=1e-4``
     - true point
     - true point

reltol 1e-4 had taken the four corners of the sweep past 36 minutes each,
so the deck keeps reltol 1e-3 and starts Newton with VDD at the supply, as
power-up does. ngspice releases a nodeset before its last iterations, so it
chooses where the search starts and not where it ends.

The ac, ac_low and loop-gain decks lost single mismatch samples to the same
search: 3 of 120 loop-gain runs and 1 of 120 ac runs in the sign-off run
started 2026-12-24 04:18 UTC. A nodeset on VDD cured those, but on the
circuit with the smaller coupling capacitors (note on the high-gain
imbalance) other samples failed in turn, through gmin stepping, source
stepping and the transient operating point alike. With 6.5 um CF4 units, 3
of the 244 ac and loop-gain runs failed with the nodeset on VDD alone, 2 with
no nodeset and none with VDD and the outputs; with the final 7.5 um units
that last start lost 4 of 364 runs, ac_low counted. With ``noopiter``, which skips the first plain Newton solve and
starts at gmin stepping, all 364 runs at the four corners solved, and the
figures of the runs that had solved before moved by 0.006 or less (each run
repeated with ngspice on the folders of ``signoff sim``, 2026-12-24). The
three decks keep the nodeset on VDD and the outputs and take ``noopiter``.

The low-gain state with a 4.8 ohm input that KLU reached in the ac_low deck
(note on the sign-off time) has not been analysed against this; it stays
open.

The model bench's small-signal decks, which had taken the default gmin, went
to NaN at slow_hot under the planted fault with RF3 and RF4 at one hundredth
(CI run before 2026-12-24 06:15 UTC), so the fault check could not judge the
model's band-gain row. They take the ac bench's gmin of 1e-13; with it the
fault read 7.38 dB at slow_hot on the circuit before the coupling networks were retuned
(``signoff sim`` on a patched copy, 2026-12-24), and the row failed as it must.
