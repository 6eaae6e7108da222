* Model of the kit's octagonal spiral (PCell inductor2): series branch of a pi model
* la, lb: ends of the spiral; sub: its substrate tie. The oxide and substrate branches are in
* each coil cell's netlist, written by layout/coil_model.py, where extraction can count them.
.subckt inductor2 la lb sub w=10u s=5u d=177u nr_r=4 ls=1n rdc=1 rskin1=1 lskin1=1p rskin2=1 lskin2=1p cs=1f

* top-metal sheet resistance follows the kit's resistor corner: 7.5, 11 and 14.5 mOhm/sq on
* TopMetal2 (SG13G2 Process Specification, section 2.13) where rppd reads 234, 260 and 286 ohm/sq
.param metal = {1 + 3.5e-3 * (rsh_rppd - 260) / 26 / 11e-3}

* partial inductance of the drawn segments
l1 la n1 {ls}

* DC resistance, then the skin effect as a ladder that rises with frequency. Scaling its
* resistors alone with the metal shifts it in frequency, as a thicker skin does.
r1 n1 n2 {rdc * metal} tc1=3.8e-3
r2 n2 n3 {rskin1 * metal} tc1=3.8e-3
l2 n2 n3 {lskin1}
r3 n3 lb {rskin2 * metal} tc1=3.8e-3
l3 n3 lb {lskin2}

* TopMetal1 crossunders below the turns
c1 la lb {cs}

.ends inductor2
