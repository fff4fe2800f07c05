# Writes one GDS per distinct device into DEVICE_DIR, from the list that device_list.py writes.

set list_file $::env(DEVICE_LIST)
set out_dir $::env(DEVICE_DIR)
file mkdir $out_dir
source $list_file

# The kit's generator clamps a MIM to 30 um a side, a limit of Magic's defaults and not of the
# kit's rules, so the clamp is lifted to the size asked for.
proc device_params {kind width length fingers} {
    switch $kind {
        nmos {return [list w $width l $length nf $fingers guard 0]}
        rppd {return [list w $width l $length nx 1 snake 0 guard 0 bar 0]}
        cmim {return [list w $width l $length wmax $width lmax $length guard 0]}
    }
    error "unknown device kind $kind"
}

set failed {}
foreach entry $devices {
    lassign $entry name kind model width length fingers
    set params [device_params $kind $width $length $fingers]
    if {[catch {
        set cell [magic::gencell_makecell sg13g2::$model {*}$params]
        load $cell
        cellname rename $cell $name
        load $name
        gds write [file join $out_dir $name.gds]
    } message]} {
        puts stderr "devices.tcl: $name failed: $message"
        lappend failed $name
    }
}
puts "devices.tcl: wrote [expr {[llength $devices] - [llength $failed]}] of [llength $devices] devices"
quit -noprompt
