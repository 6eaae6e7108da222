* Tuned drain load of the cascode, for the amplifier on drawn coils
.subckt lna_load_drawn d2 vdd vss

* tank capacitor
* Centres the tank on 2.44 GHz at tt with coil_ld (5.84 nH) and the spirals' own capacitance
* on d2 in place of the lumped 6 nH.
xcd d2 vdd cap_cmim w=15.6u l=15.6u

* de-Q resistor, as in lna_load
xrq d2 vdd vss rppd w=2u l=4.9u b=0

.ends lna_load_drawn
