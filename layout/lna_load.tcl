# lna_load and its variant on drawn coils, on the IHP SG13G2 generators, written to build/layout/

source [file join [file dirname [info script]] common.tcl]

# sizes, as in design/lna_load.spice
set cd_w 15.82; set cd_l 15.82
set rq_w 2;     set rq_l 4.9

# Cd of lna_load_drawn, as in design/lna_load_drawn.spice
set cd_drawn 15.6

proc draw_load {name cd_w cd_l rq_w rq_l} {
    global cap
    open_cell $name

    # Cd: Metal5 bottom plate on vdd, TopMetal1 top plate on d2
    mim cd $cd_w $cd_l 0.0 0.0
    lassign $cap(cd) cx1 cy1 cx2 cy2
    set cy [expr {($cy1 + $cy2) / 2.0}]

    # Rq stands beside Cd with its d2 head level with the plate's centre, so
    # the d2 strap is one short TopMetal1 bar. The heads' Metal2 pads sit
    # 0.24 um beyond the body, and the guard ring's Metal1 0.48 um beside it.
    set head [expr {$rq_l / 2.0 + 0.24}]
    set ring [expr {$rq_w / 2.0 + 0.48}]
    set rq_x [expr {$cx2 + 1.8}]
    set rq_y [expr {$cy - $head}]
    resistor rq rppd $rq_w $rq_l $rq_x $rq_y
    set d2_y [expr {$rq_y + $head}]
    set vdd_y [expr {$rq_y - $head}]
    set pad_x1 [expr {$rq_x - $rq_w / 2.0 + 0.07}]
    set pad_x2 [expr {$rq_x + $rq_w / 2.0 - 0.07}]

    # d2: head up to TopMetal1 and across to the top plate
    stack_bar d2 $pad_x1 [expr {$d2_y - 0.19}] $pad_x2 [expr {$d2_y + 0.19}] 2 4
    landing d2 $rq_x $d2_y [expr {$cx2 - 3.0}] [expr {$d2_y - 1.0}] [expr {$rq_x + 1.0}] [expr {$d2_y + 1.0}]

    # vdd: head along Metal3 to a via stack under the bottom plate, clear of
    # the d2 landing for any length of Rq
    set vdd_x [expr {$cx2 - 1.0}]
    stack_bar vdd $pad_x1 [expr {$vdd_y - 0.19}] $pad_x2 [expr {$vdd_y + 0.19}] 2 3
    wire m3 vdd $vdd_x [expr {$vdd_y - 0.19}] $pad_x1 [expr {$vdd_y + 0.19}]
    stack vdd $vdd_x $vdd_y 3 5

    # Rq's guard ring is the substrate tap, taken out to a vss pad
    set vss_x [expr {$rq_x + $ring + 0.5}]
    rect m1 [expr {$rq_x + $ring}] [expr {$rq_y - 0.25}] [expr {$vss_x + 0.3}] [expr {$rq_y + 0.25}]

    check_nets

    # ports
    pin d2 m6 [expr {$rq_x + 0.5}] [expr {$d2_y + 0.5}]
    pin vdd m5 [expr {$cx2 - 0.5}] $cy
    pin vss m1 $vss_x $rq_y
}

draw_load lna_load $cd_w $cd_l $rq_w $rq_l
save_cell lna_load
draw_load lna_load_drawn $cd_drawn $cd_drawn $rq_w $rq_l
write_cell lna_load_drawn
