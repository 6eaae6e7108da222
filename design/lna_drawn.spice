* tayra-front 2.4 GHz cascode LNA on drawn coils, top level
* The spirals carry their own capacitance onto g_in, s1 and d2, so this variant has its own
* load (Cd re-centred) and its own Lg and Ls for the input match. It keeps the name lna, so the
* benches of design/lna.spice serve it as they are (signoff/lna_drawn_coils.toml names it).
.subckt lna rfin rfout en wake lowgain iref vdd vss

* coils as the kit's spirals, outside the drawn core
xlg rfin g_in vss coil_lg
xls s1 vss vss coil_ls
xld vdd d2 vss coil_ld

xcore g_in s1 d2 en wake iref vdd vss lna_core
xload d2 lowgain en vdd vss lna_load_drawn
xbuffer d2 rfout iref vdd vss lna_buffer
.ends lna
