# prims: closed tap ring with contacts, li and met1 along its whole length

# kind p draws p-tap (psubdiff) for a p-well body, kind n draws n-tap
# (nsubdiff), which must sit in n-well.  x1 y1 x2 y2 is the outer edge.
# With pin 0 the ring is left unlabelled, for a parent to label.
proc prims::tapring {kind x1 y1 x2 y2 net {width 0.5} {pin 1}} {
    set tap [expr {$kind eq "p" ? "psubdiff" : "nsubdiff"}]
    set contact [expr {$kind eq "p" ? "psc" : "nsc"}]
    set inner [expr {($width - 0.17) / 2.0}]
    lappend prims::rings $net

    foreach side [prims::ring_sides $x1 $y1 $x2 $y2 $width] {
        prims::paint $tap {*}$side
        prims::paint locali {*}$side
        prims::paint metal1 {*}$side
    }
    foreach side [prims::ring_sides [expr {$x1 + $inner}] [expr {$y1 + $inner}] \
                      [expr {$x2 - $inner}] [expr {$y2 - $inner}] 0.17] {
        prims::paint $contact {*}$side
        prims::paint viali {*}$side
    }

    # pin in the middle of the lower side
    if {$pin} {
        set middle [expr {($x1 + $x2) / 2.0}]
        prims::pin $net metal1 [expr {$middle - 0.25}] $y1 [expr {$middle + 0.25}] [expr {$y1 + $width}]
    }
}

proc prims::ring_sides {x1 y1 x2 y2 width} {
    list [list $x1 $y1 $x2 [expr {$y1 + $width}]] \
         [list $x1 [expr {$y2 - $width}] $x2 $y2] \
         [list $x1 $y1 [expr {$x1 + $width}] $y2] \
         [list [expr {$x2 - $width}] $y1 $x2 $y2]
}
