Low-gain balance with n-to-one branches
=======================================

Branches in the ratio n (2.35) between XN and XP put 2.1 to 2.5 dB of
imbalance between the outputs in low gain at every corner, with XP the
larger (ideal branch resistors of 100 ohm and 43 ohm on the exploration
netlist, RT shunted by 8 kohm).

Cause: in low gain the loads run in deep triode, so each node's gain is
close to its transconductance times its drop over its current. Balance
then needs the drop at XN to be about 1.3 times the one at XP, because
the CS stage reaches XN with about 1.8 times gm1 through the Cin divider,
not n times. XN also carries R4 and the wider M4 in ratios above n, so
branches that add conductance in the ratio n pull the two drops together
and leave XP high.

Fix: ten branch units on XN for seven on XP. The nominal imbalance in
low gain is -0.47 to +0.51 dB over the four corners. Ratios of 1.0 and
1.5 (ideal resistors) gave -1.1 to +0.5 dB and +0.3 to +1.3 dB, so the
ratio also sets how the imbalance spreads with the rppd corner.
