# ota_amp: the OTA's banks and input pair in one column, wired through a channel on each side
lappend auto_path [file join [pwd] prims]
source [file join layout column.tcl]
set ota_pair_procedures_only 1
source [file join layout ota_pair.tcl]

# The input pair from its own sizes file, every other part a bank
proc ota_amp_part {parent name sizes} {
    if {$sizes ne "pair"} {
        return [column_bank $parent $name $sizes]
    }
    source cells/ota_pair.tcl
    ota_pair_draw ota_pair ota_pair $parts {INP INN}
    return ota_pair
}

proc ota_amp_draw {parent stack channels centre ports gap} {
    column_draw $parent $stack ota_amp_part $channels $centre $ports $gap
}

# layout/ota.tcl sources this file for its procedures alone
if {[info exists ota_amp_procedures_only]} {
    return
}

if {[catch {
    package require prims
    source cells/ota_amp.tcl
    set drawn [ota_amp_draw ota_amp $stack $channels $centre $ports $gap]
    puts "ota_amp placed: [dict get $drawn placed]"
    puts "ota_amp bbox: [dict get [prims::info ota_amp] bbox]"
    load ota_amp -silent
    select top cell
    expand
    file mkdir build/gds
    gds write build/gds/ota_amp.gds
} message]} {
    puts stderr "layout failed: $::errorInfo"
    exit 1
}
quit -noprompt
