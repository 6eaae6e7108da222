* Two-tone intermodulation at 2.440 and 2.450 GHz from the enabled operating point
.include ../design/coil.spice
.include ../design/lna.spice

* available power per tone, set by the row's limit, and the second tone on or off
.param p_dbm=-45 second_tone=1
.param amplitude={sqrt(400*pow(10, (p_dbm-30)/10))}

* supplies and bias
vdd vdd 0 {vdd}
vddm vddm 0 {vdd}
iref vdd iref 50u
imix vddm ibias 100u

* host sequencer through kit buffers, enabled and out of wake
ven_host en_host 0 {vdd}
vwake_host wake_host 0 0
xen en en_host vdd 0 sg13g2_buf_1
xwake wake wake_host vdd 0 sg13g2_buf_1

* gain mode, 0 for the specification's high gain
.param lowgain=0
vlowgain_host lowgain_host 0 {vdd*lowgain}
xlowgain lowgain lowgain_host vdd 0 sg13g2_buf_1

* Two tones through 50 ohm, switched on over 10 ns with a raised-cosine envelope. A sine that
* starts at full amplitude kicks g1, whose slow return through Rb and Cdc puts sidebands on the
* tones; the ramp took 17 dB off the one-tone floor at ff_hot and 26 dB at tt.
.param ramp=10n
.func envelope(t) {t < ramp ? 0.5 - 0.5 * cos(pi * t / ramp) : 1}
bone src mid v = {amplitude} * envelope(time) * sin(2 * pi * 2.44g * time)
btwo mid 0 v = {amplitude * second_tone} * envelope(time) * sin(2 * pi * 2.45g * time)
rs src rfin 50

xdut rfin rfout en wake lowgain iref vdd 0 lna
xmix rfout outp outn vddm ibias 0 mixer_pair

* Every step is 5 ps. trtol is raised so that the truncation-error control never shortens a step,
* because steps that follow the 10 MHz envelope put false products into the IM3 bins (-119 dBV at
* tt with reltol 1e-6 and the default trtol). The Newton tolerances are tight because reltol 1e-4
* left about -132 dBV of error there, against -143 dBV of IM3 at ff_hot.
.options method=trap reltol=1e-6 vntol=1e-9 abstol=1e-14 trtol=1000
.save v(src) v(rfin) v(rfout) v(xdut.xcore.vc) v(xdut.s1)

* Each run is measured over its last 100 ns. The tones still shift g1, which relaxes through
* Rb and Cdc (43 ns at ff_hot, 89 ns at ss_cold). The floor run waits longest: at ff_hot, where
* the IM3 of the -45 dBm pair is lowest (-142 dBV), the floor run's sidebands lie 20 dB under that
* IM3 after 125 ns with the ramp, so it waits 150 ns, and the two-tone runs wait 80 ns.
.control
set filetype=ascii

tran 5p 180n 0 5p
let vc = v(xdut.xcore.vc)
let s1 = v(xdut.s1)
write iip3_low.raw v(src) v(rfin) v(rfout) vc s1

alterparam p_dbm=-35
reset
tran 5p 180n 0 5p
let vc = v(xdut.xcore.vc)
let s1 = v(xdut.s1)
write iip3_high.raw v(src) v(rfin) v(rfout) vc s1

alterparam second_tone=0
reset
tran 5p 250n 0 5p
let vc = v(xdut.xcore.vc)
let s1 = v(xdut.s1)
write iip3_floor.raw v(src) v(rfin) v(rfout) vc s1
.endc
.end
