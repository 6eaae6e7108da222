* Drain tank in place: impedance at d2, centre frequency and loaded Q
.include ../design/coil.spice
.include ../design/lna.spice
.include tank_rig.inc
xload d2_load lowgain en vdd 0 lna_load
.end
