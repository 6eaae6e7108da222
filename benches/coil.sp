* The three drawn coils alone: L and Q of each series branch at 2.44 GHz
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

.ac lin 1 2.44g 2.44g

.control
run
let w = 2 * pi * frequency
foreach coil lg ls ld
  let z = 1 / i(vb_$coil)
  let l_nh = imag(z) / w * 1e9
  let q = imag(z) / real(z)
  let r_ohm = real(z)
  echo "l_$coil = $&l_nh[0]"
  echo "q_$coil = $&q[0]"
  echo "r_$coil = $&r_ohm[0]"
end
.endc
.end
