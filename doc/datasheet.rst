Pribal datasheet
================

Pribal is a wideband inductorless balun low-noise amplifier on IHP SG13G2 at
1.2 V, for the receiver of a wearable medical telemetry chip. You connect a
50 ohm single-ended antenna path to its input and the RF port of a passive
mixer to its two outputs. It covers 400 MHz to 1.4 GHz, which holds the 450
and 900 MHz ISM bands and the 600 MHz and 1.4 GHz WMTS bands, over 1.08 to
1.32 V and -20 to 85 C. A switched gain step lowers the gain by 11.2 to 13.3 dB (extracted core,
``signoff run signoff/pribal.toml`` started 2026-12-25 10:55 UTC) when a strong
transmitter is near. The table of electrical characteristics below comes from
that run and from a schematic run of the shorter benches, both named above the
table.

Operation
---------

A common-gate (CG) stage matches the 50 ohm source, and a cascoded
common-source (CS) stage with about four times its transconductance inverts
the same input. The two outputs are therefore balanced, and the CG device's
channel noise cancels in their difference. Each output is loaded by rppd
bars that carry about three quarters of its DC current, beside a small
triode PMOS whose gate is driven from the opposite output through a
high-pass RC network (double feedback). This feedback cancels part of the
load conductance and raises the gain without more headroom. Each network
returns the gate to VBP through an 8.3 kohm bar, and its corner lies well
under the band: 124 to 165 MHz for M3's network (CF3 75 fF) and 79 to
105 MHz for M4's (CF4 two 79 fF units), where the phase of the gate over the
driving output falls to 45 degrees. CF4 is small, so OUTP's node carries
only about two fifths of M4's gate. OUTN's node takes four times the rppd
conductance of OUTP's, under the ratio of the two stages' transconductance,
and a 0.52 pF shunt, so the two nodes roll off together toward 1.4 GHz
(design failure notes M3's coupling network with its corner inside the band,
and Imbalance at fast_cold with the estimated gate resistance).
The DF loop gain is 0.036 to 0.057 (mean plus three sigma). These figures are
from the extracted core, ``signoff run signoff/pribal.toml`` started
2026-12-25 10:55 UTC. A slow
common-mode loop holds the loads' mean drop at 0.75 of their overdrive, about
0.37 V, and a start-up path keeps the loads fully on until the bias has
arrived. NMOS source followers, AC-coupled from the core, drive the mixer.

In low gain, PMOS branches in series with rppd join each output, three units
on OUTP's node and nine on OUTN's, with their gates on the common-mode
amplifier's output, so the loop sets the branch current while the common-mode
reference drops to a drop near 0.09 V. A sequencer of the kit's standard cells
with RC delays joins the branch gates to the loop before the reference moves
and releases them after it has returned, and the branches stay off through
the supply ramp. The synthesisable control block ``pribal_gain_control``
synchronises the AGC's request and allows one change in each dwell of 4096
clock cycles (128 us at 32 MHz). It starts in high gain from reset, and its
first change can come only after a full dwell.

.. image:: images/pribal_core_schematic.png
   :width: 640

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - VDD
     - supply
     - 1.2 V nominal, 1.08 to 1.32 V
   * - VSS
     - ground
     - substrate and ground
   * - IN
     - input
     - 50 ohm RF input, near 0.40 V DC at typical; the antenna path must be DC-blocked
   * - IBIAS
     - input
     - 50 uA reference current into the pin
   * - OUTP, OUTN
     - output
     - differential RF output to the mixer RF port, near 0.68 V DC at typical
   * - GAINLOW
     - input
     - logic level from ``gain_low`` of the control block: VSS for high gain, VDD for low gain
   * - clk, rst_n, request_low
     - input
     - control block: 32 MHz reference clock, active-low reset, AGC request for low gain

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - Supply VDD
     - 1.08 to 1.32 V
   * - Supply feed
     - VDD fed through 1 ohm with 100 pF at the pin. Every figure is taken
       so, except where a stiff supply is named
   * - Ambient temperature
     - -20 to 85 C
   * - Reference current IBIAS
     - 50 uA into the pin
   * - Source impedance
     - 50 ohm, DC-blocked
   * - Load at each output
     - mixer RF port: 100 ohm in series with 0.25 pF, plus 50 fF
   * - ESD protection at IN
     - the kit's diodevdd_2kv and diodevss_2kv. The S11 and noise figures
       include this pair. With the 4 kV pair S11 reads -8.13 dB at slow_hot,
       0.13 dB inside the limit (extracted core, the slow_hot ac deck of the
       signoff run started 2026-12-25 06:05 UTC with the pair swapped, outside
       CI)
   * - Control clock
     - 32 MHz
   * - Settling after power-up
     - about 5 us before the first tone (see the tone bench)

The corners named below are typ (tt, 1.2 V, 25 C), slow_hot (ss, 1.08 V,
85 C), slow_cold (ss, 1.08 V, -20 C) and fast_cold (ff, 1.32 V, -20 C). The
slow corners take worst-case resistors and capacitors, the fast one best-case.

Electrical characteristics
--------------------------

.. include:: datasheet_results.rst

In the extracted view, M1, M7 and M2 carry the gate resistance estimated from
their fingers (1.50, 0.90 and 0.45 ohm): each unit is m copies of one finger,
which the kit's model gives 40/m ohm, behind a series resistor that makes up
the estimate. The schematic view
carries the kit's 40 ohm on each schematic unit, 13 ohm on M1, which improves
the match at the band edge, so its S11 figures are optimistic.

Typical curves
--------------

The curves are drawn by ``make datasheet-plots`` (``tools/datasheet_plots.tcl``
with gnuplot) from the data of the sign-off run named above, with the core
extracted.

.. image:: images/gain.png
   :width: 560

Differential gain from IN to OUTP - OUTN in high gain. The shaded band is
400 MHz to 1.4 GHz.

.. image:: images/nf.png
   :width: 560

Noise figure from ``.noise`` on the differential output with a 50 ohm source
at 290 K.

.. image:: images/s11.png
   :width: 560

S11 at the pad, with the kit's diodevdd_2kv and diodevss_2kv pair inside the
port, and M1 at its estimated gate resistance.

.. image:: images/gain_step.png
   :width: 560

Differential gain in high gain (solid) and low gain (dashed).

.. image:: images/compression.png
   :width: 560

Change of the 900 MHz gain from its -40 dBm value against available input
power, in high gain (solid) and low gain (dashed). P1dB is where a curve
crosses the dotted line at -1 dB.

Using the gain step
-------------------

You drive GAINLOW from ``gain_low`` of ``pribal_gain_control`` (the RTL in
``rtl/pribal_gain_control.sv``). Assert ``rst_n`` low at power-up, and the
amplifier starts in high gain. Your AGC then sets ``request_low`` high when a
strong transmitter is present. The block synchronises the request and changes
the gain 2 to 3 clock cycles later, but never within 4096 cycles of reset or of
the last change. A change settles within the time given in the table above,
well inside the dwell, so you can keep using the output while it settles.

Note that in low gain the input compresses near -5 dBm at typ and -3 dBm at
fast_cold, but near -14 to -16 dBm at the slow corners at 1.08 V, lower than
in high gain there (extracted, the table's run). The 900 MHz gain rises by at
most 0.003 dB before it compresses.

The block is hardened with the PDK's stock OpenROAD flow on the slow (1.08 V,
125 C) and fast (1.32 V, -40 C) standard-cell libraries. Its testbench,
reset test and timing are described in the document Gain-step control.

Real-number model
-----------------

``model/pribal.sv`` is a real-number SystemVerilog model for Icarus. It covers
the gain and its high- and low-pass corners, input noise, compression,
imbalance and the gain step, and its parameters are fitted from block
simulations at the same corner by the ``model`` bench. Its gain at 900 MHz
lies within the table's model error of the extracted transistors. The document
Real-number model gives its equations, its limits and the long records (two-tone
intermodulation and gain against power across the band), which run on it
with ``make model-records``.

Layout
------

.. image:: images/pribal_core_layout.png
   :width: 480

The core (``pribal_core``) is drawn in Magic by ``layout/pribal_core.tcl``:
158.6 um by 178.7 um, with zero DRC errors and an LVS match. The script places
every group at written coordinates and joins it with straight wires. The loads
share one PMOS cell in one row, with M3's two units on the centroid of M4's
eleven, and R3's two bars stand at the ends of R4's eight, whose centre slot
is left empty. RF3 and the two RF4 bars are one 16 um bar each, side by side
over the gate buses. The CG and CS devices
are interleaved units with dummies, the sink mirror is common-centroid, VGCG
is decoupled at both ends of the cascode row, and every guard ring is strapped
to its bus at each unit gap. The bias generator, the followers and the gain
step are still schematics.

Noise budget
------------

The noise bench splits F - 1 term by term at 900 MHz and 1.4 GHz, on the
extracted core as on the schematic. The table holds the extracted core's terms
(``signoff run signoff/pribal.toml``, started 2026-12-25 10:55 UTC).

.. list-table::
   :header-rows: 1

   * - Term
     - typ, 900 MHz
     - typ, 1.4 GHz
     - slow_hot, 900 MHz
     - slow_hot, 1.4 GHz
   * - XP load, M3 and R3
     - 0.30
     - 0.30
     - 0.33
     - 0.33
   * - XN load, M4 and R4
     - 0.10
     - 0.12
     - 0.12
     - 0.14
   * - CS channel, gate and substrate
     - 0.23
     - 0.25
     - 0.28
     - 0.31
   * - Sink M6 and R6
     - 0.36
     - 0.36
     - 0.37
     - 0.37
   * - Followers and their sinks
     - 0.17
     - 0.31
     - 0.23
     - 0.45
   * - CG residue, cascode and the rest
     - 0.08
     - 0.10
     - 0.10
     - 0.13

The sink and the followers at the band edge are the terms furthest over
Pribal architecture's budget. The noise figure is 3.86 dB at typ and 4.36 dB
at slow_hot, 0.14 dB under the limit there. On the schematic view it reads
4.47 dB at slow_hot (the table's schematic run).

Known limitations
-----------------

- The imbalance figures hold with VDD fed through 1 ohm with 100 pF at the
  pin. In high gain, mean plus three sigma of 30 samples reads 0.94 to
  1.29 dB over the corners (the table's run). With 200 samples it reads
  0.84 dB at typ, 1.15 dB at slow_hot, 1.18 dB at slow_cold and 1.19 dB at
  fast_cold through that feed, and 0.77, 1.10, 1.10 and 1.33 dB with VDD
  driven straight from the source, within the specification's 1.5 dB on both
  supplies but over the 1.0 dB that the work aims at (extracted core, ``make
  supply JOBS=8``, started 2026-12-25 12:04 UTC, outside CI). Without mismatch, OUTP
  sits 0.61 dB over OUTN at 400 MHz at fast_cold (0.73 dB on the stiff
  supply), and OUTN up to 0.67 dB over OUTP at 1.4 GHz at slow_hot.
- In low gain the imbalance fails the project's 1.5 dB with a stiff supply:
  mean plus three sigma of 30 samples reads 1.68 dB at typ, 1.59 dB at slow_hot,
  1.45 dB at slow_cold and 1.78 dB at fast_cold, against 1.04 to 1.31 dB
  through the fixture's feed (the same run). Without mismatch the stiff
  supply raises the low-gain imbalance by 0.30 to 0.40 dB, against 0.05 to
  0.12 dB in high gain, and the circuit does not yet meet it.
- On the schematic view the high-gain imbalance reads 1.62 dB at fast_cold
  (30 samples, the table's schematic run), over the specification's 1.5 dB,
  which is held after extraction. The schematic carries the kit's 40 ohm of
  gate resistance on each RF unit and estimated wire loads in place of the
  drawn ones.
- The noise figure at slow_hot is 0.14 dB under its limit on the extracted
  core and 0.03 dB under it on the schematic view (the table's runs).
- The low-gain P1dB misses the project's -13 dBm at slow_hot (-13.98 dBm)
  and slow_cold (-15.48 dBm). At those corners the sweep's -6 dBm level is
  already 1.7 to 2.0 dB down, so the figure is read between its -25 and
  -6 dBm levels.
- The low-gain compression sweep's first operating point had landed on a
  false solution of the solver (VDD near 1 mV, with currents no device can
  carry) at typ and slow_hot; the deck now starts the search with VDD at the
  supply and skips the plain Newton solve (design failure note False
  operating point of the low-gain sweep).
  A low-gain state with a 4.8 ohm input that KLU once reached in the
  low-gain AC deck has not been analysed; whether power-up or a gain change
  can reach it is open.
- The crossings outside CI (``make crossings``, started 2026-12-25 12:08 UTC)
  miss the power row at 1.32 V and -20 C (12.9 mW with slow devices and
  14.0 mW with fast ones, schematic). At 1.08 V and 85 C with bcs passives the noise figure
  reads 4.56 dB with fast devices and 4.58 dB with slow ones on the extracted
  core, and 4.69 and 4.70 dB on the schematic. With slow devices at 1.32 V
  and -20 C the start-up relaxation reads 59 mV against the project's 50 mV,
  and with fast devices and wcs passives there the gain-step glitch reads
  12.6 mV against the project's 10 mV (schematic).
- At the slow corners the VBP clamp holds VBP above the value the loads want,
  so XCM sits 50 mV under its reference at slow_hot and 35 mV at slow_cold,
  the common-mode loop's DC gain is 0.2 dB at slow_hot and 3.0 dB at
  slow_cold, and VBP sits 3 mV over its 0.15 V row at slow_cold (extracted;
  the XCM offsets from the ac bench's operating point, the rest from the
  table's run).
- The stretch rows (3.5 dB noise figure at typ, -10 dB S11 at the worst
  corner) are missed.
- The bias generator, the followers and the gain step have no layout yet, and
  the design rules of the DF core that are not met are listed in
  ``signoff/pending``.
