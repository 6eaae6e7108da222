* Tuned drain load of the cascode, for the amplifier on drawn coils
.subckt lna_load_drawn d2 vdd vss

* tank capacitor
* Smaller than lna_load's by the spiral capacitance that coil_ld puts on d2.
xcd d2 vdd cap_cmim w=14.6u l=14.6u

* de-Q resistor, as in lna_load
xrq d2 vdd vss rppd w=2u l=4.9u b=0

.ends lna_load_drawn
