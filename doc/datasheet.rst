Pribal datasheet
================

Pribal is a wideband inductorless balun low-noise amplifier on IHP SG13G2 at
1.2 V, for the receiver of a wearable medical telemetry chip. You connect a
50 ohm single-ended antenna path to its input and the RF port of a passive
mixer to its two outputs. It covers 400 MHz to 1.4 GHz, which holds the 450
and 900 MHz ISM bands and the 600 MHz and 1.4 GHz WMTS bands, over 1.08 to
1.32 V and -20 to 85 C. A switched gain step lowers the gain by 10.6 to 11.9 dB (extracted, the
table's run)
when a strong transmitter is near.

Operation
---------

A common-gate (CG) stage matches the 50 ohm source, and a cascoded
common-source (CS) stage with about 2.35 times its transconductance inverts
the same input. The two outputs are therefore balanced, and the CG device's
channel noise cancels in their difference. Each output is loaded by a triode
PMOS, with an rppd bar beside it, whose gate is driven from the opposite
output through a high-pass RC network (double feedback). This feedback
cancels part of the load conductance and raises the gain without more
headroom. A slow common-mode loop holds the loads' mean drop at a fixed
fraction of their overdrive, and a start-up path keeps the loads fully on
until the bias has arrived. NMOS source followers, AC-coupled from the core,
drive the mixer.

In low gain a branch of PMOS switches in series with rppd turns on beside
each load, and the common-mode reference drops with it. Both move through
matched RC networks with a time constant near 4 us, so the loads and the
branches hand the current over smoothly. The synthesisable control block
``pribal_gain_control`` synchronises the AGC's request and allows one change
in each dwell of 4096 clock cycles (128 us at 32 MHz). It starts in high gain
from reset, and its first change can come only after a full dwell.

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
   * - Ambient temperature
     - -20 to 85 C
   * - Reference current IBIAS
     - 50 uA into the pin
   * - Source impedance
     - 50 ohm, DC-blocked
   * - Load at each output
     - mixer RF port: 100 ohm in series with 0.25 pF, plus 50 fF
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

S11 at the pad, with the ESD pair inside the port.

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

Note that in low gain the 900 MHz gain first rises by up to 1.3 dB (extracted,
the table's run, at typ) as the
input grows, because the common-mode loop is about ten times slower there and
the loads' mean drop grows under a strong signal. Your AGC should allow for
this before the gain compresses near 0 dBm.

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
158.6 um by 201.5 um, with zero DRC errors and an LVS match. The two loads and
their coupling networks are mirrored about the centre line, the CG and CS
devices are interdigitated units with dummies, and the sink mirror is
common-centroid. The bias generator, the followers and the gain step are still
schematics.

Known limitations
-----------------

- The noise figure misses the specification's 4.5 dB at every corner (see the
  table). The triode loads and the sink are its largest terms, and the design
  failure note Noise figure above the specification records three attempts.
- The imbalance between the outputs is marginal under mismatch: mean plus
  three sigma of 30 samples misses the 1.5 dB limit at typ, slow_cold (by
  0.0004 dB) and fast_cold in high gain and at fast_cold in low gain on the
  draws of the table (extracted and schematic alike), and met it at every
  corner on an earlier extracted netlist that held the layout's dummies (1.08
  to 1.36 dB, signoff run started 2026-12-23 19:08 UTC). The design failure note
  Sign-off over CI's time gives both.
- In low gain the DC solution is not unique: a solver can reach a second
  operating point with a collapsed input stage. The gain-step transient reaches
  the working one; whether power-up or a gain change can leave the circuit in
  the other has not been analysed.
- The stretch rows (3.5 dB noise figure at typ, -10 dB S11 at the worst
  corner) are missed.
- The gain step is 10.6 to 11.9 dB (extracted, the table's run) rather than
  the planned 12 dB, because the
  common-mode amplifier's input range stops the low-gain drop near
  VDD - 0.1 V.
- In low gain the 900 MHz gain rises by up to 1.3 dB before it compresses
  (extracted, the table's run).
- The bias generator, the followers and the gain step have no layout yet, and
  the design rules of the DF core that are not met are listed in
  ``signoff/pending``.
