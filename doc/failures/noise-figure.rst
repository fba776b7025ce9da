Noise figure far above budget
=============================

The first circuit reads a noise figure of 6.7 dB at 900 MHz and 7.1 dB at the
band edge at typical, against the specification's 4.5 dB (schematic,
``signoff sim signoff/pribal.toml noise --corner typ --samples 0``).

Cause: a contribution breakdown from ``.noise`` at 900 MHz, run by hand on an
earlier draft of the circuit, gave excess noise factors of about 1.2 for M3, 1.1 for M2 (half of it gate and bulk
resistance), 0.9 for the sink M6, 0.5 for M4 and 0.4 for the followers and
their sinks. The triode loads dominate because their channel noise, gamma
times (gds + gm), is referred to the input through gm1 squared, and gm1 is
only about 20 mS at 1.36 mA.

Fix so far: none that closes the row. On the same draft, 1 um fingers on M2
and a longer, narrower sink each moved the figure by 0.3 dB or less. The row stays on
``signoff/pending``; the next step is more CG current with a larger load drop,
which lowers the load conductance for the same gm1.
