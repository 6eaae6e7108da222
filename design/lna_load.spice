* Tuned drain load of the cascode, with the switched de-Q branch of the low-gain mode
.subckt lna_load d2 lowgain en vdd vss

* tank capacitor
* Sized with M2, M3 and the extracted wiring on d2 to centre the tank on 2.44 GHz with the 6 nH coil.
xcd d2 vdd cap_cmim w=13.7u l=13.7u

* de-Q resistor
* Together with the coil loss it sets a loaded Q of about 3.2 (Rp about 300 ohm),
* low enough that the +-10% spread of cap_cmim costs little gain.
xrq d2 vdd vss rppd w=2u l=5.8u b=0

* low-gain branch
* Rlow, the MIM and the switch come to about 100 ohm, which takes Rp to a quarter.
xrlow d2 nl vss rppd w=5u l=1.5u b=0
* top plate on Rlow, so the bottom plate's substrate load sits at the switch
xclow nl nsw cap_cmim w=45u l=45u
xsw nsw gsw vss vss sg13_lv_nmos w=40u l=0.13u ng=10

* switch bias
* The off switch's drain sits at half the supply, so that d2's swing turns on neither its
* channel nor its junction. The divider hangs from en, so it draws nothing in power-down.
xrbt en nsw vss rhigh w=0.5u l=20u b=0
xrbb nsw vss vss rhigh w=0.5u l=20u b=0

* switch driver
xinv1p lg_b lowgain vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xinv1n lg_b lowgain vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xinv2p gsw lg_b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
xinv2n gsw lg_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1

.ends lna_load
