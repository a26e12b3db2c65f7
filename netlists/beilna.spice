* ---------------------------------------------------------------------------
* beilna.spice  Drawn macro with its three lumped inductors
* ---------------------------------------------------------------------------

.include beilna_macro.spice
.include inductor_q10.spice

.subckt beilna RFIN RFOUT VDD VSS LS_RTN IBIAS GAIN_HI EN

Xmacro    RFIN RFOUT VDD VSS IBIAS GAIN_HI EN lg_in gate src vdd_rf drain vdd_chip node_a beilna_macro

* the RFIN bond wire adds 1 nH to Lg
XLg       lg_in  gate   inductor_q10 l=2.9n
* Ls returns through its own ground pad, whose 1 nH wire is part of the degeneration
XLs       src    LS_RTN inductor_q10 l=0.5n
* 5 nH, so MIM is under 80 percent of the tank's 1.1 pF and the cap corner moves it less
XLd       vdd_rf drain  inductor_q10 l=5n

.ends beilna
