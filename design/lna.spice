* tayra-front 2.4 GHz cascode LNA, top level
.subckt lna rfin rfout en wake lowgain iref vdd vss
xwiring rfin g_in s1 d2 d2_core d2_load d2_buffer rfout_buffer rfout vdd vss lna_wiring
xcore g_in s1 d2_core en wake iref vdd vss lna_core
xload d2_load lowgain en vdd vss lna_load
xbuffer d2_buffer rfout_buffer iref vdd vss lna_buffer
.ends lna

* The coils and the top level's leads (design/lna_leads.spice). d2 is the junction of the leads
* to the core, the load, the buffer and Ld.
.subckt lna_wiring rfin g_in s1 d2 d2_core d2_load d2_buffer rfout_buffer rfout vdd vss
xlg rfin_coil g_in_coil coil l=5.51n
xls s1_coil vss_coil coil l=1.95n
xld vdd_coil d2_coil coil l=6n
xleads rfin rfin_coil g_in_coil g_in s1_coil s1 vss_coil d2 d2_core d2_load d2_buffer
+ d2_coil vdd_coil rfout_buffer rfout vdd vss lna_leads
.ends lna_wiring
