Cross-coupled loads relax during the supply ramp
================================================

The first circuit relaxed rail to rail as an astable pair for about 13
cycles near 75 MHz just after the supply ramp (2.0 V peak-to-peak at
XP - XN, typical), and never settled at slow_hot.

Cause: a DF loop gain near 0.5 at the operating point, above one while the
loads passed through saturation during the ramp, with the common-mode
amplifier lifting VBP before the branch currents had arrived.

Fix: the second operating point keeps the DF loop gain under 0.31 at every
corner, and a start-up path holds VBP at VSS until VGCG has arrived. CSU
lifts SU with the ramp, PSU holds it, and NSU pulls it down once VGCG is
near its final value, which releases MSU. The largest XP - XN swing in any
50 ns window after VDD reaches 90 percent fell from 2005 mV to 21 to 51 mV
(startup bench, schematic, 2026-12-23), a slow settling rather than a
relaxation. The transient benches no longer need ``cshunt``. They keep a
0.2 ns step limit, because ngspice stops on timestep too small near the
end of the ramp without it.
