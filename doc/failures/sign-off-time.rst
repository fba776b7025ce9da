Sign-off over CI's time
=======================

With the gain step, its benches and the model in place, ``signoff run
signoff/pribal.toml`` took 2616 s (2026-12-23, 8 cores, a schematic run on two
of them at the same time): 1968 s of specification rows and 647 s of planted
faults, which with the core's configuration and the tests put CI over its 30
minutes. The longest runs were the two compression sweeps (762 to 1113 s a
corner in high gain, 851 to 1010 s in low gain) and the model bench (419 to
598 s a corner, most of it its short compression run). Under the fault on Rf3
and Rf4 the model bench ran its four corners in two rounds of about 300 s.

Causes, each measured by ngspice on a copy of the extracted typ deck of the
high-gain sweep cut to two levels:

- Magic extracts the 68 dummies at the ends of the core's rows as MOS devices
  with all four terminals on one net. They carry no current and load no node,
  but each is a full PSP evaluation: they were 68 of the core's 111 MOS
  devices. Leaving them out took the run from 61 to 45 s with the same level
  gains (within 0.00003 dB).
- ngspice 45 solves with SPARSE 1.3 unless told otherwise. KLU took the run
  from 81 to 63 s with the same level gains (within 0.0003 dB). The kit's own
  start-up file notes that KLU does not suit every analysis, and KLU breaks
  ``.noise`` here, so only the transient decks ask for it.
- The high-gain sweep held six levels and the low-gain sweep five, each for
  0.6 us, the first too, although the first starts from the operating point
  with a small tone.
- signoff started the runs in the order of the rows, and the low-gain sweep's
  row came late among the project rows, so its runs began after 956 s.

Fix: ``layout/restore_rfmode.tcl`` leaves out MOS devices whose terminals are
all on one net (the match and the capacitance check of ``signoff run
signoff/pribal_core.toml`` still pass); the tone, start-up, compression,
gain-step and model transients use KLU; the first level of each sweep lasts
0.4 us; the high-gain sweep drops its -21 dBm level (P1dB reads -12.4 to
-17.4 dBm, so -18 to -12 dBm bracket it and -25 dBm guards below); and the
low-gain sweep's row comes first among the project rows. The high-gain sweep
then took 331 s at typ and 541 s at slow_cold, and the low-gain sweep 498 s and
608 s (``signoff sim signoff/pribal.toml compression compression_low --corner
typ,slow_cold -j 4``, 2026-12-23), with P1dB within 0.01 dB of the earlier
sweeps: -16.05 and -12.35 dBm in high gain, -0.82 and -3.54 dBm in low gain.
The specification rows of ``signoff run signoff/pribal.toml`` then took 1081 s
on 8 cores (started 2026-12-23 22:14 UTC); the low-gain sweep still starts
after the runs of the locked rows, at 385 to 492 s, and ends the phase.

Leaving out the dummies moved every later instance's mismatch draw, so the 30
samples of each corner are new draws, and they now follow the schematic's,
which has no dummies. In the first sign-off run on them (``signoff run
signoff/pribal.toml -j 6``, 2026-12-23) the operating point of one ac sample
(fast_cold, seed 12) went to NaN through gmin and source stepping, which voided
the imbalance row. A gmin of 1e-14 in the ac deck solves that sample, and the
other 123 ac runs gave the same figures within 1e-5. KLU solved it too, but in
the ac_low deck at typ it settled in low gain on a state with a 4.8 ohm input
and a 40 dB step, so the AC decks keep SPARSE 1.3.

On the new draws the imbalance reads 1.52 dB at typ, 1.5004 dB at slow_cold and
1.65 dB at fast_cold
(mean plus three sigma of 30 samples), and the low-gain imbalance 1.52 dB at
fast_cold, over their 1.5 dB limits; the schematic reads 1.53 and 1.69 dB in
high gain and 1.50 dB in low gain. The netlist with dummies had read 1.08 to
1.36 dB (signoff run started 2026-12-23 19:08 UTC). Both rows are therefore marginal on the draw and are listed as
unmet. That the solver can reach a second operating point in low gain is a
fault of the circuit, not of the benches; the gain-step transient reaches the
working one from high gain, and the fault is listed as open
(``low-gain-second-state``).
