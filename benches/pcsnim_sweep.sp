* PCSNIM sweep of the input device at 2 mA, 2.44 GHz, typical corner
* Hand-run from benches/: ngspice -b pcsnim_sweep.sp (not a sign-off bench)
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../design/coil.spice
.temp 27

.param fingers=80 cp=0.1p lgv=6n lsv=1.5n vg=0.5

* noiseless 50-ohm source, Lg and the 6 pF DC block of the core
vsrc src 0 dc 0 ac 1
rs src rfin 50 noisy=0
xlg rfin g_in coil l={lgv}
xcdc g1 g_in cap_cmim w=63u l=63u

* gate bias through a noiseless resistor, so the sweep sees M1 and its coils only
vbias bias 0 {vg}
rbias bias g1 1g noisy=0

* Cp, M1 in 4 um fingers and Ls; cp=0 leaves a 1 fF stub
xcp g1 s1 cap_cmim w={sqrt(max(cp,1f)/1.5e-3)} l={sqrt(max(cp,1f)/1.5e-3)}
xm1 d1 g1 s1 0 sg13_lv_nmos w={fingers*4u} l=0.13u ng={fingers}
xls s1 0 coil l={lsv}

* The drain sits at the cascode node voltage of the typical corner. The output
* is the drain current, read as a voltage across a 1-ohm transresistance.
* In the whole LNA the Miller capacitance through the cascode and the wake leg
* add about 0.3 pF at g1, which takes the place of that much Cp.
vd d1 0 0.62
hout out 0 vd 1

.options sparse

.control
let w0 = 2*pi*2.44e9
let kt0 = 4*1.380649e-23*290*50

echo "fingers  Cp  Lg  Ls  Lg+Ls  NF_dB  S11max_dB  Vgs"
foreach n 20 30 40 50 60 80 100 120 150
  set best = 99
  set bestrow = none
  set bestin = 99
  set bestinrow = none
  foreach c 0 0.1e-12 0.2e-12 0.3e-12 0.4e-12 0.5e-12 0.6e-12 0.7e-12 0.8e-12
    alterparam fingers = $n
    alterparam cp = $c
    set lg = 6e-9
    set ls = 1.5e-9
    alterparam lgv = $lg
    alterparam lsv = $ls

    * bias for 2 mA, then Lg from Im(Zin) = 0 and Ls from Re(Zin) = 50 ohm
    repeat 6
      reset
      dc vbias 0.3 0.8 1m
      meas dc vgs when i(vd)=-2m
      set vgv = "$&vgs"
      alterparam vg = $vgv
      reset
      ac lin 1 2.44e9 2.44e9
      let zin = 50*v(rfin)/(1 - v(rfin))
      let lgnew = $lg - imag(zin)/w0
      let rcore = real(zin) - 2e9*$lg
      let lsnew = $ls*(50 - 2e9*lgnew)/rcore
      set lg = "$&lgnew"
      set ls = "$&lsnew"
      alterparam lgv = $lg
      alterparam lsv = $ls
      destroy all
    end

    * match over the band and noise at the centre
    reset
    ac lin 5 2.40e9 2.48e9
    let zin = 50*v(rfin)/(1 - v(rfin))
    let s11 = vecmax(db((zin - 50)/(zin + 50)))
    set s11v = "$&s11"
    noise v(out) vsrc lin 1 2.44e9 2.44e9
    let nf = 10*log10(1 + inoise_spectrum^2/kt0)
    let lgn = $lg*1e9
    let lsn = $ls*1e9
    let lsum = lgn + lsn
    let cpp = $c*1e12
    set row = "$n $&cpp $&lgn $&lsn $&lsum $&nf $s11v $vgv"
    echo "row $row"
    if $&nf < $best
      set best = "$&nf"
      set bestrow = "$row"
    end
    if $&lsum < 7.5
      if $&nf < $bestin
        set bestin = "$&nf"
        set bestinrow = "$row"
      end
    end
    destroy all
  end
  echo "best $bestrow"
  echo "best_within_7.5nH $bestinrow"
end
.endc
.end
