* ---------------------------------------------------------------------------
* beilna_core.spice  Drawn core: cascode, steering pair, mirrors, follower, power-down
* ---------------------------------------------------------------------------

.include lna_stage.spice
.include bias_mirror.spice
.include qfg_follower.spice
.include power_down.spice

.subckt beilna_core gate src drain dump out node_a steer ibias en vdd_rf vdd_chip vss

Xstage    gate src drain dump ibias vdd_rf steer vss lna_stage
Xbias     ibias ib1 vcasc vdd_chip vss bias_mirror
Xfollower drain out node_a ib1 vcasc vdd_rf vss qfg_follower
Xpower    en ibias vcasc ib1 vdd_chip vss power_down

.ends beilna_core
