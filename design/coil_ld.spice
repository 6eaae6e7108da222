* Ld drawn as the kit's octagonal spiral (layout/coils.py)
.subckt coil_ld LA LB vss
xl1 LA LB vss inductor2 w=10u s=5.01u d=186u nr_r=4
.ends coil_ld
