* Input stage bias: M1's drain current, core with its coils, enabled after a wake pulse
.include ../design/coil.spice

vdd vdd 0 {vdd}
iref vdd iref 50u

* host sequencer through kit buffers: enable at 20 ns with a 50 ns wake pulse
ven_host en_host 0 pwl(0 0 20n 0 20.1n {vdd})
vwake_host wake_host 0 pwl(0 0 20n 0 20.1n {vdd} 70n {vdd} 70.1n 0)
xen en en_host vdd 0 sg13g2_buf_1
xwake wake wake_host vdd 0 sg13g2_buf_1

* 50 ohm source, coils, and M1's current through a 0 V source under Ls
rs rfin 0 50
xlg rfin g_in coil l=5.51n
xls s1 sense coil l=1.95n
vsense sense 0 0
xld vdd d2 coil l=6n

xdut g_in s1 d2 en wake iref vdd 0 lna_core

* The operating point comes from a transient, because a failed .op would
* silently become a transient one.
.options method=gear reltol=1e-4
.save i(vsense) v(xdut.vc) v(xdut.d1) v(xdut.nb) v(s1)
.tran 1n 2u

.control
run
meas tran id_mean avg i(vsense) from=1.5u to=2u
meas tran vc_mean avg v(xdut.vc) from=1.5u to=2u
meas tran vds1_mean avg v(xdut.d1) from=1.5u to=2u
meas tran vdsb_mean avg v(xdut.nb) from=1.5u to=2u
let id_ma = id_mean*1e3
print id_ma vc_mean vds1_mean vdsb_mean
.endc
.end
