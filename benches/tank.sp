* Drain tank in place: impedance at d2, centre frequency and loaded Q
.include ../design/coil.spice

* supplies and bias, enabled and out of wake
vdd vdd 0 {vdd}
vddm vddm 0 {vdd}
iref vdd iref 50u
imix vddm ibias 100u
ven_host en_host 0 {vdd}
vwake_host wake_host 0 0
xen en en_host vdd 0 sg13g2_buf_1
xwake wake wake_host vdd 0 sg13g2_buf_1

* the LNA's blocks at top level, so d2 can take the test current
rs rfin 0 50
xlg rfin g_in coil l=5.51n
xls s1 0 coil l=1.95n
xld vdd d2 coil l=6n
xcore g_in s1 d2 en wake iref vdd 0 lna_core
xload d2 vdd 0 lna_load
xbuffer d2 rfout iref vdd 0 lna_buffer
xmix rfout outp outn vddm ibias 0 mixer_pair
iprobe 0 d2 dc 0 ac 1

.ac lin 401 1.5g 3.5g

.control
run
let z = mag(v(d2))
let z_peak = vecmax(z)
let z_edge = z_peak / sqrt(2)
meas ac f_low when vm(d2)=z_edge rise=1
meas ac f_high when vm(d2)=z_edge fall=1
let f0_ghz = sqrt(f_low * f_high) / 1e9
let q_tank = sqrt(f_low * f_high) / (f_high - f_low)
let rp_ohm = z_peak
print f0_ghz q_tank rp_ohm
.endc
.end
