Real-number model
=================

``model/pribal.sv`` is a real-number SystemVerilog model of the whole amplifier for Icarus
(``iverilog -g2012``). It runs in time on a fixed sample period and takes its parameters from
block simulations of the transistors at the same corner, so the records that are too long for
CI can run on it. The model is written as the small-signal equations of the circuit:

.. math::

   H(s) = G \cdot \frac{s + \omega_{cin}/(1+n)}{s + \omega_{cin}}
          \cdot \frac{s + \omega_{df}}{s + \omega_{df}/(1-L)}
          \cdot \frac{1}{1 + s/\omega_{core}}
          \cdot \frac{s}{s + \omega_{fol}}
          \cdot \frac{1}{1 + s/\omega_{port}}

The first factor is the CS path, which joins the CG path through CIN and RCS and carries n times
its transconductance above that corner. The second is the double-feedback boost 1/(1-L), which
the Rf Cf networks switch in above their corner. The core output pole, the follower coupling and
the pole of the mixer port follow. A Rapp limiter sits on the differential core output, after
the gain G and ahead of the output pole. White input noise is added at IN from a seeded
``$dist_normal``. The differential output is split into OUTP and OUTN with the fitted amplitude
ratio, and the lagging output passes a first-order allpass that gives the fitted phase error.

Each factor is a first-order section turned into a digital filter by the bilinear transform,
prewarped so that 900 MHz maps exactly. With the 10 ps sample period the response elsewhere in
the band is within 0.01 dB of the equation. The function ``gain_db(freq, low)`` of the module
gives the same equation's small-signal gain at any frequency.

Ports and parameters
--------------------

.. list-table::
   :header-rows: 1

   * - Port
     - Type
     - Description
   * - ``in``
     - input real
     - voltage at the pad IN, in volts
   * - ``gainlow``
     - input logic
     - 1 selects low gain, 0 high gain
   * - ``outp``, ``outn``
     - output real
     - voltages at OUTP and OUTN about their DC level, in volts

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
     - Fitted from
   * - ``gain_high_db``
     - G in high gain, dB
     - IN to XP - XN and XP - XN to OUTP - OUTN, high-gain AC
   * - ``gain_low_db``
     - G in low gain, dB
     - the step at 900 MHz between the two AC runs
   * - ``cin_hz``
     - CIN and RCS corner
     - G2 / IN, as a first-order high-pass
   * - ``cs_ratio``
     - n
     - the design value, 2
   * - ``df_hz``
     - Rf Cf corner
     - G4 / XP, as a first-order high-pass
   * - ``df_loop``
     - L, the depth of the DF shelf
     - IN to XP - XN from 1 MHz up
   * - ``core_pole_hz``
     - output pole of the core
     - IN to XP - XN
   * - ``follower_hz``, ``port_pole_hz``
     - follower coupling corner and mixer port pole
     - XP - XN to OUTP - OUTN
   * - ``noise_v_rthz``
     - input-referred noise at IN, V/rtHz
     - ``.noise`` at 900 MHz, times the IN to source ratio
   * - ``saturation_v``, ``smoothness``
     - Rapp limiter
     - gain drops of the short compression run
   * - ``imbalance_db``, ``phase_error_deg``
     - OUTP against OUTN
     - high-gain AC at 900 MHz
   * - ``input_divider``
     - IN over the source EMF
     - high-gain AC at 900 MHz

The fit weighs the band 25 times the rest of the sweep, and leaves out what lies above 2.8 GHz.
Below 1 MHz the bias filters on VBCS and VBP take part in the response, so the low-frequency
shelves are equivalents and n stays at its design value. The fitted corners are therefore a
guide to where the networks sit, not a measurement of their components.

Model bench
-----------

The ``model`` bench of ``signoff/pribal.toml`` runs ``benches/model.tcl`` once for each
corner. It copies the plain decks ``benches/model_ac.spice`` and
``benches/model_compression.spice`` into the run folder beside the corner's header and cells,
and runs ngspice on one thread:

- an AC sweep from 100 kHz to 10 GHz in high gain (GAINLOW at VSS), with ``.noise`` on the
  differential output referred to the source;
- the same AC sweep in low gain (GAINLOW at VDD), in the same run from the high-gain
  operating point, as the low-gain ac bench does;
- a transient with a 900 MHz tone held at -40, -20, -15 and -10 dBm available power, for
  0.15 us at the first level and 0.3 us at the others, with 25 ps steps.

It then fits the parameters, writes them to ``pribal_fit.svh`` in the run folder, compiles
the model and ``model/pribal_tb.sv``, and measures tones through the model. The figures are:

.. list-table::
   :header-rows: 1

   * - Figure
     - Source
     - Description
   * - ``gain_error_db``
     - model and transistors
     - \|model gain - transistor gain\| at 900 MHz, the model's from a -60 dBm tone
   * - ``gain_min_db``
     - model
     - lowest tone gain at 11 points from 400 MHz to 1.4 GHz
   * - ``gain_900m_db``, ``block_gain_900m_db``
     - model, transistors
     - gain at 900 MHz
   * - ``block_gain_min_db``
     - transistors
     - lowest gain of the high-gain AC across the band
   * - ``step_db``, ``block_step_db``
     - model, transistors
     - high-gain minus low-gain gain at 900 MHz
   * - ``p1db_dbm``
     - model
     - input P1dB at 900 MHz from tones in 2 dB steps against a -40 dBm tone
   * - ``fit_p1db_dbm``
     - fit
     - P1dB of the limiter fitted to the transient's levels
   * - ``block_p1db_dbm``
     - transistors
     - P1dB interpolated between the transient's levels
   * - ``compression_fit_db``
     - fit
     - rms error of the fitted limiter at the transient's levels
   * - ``nf_900m_db``, ``block_nf_900m_db``
     - model, transistors
     - noise figure at 900 MHz
   * - ``fit_error_db``
     - fit
     - largest error of the fitted equation against the transistors across the band
   * - ``df_corner_mhz``, ``core_pole_ghz``
     - fit
     - fitted DF corner and core pole

The rows ``model_gain`` (at most 0.5 dB, the specification's) and ``model_band_gain`` (at
least 15 dB, the project's) are judged at every corner. The bench exits non-zero when a
simulation fails, a record is missing or unreadable, or a figure cannot be computed.

To run it at one corner while you work, use::

    signoff sim signoff/pribal.toml model --corner typ --out build/model/sim -j 2

Results
-------

The table gives the figures of ``signoff sim signoff/pribal.toml model --corner CORNER
--out build/model/sim/CORNER -j 2``, run on 2026-12-23 with the drawn core extracted and the
other cells as schematics. The transistors' P1dB is interpolated between the transient's
levels. The run times were taken with other simulations sharing the machine, and before the
transient asked for the KLU solver and the extracted core lost its row-end dummies (see the design failure
note Sign-off over CI's time), which together cut a transient's time by about 45 percent at
the same level gains.

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow_cold
   * - ``gain_error_db``
     - 0.017
     - 0.002
   * - ``gain_900m_db``, model / transistors
     - 18.05 / 18.06
     - 20.59 / 20.59
   * - ``gain_min_db``, model / transistors
     - 16.20 / 16.14
     - 17.85 / 17.77
   * - ``step_db``, model / transistors
     - 10.99 / 10.99
     - 11.18 / 11.18
   * - ``p1db_dbm`` / ``fit_p1db_dbm`` / ``block_p1db_dbm``
     - -14.2 / -14.2 / -16.8
     - -14.3 / -14.3 / -14.3
   * - ``compression_fit_db``
     - 0.23
     - 0.11
   * - ``nf_900m_db``, model / transistors
     - 5.35 / 5.45
     - 4.50 / 4.59
   * - ``fit_error_db``
     - 0.059
     - 0.068
   * - Run time of the bench
     - 4 min 43 s
     - 6 min 46 s

At typ the transistors' gain falls 0.6 dB at -20 dBm and 1.2 dB at -15 dBm, then holds
within 0.2 dB up to -10 dBm while the common-mode loop pulls XCM down by 90 mV. A Rapp limiter
cannot follow that shelf, so the model's P1dB at typ reads 2.6 dB above the transistors'.

With the followers' coupling capacitors a tenth of their size (the planted fault
``follower_coupling_model``), the model's band gain falls to 14.48 dB at typ and 13.63 dB
at slow_hot, against 16.82 and 15.81 dB without the fault, and the transistors read 14.47
and 13.61 dB, extracted core (``signoff run --only faults`` on a copy of
``signoff/pribal.toml`` that holds this fault and the logic's, started 2026-12-25 06:59 UTC).

Running the model by hand
-------------------------

You can run the testbench on any ``pribal_fit.svh``, for example the one that the last bench
run left in its folder::

    iverilog -g2012 -I build/model/sim/typ/spec/model/typ -o build/model/tb.vvp \
        model/pribal.sv model/pribal_tb.sv
    vvp -n build/model/tb.vvp +freq1=900e6 +amplitude1=1e-3 +out=build/model/tone.dat

Add ``-P pribal_tb.noisy=1`` to the ``iverilog`` command to switch on the input noise. The
testbench writes ``time outp outn in`` for every sample after the settling time.

.. list-table::
   :header-rows: 1

   * - Plusarg
     - Default
     - Description
   * - ``freq1``, ``amplitude1``
     - 900e6, 0
     - first tone at IN, Hz and peak volts
   * - ``freq2``, ``amplitude2``
     - 0, 0
     - second tone
   * - ``gainlow``
     - 0
     - 1 for low gain
   * - ``settle``, ``record``
     - 0.5e-6, 0.3e-6
     - time before the record starts and length of the record, s
   * - ``out``
     - model.dat
     - record file

Limits of the model
-------------------

Note the following before you use a record:

- The input is the pad voltage. Available power is turned into a pad voltage through the
  small-signal IN to source ratio at 900 MHz, which is 0.47 at 400 MHz and 0.42 at 1.4 GHz at
  typ, so power-referred figures away from 900 MHz carry that error.
- The limiter is fitted in high gain only. In low gain the same limiter sits behind a lower G,
  so the low-gain P1dB of the model is not a fitted figure. On the transistors the low-gain
  gain first rises by about 1.2 dB and falls 1 dB only near -1 dBm at typ (the
  ``compression_low`` bench), well above the model's -3.9 dBm.
- A Rapp limiter of smoothness p has its lowest-order distortion at order 2p + 1, which is
  cubic only for p = 1. The fit gave 0.5, its lower bound, at typ and 1.4 at slow_cold, so the
  intermodulation does not grow with a slope of 3 and IIP3 depends on the level it is taken
  from. The records give that level.
- A circuit that expands rather than compresses up to 0 dBm gives no P1dB, and the bench then
  leaves out the P1dB figures that it cannot find.
- The noise is white and taken at 900 MHz, so the model's noise figure is flat across the
  band. Its estimate from a 2 us record scatters by about 0.2 dB.
- The gain step is instantaneous. The circuit settles in tens of microseconds.

Long records
------------

``make model-records`` runs ``model/records.tcl`` on the parameters that the last model bench
run at typ left in ``build/signoff/pribal/spec/model/typ``. If there are none, it runs the
model bench at typ itself first. It sweeps gain against available power at five points across
the band and sends two tones 2 MHz apart at three band points, in both gain states, and writes
``doc/model_records.rst``, failures included.

.. include:: model_records.rst
