* Tank bench around the coils and load that the including deck places

* supplies and bias, enabled and out of wake
vdd vdd 0 {vdd}
vddm vddm 0 {vdd}
iref vdd iref 50u
imix vddm ibias 100u
ven_host en_host 0 {vdd}
vwake_host wake_host 0 0
xen en en_host vdd 0 sg13g2_buf_1
xwake wake wake_host vdd 0 sg13g2_buf_1

* gain mode, 0 for the specification's high gain
.param lowgain=0
vlowgain_host lowgain_host 0 {vdd*lowgain}
xlowgain lowgain lowgain_host vdd 0 sg13g2_buf_1

* the LNA's blocks and wiring at top level, with the test current into d2
rs rfin 0 50
xwiring rfin g_in s1 d2 d2_core d2_load d2_buffer rfout_buffer rfout vdd 0 lna_wiring
xcore g_in s1 d2_core en wake iref vdd 0 lna_core
xbuffer d2_buffer rfout_buffer iref vdd 0 lna_buffer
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
