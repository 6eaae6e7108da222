* Block run: the input capacitors Cp and Cdc alone, at the corner
* Run by lna/model_bench.py, which sets their sides from the netlist.
.param cp_w=9u cp_l=9u cdc_w=63u cdc_l=63u

vp p 0 dc 0 ac 1
xcp p 0 cap_cmim w={cp_w} l={cp_l}
vdc dc 0 dc 0 ac 1
xcdc dc 0 cap_cmim w={cdc_w} l={cdc_l}

.control
ac lin 1 2.44e9 2.44e9
let cp_f = -imag(i(vp)) / (2*pi*2.44e9)
let cdc_f = -imag(i(vdc)) / (2*pi*2.44e9)
let cp_g = -real(i(vp))
let cdc_g = -real(i(vdc))
print cp_f cdc_f cp_g cdc_g
.endc
.end
