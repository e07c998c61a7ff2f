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
    rings::check_layout [rings::parse_mag $text $tech] $tech $nets $shield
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

test rings-parse-6 {a subcell left in the flat layout fails} -body {
    set text [string map {"<< end >>" "use cellA inst1\n<< end >>"} [mag_text $fet]]
    rings::parse_mag $text [rings::load_tech $techPath]
} -returnCodes error -result {line 7: subcell in a flattened layout}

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
    rings::uncovered {{0 0 224 34}} [list [rings::grow {0 0 34 34} 200]]
} -result {}

test rings-reach-2 {tap 1.05 um beyond a contact is not} -body {
    rings::uncovered {{0 0 244 34}} [list [rings::grow {0 0 34 34} 200]]
} -result {239.0 17.0}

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
} -result {{VSS ring not contacted: tap at 0.5,-0.958 is more than 1 um from a tap contact}}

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

test rings-check-2 {the ring around more transistors is reported, in either order} -body {
    list [check_text [two_rings 0] VSS] [check_text [two_rings 1] VSS]
} -result [lrepeat 2 {{VSS ring surrounds only 1 of 2 transistors (transistor 1 at -6.25,0.5 is outside)}}]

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

test rings-check-3 {a good ring passes beside a worse one on the same net, in either order} -body {
    list [check_text [nested_rings 1 0] VSS] [check_text [nested_rings 1 1] VSS]
} -result {{} {}}

test rings-check-4 {two rings that both lack a metal1 loop report it the same way in either order} -body {
    list [check_text [nested_rings 0 0] VSS] [check_text [nested_rings 0 1] VSS]
} -result [lrepeat 2 {{VSS ring metal1 loop does not surround every transistor}}]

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
} -result {{no transistor found}}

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

# Under Magic: layouts drawn by tests/cases/make_ring_layouts.tcl

set caseDir [file join $root build tests rings]
set rcfile [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]

# Runs a Magic script with the given environment; returns {status output}
proc run_magic {script environment} {
    set magic [auto_execok magic]
    if {$magic eq ""} {
        return [list missing "magic not found"]
    }
    set names {RINGS_GDS_DIR RINGS_CELLS RINGS_SHIELD RINGS_CASE_DIR}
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
    ring_good:VSS,VDD ring_gap:VSS,VDD ring_nocont:VSS,VDD ring_m1gap:VSS,VDD ring_ligap:VSS,VDD
    ring_untied:VSS,VDD ring_nolabel:VSS,VDD ring_nodnw:VSS,VDD ring_absent:VSS
    ring_garbled:VSS ring_truncated:VSS ring_renamed:VSS bad-entry
}
set driver [file join $root checks run_rings.tcl]
lassign [run_magic $driver [list RINGS_GDS_DIR $caseDir RINGS_CELLS $mainCells RINGS_SHIELD 1]] \
    mainStatus mainOutput
set main [result_lines $mainOutput]
lassign [run_magic $driver [list RINGS_GDS_DIR $caseDir RINGS_CELLS "ring_nodnw:VSS,VDD ring_devguard:VSS" \
    RINGS_SHIELD 0]] openStatus openOutput
set open [result_lines $openOutput]
lassign [run_magic $driver [list RINGS_GDS_DIR $caseDir RINGS_CELLS ring_good:VSS,VDD]] goodStatus goodOutput
set good [result_lines $goodOutput]

proc main_result {cell} {
    if {![dict exists $::main $cell]} {
        return "no result (generator status $::generatorStatus, driver status $::mainStatus)"
    }
    dict get $::main $cell
}

test rings-magic-1 {the generator draws every case} -body {
    list $generatorStatus [lsort [glob -nocomplain -tails -directory $caseDir ring_*.gds]]
} -result {0 {ring_devguard.gds ring_gap.gds ring_garbled.gds ring_good.gds ring_ligap.gds ring_m1gap.gds ring_nocont.gds ring_nodnw.gds ring_nolabel.gds ring_renamed.gds ring_truncated.gds ring_untied.gds}}

test rings-magic-2 {the good layout passes for VSS and VDD} -body {
    main_result ring_good
} -result pass

test rings-magic-3 {a gap in the left side of the ring fails} -body {
    main_result ring_gap
} -result {fail: VSS ring open on the left side}

test rings-magic-4 {per-device guard rings without a group ring fail} -body {
    dict get $open ring_devguard
} -result {fail: VSS ring surrounds only 1 of 2 transistors (transistor 2 at 3.965,1.285 is outside)}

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
} -result {fail: malformed entry, expected CELL:NET1,NET2}

test rings-magic-17 {exit status is 1 when a cell fails and 0 when all pass} -body {
    list $mainStatus $openStatus $goodStatus $good
} -result {1 1 0 {ring_good pass}}

test rings-magic-18 {the driver stops with status 2 when RINGS_CELLS is not set} -body {
    lassign [run_magic $driver [list RINGS_GDS_DIR $caseDir]] status output
    list $status [regexp -line {^rings: RINGS_CELLS is not set$} $output]
} -result {2 1}

cleanupTests
