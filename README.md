# Pribal

Pribal is a wideband inductorless balun low-noise amplifier on IHP SG13G2 at
1.2 V, for the receiver of a wearable medical telemetry chip. It takes a 50 ohm
single-ended antenna input and drives the RF port of a passive mixer
differentially, over 400 MHz to 1.4 GHz (the 450 and 900 MHz ISM bands and the
600 MHz and 1.4 GHz WMTS bands).

A common-gate stage matches the antenna and a cascoded common-source stage
with about twice its transconductance inverts the same input, so the outputs
are balanced and the CG device's channel noise cancels in the difference. Each
output is loaded by a triode PMOS, with an rppd bar beside it, whose gate is
driven from the opposite output through a high-pass RC network. This double
feedback cancels part of the load conductance and raises the gain without more
headroom. A slow common-mode loop holds the loads' mean drop at 0.35 of their
overdrive, through a reference that tracks the overdrive over process, supply
and temperature, and source followers in isolated p-wells drive the mixer. A
start-up path holds the loads fully on until the bias has arrived.

A switched gain step lowers the gain by about 11 dB for strong nearby
transmitters. PMOS switches in series with rppd turn on beside each load, and
the common-mode reference drops with them through a matched RC. The
synthesisable block `pribal_gain_control` synchronises the AGC's request and
allows one change in each dwell of 4096 clock cycles. `doc/datasheet.rst` is
the user guide.

```
                          VDD
                           |
 50 ohm    +---------------+-----------------+     +-----------------+
 source -->| IN   pribal_core                |     | pribal_follower |
  + ESD    |  M1 CG, M5/M6 sink mirror       |-XP->|  AC-coupled     |--> OUTP
           |  M2 CS with cascode M7, CIN     |-XN->|  NMOS followers |--> OUTN
           |  M3/M4 triode PMOS loads        |     |  with sinks     |   (mixer RF port)
           |  CF/RF cross-coupling networks  |     +--------^--------+
           |  common-mode sense of XP, XN    |              |
           +--^-------^-------^------^-----|-+              |
              |VGCG   |VBCS   |VBP   |ISINK |XCM            |VBF
           +--+-------+-------+------+-----v----------------+----+
 IBIAS --->| pribal_bias: reference mirrors, CG and CS replicas,  |
           | tracking reference, common-mode OTA driving VBP,     |
           | start-up path, RC-filtered outputs                   |
           +------------------------------------------------^-----+
                                                            | SW, reference switch
           +---------------------+   GAINLOW   +------------+-----+
 CLK ----->| pribal_gain_control |------------>| pribal_gain_step |--> XP, XN
 RST_N --->| synchroniser, dwell |             | switched branches|
 REQUEST ->| (SystemVerilog)     |             | 10:7 beside loads|
           +---------------------+             +------------------+
```

## Results

The table gives each row at each corner for two views of the same circuit. "Sch." is
the schematic (`signoff sim signoff/pribal.toml ... --schematic`, 2026-12-23), and
"Ext." has the drawn core extracted with its MOS units restored, beside the bias
generator and followers as schematics (`signoff run signoff/pribal.toml`,
2026-12-23). The schematic P1dB values were read by hand from the level gains of a
compression run with other levels (-40 to -10 dBm), because that run's post stopped
on its missing -25 dBm level. The start-up rows on the schematic come from a start-up
run made after the release of the start-up path was slowed. The corners are typ (tt,
1.2 V, 25 C), slow_hot (ss, 1.08 V, 85 C), slow_cold (ss, 1.08 V, -20 C) and
fast_cold (ff, 1.32 V, -20 C). The margin is the extracted worst against the limit.

| Row | Limit | typ Sch. | typ Ext. | slow_hot Sch. | slow_hot Ext. | slow_cold Sch. | slow_cold Ext. | fast_cold Sch. | fast_cold Ext. | Margin |
|---|---|---|---|---|---|---|---|---|---|---|
| Tone gain after the ramp, 900 MHz (dB) | at least 15 | 18.28 | 18.37 | 18.58 | 18.58 | 19.87 | 19.91 | 18.30 | 18.46 | 3.37 |
| Gain, 400 MHz to 1.4 GHz, lowest (dB) | at least 15 | 16.71 | 16.72 | 16.44 | 16.33 | 17.88 | 17.81 | 17.01 | 17.11 | 1.33 |
| Noise figure, highest in band (dB) | at most 4.5 | 5.77 | 5.67 | 6.27 | 6.18 | 5.02 | 4.93 | 5.48 | 5.38 | missed by 1.68 |
| S11, highest in band (dB) | at most -8 | -8.74 | -9.78 | -8.31 | -9.14 | -8.41 | -9.40 | -8.81 | -9.91 | 1.14 |
| Input P1dB at 900 MHz (dBm) | at least -25 | -18.0 | -18.39 | -17.9 | -18.22 | -20.2 | -20.65 | -18.1 | -18.60 | 4.35 |
| Imbalance, mean plus 3 sigma of 30 samples (dB) | at most 1.5 | 1.54 | 1.08 | 1.26 | 1.30 | 1.39 | 1.29 | 1.72 | 1.19 | 0.20 |
| DF loop gain, mean plus 3 sigma of 30 samples | at most 0.8 | 0.31 | 0.32 | 0.35 | 0.37 | 0.40 | 0.43 | 0.31 | 0.33 | 0.37 |
| Common-mode loop phase margin (deg) | at least 45 | 95.2 | 95.1 | 99.1 | 99.0 | 96.1 | 96.0 | 94.1 | 93.9 | 48.9 |
| OUTP - OUTN peak-to-peak, last 1 us after the ramp (mV) | at most 5 | 1.14 | 1.11 | 1.58 | 1.55 | 1.11 | 1.09 | 0.39 | 0.38 | 3.45 |
| Total power (mW) | at most 12, typ | 10.58 | 10.58 | | | | | | | 1.42 |
| XP - XN in any 50 ns window after the ramp (mV), project row | at most 50 | 22.7 | 23.4 | 16.8 | 17.0 | 27.9 | 28.0 | 31.5 | 32.8 | 17.2 |
| XCM in any 50 ns window once VBP settles (mV), project row | at most 5 | 0.14 | 0.14 | 0.15 | 0.15 | 0.13 | 0.13 | 0.15 | 0.15 | 4.85 |
| Bias held before the tone (us), project row | at least 1 | | 1.20 | | 1.20 | | 1.20 | | 1.20 | 0.20 |

On the extracted core every row is met except the noise figure, which misses
at every corner (see `doc/failures/noise-figure.rst`). The schematic misses the
imbalance row at typ and fast_cold, where its 30 samples are drawn on another
netlist; the extracted core meets it. The stretch rows (3.5 dB noise figure at
typ, -10 dB S11 at the worst corner) are missed. `signoff run
signoff/pribal_core.toml` shows zero DRC errors, an LVS match and the layout
fault caught, and its gain row waits only for the bias generator and followers
to be drawn. Everything not yet met or built is listed, with its value and
reason, in `signoff/pending`, which CI prints. The crossings outside CI are in
`doc/crossings.rst`, the design review in `doc/design_review.rst`, and each
design failure has a note in `doc/failures/`.

![Core schematic](doc/images/pribal_core_schematic.png)

![Core layout, 182.6 um by 214.9 um](doc/images/pribal_core_layout.png)

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD | supply | 1.2 V nominal, 1.08 to 1.32 V |
| VSS | ground | substrate and ground |
| IN | input | 50 ohm RF input, near 0.40 V DC at typical; DC-block the antenna path |
| IBIAS | input | 50 uA reference current into the pin |
| OUTP, OUTN | output | differential output to the mixer RF port, near 0.68 V DC at typical |
| GAINLOW | input | gain step from the control block's `gain_low`: VSS for high gain, VDD for low gain |

## Building and testing

You need the IHP SG13G2 kit under `$PDK_ROOT`, ngspice, xschem, Magic, KLayout,
Icarus Verilog, OpenROAD with the OpenROAD flow scripts in `$FLOW_HOME`, Yosys,
Tcl 8.6 and `signoff`, the project's sign-off tool, which is installed on the
project's machines and is not part of this repository. `.ci/run` checks for
each of them.

    make              # netlists, then the tone, ac and noise benches at typical
    make test         # measurement tests, layout and extraction, then signoff run on every configuration in signoff/
    make extracted    # the core's GDS, its extraction and the netlist with its MOS units restored
    make crossings    # the shortest benches at the crossing corners, outside CI, into doc/crossings.rst
    make doc-images   # the core schematic and layout pictures in doc/images/
    make datasheet-plots  # the datasheet's curves in doc/images/, from the last signoff run
    make control      # the gain-control testbench and reset test in Icarus
    make control-flow # the gain-control block through the PDK's stock OpenROAD flow
    make model-records    # two-tone and gain-against-power records on the real-number model

`make test` ends each sign-off with its verdict. Only a last line of
SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is
listed in `signoff/pending`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `design/` | xschem schematics and symbols of the four leaf cells, and the hand-written top level `pribal.spice` |
| `rtl/` | the gain-step control block in SystemVerilog |
| `flow/` | the OpenROAD flow configuration, constraints and script for the control block |
| `model/` | the real-number SystemVerilog model, its testbench and the script of its long records |
| `layout/` | the Magic Tcl script that draws `pribal_core`, the script that restores its MOS units in the extracted netlist, and the picture script |
| `tools/` | `crossings.tcl`, which runs the crossing corners and writes `doc/crossings.rst`, and `datasheet_plots.tcl`, which draws the datasheet's curves |
| `benches/` | ngspice benches around `pribal`, the shared fixture, `measure.tcl` and `gainstep.tcl`, which turn their data into figures, the model bench `model.tcl`, and the control block's testbenches and their script `control.tcl` |
| `tests/` | known-answer cases for every measurement, run by `tests/run.tcl`, `tests/gainstep.tcl` and `tests/model.tcl`, and the planted faults in `tests/faults/` |
| `signoff/` | the sign-off configurations (`pribal.toml` for the whole circuit, `pribal_core.toml` for the drawn core), the locked limits and the pending list |
| `doc/` | the datasheet, the guides to the control block and the model, the design review table, the crossings table, notes on design failures and the pictures in `doc/images/` |
