* Block run: lna_core with Ls, the tank, buffer and mixer gate, driven at g_in and at d2
* Run by lna/model_bench.py, which sets lsv and ldv from design/lna.spice.
.param lsv=1.95n ldv=6n

* supplies and bias, as in the noise bench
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

* g_in sits at 0 V through Lg in the LNA
vgin g_in 0 dc 0 ac 1
* a test current into d2, for the cascode's second port
idrive 0 d2 dc 0 ac 0

* M1's current through a 0 V source under Ls
xls s1 sense coil l={lsv}
vsense sense 0 0
xld vdd d2 coil l={ldv}

xcore g_in s1 d2 en wake iref vdd 0 lna_core
xload d2 lowgain en vdd 0 lna_load
xbuffer d2 rfout iref vdd 0 lna_buffer
xmix rfout outp outn vddm ibias 0 mixer_pair

.options sparse

.control
set filetype=ascii
op
let id_m1 = i(vsense)
let vd_m1 = v(xcore.d1) - v(s1)
print id_m1 vd_m1
destroy all

ac lin 1 2.44e9 2.44e9
write core_ac.raw v(xcore.g1) v(s1) v(xcore.d1) v(d2) v(rfout)
destroy all

alter @vgin[acmag] = 0
alter @idrive[acmag] = 1
ac lin 1 2.44e9 2.44e9
write core_d2.raw v(xcore.g1) v(s1) v(xcore.d1) v(d2) v(rfout)
destroy all
alter @idrive[acmag] = 0
alter @vgin[acmag] = 1

* every device's contribution at the output
noise v(rfout) vgin lin 1 2.44e9 2.44e9 1
setplot noise1
write core_noise.raw
.endc
.end
