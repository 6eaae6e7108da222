* Drain tank of the amplifier on drawn coils: impedance at d2, centre frequency and loaded Q
.include ../design/lna_drawn.spice
.include tank_rig.inc
xload d2_load lowgain en vdd 0 lna_load_drawn
.end
