CS stage at four times the CG transconductance
==============================================

Pribal architecture (Budgets) plans n of 2.2 to 2.5. With the loads
rebuilt, the CS device's channel noise became the largest term of F - 1
(0.60 at slow_hot and 1.4 GHz with 16 units, scratch decks, 2026-12-24),
because the CS noise term falls only as gm2 rises and gm2 falls with the
hot mobility.

Fix, a departure from the plan: M2 has 20 units at 5.4 mA (gm2 75 mS) and
M1 three units at 1.33 mA (gm1 19 mS), so n is about 4 by transconductance.
The CS term fell to 0.35 at slow_hot, the smaller M1 cut the capacitance
on XP and IN, and the lower I1 cut the load and sink terms, which scale
with the current at a given drop. Re(Zin) rose to 50 to 61 ohm at 400 MHz,
where it was under 45 ohm. The power is 11.3 mW at typ.
