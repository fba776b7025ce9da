CS replica during start-up
==========================

After the supply ramp XN fell to 0.7 V and took 3 us to recover, while XP
sat near VDD (typical and slow_hot, start-up transients of the exploration
netlist, run by hand).

Cause: the replica cascode M7R had its gate on VGCG, which arrives through
its 0.8 MHz filter. While VGCG was low, M7R was off, the replica feed
pulled BR and so VBCS high, and the CS stage drew far more than its
current until the filtered VBCS came back down.

Fix: M7R's gate is on GR, the unfiltered replica gate, so the replica
settles with its own feed. The core's cascode still follows the filtered
VGCG.
