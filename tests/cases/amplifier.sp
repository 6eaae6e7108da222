* Ideal amplifier with series input inductance and resistive feedback, sparam bench file format
vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
lseries rfin gate 1n
rinput gate 0 50
gdrain drain 0 gate 0 0.4
routput drain 0 50
rfeedback gate drain 10k
vport2 drain 0 dc 0 ac 1 portnum 2 z0 50

.control
sp lin 991 0.1e9 10e9

* wrs2p takes the reference from a vector Rbase, which sp does not make
let Rbase = 50
wrs2p lna.s2p
.endc
.end
