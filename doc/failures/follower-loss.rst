Follower loss
=============

The followers and the mixer-port load cost 2.0 dB at 100 MHz and 2.4 dB at
1.3 GHz (typ, AC runs by hand on the exploration netlist), against the
2.5 dB that the architecture budgets at the band edge.

Cause: body effect. With the body on VSS and the source near 0.6 V, gmb
took about a fifth of the follower's gain, and the 1 pF coupling
capacitors lost a little more to the follower's input capacitance.

Fix: each follower sits in an isolated p-well (isolbox) with its body on
its source, and the coupling capacitors are 2.4 pF. The loss is now 0.8 dB
at 100 MHz and 1.3 dB at 1.3 GHz. A first isolbox of 40 um by 30 um put
about 0.2 pF of well capacitance on each output and cost 1.5 dB at the band
edge; the well is now 20 um by 12 um, which is what four 32 um units need.
