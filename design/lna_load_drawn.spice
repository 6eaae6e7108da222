* Tuned drain load of the cascode, for the amplifier on drawn coils
.subckt lna_load_drawn d2 lowgain en vdd vss

* tank capacitor
* Centres the tank on 2.44 GHz at tt with coil_ld (5.84 nH) and the spirals' own capacitance
* on d2 in place of the lumped 6 nH, with the off low-gain branch and the top level's leads.
xcd d2 vdd cap_cmim w=13.5u l=13.5u

* de-Q resistor, as in lna_load
xrq d2 vdd vss rppd w=2u l=5.8u b=0

* low-gain branch, its bias and its driver, as in lna_load
xrlow d2 nl vss rppd w=6u l=1.5u b=0
xclow nl nsw cap_cmim w=45u l=45u
xsw nsw gsw vss vss sg13_lv_nmos w=40u l=0.13u ng=10
xrbt en nsw vss rhigh w=0.5u l=20u b=0
xrbb nsw vss vss rhigh w=0.5u l=20u b=0
xinv1p lg_b lowgain vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xinv1n lg_b lowgain vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xinv2p gsw lg_b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
xinv2n gsw lg_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1

.ends lna_load_drawn
