Common-mode amplifier out of saturation at the slow corners
===========================================================

With the tracking reference, XCM regulated 54 mV away from REF at slow_hot
(operating point of the exploration netlist, run by hand).

Cause: the input pair (8 um by 0.5 um) ran in weak inversion with a gate
source voltage close to the source gate voltage of the 4 um PMOS diodes
above it. With XCM only 0.2 V under VDD, the pair's drain sat less than
0.1 V above its source, and the amplifier lost its gain.

Fix: a smaller pair (2 um by 0.5 um), whose larger Vgs lifts the drain
margin, over wider PMOS diodes and mirrors (10 um by 1 um), whose Vsg is
close to the threshold. XCM now sits within a few millivolts of REF at
every corner.
