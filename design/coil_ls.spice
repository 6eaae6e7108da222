* Ls drawn as the kit's octagonal spiral (layout/coils.py)
.subckt coil_ls LA LB vss
xl1 LA LB vss inductor2 w=20u s=5.01u d=245u nr_r=2
.ends coil_ls
