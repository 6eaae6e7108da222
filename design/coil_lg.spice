* Lg drawn as the kit's octagonal spiral (layout/coils.py)
.subckt coil_lg LA LB vss
xl1 LA LB vss inductor2 w=10u s=5.01u d=178u nr_r=4
.ends coil_lg
