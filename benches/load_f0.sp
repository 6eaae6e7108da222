* lna_load alone with an ideal 6 nH coil: resonance at d2
vdd vdd 0 {vdd}
lcoil vdd d2 6n
xdut d2 lowgain en vdd 0 lna_load

* enabled through a kit buffer, in the gain mode of lowgain (0 for high gain)
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param lowgain=0
ven_host en_host 0 {vdd}
vlowgain_host lowgain_host 0 {vdd*lowgain}
xen en en_host vdd 0 sg13g2_buf_1
xlowgain lowgain lowgain_host vdd 0 sg13g2_buf_1
iprobe 0 d2 dc 0 ac 1m

.ac lin 1201 2g 5g

.control
run
let z = mag(v(d2))
let z_edge = vecmax(z) / sqrt(2)
meas ac f_low when vm(d2)=z_edge rise=1
meas ac f_high when vm(d2)=z_edge fall=1
let f0 = sqrt(f_low * f_high)
let f0_ghz = f0 / 1e9
let c_ff = 1e15 / ((2 * pi * f0)^2 * 6e-9)
print f0_ghz c_ff
.endc
.end
