* Drain tank of the amplifier on drawn coils: impedance at d2, centre frequency and loaded Q
.include tank_rig.inc

* the variant's coils and load at top level, so d2 can take the test current
xlg rfin g_in 0 coil_lg
xls s1 0 0 coil_ls
xld vdd d2 0 coil_ld
xload d2 lowgain en vdd 0 lna_load_drawn
.end
