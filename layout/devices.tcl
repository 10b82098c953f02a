# DEVICE CELLS
# Each line of $DEVICE_LIST names a cell, its model, finger width, length, finger count and whether it is isolated.
# A MIM capacitor's line gives its width and length in the same places.
set folder $::env(DEVICE_FOLDER)
set listing [open $::env(DEVICE_LIST)]
set lines [split [string trim [read $listing]] "\n"]
close $listing

# The deep n-well edge lies this far out from the centre line of the device's own tap ring, so that
# the ring n-well, which reaches 1.03 um inside that edge, clears the p+ tap.
set isolation 1.9

proc draw {folder name model width length fingers isolated} {
    load $name
    box values 0 0 0 0
    if {[string match *cap_mim* $model]} {
        set parameters [dict merge [sky130::${model}_defaults] [dict create w $width l $length]]
    } else {
        set parameters [dict merge [sky130::${model}_defaults] \
            [dict create w $width l $length nf $fingers guard 1 topc 1 botc 0 full_metal 1]]
    }
    sky130::${model}_draw $parameters

    if {$isolated} {
        box values {*}[lmap value [property FIXED_BBOX] { string cat $value i }]
        box grow c ${::isolation}um
        sky130::mvdeep_nwell_draw
    }
    gds write [file join $folder $name.gds]
}

# Magic would wait at its prompt after an error, so report it and leave.
if {[catch {foreach line $lines { draw $folder {*}$line }} problem]} {
    puts stderr "devices.tcl: $problem"
    exit 1
}
quit -noprompt
