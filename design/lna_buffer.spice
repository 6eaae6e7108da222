* Source-follower buffer to the mixer gate
.subckt lna_buffer d2 rfout vbn vdd vss

* follower
* Wide for a low Vgs, so M4 keeps its headroom at 1.08 V and -40 C.
xm3 vdd d2 src vss sg13_lv_nmos w=200u l=0.13u ng=40

* current sink
* 44 fingers of 4 um, 23 times MB's width, on VB: 1.46 mA at tt in the amplifier.
xm4 src gate4 vss vss sg13_lv_nmos w=176u l=0.13u ng=44

* sink gate filter
* Cgd of M4 couples the output onto its gate, which loads the follower and
* would reach VB. xcf holds gate4 at AC ground and xrf keeps it off VB. Every
* coulomb on xcf comes from iref at wake, so xcf is no larger than the loss
* needs, and xrf is short so that gate4 follows VB within a few ns.
xrf vbn gate4 vss rhigh w=1u l=1.7u b=0
xcf gate4 vss cap_cmim w=32u l=32u

* coupling to the mixer gate
* The bottom plate sits on the low-impedance side.
xcc rfout src cap_cmim w=26u l=26u

.ends lna_buffer
