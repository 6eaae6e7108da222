* placeholder load
.subckt lna_load d2 vdd vss
xcd d2 vdd cap_cmim w=20u l=20u
xrq d2 vdd vss rppd w=2u l=6u
.ends lna_load
