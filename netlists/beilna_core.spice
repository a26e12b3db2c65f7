* ---------------------------------------------------------------------------
* beilna_core.spice  Drawn core: cascode, steering pair, mirrors, follower
* ---------------------------------------------------------------------------

.include lna_stage.spice
.include bias_mirror.spice
.include qfg_follower.spice

.subckt beilna_core gate src drain dump out node_a steer ibias vdd_rf vdd_chip vss

Xstage    gate src drain dump ibias vdd_rf steer vss lna_stage
Xbias     ibias ib1 vcasc vdd_chip vss bias_mirror
Xfollower drain out node_a ib1 vcasc vdd_rf vss qfg_follower

.ends beilna_core
