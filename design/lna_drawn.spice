* tayra-front 2.4 GHz cascode LNA on drawn coils, top level
* The spirals carry their own capacitance onto g_in, s1 and d2, so this variant has its own
* load (Cd re-centred) and its own Lg and Ls for the input match. It keeps the name lna, so the
* benches of design/lna.spice serve it as they are (signoff/lna_drawn_coils.toml names it).
.subckt lna rfin rfout en wake lowgain iref vdd vss
xwiring rfin g_in s1 d2 d2_core d2_load d2_buffer rfout_buffer rfout vdd vss lna_wiring
xcore g_in s1 d2_core en wake iref vdd vss lna_core
xload d2_load lowgain en vdd vss lna_load_drawn
xbuffer d2_buffer rfout_buffer iref vdd vss lna_buffer
.ends lna

* the drawn coils and the top level's leads (design/lna_leads.spice)
.subckt lna_wiring rfin g_in s1 d2 d2_core d2_load d2_buffer rfout_buffer rfout vdd vss
xlg rfin_coil g_in_coil vss coil_lg
xls s1_coil vss_coil vss coil_ls
xld vdd_coil d2_coil vss coil_ld
xleads rfin rfin_coil g_in_coil g_in s1_coil s1 vss_coil d2 d2_core d2_load d2_buffer
+ d2_coil vdd_coil rfout_buffer rfout vdd vss lna_leads
.ends lna_wiring
