# Pribal

Pribal is a wideband inductorless balun low-noise amplifier on IHP SG13G2 at
1.2 V, for the receiver of a wearable medical telemetry chip. It takes a 50 ohm
single-ended antenna input and drives the RF port of a passive mixer
differentially, over 400 MHz to 1.4 GHz (the 450 and 900 MHz ISM bands and the
600 MHz and 1.4 GHz WMTS bands).

A common-gate stage matches the antenna and a cascoded common-source stage
inverts the same input, so the outputs are balanced and the CG device's
channel noise cancels in the difference. Each output is loaded by a triode
PMOS whose gate is driven from the opposite output through a high-pass RC
network. This double feedback cancels part of the load conductance and raises
the gain without more headroom. A slow common-mode loop holds the loads' mean
drop at 0.25 V, and source followers drive the mixer.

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
           | common-mode OTA driving VBP, RC-filtered outputs     |
           +------------------------------------------------------+
```

## Results

Every figure below comes from the schematic (the xschem netlists with
estimated wire loads), not from a layout, which is not drawn yet. The
specification's limits are in `signoff/pribal.limits.toml`.

The table gives the worst value at each corner from `signoff run signoff/pribal.toml`,
run on 2026-12-23 on the schematic. The corners are typ (tt, 1.2 V, 25 C), slow_hot
(ss, 1.08 V, 85 C), slow_cold (ss, 1.08 V, -20 C) and fast_cold (ff, 1.32 V, -20 C).
"No value" means that ngspice stopped on a timestep before the bench could measure.
The slow-corner P1dB values come from loads that relax and change from run to run.

| Row | Specification | typ | slow_hot | slow_cold | fast_cold | Status |
|---|---|---|---|---|---|---|
| Tone gain after supply ramp, 900 MHz | at least 15 dB | 19.5 | 9.5 | no value | 19.4 | met at typ and fast_cold |
| Gain, 400 MHz to 1.4 GHz, lowest | at least 15 dB | 16.6 | 17.8 | 18.8 | 16.7 | met |
| Noise figure, highest in band | at most 4.5 dB | 7.10 | 7.53 | 6.25 | 6.83 | missed |
| S11, highest in band | at most -8 dB | -8.79 | -5.04 | -4.81 | -11.2 | missed at the slow corners |
| Input P1dB at 900 MHz | at least -25 dBm | -24.0 | -38.6 | -28.4 | -25.9 | met at typ only |
| Imbalance, mean plus 3 sigma of 30 samples | at most 1.5 dB | 1.91 | 4.12 | 3.88 | 2.73 | missed |
| DF loop gain, mean plus 3 sigma of 30 samples | at most 0.8 | 0.757 | 3.03 | 2.69 | 0.707 | missed at the slow corners |
| Common-mode loop phase margin | at least 45 deg | 93.0 | 164 | 139 | 90.1 | met |
| Output peak-to-peak after the ramp | at most 5 mV | 0.53 | 1276 | no value | 0.12 | missed at the slow corners |
| Total power | at most 12 mW at typ | 10.7 |  |  |  | met |

The first circuit amplifies as intended at typical and fast_cold, though it
misses the noise and imbalance rows there and P1dB at fast_cold. At the slow
corners the
triode loads are too narrow, VBP reaches its floor of about 0.05 V, the cross-coupled loop
gain passes one and the loads relax as an astable pair, so most rows fail
there. Figures not yet met are listed, with their values and reasons, in
`signoff/pending`, which CI prints, and the notes in `doc/failures/` give
their causes.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD | supply | 1.2 V nominal, 1.08 to 1.32 V |
| VSS | ground | substrate and ground |
| IN | input | 50 ohm RF input, near 0.3 V DC; DC-block the antenna path |
| IBIAS | input | 50 uA reference current into the pin |
| OUTP, OUTN | output | differential output to the mixer RF port, near 0.53 V DC at typical |

## Building and testing

You need the IHP SG13G2 kit under `$PDK_ROOT`, ngspice, xschem, Tcl 8.6 and
`signoff`, the project's sign-off tool, which is installed on the project's
machines and is not part of this repository.

    make          # netlists, then the tone, ac and noise benches at typical
    make test     # measurement tests, then signoff run on every configuration in signoff/

`make test` ends each sign-off with its verdict. Only a last line of
SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is
listed in `signoff/pending`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `design/` | xschem schematics of the three leaf cells, written by `draw_cells.tcl` from its device tables (`make schematics`), and the hand-written top level `pribal.spice` |
| `benches/` | ngspice benches around `pribal`, the shared fixture, and `measure.tcl`, which turns their data into figures |
| `tests/` | known-answer circuits for every measurement, run by `tests/run.tcl` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the design review table and notes on design failures |
