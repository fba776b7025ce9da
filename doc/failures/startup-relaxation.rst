Cross-coupled loads relax during the supply ramp
================================================

During the 1 us supply ramp the common-mode amplifier raises VBP while the
branch currents are still small. When the currents arrive, M3 cannot carry the
CG current, XP collapses, and the RC-coupled loads swing rail to rail as an
astable pair for about 0.6 us before the common-mode loop pulls VBP back down
(typical corner, a start-up transient run by hand with a 0.2 ns step). In ngspice the edges of this relaxation stopped the tone and start-up
transients with "timestep too small".

Cause: at low supply the amplifier drives VBP from an XCM that sits above its
reference, and its loop is too slow to follow the ramp. Once a load leaves
triode, the large-signal loop gain of the cross pair exceeds one.

Fix so far: the benches add ``cshunt=1e-16`` and a 0.2 ns step limit, and the
start-up bench judges only the last microsecond, where the circuit has settled
at typical and fast_cold. At slow_hot the relaxation never stops (1276 mV
peak-to-peak in the last microsecond, schematic, ``signoff run
signoff/pribal.toml``, 2026-12-23), and at slow_cold ngspice still stops
on a timestep, because there the loads cannot hold triode at all (see the
note on the slow corners). The circuit itself is not fixed yet: a start-up
clamp that holds VBP low until the bias has settled is the next change to
try.
