* One top-level wire alone: R at 27 and 85 C, L and C at 2.44 GHz, and the noise of its R
* header.spice, written by tests/test_wire.py, holds the kit's resistor corner, design/wire.spice
* and the wire's length and width.
.include header.spice

* Port b is held at ground through a 0 V source, so the current in it gives -1/Y21 = R + jwL.
va a 0 dc 1 ac 1
vb b 0 dc 0
xwire a b 0 wire len={length} w={width}

* the same wire open at its far end, for its whole capacitance
vopen near 0 dc 0 ac 1
xopen near far 0 wire len={length} w={width}

* the same wire fed from a current source, for the noise at its open end
inoise 0 n dc 0 ac 1
xnoisy n 0 0 wire len={length} w={width}

.control
set filetype=ascii

dc temp 27 85 58
let r_wire = 1 / i(vb)
write wire_dc.raw r_wire

ac lin 1 2.44g 2.44g
let omega = 2 * pi * frequency
let z_wire = 1 / i(vb)
let l_wire = imag(z_wire) / omega
let c_near_end = imag(-i(va) - i(vb)) / omega
let c_wire = imag(-i(vopen)) / omega
write wire_ac.raw l_wire c_near_end c_wire

noise v(n) inoise lin 1 1meg 1meg
setplot noise1
write wire_noise.raw onoise_spectrum
.endc
.end
