* noise bench
.include ../design/coil.spice
.include ../design/lna.spice
vdd vdd 0 {vdd}
vddm vddm 0 1.2
iref vdd iref 50u
imix vddm ibias 100u
ven en 0 {vdd}
vwk wake 0 0
vsrc src 0 dc 0 ac 1
rs src rfin 50 noisy=0
xdut rfin rfout en wake iref vdd 0 lna
xmix rfout outp outn vddm ibias 0 mixer_pair
.control
ac dec 10 1e9 4e9
meas ac gain_db find vdb(rfout) at=2.44e9
.endc
.end
