* Matched 6 dB resistive T pad at 290 K, noise bench file format
.temp 16.85

vsrc src 0 dc 0 ac 1
rs src rfin 50 noisy=0
rseries1 rfin mid 16.6139425
rshunt mid 0 66.9310406
rseries2 mid rfout 16.6139425
rload rfout 0 50 noisy=0

.options sparse

.control
set filetype=ascii
ac lin 46 2.0e9 2.9e9
write noise_ac.raw v(src) v(rfin) v(rfout)
noise v(rfout) vsrc lin 46 2.0e9 2.9e9 1
setplot noise1
write noise_spectra.raw
.endc
.end
