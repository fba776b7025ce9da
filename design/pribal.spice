* Pribal balun LNA top level

* C4, the plate of CF4, meets the M4 gate G4 here, so the loop-gain bench can open the DF path alone.
* The bias senses VBP on the line to the loads (VBPS), so the common-mode bench opens the
* tracking reference together with the loads.
.subckt pribal VDD VSS IN IBIAS OUTP OUTN GAINLOW
xcore VDD VSS IN XP XN XCM VGCG VBCS VBP ISINK G4 G4 pribal_core
xbias VDD VSS IBIAS XCM VGCG VBCS VBP ISINK VBF VBP SW pribal_bias
xfollower VDD VSS XP XN OUTP OUTN VBF pribal_follower
xgain VDD VSS GAINLOW VBP XP XN SW pribal_gain_step
.ends pribal
