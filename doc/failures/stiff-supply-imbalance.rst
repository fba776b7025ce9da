Imbalance on a stiff supply
===========================

With VDD driven straight from the source, the high-gain imbalance read mean
plus three sigma of 1.54 dB at fast_cold over 200 mismatch samples, against
the specification's 1.5 dB. Through the fixture's 1 ohm with 100 pF it read
1.39 dB, and every bench had that feed (``signoff sim benches/supply.toml ac
ac_stiff --samples 200 -j 6``, extracted core, started 2026-12-25 10:40 UTC).
Without mismatch, OUTP sat 0.73 dB over OUTN at 400 MHz on the stiff supply and
0.61 dB through the fixture.

Cause: the CS stage draws about four times the CG stage's signal current
through the loads, in the opposite phase, so the two do not cancel in VDD and
the core draws about 26 mA per volt of source EMF from VDD at 400 MHz. Each
output is tied to VDD through its load, and a ripple on VDD reaches OUTP and
OUTN in phase, at 0.78 and 0.83 of its size. The 1 ohm therefore adds a
common-mode part that lowers one output and raises the other. It moved the
imbalance by 0.05 to 0.12 dB at the four corners, and it helped at fast_cold
only. These transfers come from a copy of the fast_cold ac deck with the AC
source moved from the antenna to the supply, run outside signoff.
The loads had been balanced with that feed in place, and the spread under
mismatch left no room for it. Runs with mismatch on one group of devices at a
time (copies of the signoff decks with ``mm_ok=0`` on every other device, 20
samples, fast_cold, stiff supply) put most of the spread in the CS
replica, M2R and M7R: sigma 0.17 dB of the whole 0.26 dB. Its one 32 um
device sets the current of M2's 640 um, so its threshold mismatch moves the
CS transconductance against the CG one. The other groups read 0.06 dB or
less. Splitting the replica into single fingers of the same total width left
the spread as it was, because its threshold mismatch follows the area, not the
number of instances.

Fix: the replica and its feed are two units each, P2 2 x 52 um, M7R 2 x 16 um
and M2R 2 x 32 um, at the same current density, so M2's current is
unchanged and the replica takes 0.26 mA more from VDD. Without mismatch, every
figure of the ac deck is as it was. The power row reads 11.57 mW at typ
(signoff run started 2026-12-25 10:55 UTC), and the crossings that already
missed it at 1.32 V and -20 C rise from 12.53 to 12.88 mW with slow devices and
from 13.67 to 14.05 mW with fast ones, about 3 percent (``make crossings``,
started 2026-12-25 12:08 UTC). Mean plus three sigma over 200 samples,
extracted core, with one replica unit from the run above and with two from
``make supply JOBS=8`` (started 2026-12-25 12:04 UTC):

.. list-table::
   :header-rows: 1

   * - Supply
     - Circuit
     - typ (dB)
     - slow_hot (dB)
     - slow_cold (dB)
     - fast_cold (dB)
   * - fixture, 1 ohm with 100 pF
     - one replica unit
     - 1.03
     - 1.37
     - 1.34
     - 1.39
   * - stiff
     - one replica unit
     - 0.99
     - 1.32
     - 1.26
     - 1.54
   * - fixture, 1 ohm with 100 pF
     - two replica units
     - 0.84
     - 1.15
     - 1.18
     - 1.19
   * - stiff
     - two replica units
     - 0.77
     - 1.10
     - 1.10
     - 1.33

The two-unit replica was the first attempt, so no other attempt is recorded.
The stiff-supply row stays in ``benches/supply.toml``, run by ``make
supply`` outside CI.

In low gain the stiff supply raises the imbalance by 0.30 to 0.40 dB
without mismatch. Mean plus three sigma of 30 samples on the stiff supply
misses the project's 1.5 dB at typ, slow_hot and fast_cold with either
replica (1.68, 1.59 and 1.78 dB with two units, same run; 1.65, 1.58 and
1.76 dB with one, ``signoff sim benches/supply.toml ac_low ac_low_stiff
--samples 30 -j 8``, started 2026-12-25 10:54 UTC), and is listed in
``signoff/pending``.

On the schematic view, whose RF units carry the kit's 40 ohm of gate
resistance and estimated wire loads, the 30-sample imbalance row read
1.62 dB at fast_cold with the two-unit replica (``signoff sim
signoff/pribal.toml`` with the ten analog benches, ``--schematic``, started
2026-12-25 10:55 UTC), against 1.45 dB with one unit (the same command,
started 2026-12-25 05:41 UTC). The
added instances move every later mismatch draw, so the 30 samples are new
draws. With 200 samples the schematic view reads 1.40 dB through the
fixture's feed and 1.51 dB on the stiff supply at fast_cold (started
2026-12-25 11:22 UTC). The specification holds the row after extraction, where
it is met, and the schematic figure is listed in ``signoff/pending``.
