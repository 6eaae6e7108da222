# lna_buffer on the IHP SG13G2 generators, written to build/layout/lna_buffer.gds

source [file join [file dirname [info script]] common.tcl]
open_cell lna_buffer

# sizes, as in design/lna_buffer.spice (total width, length, fingers)
set m3_w 200; set m3_l 0.13; set m3_ng 40
set m4_w 176; set m4_l 0.13; set m4_ng 44
set rf_w 1;   set rf_l 1.7
set cf_w 32;  set cf_l 32
set cc_w 26;  set cc_l 26

# M3 and M4 in one row with their gates on top and the tops of their
# active areas level, so that the gate bars and src straps line up
set tap_y -0.6
set top 6.0
set m3_finger [expr {$m3_w / double($m3_ng)}]
set m4_finger [expr {$m4_w / double($m4_ng)}]
device m3 n $m3_finger $m3_l $m3_ng [expr {$top - $m3_finger}] top 1.0
device m4 n $m4_finger $m4_l $m4_ng [expr {$top - $m4_finger}] top 1.2

# M3: drain vdd under the far strap, source src under the near one
strap m3 A vdd
strap m3 B src
gatebar m3

# M4: source tied down to the tap row, drain src
tie m4 [expr {$tap_y + 0.3}]
strap m4 B src
gatebar m4

# gate straps: Metal2 over each gate bar with a via every other finger
lassign [gate_y m3] y1 y2
set gate_y [expr {($y1 + $y2) / 2.0}]
foreach name {m3 m4} {
    set x1 [expr {[gate_x $name 0] - 0.25}]
    set x2 [expr {[gate_x $name [expr {$fet($name,nf) - 1}]] + 0.25}]
    for {set k 0} {$k < $fet($name,nf)} {incr k 2} {
        cut via1 [gate_x $name $k] $gate_y
    }
    set gate_span($name) [list $x1 $x2]
}
lassign $gate_span(m3) x1 x2
wire m2 d2 0.2 [expr {$gate_y - 0.19}] $x2 [expr {$gate_y + 0.19}]

# vdd runs out to the left on M3's drain strap
lassign [strap_y m3 A] y1 y2
lassign $fet(m3,A,span) x1 x2
wire m2 vdd 0.2 $y1 $x1 $y2
set vdd_y [expr {($y1 + $y2) / 2.0}]

# src: both straps joined in Metal3, up to Metal5 over M3 and on to Cc's
# bottom plate
lassign [strap_y m4 B] src_y1 src_y2
lassign $fet(m3,B,span) src_x1 src_x2
stack_bar src $src_x1 $src_y1 $src_x2 $src_y2 2 5
lassign $fet(m4,B,span) x1 x2
stack_bar src $x1 $src_y1 $x2 $src_y2 2 3
wire m3 src $src_x2 $src_y1 $x1 $src_y2

# tap row under both devices and Rf
set rf_x [expr {$fet(m4,x1) + 3.0}]
set tap_x2 [expr {$rf_x + 6.0}]
ptap 0.2 $tap_y $tap_x2 [expr {$tap_y + 0.6}]

# Rf beside M4, its gate4 head level with the gate strap and its guard
# ring on vss. The heads' Metal2 pads sit 0.24 um beyond the body.
set head [expr {$rf_l / 2.0 + 0.24}]
set rf_y [expr {$gate_y - $head}]
resistor rf rhigh $rf_w $rf_l $rf_x $rf_y
set vbn_y [expr {$rf_y - $head}]
set ring_y [expr {$rf_y - $rf_l / 2.0 - 0.98}]
rect m1 [expr {$rf_x - 0.3}] [expr {$tap_y + 0.3}] [expr {$rf_x + 0.3}] $ring_y
lassign $gate_span(m4) x1 x2
wire m2 gate4 $x1 [expr {$gate_y - 0.19}] [expr {$rf_x + 0.4}] [expr {$gate_y + 0.19}]
wire m2 vbn [expr {$rf_x - 0.4}] [expr {$vbn_y - 0.19}] [expr {$rf_x + 0.4}] [expr {$vbn_y + 0.19}]

# Cc above M3, Cf above M4 and Rf
set cap_y [expr {$gate_y + 1.8}]
mim cc $cc_w $cc_l 0.0 $cap_y
lassign $cap(cc) cc_x1 cc_y1 cc_x2 cc_y2
mim cf $cf_w $cf_l [expr {$cc_x2 + 1.4}] $cap_y
lassign $cap(cf) cf_x1 cf_y1 cf_x2 cf_y2

# Cc's bottom plate reaches down to the src stack over M3
wire m5 src $src_x1 $src_y1 $src_x2 [expr {$cc_y1 + 0.1}]

# Cf's top plate lands on the gate4 strap over M4
set gate4_x [expr {[lindex $gate_span(m4) 1] - 3.0}]
stack gate4 $gate4_x $gate_y 2 4
landing gate4 $gate4_x $gate_y [expr {$gate4_x - 1.0}] [expr {$gate_y - 1.0}] \
    [expr {$gate4_x + 1.0}] [expr {$cf_y1 + 1.5}]

# Cf's bottom plate on vss, down to the tap row at its right end
set vss_x1 [expr {$tap_x2 - 2.0}]
stack_bar vss $vss_x1 $tap_y $tap_x2 [expr {$tap_y + 0.6}] 1 5
wire m5 vss $vss_x1 $tap_y $tap_x2 [expr {$cf_y1 + 0.1}]

check_nets

# ports
pin d2 m2 0.4 $gate_y
pin vdd m2 0.4 $vdd_y
pin vss m1 0.5 [expr {$tap_y + 0.3}]
pin vbn m2 $rf_x $vbn_y
pin rfout m6 [expr {($cc_x1 + $cc_x2) / 2.0}] [expr {($cc_y1 + $cc_y2) / 2.0}]
tag src m5 [expr {$src_x1 + 1.0}] [expr {$src_y1 + 0.5}]
tag gate4 m2 [expr {$gate4_x + 1.0}] $gate_y

write_cell lna_buffer
