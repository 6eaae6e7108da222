* lna_buffer into the mixer pair: loss from d2 to rfout at 2.44 GHz
.include ../design/mixer_pair.spice

vdd vdd 0 {vdd}
vddm vddm 0 {vdd}
imix vddm ibias 100u

* vbn from a diode copy of the core's MB on the 50 uA reference, as VB in the amplifier
iref vdd vbn 50u
xmb vbn vbn 0 0 sg13_lv_nmos w=7.6u l=0.13u ng=2

* d2 sits at vdd through Ld in the amplifier
vd2 d2 0 dc {vdd} ac 1

xdut d2 rfout vbn vdd 0 lna_buffer
xmix rfout outp outn vddm ibias 0 mixer_pair

.control
op
let i_buffer_ma = -i(vdd) * 1e3 - 0.05
print i_buffer_ma

ac lin 1 2.44e9 2.44e9
let loss_db = -db(v(rfout) / v(d2))
print loss_db
.endc
.end
