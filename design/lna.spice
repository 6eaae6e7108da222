* tayra-front 2.4 GHz cascode LNA, top level
.subckt lna rfin rfout en wake lowgain iref vdd vss

* coils, outside the drawn core
xlg rfin g_in coil l=5.51n
xls s1 vss coil l=1.95n
xld vdd d2 coil l=6n

xcore g_in s1 d2 en wake iref vdd vss lna_core
xload d2 lowgain en vdd vss lna_load
xbuffer d2 rfout iref vdd vss lna_buffer
.ends lna
