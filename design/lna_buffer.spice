* placeholder buffer
.subckt lna_buffer d2 rfout vbn vdd vss
xm3 vdd d2 src vss sg13_lv_nmos w=40u l=0.13u ng=8
xm4 src iref vss vss sg13_lv_nmos w=40u l=0.13u ng=8
xcc src rfout cap_cmim w=30u l=30u
.ends lna_buffer
