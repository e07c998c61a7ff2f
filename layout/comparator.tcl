# comparator: the StrongARM latch and its SR latch in one column, in a p-tap ring and an n-well ring
lappend auto_path [file join [pwd] prims]
source [file join layout column.tcl]

# The input pair by prims::pair, every other part a bank
proc comparator_part {parent name sizes} {
    if {$name eq "pair"} {
        return [prims::pair ${parent}_$name {*}$sizes]
    }
    column_bank $parent $name $sizes
}

# A p-tap ring on VSS round the column and an n-tap ring on VDD in its own
# n-well round that, each tied to its trunk by a met3 stub at the trunk's
# upper end. The trunks lie inside the column's box.
proc comparator_rings {parent drawn guard} {
    lassign [dict get [prims::info $parent] bbox] x1 y1 x2 y2
    set trunks [dict get $drawn trunks]
    set reach [dict get $drawn reach]
    load $parent -silent
    set inner [list [expr {$x1 - $guard - 0.5}] [expr {$y1 - $guard - 0.5}] \
                    [expr {$x2 + $guard + 0.5}] [expr {$y2 + $guard + 0.5}]]
    prims::tapring p {*}$inner VSS
    # the n-well ring keeps the deep n-well to n-well spacing from every
    # part's deep n-well, which lies at least 0.4 um inside the box
    set space [expr {$prims::dnwell_nwell_space - 0.4 + 0.1 + 1.27}]
    set outer [list [expr {$x1 - $space}] [expr {$y1 - $space}] [expr {$x2 + $space}] [expr {$y2 + $space}]]
    lassign $outer ox1 oy1 ox2 oy2
    foreach side [prims::ring_sides $ox1 $oy1 $ox2 $oy2 1.27] {
        prims::paint nwell {*}$side
    }
    prims::tapring n [expr {$ox1 + 0.39}] [expr {$oy1 + 0.39}] [expr {$ox2 - 0.39}] [expr {$oy2 - 0.39}] VDD
    foreach {net edge} [list VSS [expr {[lindex $inner 0] + 0.25}] VDD [expr {$ox2 - 0.64}]] {
        set yt [tcl::mathfunc::max {*}[dict get $reach $net]]
        set xt [dict get $trunks $net]
        prims::paint metal3 [expr {min($xt, $edge) - 0.25}] [expr {$yt - 0.25}] [expr {max($xt, $edge) + 0.25}] [expr {$yt + 0.25}]
        prims::bus_stack $edge $yt
    }
}

if {[catch {
    package require prims
    source cells/comparator.tcl
    set drawn [column_draw comparator $stack comparator_part $channels $centre $ports $gap]
    comparator_rings comparator $drawn $guard
    puts "comparator placed: [dict get $drawn placed]"
    puts "comparator bbox: [dict get [prims::info comparator] bbox]"
    load comparator -silent
    select top cell
    expand
    file mkdir build/gds
    gds write build/gds/comparator.gds
} message]} {
    puts stderr "layout failed: $::errorInfo"
    exit 1
}
quit -noprompt
