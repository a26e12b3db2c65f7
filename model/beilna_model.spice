* ---------------------------------------------------------------------------
* beilna_model.spice  Verilog-A model in the macro's pin order
* ---------------------------------------------------------------------------
* The including deck supplies the card `.model beilna_fit beilna ...` and
* loads build/model/beilna.osdi from its .spiceinit.

.subckt beilna RFIN RFOUT VDD VSS LS_RTN IBIAS GAIN_HI EN
Nmodel   RFIN RFOUT VDD VSS LS_RTN IBIAS GAIN_HI EN beilna_fit
.ends beilna
