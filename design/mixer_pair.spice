* placeholder mixer pair
.subckt mixer_pair inp outp outn vddm ibias vss
xm5 outp inp tail vss sg13_lv_nmos w=20u l=0.13u ng=4
xm6 outn bm tail vss sg13_lv_nmos w=20u l=0.13u ng=4
xm7 tail ibias vss vss sg13_lv_nmos w=10u l=0.5u ng=2
xm7d ibias ibias vss vss sg13_lv_nmos w=1u l=0.5u
xr5 vddm outp vss rppd w=2u l=4u
xr6 vddm outn vss rppd w=2u l=4u
xrb1 bm inp vss rhigh w=1u l=20u
xrb2 vddm bm vss rppd w=1u l=4u
xrb3 bm vss vss rppd w=1u l=4u
.ends mixer_pair
