* ---------------------------------------------------------------------------
* inductor_q10.spice  Lumped inductor with Q of 10 at 2.14 GHz
* ---------------------------------------------------------------------------

.subckt inductor_q10 a b l=1n
L1 a mid {l}
R1 mid b {2*3.14159265*2.14e9*l/10}
.ends inductor_q10
