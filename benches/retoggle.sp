* Enable toggled after a short power-down: 2.44 GHz tone gain after the second enable
.include ../design/coil.spice
.include ../design/lna.spice

* first enable, time on, time in power-down and wake pulse; an `at` entry may override them
.param t_enable=20n t_on=500n t_off=200n wake_pulse=50n
.param t_second={t_enable+t_on+t_off}
.param tone=2.44g

* supplies and bias; the mixer has its own supply so it stays out of the supply current
vdd vdd 0 {vdd}
vddm vddm 0 {vdd}
iref vdd iref 50u
imix vddm ibias 100u

* host sequencer through kit buffers, a wake pulse with each rising en
ven_host en_host 0 pwl(0 0 {t_enable} 0 {t_enable+100p} {vdd} {t_enable+t_on} {vdd} {t_enable+t_on+100p} 0
+ {t_second} 0 {t_second+100p} {vdd})
vwake_host wake_host 0 pwl(0 0 {t_enable} 0 {t_enable+100p} {vdd} {t_enable+wake_pulse} {vdd} {t_enable+wake_pulse+100p} 0
+ {t_second} 0 {t_second+100p} {vdd} {t_second+wake_pulse} {vdd} {t_second+wake_pulse+100p} 0)
xen en en_host vdd 0 sg13g2_buf_1
xwake wake wake_host vdd 0 sg13g2_buf_1

* gain mode, 0 for the specification's high gain
.param lowgain=0
vlowgain_host lowgain_host 0 {vdd*lowgain}
xlowgain lowgain lowgain_host vdd 0 sg13g2_buf_1

* 1 mV tone through 50 ohm
vsrc src 0 sin(0 1m {tone})
rs src rfin 50

xdut rfin rfout en wake lowgain iref vdd 0 lna
xmix rfout outp outn vddm ibias 0 mixer_pair

* trap, as in the wake bench
.options method=trap reltol=1e-4
.save v(rfin) v(rfout) v(en) v(wake) i(vdd) v(xdut.xcore.vc)
.tran 20p {t_second+1u}

.control
run
let vc = v(xdut.xcore.vc)
set filetype=ascii
write retoggle.raw v(rfin) v(rfout) v(en) v(wake) i(vdd) vc
.endc
.end
