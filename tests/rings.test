# Tests of the ring and shield check (checks/rings.tcl, checks/run_rings.tcl)

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root checks rings.tcl]

set techPath [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.tech]
set scratch [file join $root build tests rings_unit]
file mkdir $scratch

# Synthetic layouts, in .mag units of 0.005 um

proc mag_text {layers {labels {}} {header "tech sky130A\nmagscale 1 2\ntimestamp 0"}} {
    set text "magic\n$header\n"
    foreach {layer rects} $layers {
        append text "<< $layer >>\n"
        foreach rect $rects {
            append text "rect $rect\n"
        }
    }
    if {[llength $labels]} {
        append text "<< labels >>\n"
        foreach label $labels {
            append text "rlabel $label\n"
        }
    }
    append text "<< end >>\n"
}

proc frame_rects {outer width} {
    lassign $outer x1 y1 x2 y2
    list [list $x1 $y1 $x2 [expr {$y1 + $width}]] \
        [list $x1 [expr {$y2 - $width}] $x2 $y2] \
        [list $x1 [expr {$y1 + $width}] [expr {$x1 + $width}] [expr {$y2 - $width}]] \
        [list [expr {$x2 - $width}] [expr {$y1 + $width}] $x2 [expr {$y2 - $width}]]
}

# Full ring as .mag layers: tap, contact stripes, locali, mcon, metal1
proc ring_layers {outer {contacts {}}} {
    set tap [frame_rects $outer 68]
    lassign $outer x1 y1 x2 y2
    if {![llength $contacts]} {
        set contacts [frame_rects [list [expr {$x1 + 17}] [expr {$y1 + 17}] [expr {$x2 - 17}] [expr {$y2 - 17}]] 34]
    }
    list psubdiff $tap psubdiffcont $contacts locali $tap viali $contacts metal1 $tap
}

proc check_text {text nets {shield 1}} {
    set tech [rings::load_tech $::techPath]
    set layout [rings::build_layout [dict create top [rings::parse_mag $text $tech]] top $nets]
    rings::check_layout $layout $tech $nets $shield
}

set fet {nmoslvt {{0 0 100 200}}}
set deep {dnwell {{-600 -600 800 800}}}
set ringA {-200 -200 300 400}
set vssLabel {{metal1 -200 0 -200 0 0 VSS}}

# Tech file

test rings-tech-1 {MOSFET types come from the tech file} -body {
    set mosfets [dict get [rings::load_tech $techPath] mosfets]
    list [expr {"nmos" in $mosfets}] [expr {"pmos" in $mosfets}] [expr {"nmoslvt" in $mosfets}] \
        [expr {"pmoslvt" in $mosfets}] [expr {"pmoshvt" in $mosfets}] \
        [expr {"varactor" in $mosfets}] [expr {"ndiode" in $mosfets}] [expr {"pbase" in $mosfets}]
} -result {1 1 1 1 1 0 0 0}

test rings-tech-2 {contacts and their layers come from the tech file} -body {
    set contacts [dict get [rings::load_tech $techPath] contacts]
    list [dict get $contacts psubdiffcont] [dict get $contacts nsubdiffcont] \
        [dict get $contacts viali] [dict get $contacts via1]
} -result {{psubdiff locali} {nsubdiff locali} {locali metal1} {metal1 metal2}}

test rings-tech-3 {a missing tech file fails} -body {
    rings::load_tech [file join $scratch nokit.tech]
} -returnCodes error -match glob -result {*missing or not readable}

# Layout parser

test rings-parse-1 {a layout with labels parses} -body {
    set layout [rings::parse_mag [mag_text [concat $fet [ring_layers $ringA]] $vssLabel] \
        [rings::load_tech $techPath]]
    list [llength [dict get $layout layers psubdiff]] [dict get $layout unit] \
        [dict get [lindex [dict get $layout labels] 0] text]
} -result {4 0.005 VSS}

test rings-parse-2 {a garbled rect line fails with its line number} -body {
    set text [string map {"rect 0 0 100 200" "rect 0 0 1x0 200"} [mag_text $fet]]
    rings::parse_mag $text [rings::load_tech $techPath]
} -returnCodes error -result {line 6: cannot read "rect 0 0 1x0 200"}

test rings-parse-3 {a line of noise fails} -body {
    set text [string map {"<< end >>" "%\x01#@ 17\n<< end >>"} [mag_text $fet]]
    rings::parse_mag $text [rings::load_tech $techPath]
} -returnCodes error -match glob -result {line 7: cannot read*}

test rings-parse-4 {a file cut short fails} -body {
    set text [string map {"<< end >>\n" ""} [mag_text $fet]]
    rings::parse_mag $text [rings::load_tech $techPath]
} -returnCodes error -result {no << end >> line, the file is truncated}

test rings-parse-5 {an unknown layer fails} -body {
    rings::parse_mag [mag_text {unobtainium {{0 0 1 1}}}] [rings::load_tech $techPath]
} -returnCodes error -result {line 5: unknown layer unobtainium}

test rings-parse-6 {a subcell without its transform fails} -body {
    set text [string map {"<< end >>" "use cellA inst1\n<< end >>"} [mag_text $fet]]
    rings::parse_mag $text [rings::load_tech $techPath]
} -returnCodes error -result {line 7: use of cellA has no transform}

test rings-parse-7 {a layout for another kit fails} -body {
    rings::parse_mag [mag_text $fet {} "tech nokit\ntimestamp 0"] [rings::load_tech $techPath]
} -returnCodes error -result {layout is for tech "nokit", not sky130A}

test rings-parse-8 {flabel lines give their text and magscale sets the unit} -body {
    set text "magic\ntech sky130A\ntimestamp 0\n<< labels >>\nflabel metal1 s 10 20 30 40 0 FreeSans 200 0 0 0 VDD A\nport 1 nsew\n<< end >>\n"
    set layout [rings::parse_mag $text [rings::load_tech $techPath]]
    list [dict get [lindex [dict get $layout labels] 0] text] [dict get $layout unit]
} -result {{VDD A} 0.01}

test rings-parse-9 {a rect with its corners swapped fails} -body {
    rings::parse_mag [mag_text {metal1 {{10 0 0 10}}}] [rings::load_tech $techPath]
} -returnCodes error -result {line 6: rect corners out of order}

# Connectivity

test rings-uf-1 {abutting and overlapping shapes touch, corners and gaps do not} -body {
    list [rings::touching {0 0 10 10} {10 0 20 10}] [rings::touching {0 0 10 10} {5 5 15 15}] \
        [rings::touching {0 0 10 10} {10 10 20 20}] [rings::touching {0 0 10 10} {11 0 20 10}]
} -result {1 1 0 0}

test rings-uf-2 {components group chains of touching shapes} -body {
    lsort [lmap group [rings::components {{0 0 10 10} {50 50 60 60} {20 10 30 20} {10 0 20 10}}] {
        lsort -integer $group
    }]
} -result {{0 3} 1 2}

test rings-uf-3 {union-find joins through a chain in either order} -body {
    set results {}
    foreach items [list {{0 {0 0 10 10}} {1 {10 0 20 10}} {2 {20 0 30 10}}} \
                        {{2 {20 0 30 10}} {1 {10 0 20 10}} {0 {0 0 10 10}}}] {
        array unset parent
        foreach node {0 1 2} {
            set parent($node) $node
        }
        rings::join_touching parent $items
        lappend results [rings::uf_find parent 2]
    }
    set results
} -result {0 0}

# Flood fill

test rings-flood-1 {a closed frame encloses the target} -body {
    rings::enclosure [frame_rects {-100 -100 200 200} 20] {{{0 0 100 100}}} {-101 -101 201 201}
} -result {enclosed 1 sides {}}

test rings-flood-2 {a gap in the left side lets the fill in from the left} -body {
    set blockers [frame_rects {-100 -100 200 200} 20]
    lset blockers 2 {-100 -80 -80 20}
    lappend blockers {-100 60 -80 180}
    rings::enclosure $blockers {{{0 0 100 100}}} {-101 -101 201 201}
} -result {enclosed 0 sides left}

test rings-flood-3 {a gap in the top side lets the fill in from the top} -body {
    set blockers [frame_rects {-100 -100 200 200} 20]
    lset blockers 1 {-100 180 40 200}
    lappend blockers {60 180 200 200}
    rings::enclosure $blockers {{{0 0 100 100}}} {-101 -101 201 201}
} -result {enclosed 0 sides top}

test rings-flood-4 {a target beside a closed frame is not enclosed} -body {
    dict get [rings::enclosure [frame_rects {-100 -100 200 200} 20] \
        {{{0 0 100 100}} {{300 0 400 100}}} {-101 -101 401 201}] enclosed
} -result {1 0}

# Contact reach, 200 units to the um

test rings-reach-1 {tap 0.95 um beyond a contact is covered} -body {
    rings::beyond {{0 0 224 34}} {{0 0 34 34}} 200
} -result {}

test rings-reach-2 {tap 1.05 um beyond a contact is not} -body {
    set spot [rings::beyond {{0 0 244 34}} {{0 0 34 34}} 200]
    expr {[rings::distance {0 0 34 34} {*}$spot] > 200}
} -result 1

test rings-reach-5 {tap 1.05 um from a contact on a diagonal is not covered} -body {
    set spot [rings::beyond {{-149 -149 34 34}} {{0 0 34 34}} 200]
    expr {hypot(-[lindex $spot 0], -[lindex $spot 1]) > 200}
} -result 1

test rings-reach-6 {tap just inside 1 um from a contact on a diagonal is covered} -body {
    rings::beyond {{-141 -141 34 34}} {{0 0 34 34}} 200
} -result {}

test rings-reach-7 {the nearer of two contacts counts, in either order} -body {
    list [rings::beyond {{0 0 400 34}} {{0 0 34 34} {366 0 400 34}} 200] \
        [rings::beyond {{0 0 400 34}} {{366 0 400 34} {0 0 34 34}} 200] \
        [llength [rings::beyond {{0 0 600 34}} {{566 0 600 34} {0 0 34 34}} 200]]
} -result {{} {} 2}

test rings-reach-8 {a tap with no contact at all is beyond reach} -body {
    llength [rings::beyond {{0 0 34 34}} {} 200]
} -result 2

test rings-reach-9 {tap exactly 1 um from a contact is covered, one grid step more is not} -body {
    list [rings::beyond {{0 0 234 34}} {{0 0 34 34}} 200] [llength [rings::beyond {{0 0 235 34}} {{0 0 34 34}} 200]]
} -result {{} 2}

proc reach_ring {gap} {
    set outer {-400 -200 600 400}
    set contacts [frame_rects {-383 -183 583 383} 34]
    set left [expr {100 - $gap / 2}]
    set right [expr {100 + $gap / 2}]
    lset contacts 0 [list -383 -183 $left -149]
    lappend contacts [list $right -183 583 -149]
    ring_layers $outer $contacts
}

test rings-reach-3 {a 0.95 um stretch each way from a contact passes} -body {
    check_text [mag_text [concat $fet $deep [reach_ring 380]] {{metal1 -400 0 -400 0 0 VSS}}] VSS
} -result {}

test rings-reach-4 {a 1.05 um stretch each way from a contact fails} -body {
    check_text [mag_text [concat $fet $deep [reach_ring 420]] {{metal1 -400 0 -400 0 0 VSS}}] VSS
} -result {{VSS ring not contacted: tap at 0.469,-0.958 is more than 1 um from a tap contact}}

# Union of rectangles

proc union_area {rects} {
    set area 0
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        incr area [expr {($x2 - $x1) * ($y2 - $y1)}]
    }
    return $area
}

test rings-union-1 {overlapping rectangles become disjoint ones of the same area} -body {
    set union [rings::union_rects {{0 0 10 10} {5 5 15 15} {20 0 30 10}}]
    set pairs 0
    foreach a $union {
        foreach b $union {
            if {$a ne $b && [rings::overlapping $a $b]} {
                incr pairs
            }
        }
    }
    list [union_area $union] $pairs
} -result {275 0}

test rings-union-2 {a ring of many small pieces becomes its four sides or fewer} -body {
    set pieces {}
    for {set x 0} {$x < 1000} {incr x 10} {
        lappend pieces [list $x 0 [expr {$x + 10}] 34] [list $x 966 [expr {$x + 10}] 1000]
    }
    for {set y 34} {$y < 966} {incr y 2} {
        lappend pieces [list 0 $y 34 [expr {$y + 2}]] [list 966 $y 1000 [expr {$y + 2}]]
    }
    set union [rings::union_rects $pieces]
    list [expr {[llength $union] <= 4}] [union_area $union]
} -result [list 1 [expr {1000 * 1000 - 932 * 932}]]

test rings-union-3 {no rectangles give none} -body {
    rings::union_rects {}
} -result {}

# Whole layouts

test rings-check-1 {a closed, contacted, metalled, labelled ring over deep n-well passes} -body {
    check_text [mag_text [concat $fet $deep [ring_layers $ringA]] $vssLabel] VSS
} -result {}

# Drops the left side of every layer of a ring
proc open_left {layers} {
    set result {}
    foreach {layer rects} $layers {
        lappend result $layer [lreplace $rects 2 2]
    }
    return $result
}

proc without_metal1 {layers} {
    set result {}
    foreach {layer rects} $layers {
        if {$layer ni {viali metal1}} {
            lappend result $layer $rects
        }
    }
    return $result
}

# Ring A around one transistor and an open ring B around another, strapped
# together on metal1; B sorts first, so picking the better ring is seen
proc two_rings {order} {
    set layersA [ring_layers $::ringA]
    set layersB [open_left [ring_layers {-1500 -200 -1000 400}]]
    set strap {metal1 {{-1000 -200 -200 -132}}}
    set fets {nmoslvt {{0 0 100 200} {-1300 0 -1200 200}}}
    set deep {dnwell {{-1700 -600 800 800}}}
    if {$order} {
        return [mag_text [concat $fets $deep $layersB $layersA $strap] $::vssLabel]
    }
    mag_text [concat $fets $deep $layersA $layersB $strap] $::vssLabel
}

test rings-check-2 {the open ring and the ring around more transistors are both reported, in either order} -body {
    list [check_text [two_rings 0] VSS] [check_text [two_rings 1] VSS]
} -result [lrepeat 2 {{VSS ring open on the left side} {VSS ring surrounds only 1 of 2 transistors (transistor 1 at -6.25,0.5 is outside)}}]

# An outer ring without metal1 around ring A, tied to it by a metal1 strap
# from an mcon on the outer ring's locali
proc nested_rings {innerGood order} {
    set outerLayers [without_metal1 [ring_layers {-600 -600 700 800}]]
    set innerLayers [ring_layers $::ringA]
    if {!$innerGood} {
        set innerLayers [without_metal1 $innerLayers]
    }
    set strap {viali {{10 -583 44 -549} {10 -183 44 -149}} metal1 {{0 -590 54 -140}}}
    set layers [concat $outerLayers $innerLayers]
    if {$order} {
        set layers [concat $innerLayers $outerLayers]
    }
    mag_text [concat $::fet {dnwell {{-800 -800 900 1000}}} $layers $strap] {{metal1 27 -400 27 -400 0 VSS}}
}

# Every ring tied to a ring net is judged, so a good ring does not excuse a
# worse one on the same net
test rings-check-3 {a ring without metal1 fails beside a good one on the same net, in either order} -body {
    list [check_text [nested_rings 1 0] VSS] [check_text [nested_rings 1 1] VSS]
} -result [lrepeat 2 {{VSS ring metal1 loop does not surround every transistor}}]

test rings-check-4 {two rings that both lack a metal1 loop are both reported, in either order} -body {
    list [check_text [nested_rings 0 0] VSS] [check_text [nested_rings 0 1] VSS]
} -result [lrepeat 2 [lrepeat 2 {VSS ring metal1 loop does not surround every transistor}]]

test rings-check-5 {transistors are numbered by place, not by listing order} -body {
    set ring [ring_layers {-200 -200 1500 400}]
    set results {}
    foreach fets [list {{0 0 100 200} {1200 0 1300 200}} {{1200 0 1300 200} {0 0 100 200}}] {
        lappend results [check_text [mag_text [concat nmoslvt [list $fets] \
            {dnwell {{-600 -600 800 800}}} $ring] $::vssLabel] VSS]
    }
    set results
} -result [lrepeat 2 {{transistor 2 at 6.25,0.5 not over deep n-well}}]

test rings-check-6 {a transistor half over deep n-well fails, and passes with the shield off} -body {
    set text [mag_text [concat $fet {dnwell {{-600 100 800 800}}} [ring_layers $ringA]] $vssLabel]
    list [check_text $text VSS 1] [check_text $text VSS 0]
} -result {{{transistor 1 at 0.25,0.5 not over deep n-well}} {}}

test rings-check-7 {a label on the tap is not on a conductor} -body {
    check_text [mag_text [concat $fet $deep [ring_layers $ringA]] {{psubdiff -190 0 -190 0 0 VSS}}] VSS
} -result {{label VSS at -0.95,0 is not on locali or metal}}

test rings-check-8 {a layout without transistors fails} -body {
    check_text [mag_text [concat $deep [ring_layers $ringA]] $vssLabel] VSS
} -result {{no transistor, capacitor or resistor found}}

test rings-check-9 {a non-Manhattan shape on a checked layer cannot be judged} -body {
    set text [string map {"<< end >>" "<< metal1 >>\ntri 0 0 10 10 se\n<< end >>"} \
        [mag_text [concat $fet $deep [ring_layers $ringA]] $vssLabel]]
    check_text $text VSS
} -returnCodes error -match glob -result {non-Manhattan metal1 shape*}

test rings-check-10 {a label on a loose metal1 shape is not tied to the ring} -body {
    check_text [mag_text [concat $fet $deep [ring_layers $ringA] {metal1 {{0 -100 100 -50}}}] \
        {{metal1 50 -75 50 -75 0 VSS}}] VSS
} -result {{VSS ring not tied to its label: the ring at -1,-1 to 1.5,2 is not connected to label VSS}}

test rings-check-11 {the ring must close around transistors outside it too} -body {
    check_text [mag_text [concat {nmoslvt {{0 0 100 200} {500 0 600 200}}} {dnwell {{-600 -600 800 800}}} \
        [ring_layers $ringA]] $vssLabel] VSS
} -result {{VSS ring surrounds only 1 of 2 transistors (transistor 2 at 2.75,0.5 is outside)}}

test rings-check-12 {a ring without tap contacts cannot reach its label, and the reason says why} -body {
    set layers [dict remove [ring_layers $ringA] psubdiffcont]
    check_text [mag_text [concat $fet $deep $layers] $vssLabel] VSS
} -result {{VSS ring not tied to its label: the ring at -1,-1 to 1.5,2 is not connected to label VSS (it also has no tap contact, has no locali over it, has no metal1 over it)}}

# Hierarchy

test rings-hier-1 {a rotated and mirrored placement moves a rectangle as Magic does} -body {
    list [rings::transform_rect {0 1 100 1 0 50} {10 20 30 60}] \
        [rings::transform_rect {-1 0 0 0 1 0} {10 20 30 60}]
} -result {{120 60 160 80} {-30 20 -10 60}}

test rings-hier-2 {composed placements equal placing twice} -body {
    set outer {0 -1 40 1 0 -5}
    set inner {-1 0 7 0 1 3}
    expr {[rings::transform_rect [rings::compose $outer $inner] {1 2 5 9}]
        eq [rings::transform_rect $outer [rings::transform_rect $inner {1 2 5 9}]]}
} -result 1

proc good_cell {} {
    mag_text [concat $::fet $::deep [ring_layers $::ringA]] $::vssLabel
}

proc top_text {uses {header "tech sky130A\nmagscale 1 2\ntimestamp 0"} {layers {}}} {
    set text "magic\n$header\n"
    foreach {layer rects} $layers {
        append text "<< $layer >>\n"
        foreach rect $rects {
            append text "rect $rect\n"
        }
    }
    foreach {def instance transform} $uses {
        append text "use $def  $instance\ntimestamp 0\ntransform $transform\nbox 0 0 1 1\n"
    }
    append text "<< end >>\n"
}

proc check_defs {texts top nets {shield 1}} {
    set tech [rings::load_tech $::techPath]
    set defs [dict create]
    foreach {name text} $texts {
        dict set defs $name [rings::parse_mag $text $tech]
    }
    rings::check_layout [rings::build_layout $defs $top $nets] $tech $nets $shield
}

test rings-hier-3 {instances of a good cell at other orientations pass with their pins inside} -body {
    check_defs [list cell [good_cell] top [top_text {cell XA {1 0 0 0 1 0} cell XB {0 1 3000 1 0 0} cell XC {-1 0 0 0 -1 -3000}}]] top VSS
} -result {}

test rings-hier-4 {a broken instance is named by its path} -body {
    set open [mag_text [concat $::fet $::deep [open_left [ring_layers $::ringA]]] {{metal1 50 -190 50 -190 0 VSS}}]
    check_defs [list cell [good_cell] bad $open top [top_text {cell XA {1 0 0 0 1 0} bad XB {1 0 3000 0 1 0}}]] top VSS
} -result {{XB: VSS ring open on the left side}}

test rings-hier-5 {a transistor drawn in the top cell needs every ring net labelled there} -body {
    check_defs [list cell [good_cell] top [top_text {cell XA {1 0 0 0 1 0}} "tech sky130A\nmagscale 1 2\ntimestamp 0" {nmoslvt {{3000 0 3100 200}} dnwell {{2500 -500 3600 700}}}]] top VSS
} -result {{label VSS missing}}

test rings-hier-6 {a cell saved in lambda holds cells saved in half lambda} -body {
    check_defs [list cell [good_cell] top [top_text {cell XA {1 0 1500 0 1 0}} "tech sky130A\ntimestamp 0"]] top VSS
} -result {}

test rings-hier-7 {a cell that holds itself fails} -body {
    check_defs [list top [top_text {top XA {1 0 0 0 1 0}}]] top VSS
} -returnCodes error -result {cell top contains itself}

test rings-hier-8 {a cell whose subcell was not read fails} -body {
    check_defs [list top [top_text {cell XA {1 0 0 0 1 0}}]] top VSS
} -returnCodes error -result {cell top uses cell, which was not read}

test rings-hier-9 {a transform that is not a Manhattan rotation fails} -body {
    rings::parse_mag [top_text {cell XA {1 1 0 0 1 0}}] [rings::load_tech $techPath]
} -returnCodes error -result {line 7: transform is not a Manhattan rotation or mirror}

test rings-hier-10 {an array of instances is not read} -body {
    set text [string map {"box 0 0 1 1" "array 0 1 100 0 0 0\nbox 0 0 1 1"} [top_text {cell XA {1 0 0 0 1 0}}]]
    rings::parse_mag $text [rings::load_tech $techPath]
} -returnCodes error -result {line 8: arrays of instances are not read}

test rings-hier-11 {the top cell must be among the cells read} -body {
    check_defs [list cell [good_cell]] top VSS
} -returnCodes error -result {cell top is not among the layouts read}

# One ring per ring net, and its polarity

test rings-net-1 {one ring carrying both ring labels fails} -body {
    check_text [mag_text [concat $fet $deep [ring_layers $ringA]] {{metal1 -200 0 -200 0 0 VSS} {metal1 -200 100 -200 100 0 VDD}}] {VSS VDD}
} -result {{one ring carries labels VSS and VDD (the ring at -1,-1 to 1.5,2)}}

test rings-net-2 {the same with the labels listed the other way} -body {
    check_text [mag_text [concat $fet $deep [ring_layers $ringA]] {{metal1 -200 0 -200 0 0 VSS} {metal1 -200 100 -200 100 0 VDD}}] {VDD VSS}
} -result {{one ring carries labels VDD and VSS (the ring at -1,-1 to 1.5,2)}}

proc n_ring_layers {outer} {
    set layers [ring_layers $outer]
    string map {psubdiffcont nsubdiffcont psubdiff nsubdiff} $layers
}

test rings-net-3 {an n-tap ring outside n-well fails on its polarity} -body {
    check_text [mag_text [concat $fet $deep [n_ring_layers $ringA]] $vssLabel] VSS
} -result {{VSS ring tap at 0.25,-0.83 is n-tap outside n-well}}

test rings-net-4 {the same n-tap ring inside n-well passes, around a pfet} -body {
    set pfet {pmoslvt {{0 0 100 200}}}
    check_text [mag_text [concat $pfet $deep {nwell {{-300 -300 400 500}}} [n_ring_layers $ringA]] {{metal1 -200 0 -200 0 0 VDD}}] VDD
} -result {}

test rings-net-5 {a p-tap ring in n-well fails on its polarity} -body {
    check_text [mag_text [concat $fet $deep {nwell {{-300 -300 400 500}}} [ring_layers $ringA]] $vssLabel] VSS
} -match glob -result {{VSS ring tap at * is p-tap in n-well}}

test rings-net-6 {a ring with one side of n-tap is closed but fails on its polarity} -body {
    set layers [ring_layers $ringA]
    set left [lindex [dict get $layers psubdiff] 2]
    dict set layers psubdiff [lreplace [dict get $layers psubdiff] 2 2]
    dict set layers nsubdiff [list $left]
    check_text [mag_text [concat $fet $deep $layers] $vssLabel] VSS
} -result {{VSS ring tap at -0.83,0.5 is n-tap outside n-well}}

# MIM capacitors: a plate over metal3, and a met2 plate under it tied by
# via1 to the ring's left side

set mim {mimcap {{0 0 100 200}} metal3 {{-50 -50 150 250}}}
set plate {metal2 {{-180 -50 150 250}} via1 {{-180 0 -150 30}}}

proc mim_text {layers {labels {}}} {
    mag_text [concat $layers [ring_layers $::ringA]] [concat $::vssLabel $labels]
}

test rings-tech-4 {the capacitor plate is on no plane the check joins, and its contact joins metal4 alone} -body {
    set tech [rings::load_tech $techPath]
    list [dict get $tech capacitors] [dict exists $tech typePlanes mimcap] \
        [dict get $tech typePlanes mimcapcontact]
} -result {{mimcap mimcapcontact} 0 metal4}

test rings-mim-1 {a capacitor in a p-tap ring over a met2 plate tied to VSS passes} -body {
    check_text [mim_text [concat $mim $plate]] VSS
} -result {}

test rings-mim-2 {no met2 plate fails with the shield on and passes with it off} -body {
    set text [mim_text $mim]
    list [check_text $text VSS 1] [check_text $text VSS 0]
} -result {{{capacitor 1 at 0.25,0.5 not over a met2 plate tied to a ring net}} {}}

test rings-mim-3 {a floating met2 plate fails} -body {
    check_text [mim_text [concat $mim {metal2 {{-50 -50 150 250}}}]] VSS
} -result {{capacitor 1 at 0.25,0.5 not over a met2 plate tied to a ring net}}

test rings-mim-4 {a met2 plate on a net other than a ring net fails} -body {
    set pad {metal2 {{-50 -50 150 250}} via1 {{0 -50 30 -20}} metal1 {{0 -80 30 -20}}}
    check_text [mim_text [concat $mim $pad] {{metal1 15 -70 15 -70 0 CB}}] VSS
} -result {{capacitor 1 at 0.25,0.5 not over a met2 plate tied to a ring net}}

test rings-mim-5 {a met2 plate under part of the capacitor fails} -body {
    check_text [mim_text [concat $mim {metal2 {{-180 -50 50 250}} via1 {{-180 0 -150 30}}}]] VSS
} -result {{capacitor 1 at 0.25,0.5 not over a met2 plate tied to a ring net}}

test rings-mim-6 {the plate tied to the bottom plate is not tied to VSS through a top plate on VSS} -body {
    set top {mimcapcontact {{20 20 80 180}} metal4 {{-180 20 80 180}} via3 {{-180 20 -150 50}}
        via2 {{-180 20 -150 50} {100 220 130 250}} via1 {{-180 20 -150 50}} metal2 {{-50 -50 150 250}}}
    check_text [mim_text [concat $mim $top]] VSS
} -result {{capacitor 1 at 0.25,0.5 not over a met2 plate tied to a ring net}}

test rings-mim-7 {a capacitor outside the ring fails} -body {
    set outside {mimcap {{600 0 700 200}} metal3 {{550 -50 750 250}}}
    check_text [mim_text [concat $fet $outside]] VSS 0
} -result {{VSS ring surrounds only 1 of 2 transistors and capacitors (capacitor 1 at 3.25,0.5 is outside)}}

test rings-mim-8 {a capacitor inside an n-tap ring alone fails} -body {
    check_text [mag_text [concat $mim {nwell {{-300 -300 400 500}}} [n_ring_layers $ringA]] \
        {{metal1 -200 0 -200 0 0 VDD}}] VDD 0
} -result {{1 of 1 capacitors lie in no whole p-tap ring of their own well tied to a label (capacitor 1 at 0.25,0.5)}}

# Two capacitors, the plate under one of them; each listed in either order
proc two_caps {plated} {
    set plates {
        1 {metal2 {{-180 -50 150 250}} via1 {{-180 0 -150 30}}}
        2 {metal2 {{250 -50 580 250}} via1 {{550 0 580 30}}}
    }
    set results {}
    foreach caps {{{0 0 100 200} {300 0 400 200}} {{300 0 400 200} {0 0 100 200}}} {
        set layers [concat [list mimcap $caps] {metal3 {{-50 -50 450 250}}} [dict get $plates $plated]]
        lappend results [check_text [mag_text [concat $layers [ring_layers {-200 -200 600 400}]] $::vssLabel] VSS]
    }
    return $results
}

test rings-mim-9 {of two capacitors the second without a plate is named, in either order} -body {
    two_caps 1
} -result [lrepeat 2 {{capacitor 2 at 1.75,0.5 not over a met2 plate tied to a ring net}}]

test rings-mim-10 {of two capacitors the first without a plate is named, in either order} -body {
    two_caps 2
} -result [lrepeat 2 {{capacitor 1 at 0.25,0.5 not over a met2 plate tied to a ring net}}]

test rings-mim-11 {a capacitor with no metal3 under it fails} -body {
    check_text [mim_text [concat {mimcap {{0 0 100 200}}} $plate]] VSS
} -result {{capacitor 1 at 0.25,0.5 not over metal3}}

test rings-mim-12 {metal3 and a met2 plate with no capacitor on them are no target} -body {
    check_text [mim_text [concat {metal3 {{-50 -50 150 250}}} $plate]] VSS
} -result {{no transistor, capacitor or resistor found}}

# GDS record framing

proc gds_record {type datatype {payload ""}} {
    binary format Scca* [expr {4 + [string length $payload]}] $type $datatype $payload
}

proc small_gds {} {
    set data [gds_record 0x00 0x02 [binary format S 600]]
    append data [gds_record 0x01 0x02 [binary format S12 {0 0 0 0 0 0 0 0 0 0 0 0}]]
    append data [gds_record 0x02 0x06 "lib\0"]
    append data [gds_record 0x05 0x02 [binary format S12 {0 0 0 0 0 0 0 0 0 0 0 0}]]
    append data [gds_record 0x06 0x06 "cellA\0"]
    append data [gds_record 0x07 0x00]
    append data [gds_record 0x04 0x00]
}

proc write_bytes {name data} {
    set path [file join $::scratch $name]
    set handle [open $path wb]
    puts -nonewline $handle $data
    close $handle
    return $path
}

test rings-gds-1 {structure names are read from a well-formed stream} -body {
    rings::gds_structures [write_bytes small.gds "[small_gds]\0\0\0\0"]
} -result {cellA}

test rings-gds-2 {a truncated stream fails} -body {
    set data [small_gds]
    rings::gds_structures [write_bytes cut.gds [string range $data 0 end-6]]
} -returnCodes error -result {no ENDLIB record, the file is truncated}

test rings-gds-3 {a stream cut inside a record fails} -body {
    set data [small_gds]
    rings::gds_structures [write_bytes cut2.gds [string range $data 0 end-9]]
} -returnCodes error -match glob -result {record at byte * runs past the end of the file}

test rings-gds-4 {random bytes fail} -body {
    expr {srand(7)}
    set data [binary format c* [lmap i [lrepeat 512 0] {expr {int(rand() * 256) - 128}}]]
    rings::gds_structures [write_bytes noise.gds $data]
} -returnCodes error -match glob -result *

test rings-gds-5 {an empty file fails} -body {
    rings::gds_structures [write_bytes empty.gds ""]
} -returnCodes error -result {0 bytes, too short for GDSII}

test rings-gds-6 {bytes after ENDLIB fail} -body {
    rings::gds_structures [write_bytes tail.gds "[small_gds]junk"]
} -returnCodes error -result {data after the ENDLIB record}

# Entries from the cells' sizes files

proc ring_entry {directory cell} {
    set here [pwd]
    cd $directory
    set code [catch {exec [info nameofexecutable] [file join $::root layout ring_nets.tcl] $cell 2>@1} output]
    cd $here
    list $code $output
}

proc sizes_file {name text} {
    set directory [file join $::scratch sizes]
    file mkdir [file join $directory cells]
    set handle [open [file join $directory cells $name.tcl] w]
    puts $handle $text
    close $handle
    return $directory
}

test rings-sizes-1 {a sizes file gives the cell, its ring nets and its shield flag} -body {
    list [ring_entry [sizes_file bare "set ring_nets {VSS}\nset shield 0"] bare] [ring_entry $root pair_n]
} -result {{0 bare:VSS:0} {0 pair_n:VSS,VDD:1}}

test rings-sizes-2 {a sizes file without a shield flag, or with a bad one, fails} -body {
    list [lindex [ring_entry [sizes_file noflag "set ring_nets {VSS}"] noflag] 0] \
        [lindex [ring_entry [sizes_file badflag "set ring_nets {VSS}\nset shield yes"] badflag] 0]
} -result {1 1}

test rings-sizes-3 {a missing sizes file fails} -body {
    lindex [ring_entry [file join $scratch sizes] nosuchcell] 0
} -result 1

# Under Magic: layouts drawn by tests/cases/make_ring_layouts.tcl

set caseDir [file join $root build tests rings]
set rcfile [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]

# Runs a Magic script with the given environment; returns {status output}
proc run_magic {script environment} {
    set magic [auto_execok magic]
    if {$magic eq ""} {
        return [list missing "magic not found"]
    }
    set names {RINGS_GDS_DIR RINGS_CELLS RINGS_CASE_DIR}
    set saved {}
    foreach name $names {
        if {[info exists ::env($name)]} {
            lappend saved $name $::env($name)
            unset ::env($name)
        }
    }
    array set ::env $environment
    set code [catch {exec {*}$magic -dnull -noconsole -rcfile $::rcfile $script < /dev/null 2>@1} output options]
    foreach name $names {
        unset -nocomplain ::env($name)
    }
    array set ::env $saved
    set status 0
    if {$code} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    list $status $output
}

proc result_lines {output} {
    set results [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(ring_\S+|bad\S*): (pass|fail.*)$} $line -> cell result]} {
            dict set results $cell $result
        }
    }
    return $results
}

lassign [run_magic [file join $root tests cases make_ring_layouts.tcl] [list RINGS_CASE_DIR $caseDir]] \
    generatorStatus generatorOutput

set mainCells {
    ring_good:VSS,VDD:1 ring_gap:VSS,VDD:1 ring_nocont:VSS,VDD:1 ring_m1gap:VSS,VDD:1 ring_ligap:VSS,VDD:1
    ring_untied:VSS,VDD:1 ring_nolabel:VSS,VDD:1 ring_nodnw:VSS,VDD:1 ring_absent:VSS:1
    ring_garbled:VSS:1 ring_truncated:VSS:1 ring_renamed:VSS:1 bad-entry ring_good:VSS,VDD
    ring_good:VSS,VDD:2 ring_ntap:VSS,VDD:1 ring_ptap:VSS,VDD:1 ring_swapped:VSS,VDD:1
    ring_vss_moved:VSS,VDD:1 ring_vss_noptap:VSS,VDD:1 ring_hier:VSS,VDD:1 ring_hier_noring:VSS,VDD:1
    ring_hier_noshield:VSS,VDD:1 ring_ps:S:1 ring_ps_noshield:S:1
    ring_mirror:VSS,VDD:1 ring_mirror_noring:VSS,VDD:1 ring_mirror_p_noring:VDD:1
    ring_switch:VSS,VDD:1 ring_switch_noring:VSS,VDD:1 ring_switch_noshield:VSS,VDD:1
    ring_mim:VSS:1 ring_mim_noplate:VSS:1
    ring_mim_int1:VSS:1 ring_mim_int1_noshield:VSS:1 ring_mim_int1_noring:VSS:1
    ring_wrap:VSS,VDD:1 ring_wrap_noring:VSS,VDD:1 ring_enclosed:VPW,VDD:1 ring_enclosed_noring:VPW,VDD:1
    ring_island_gap:VSS,VDD:1 ring_island_bare:VSS,VDD:1 ring_turned:VSS,VDD,S:1
    ring_res:VSS:0 ring_res_noring:VSS:0
}
set driver [file join $root checks run_rings.tcl]
lassign [run_magic $driver [list RINGS_GDS_DIR $caseDir RINGS_CELLS $mainCells]] mainStatus mainOutput
set main [result_lines $mainOutput]
lassign [run_magic $driver [list RINGS_GDS_DIR $caseDir RINGS_CELLS \
    "ring_nodnw:VSS,VDD:0 ring_devguard:VSS:0 ring_diagonal_far:VSS:0 ring_diagonal_near:VSS:0 ring_hier_noshield:VSS,VDD:0 ring_switch_noshield:VSS,VDD:0 ring_mim_noplate:VSS:0 ring_mim_int1_noshield:VSS:0"]] \
    openStatus openOutput
set open [result_lines $openOutput]
lassign [run_magic $driver [list RINGS_GDS_DIR $caseDir RINGS_CELLS ring_good:VSS,VDD:1]] goodStatus goodOutput
set good [result_lines $goodOutput]

proc main_result {cell} {
    if {![dict exists $::main $cell]} {
        return "no result (generator status $::generatorStatus, driver status $::mainStatus)"
    }
    dict get $::main $cell
}

test rings-magic-1 {the generator draws every case} -body {
    list $generatorStatus [lsort [glob -nocomplain -tails -directory $caseDir ring_*.gds]]
} -result {0 {ring_devguard.gds ring_diagonal_far.gds ring_diagonal_near.gds ring_enclosed.gds ring_enclosed_noring.gds ring_gap.gds ring_garbled.gds ring_good.gds ring_hier.gds ring_hier_noring.gds ring_hier_noshield.gds ring_island_bare.gds ring_island_gap.gds ring_ligap.gds ring_m1gap.gds ring_mim.gds ring_mim_int1.gds ring_mim_int1_noring.gds ring_mim_int1_noshield.gds ring_mim_noplate.gds ring_mirror.gds ring_mirror_noring.gds ring_mirror_p_noring.gds ring_nocont.gds ring_nodnw.gds ring_nolabel.gds ring_ntap.gds ring_ps.gds ring_ps_noshield.gds ring_ptap.gds ring_renamed.gds ring_res.gds ring_res_noring.gds ring_swapped.gds ring_switch.gds ring_switch_noring.gds ring_switch_noshield.gds ring_truncated.gds ring_turned.gds ring_untied.gds ring_vss_moved.gds ring_vss_noptap.gds ring_wrap.gds ring_wrap_noring.gds}}

test rings-magic-2 {the good layout passes for VSS and VDD} -body {
    main_result ring_good
} -result pass

test rings-magic-3 {a gap in the left side of the ring fails} -body {
    main_result ring_gap
} -result {fail: VSS ring open on the left side}

test rings-magic-4 {per-device guard rings without a group ring fail, each judged on its own} -body {
    dict get $open ring_devguard
} -result {fail: VSS ring metal1 loop open on the right and bottom sides; VSS ring metal1 loop open on the left and bottom sides; VSS ring surrounds only 1 of 2 transistors (transistor 2 at 3.965,1.285 is outside)}

test rings-magic-5 {a label on a separate metal1 shape is not tied} -body {
    main_result ring_untied
} -result {fail: VSS ring not tied to its label: the ring at -1,-1 to 2.08,2.88 is not connected to label VSS}

test rings-magic-6 {no deep n-well under the nfet fails with the shield on} -body {
    main_result ring_nodnw
} -result {fail: transistor 1 at 0.54,0.94 not over deep n-well}

test rings-magic-7 {no deep n-well passes with the shield off} -body {
    dict get $open ring_nodnw
} -result pass

test rings-magic-8 {a missing GDS fails} -body {
    main_result ring_absent
} -match glob -result {fail: file missing (*ring_absent.gds)}

test rings-magic-9 {random bytes for a GDS fail} -body {
    main_result ring_garbled
} -match glob -result {fail: file unreadable (*)}

test rings-magic-10 {a truncated GDS fails} -body {
    main_result ring_truncated
} -result {fail: file unreadable (no ENDLIB record, the file is truncated)}

test rings-magic-11 {a cell that is not in the file fails} -body {
    main_result ring_renamed
} -match glob -result {fail: cell not in file *ring_renamed.gds}

test rings-magic-12 {missing tap contacts along one side fail} -body {
    main_result ring_nocont
} -match glob -result {fail: VSS ring not contacted: tap at * is more than 1 um from a tap contact}

test rings-magic-13 {a gap in the ring's metal1 fails} -body {
    main_result ring_m1gap
} -result {fail: VSS ring metal1 loop open on the right side}

test rings-magic-14 {a gap in the ring's locali fails} -body {
    main_result ring_ligap
} -result {fail: VSS ring locali loop open on the top side}

test rings-magic-15 {a missing label fails} -body {
    main_result ring_nolabel
} -result {fail: label VSS missing}

test rings-magic-16 {a malformed entry fails} -body {
    main_result bad-entry
} -result {fail: malformed entry, expected CELL:NET1,NET2:SHIELD with SHIELD 0 or 1}

test rings-magic-16a {an entry without its shield flag, or with one other than 0 or 1, fails} -body {
    list [regexp -line {^ring_good:VSS,VDD: fail: malformed entry} $mainOutput] \
        [regexp -line {^ring_good:VSS,VDD:2: fail: malformed entry} $mainOutput]
} -result {1 1}

test rings-magic-17 {exit status is 1 when a cell fails and 0 when all pass} -body {
    list $mainStatus $openStatus $goodStatus $good
} -result {1 1 0 {ring_good pass}}

test rings-magic-19 {pair_n with its VSS pin on the VDD ring and the p-tap ring unlabelled fails} -body {
    main_result ring_vss_moved
} -match glob -result {fail: one ring carries labels VSS and VDD (the ring at *)}

test rings-magic-20 {pair_n with no p-tap ring and its VSS pin on the VDD ring fails} -body {
    main_result ring_vss_noptap
} -match glob -result {fail: one ring carries labels VSS and VDD (the ring at *)}

test rings-magic-21 {a stretch of n-tap in the p-tap ring fails on its polarity} -body {
    main_result ring_ntap
} -result {fail: VSS ring tap at -0.83,0.9 is n-tap outside n-well}

test rings-magic-22 {a stretch of p-tap in the n-tap ring fails on its polarity} -body {
    main_result ring_ptap
} -match glob -result {fail: VDD ring tap at * is p-tap in n-well}

test rings-magic-23 {a whole p-tap ring drawn as n-tap names its polarity} -body {
    main_result ring_swapped
} -match glob -result {fail: VSS ring not tied to its label: * is n-tap outside n-well*}

test rings-magic-24 {tap 1.05 um from its nearest contact on a diagonal fails} -body {
    dict get $open ring_diagonal_far
} -match glob -result {fail: VSS ring not contacted: tap at * is more than 1 um from a tap contact}

test rings-magic-25 {tap just inside 1 um from its nearest contact on a diagonal passes} -body {
    dict get $open ring_diagonal_near
} -result pass

test rings-magic-26 {a good pair_n placed three times, turned and mirrored, passes} -body {
    main_result ring_hier
} -result pass

test rings-magic-27 {one instance drawn without its ring fails by its name} -body {
    main_result ring_hier_noring
} -match glob -result {fail: XB: 10 of 10 transistors lie in no whole p-tap ring of their own well tied to a label (transistor 1 at *)}

test rings-magic-28 {instances drawn without deep n-well fail with the shield on and pass with it off} -body {
    list [main_result ring_hier_noshield] [dict get $open ring_hier_noshield]
} -match glob -result {{fail: XA: transistor 1 at * not over deep n-well; *XC: transistor 10 at * not over deep n-well} pass}

test rings-magic-29 {a pfet pair with its body on S passes with its own deep n-well as the shield} -body {
    main_result ring_ps
} -result pass

test rings-magic-30 {the same pair drawn without its deep n-well fails with the shield on} -body {
    main_result ring_ps_noshield
} -match glob -result {fail: transistor 1 at * not over deep n-well;*}

test rings-magic-31 {mirror_n as signed off passes} -body {
    main_result ring_mirror
} -result pass

test rings-magic-32 {mirror_n drawn without its ring fails} -body {
    main_result ring_mirror_noring
} -result {fail: no tap ring tied to label VSS}

test rings-magic-33 {mirror_p drawn without its ring fails} -body {
    main_result ring_mirror_p_noring
} -result {fail: no tap ring tied to label VDD}

test rings-magic-34 {switch_rail as signed off passes} -body {
    main_result ring_switch
} -result pass

test rings-magic-35 {switch_rail drawn without its rings fails} -body {
    main_result ring_switch_noring
} -result {fail: label VSS missing}

test rings-magic-36 {switch_rail without its deep n-well fails with the shield on and passes with it off} -body {
    list [main_result ring_switch_noshield] [dict get $open ring_switch_noshield]
} -match glob -result {{fail: transistor 1 at * not over deep n-well; transistor 2 at * not over deep n-well} pass}

test rings-magic-37 {a kit MIM capacitor in a p-tap ring over a met2 plate tied to VSS passes} -body {
    main_result ring_mim
} -result pass

test rings-magic-38 {the same capacitor without the plate fails with the shield on and passes with it off} -body {
    list [main_result ring_mim_noplate] [dict get $open ring_mim_noplate]
} -result {{fail: capacitor 1 at 2.7,2.7 not over a met2 plate tied to a ring net} pass}

test rings-magic-39 {mim_int1 as signed off passes} -body {
    main_result ring_mim_int1
} -result pass

test rings-magic-40 {mim_int1 drawn without its met2 shield fails on its 22 active columns with the shield on and passes with it off} -body {
    set result [main_result ring_mim_int1_noshield]
    list [llength [regexp -all -inline {capacitor [0-9]+ at [-0-9.,]+ not over a met2 plate tied to a ring net} $result]] \
        [string match {fail: capacitor 5 at *; capacitor 92 at *} $result] [dict get $open ring_mim_int1_noshield]
} -result {88 1 pass}

test rings-magic-41 {mim_int1 drawn without its ring fails} -body {
    main_result ring_mim_int1_noring
} -result {fail: no tap ring tied to label VSS}

# Parents that label their instances' pins again, built from the sizes files
test rings-parent-1 {pair_n in a wrapper that repeats its pins passes} -body {
    main_result ring_wrap
} -result pass

test rings-parent-2 {the same wrapper around pair_n drawn without its ring fails} -body {
    main_result ring_wrap_noring
} -match glob -result {fail: no tap ring tied to label VSS; XP: 10 of 10 transistors lie in no whole p-tap ring*}

test rings-parent-3 {an enclosure labelling VPW on the ring of the mirror inside passes} -body {
    main_result ring_enclosed
} -result pass

test rings-parent-4 {the same enclosure around the mirror drawn without its ring fails} -body {
    main_result ring_enclosed_noring
} -result {fail: no tap ring tied to label VPW; contents: no tap ring tied to label VPW}

test rings-parent-5 {switch_midrail with a gap in its island's n-tap ring fails} -body {
    main_result ring_island_gap
} -result {fail: VDD ring open on the left side}

test rings-parent-6 {switch_midrail with its island ring's metal1 and pin taken off fails} -body {
    main_result ring_island_bare
} -match glob -result {fail: 12 of 22 transistors lie in no whole n-tap ring of their own well tied to a label (*}

test rings-parent-7 {switch_midrail, mirror_n and pair_ps turned and mirrored with repeated pins pass} -body {
    main_result ring_turned
} -result pass

test rings-res-1 {res_small, xhigh_po strings in a p-tap ring, passes} -body {
    main_result ring_res
} -result pass

test rings-res-2 {res_small drawn without its ring fails} -body {
    main_result ring_res_noring
} -match glob -result {fail: *}

test rings-magic-18 {the driver stops with status 2 when RINGS_CELLS is not set} -body {
    lassign [run_magic $driver [list RINGS_GDS_DIR $caseDir]] status output
    list $status [regexp -line {^rings: RINGS_CELLS is not set$} $output]
} -result {2 1}

cleanupTests
