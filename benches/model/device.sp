* M1 alone: Y-parameters with the bulk as reference, and short-circuit noise currents, against drain current
* Run by lna/model_bench.py, which sets fingers, vdrain, freq and the currents below.
.param fingers=80 vdrain=0.55 freq=2.44e9 weight=10

* The source has its own zero-volt source, so that body effect and the source
* junction show in the Y-matrix as they do with Ls under M1.
vg g 0 dc 0.5 ac 0
vd d 0 dc {vdrain} ac 0
vs s 0 dc 0 ac 0
xm1 d g s 0 sg13_lv_nmos w={fingers*4u} l=0.13u ng={fingers}

* Noise outputs. The gate and drain short-circuit currents are read through
* zero-volt sources. The drain current plus ten times the gate current gives the
* real part of their correlation, and the gate current through a 10 ohm inductive
* reactance gives the imaginary part; the weight keeps both terms of a sum alike.
hg ng 0 vg 1
hd nd 0 vd 1
hs ns nsd vg {weight}
hsd nsd 0 vd 1
fj nj 0 vg 1
lj nj 0 {weight/(6.283185307179586*freq)}
ejd nq nqd nj 0 1
edd nqd 0 nd 0 1

.control
set filetype=ascii
let vd_volts = @vd[dc]
set vd_volts = "$&vd_volts"
foreach current CURRENTS
  * gate bias for the target current
  dc vg 0.2 1.1 2m
  meas dc vgs when i(vd)=-$current
  set vgs = "$&vgs"
  destroy all
  alter @vg[dc] = $vgs
  op
  let value = -i(vd)
  set id = "$&value"
  destroy all

  * column 1: gate driven
  alter @vg[acmag] = 1
  ac lin 1 2.44e9 2.44e9
  let value = -i(vg)
  let re = real(value)
  let im = imag(value)
  set ygg = "$&re $&im"
  let value = -i(vd)
  let re = real(value)
  let im = imag(value)
  set ydg = "$&re $&im"
  let value = -i(vs)
  let re = real(value)
  let im = imag(value)
  set ysg = "$&re $&im"
  destroy all
  alter @vg[acmag] = 0

  * column 2: drain driven
  alter @vd[acmag] = 1
  ac lin 1 2.44e9 2.44e9
  let value = -i(vg)
  let re = real(value)
  let im = imag(value)
  set ygd = "$&re $&im"
  let value = -i(vd)
  let re = real(value)
  let im = imag(value)
  set ydd = "$&re $&im"
  let value = -i(vs)
  let re = real(value)
  let im = imag(value)
  set ysd = "$&re $&im"
  destroy all
  alter @vd[acmag] = 0

  * column 3: source driven
  alter @vs[acmag] = 1
  ac lin 1 2.44e9 2.44e9
  let value = -i(vg)
  let re = real(value)
  let im = imag(value)
  set ygs = "$&re $&im"
  let value = -i(vd)
  let re = real(value)
  let im = imag(value)
  set yds = "$&re $&im"
  let value = -i(vs)
  let re = real(value)
  let im = imag(value)
  set yss = "$&re $&im"
  destroy all
  alter @vs[acmag] = 0

  * short-circuit noise densities, A/rtHz
  noise v(ng) vg lin 1 2.44e9 2.44e9
  setplot noise1
  let value = onoise_spectrum
  set n_gate = "$&value"
  destroy all
  noise v(nd) vg lin 1 2.44e9 2.44e9
  setplot noise1
  let value = onoise_spectrum
  set n_drain = "$&value"
  destroy all
  noise v(ns) vg lin 1 2.44e9 2.44e9
  setplot noise1
  let value = onoise_spectrum
  set n_sum = "$&value"
  destroy all
  noise v(nq) vg lin 1 2.44e9 2.44e9
  setplot noise1
  let value = onoise_spectrum
  set n_quad = "$&value"
  destroy all

  * drain conductance at zero drain voltage, same gate voltage
  alter @vd[dc] = 0
  alter @vd[acmag] = 1
  ac lin 1 2.44e9 2.44e9
  let value = -real(i(vd))
  set gd0 = "$&value"
  destroy all
  alter @vd[acmag] = 0
  alter @vd[dc] = $vd_volts

  echo "device: $current $vgs $id $ygg $ygd $ygs $ydg $ydd $yds $ysg $ysd $yss $n_gate $n_drain $n_sum $n_quad $gd0"
end
.endc
.end
