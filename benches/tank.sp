* Drain tank in place: impedance at d2, centre frequency and loaded Q
.include ../design/coil.spice
.include tank_rig.inc

* the LNA's coils and load at top level, so d2 can take the test current
xlg rfin g_in coil l=5.51n
xls s1 0 coil l=1.95n
xld vdd d2 coil l=6n
xload d2 lowgain en vdd 0 lna_load
.end
