* Tuned drain load of the cascode
.subckt lna_load d2 vdd vss

* tank capacitor
* Sized with M2, M3 and the extracted wiring on d2 to centre the tank on 2.44 GHz with the 6 nH coil.
xcd d2 vdd cap_cmim w=15.82u l=15.82u

* de-Q resistor
* Together with the coil loss it sets a loaded Q of about 3.2 (Rp about 300 ohm),
* low enough that the +-10% spread of cap_cmim costs little gain.
xrq d2 vdd vss rppd w=2u l=4.9u b=0

.ends lna_load
