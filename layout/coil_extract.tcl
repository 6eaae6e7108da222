# Magic's capacitance of a drawn coil, for layout/coil_model.py. Run in the coil's own folder
# with the GDS path in COIL_GDS. Magic has no inductor device, so LA and LB come out as one net.
crashbackups stop
if {[catch {
    drc off
    gds readonly true
    gds read $env(COIL_GDS)
    set cell [file rootname [file tail $env(COIL_GDS)]]
    load $cell
    select top cell
    expand
    extract do local
    extract no resistance
    extract all
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice -o $cell.spice
} problem]} {
    puts "coil_extract: $problem"
    exit 1
}
quit -noprompt
