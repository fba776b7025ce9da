* Pribal balun LNA top level

* G4 ties the M4 coupling network to the M4 gate; the loop-gain bench opens it there
.subckt pribal VDD VSS IN IBIAS OUTP OUTN
xcore VDD VSS IN XP XN XCM VGCG VBCS VBP ISINK G4 G4 pribal_core
xbias VDD VSS IBIAS XCM VGCG VBCS VBP ISINK VBF pribal_bias
xfollower VDD VSS XP XN OUTP OUTN VBF pribal_follower
.ends pribal
