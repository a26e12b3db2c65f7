* ---------------------------------------------------------------------------
* beilna_top.spice  LNA macro with its gain and enable logic
* ---------------------------------------------------------------------------
* Only the transient bench uses this top. Every bench that starts from an
* operating point drives beilna's static GAIN_HI pin instead, because a
* flop has no defined state there.

.include beilna.spice
.include beilna_ctrl.spice

.subckt beilna_top RFIN RFOUT VDD VSS LS_RTN IBIAS GAIN_HI EN VDDD VSSD CLK RST_N

Xctrl     CLK RST_N GAIN_HI EN gain_q en_q VDDD VSSD beilna_ctrl
Xlna      RFIN RFOUT VDD VSS LS_RTN IBIAS gain_q en_q beilna

.ends beilna_top
