* Top-level leads between the blocks and the coils, on TopMetal2 as placed in doc/floorplan.md
.subckt lna_leads rfin rfin_coil g_in_coil g_in s1_coil s1 vss_coil d2 d2_core d2_load d2_buffer
+ d2_coil vdd_coil rfout_buffer rfout vdd vss
xwire_rfin rfin rfin_coil vss wire len=142u w=10u
xwire_g_in g_in_coil g_in vss wire len=149u w=10u
xwire_s1 s1_coil s1 vss wire len=66u w=10u
xwire_ls_vss vss_coil vss vss wire len=64u w=10u
xwire_d2_core d2_core d2 vss wire len=116u w=5u
xwire_d2_buffer d2 d2_buffer vss wire len=20u w=5u
xwire_d2_load d2 d2_load vss wire len=18u w=10u
xwire_d2_ld d2 d2_coil vss wire len=54u w=10u
xwire_ld_vdd vdd_coil vdd vss wire len=49u w=10u
xwire_rfout rfout_buffer rfout vss wire len=177u w=5u
.ends lna_leads
