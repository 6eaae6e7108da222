* Lumped on-chip coil: L in series with 2 ohm/nH (Q 7.5 at 2.4 GHz)
.subckt coil a b l=1n
l1 a mid {l}
* thermal noise at the circuit temperature
r1 mid b {2e9*l}
.ends coil
