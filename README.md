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
estimated wire loads), simulated by `signoff` on the run named in the last
column. The specification's limits are in `signoff/pribal.limits.toml`.

RESULTS_TABLE

Figures not yet met are listed, with their values and reasons, in
`signoff/pending`, which CI prints.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD | supply | 1.2 V nominal, 1.08 to 1.32 V |
| VSS | ground | substrate and ground |
| IN | input | 50 ohm RF input, near 0.3 V DC; DC-block the antenna path |
| IBIAS | input | 50 uA reference current into the pin |
| OUTP, OUTN | output | differential output to the mixer RF port, near 0.55 V DC |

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
| `design/` | xschem schematics of the three leaf cells and the hand-written top level `pribal.spice` |
| `benches/` | ngspice benches around `pribal`, the shared fixture, and `measure.tcl`, which turns their data into figures |
| `tests/` | known-answer circuits for every measurement, run by `tests/run.tcl` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the design review table and notes on design failures |
