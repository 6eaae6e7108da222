* The three drawn coils alone: L, R and Q of each series branch from 1 to 5 GHz
* Port B is held at AC ground through a 0 V source, so the current in it gives -1/Y12.
va_lg a_lg 0 dc 0 ac 1
vb_lg b_lg 0 dc 0
xlg a_lg b_lg 0 coil_lg
va_ls a_ls 0 dc 0 ac 1
vb_ls b_ls 0 dc 0
xls a_ls b_ls 0 coil_ls
va_ld a_ld 0 dc 0 ac 1
vb_ld b_ld 0 dc 0
xld a_ld b_ld 0 coil_ld

* 20 MHz grid, so 2.44 GHz is a point
.ac lin 201 1g 5g

.control
run
let omega = 2 * pi * frequency
foreach coil lg ls ld
  let z_$coil = 1 / i(vb_$coil)
  let l_$coil = imag(z_$coil) / omega * 1e9
  let q_$coil = imag(z_$coil) / real(z_$coil)
  let r_$coil = real(z_$coil)
end
set filetype=ascii
write coil.raw l_lg q_lg r_lg l_ls q_ls r_ls l_ld q_ld r_ld

* each measure takes its vector's name, so the sweep is written first
foreach coil lg ls ld
  meas ac l_$coil find l_$coil at=2.44g
  meas ac q_$coil find q_$coil at=2.44g
  meas ac r_$coil find r_$coil at=2.44g
end
.endc
.end
