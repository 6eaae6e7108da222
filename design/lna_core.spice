* placeholder core
.subckt lna_core g_in s1 d2 vbn en wake iref vdd vss
xcdc g_in g1 cap_cmim w=60u l=60u
xm1 d1 g1 s1 vss sg13_lv_nmos w=100u l=0.13u ng=20
xm2 d2 vdd d1 vss sg13_lv_nmos w=100u l=0.13u ng=20
xmb iref iref vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1
xrb iref g1 vss rhigh w=1u l=10u
xm4b vbn iref vss vss sg13_lv_nmos w=1u l=0.13u
.ends lna_core
