* ---------------------------------------------------------------------------
* beilna_model.spice  Verilog-A model in the macro's pin order
* ---------------------------------------------------------------------------
* The including deck supplies the card `.model beilna_fit beilna ...` and
* loads build/model/beilna.osdi from its .spiceinit.

* LS_RTN is the ground pad of the transistors' Ls and has no part in the model.
* EN has no part either, because the model stands for the macro with EN high.

.subckt beilna RFIN RFOUT VDD VSS LS_RTN IBIAS GAIN_HI EN
Nmodel   RFIN RFOUT VDD VSS GAIN_HI IBIAS beilna_fit
.ends beilna
