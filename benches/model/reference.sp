* Transistor reference: the whole LNA's noise figure and gain at 2.44 GHz, 50-ohm source
* Run by lna/model_bench.py with the noise bench's circuit, at the design frequency alone.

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

* noiseless source resistor; lna.nf adds the 290 K source term
vsrc src 0 dc 0 ac 1
rs src rfin 50 noisy=0

xdut rfin rfout en wake lowgain iref vdd 0 lna
xmix rfout outp outn vddm ibias 0 mixer_pair

.options sparse

.control
set filetype=ascii
ac lin 1 2.44e9 2.44e9
write reference_ac.raw v(src) v(rfin) v(rfout)
noise v(rfout) vsrc lin 1 2.44e9 2.44e9 1
setplot noise1
write reference_noise.raw
.endc
.end
