* Input stage, bias mirror, wake leg and power-down switches
.subckt lna_core g_in s1 d2 en wake iref vdd vss

* input stage
* Cdc 6 pF costs only 0.7 nH of extra Lg
xcdc g1 g_in cap_cmim w=63u l=63u
* Cp 0.12 pF brings Lg + Ls to 7.5 nH, on top of the Miller and wake-leg load of g1
xcp g1 s1 cap_cmim w=9u l=9u
* 80 fingers of 4 um, near the NF optimum at 2 mA within the coil budget
* M1 and M2 keep the kit's default rfmode=0, because rfmode=1 adds a fixed 40 ohm
* gate resistance per instance whatever the finger count.
xm1 d1 g1 s1 vss sg13_lv_nmos w=320u l=0.13u ng=80
* wide, for a low Vgs that leaves M1 headroom at ss_cold
xm2 d2 vc d1 vss sg13_lv_nmos w=224u l=0.13u ng=56

* bias mirror, iref is VB
* two M1 fingers, so M1 = 40 x MB carries 2.0 mA at tt
xmb iref iref vss vss sg13_lv_nmos w=8u l=0.13u ng=2
* 7.5 kohm, so the wake residual decays with about 80 ns at ss_cold
xrb iref g1 vss rhigh w=1u l=5u b=0
* small, so Iref still charges VB within a few ns
xcvb iref vss cap_cmim w=7u l=7u

* cascode gate
* sized to charge the 4 pF decap within a few ns of enable
xpvc vc en_b vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
xnvc vc en_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xcvc vc vss cap_cmim w=52u l=52u

* power-down pulls
* minimum-size, since they only hold g1 and VB, and the VB pull also sinks Iref
xng1 g1 en_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xnvb iref en_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* en and wake inverters
xinvep en_b en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xinven en_b en vss vss sg13_lv_nmos w=1u l=0.13u ng=1
* 4x, for a sharp wake_b edge into the kick capacitor and the mirror switch
xinvwp wake_b wake vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4
xinvwn wake_b wake vss vss sg13_lv_nmos w=8u l=0.13u ng=4

* wake replica leg, k = 16
* MBc copies 4 x Iref from VB and the PMOS mirror multiplies it by 4 into MR = 16 x MB.
* Each source switch is scaled with its device, so the two switch drops cancel.
xmbc pg iref nc vss sg13_lv_nmos w=32u l=0.13u ng=8
xswc nc wake vss vss sg13_lv_nmos w=16u l=0.13u ng=4
* L 0.3 um against the drain-voltage error of the 1:4 copy
xmpr pg pg ps vdd sg13_lv_pmos w=32u l=0.3u ng=8
xmpo g1 pg ps vdd sg13_lv_pmos w=128u l=0.3u ng=32
* wide, for a small drop at about 1 mA
xswp ps wake_b vdd vdd sg13_lv_pmos w=128u l=0.13u ng=32
xpup pg wake vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4
xmr g1 g1 nr vss sg13_lv_nmos w=128u l=0.13u ng=32
xswr nr wake vss vss sg13_lv_nmos w=64u l=0.13u ng=16

* Start-up kick. At the rising wake edge wake_b pulls pg down through Ck, so the
* PMOS mirror charges g1 before VB has settled. While g1 is low, Rb drains most of
* Iref from VB, and the copy in MBc would only start after 15 to 20 ns at ss_cold.
* MR clamps g1 if the kick overshoots.
xck pg wake_b cap_cmim w=32u l=32u

* wire loads
xwg1 g1 vss cparasitic c=30f
xwgin g_in vss cparasitic c=50f
xws1 s1 vss cparasitic c=30f
xwd1 d1 vss cparasitic c=20f
xwd2 d2 vss cparasitic c=20f
xwvc vc vss cparasitic c=10f
xwvb iref vss cparasitic c=20f
xwpg pg vss cparasitic c=10f
xwps ps vss cparasitic c=10f
xwnc nc vss cparasitic c=5f
xwnr nr vss cparasitic c=10f
xwen en vss cparasitic c=5f
xwenb en_b vss cparasitic c=10f
xwwk wake vss cparasitic c=10f
xwwkb wake_b vss cparasitic c=10f
.ends lna_core
