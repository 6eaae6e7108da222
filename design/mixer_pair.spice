* Mixer input pair, the next stage after the LNA, on its own supply vddm
.subckt mixer_pair inp outp outn vddm ibias vss

* tail mirror, 1:10 from the bench current
xm7d ibias ibias vss vss sg13_lv_nmos w=10u l=0.5u ng=2
xm7 tail ibias vss vss sg13_lv_nmos w=100u l=0.5u ng=20

* input pair
xm5 outp inp tail vss sg13_lv_nmos w=20u l=0.13u ng=4
xm6 outn gate6 tail vss sg13_lv_nmos w=20u l=0.13u ng=4

* loads
xr5 vddm outp vss rppd w=2u l=4.4u b=0
xr6 vddm outn vss rppd w=2u l=4.4u b=0

* gate bias
* A diode replica of M5 sits on an rhigh divider, so the gate level follows
* the pair's threshold and M7 stays saturated at the slow corner.
xrbt vddm bias vss rhigh w=2u l=4u b=0
xmr bias bias mid vss sg13_lv_nmos w=10u l=0.13u ng=2
xrbb mid vss vss rhigh w=2u l=4.67u b=0

* gate resistors
* Kept near 3 kohm because the buffer output drops by about half a volt at
* enable, and Cc has to recharge through xrg5 within the wake time.
xrg5 bias inp vss rhigh w=1u l=2u b=0
xrg6 bias gate6 vss rhigh w=1u l=2u b=0
xcg6 gate6 vss cap_cmim w=32u l=32u

* wire loads
xwin inp vss cparasitic c=5f
xwtail tail vss cparasitic c=5f
xwoutp outp vss cparasitic c=5f
xwoutn outn vss cparasitic c=5f
xwg6 gate6 vss cparasitic c=5f
xwbias bias vss cparasitic c=5f
xwibias ibias vss cparasitic c=5f
.ends mixer_pair
