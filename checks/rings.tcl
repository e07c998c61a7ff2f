# Tap ring and deep n-well shield check on a flattened layout

namespace eval rings {
    variable contactReachUm 1.0
    variable techCache [dict create]
    variable conductorPlanes {locali metal1 metal2 metal3 metal4 metal5}
    variable tapBase [dict create ptap {psubdiff mvpsubdiff} ntap {nsubdiff mvnsubdiff}]
    # Plate of the cap_mim_m3_1 capacitor, and poly resistor bodies
    variable capBase mimcap
    variable resBase {xpolyres ppolyres}
    variable ignoredSections {checkpaint error_p error_s error_ps}
}

# Tech file

proc rings::tech_lines {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle

    set lines {}
    set pending ""
    foreach line [split $text \n] {
        if {$pending eq "" && [regexp {^\s*#} $line]} {
            continue
        }
        if {[regexp {^(.*)\\\s*$} $line -> head]} {
            append pending $head " "
            continue
        }
        lappend lines [string trim "$pending$line"]
        set pending ""
    }
    if {$pending ne ""} {
        lappend lines [string trim $pending]
    }
    return $lines
}

proc rings::load_tech {path} {
    variable techCache
    variable tapBase
    variable capBase
    variable resBase
    variable conductorPlanes

    if {[dict exists $techCache $path]} {
        return [dict get $techCache $path]
    }
    if {![file readable $path]} {
        error "tech file $path is missing or not readable"
    }

    set section ""
    set name ""
    set lambdaUm ""
    set alias [dict create]
    set rawContacts {}
    set rawMosfets {}
    foreach line [tech_lines $path] {
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words]} {
            continue
        }
        set first [lindex $words 0]
        if {$section eq ""} {
            set section $first
            continue
        }
        if {$first eq "end"} {
            set section ""
            continue
        }
        switch -- $section {
            tech {
                if {$first ne "format"} {
                    set name $first
                }
            }
            types {
                set names [split [lindex $words 1] ,]
                foreach alternative $names {
                    dict set alias $alternative [lindex $names 0]
                }
            }
            contact {
                if {$first ne "stackable" && [llength $words] >= 3} {
                    lappend rawContacts $words
                }
            }
            cifoutput {
                if {$first eq "scalefactor" && $lambdaUm eq ""} {
                    set value [lindex $words 1]
                    if {[lindex $words 2] eq "nanometers"} {
                        set lambdaUm [expr {$value / 1000.0}]
                    } else {
                        set lambdaUm [expr {$value / 100.0}]
                    }
                }
            }
            extract {
                if {$first eq "device" && [lindex $words 1] eq "mosfet"} {
                    lappend rawMosfets {*}[split [lindex $words 3] ,]
                }
            }
        }
    }

    if {$name eq "" || $lambdaUm eq "" || ![dict size $alias]} {
        error "tech file $path has no tech name, types or cifoutput scale"
    }

    set contacts [dict create]
    foreach words $rawContacts {
        set residues {}
        foreach residue [lrange $words 1 end] {
            if {![dict exists $alias $residue]} {
                error "tech file contact [lindex $words 0] names unknown type $residue"
            }
            lappend residues [dict get $alias $residue]
        }
        dict set contacts [dict get $alias [lindex $words 0]] $residues
    }

    set mosfets {}
    foreach type $rawMosfets {
        set type [string trimleft $type *]
        if {![dict exists $alias $type]} {
            error "tech file device mosfet names unknown type $type"
        }
        set canonical [dict get $alias $type]
        if {$canonical ni $mosfets} {
            lappend mosfets $canonical
        }
    }
    if {![llength $mosfets]} {
        error "tech file $path declares no mosfet device"
    }

    # Planes for connectivity
    set planeTypes [dict create]
    dict for {plane bases} $tapBase {
        foreach base $bases {
            if {![dict exists $alias $base]} {
                error "tech file has no type $base"
            }
        }
        dict set planeTypes $plane $bases
    }
    foreach plane $conductorPlanes {
        dict set planeTypes $plane [list $plane]
    }
    set typePlanes [dict create]
    dict for {plane types} $planeTypes {
        foreach type $types {
            dict lappend typePlanes $type $plane
        }
    }
    dict for {contact residues} $contacts {
        dict for {plane types} $planeTypes {
            foreach residue $residues {
                if {$residue in $types && $contact ni [dict get $planeTypes $plane]} {
                    dict lappend planeTypes $plane $contact
                    dict lappend typePlanes $contact $plane
                }
            }
        }
    }
    # The capacitor is its plate and the contacts on it. The plate is on none
    # of the planes above, so the check never joins it to the metal3 under
    # it, and its contact joins metal4 alone: the top and bottom plates stay
    # apart. In this kit's Magic tech the plate has a plane of its own (cap1),
    # not metal3, and its contact's residues are the plate and metal4.
    if {![dict exists $alias $capBase]} {
        error "tech file has no type $capBase"
    }
    set capPlate [dict get $alias $capBase]
    set capacitors [list $capPlate]
    dict for {contact residues} $contacts {
        if {$capPlate in $residues} {
            lappend capacitors $contact
        }
    }

    set resistors {}
    foreach type $resBase {
        if {[dict exists $alias $type]} {
            lappend resistors [dict get $alias $type]
        }
    }

    set tapContacts {}
    foreach plane [dict keys $tapBase] {
        foreach type [dict get $planeTypes $plane] {
            if {[dict exists $contacts $type]} {
                lappend tapContacts $type
            }
        }
    }

    set known [dict create]
    dict for {alternative canonical} $alias {
        dict set known $canonical 1
    }

    set tech [dict create name $name lambda $lambdaUm alias $alias known $known \
        contacts $contacts mosfets $mosfets planeTypes $planeTypes \
        typePlanes $typePlanes tapContacts $tapContacts capacitors $capacitors \
        resistors $resistors]
    dict set techCache $path $tech
    return $tech
}

# Magic layout text

proc rings::parse_mag {text tech} {
    variable ignoredSections

    set known [dict get $tech known]
    set layers [dict create]
    set tris [dict create]
    set labels {}
    set uses {}
    set magscale {1 1}
    set techName ""
    set section header
    set layer ""
    set ended 0
    set number 0
    set int {(-?[0-9]+)}

    foreach line [split $text \n] {
        incr number
        if {$ended} {
            if {[string trim $line] ne ""} {
                error "line $number: text after << end >>"
            }
            continue
        }
        if {$number == 1} {
            if {$line ne "magic"} {
                error "line 1: not a Magic layout file"
            }
            continue
        }
        if {[string trim $line] eq ""} {
            continue
        }

        if {[regexp {^<< (\S+) >>$} $line -> name]} {
            switch -- $name {
                end {
                    set ended 1
                }
                labels - properties {
                    set section $name
                }
                default {
                    if {![dict exists $known $name] && $name ni $ignoredSections} {
                        error "line $number: unknown layer $name"
                    }
                    set section layer
                    set layer $name
                }
            }
            continue
        }

        if {[regexp "^rect\\s+$int\\s+$int\\s+$int\\s+$int\$" $line -> x1 y1 x2 y2]} {
            if {$section ne "layer"} {
                error "line $number: rect outside a layer section"
            }
            if {$x1 > $x2 || $y1 > $y2} {
                error "line $number: rect corners out of order"
            }
            dict lappend layers $layer [list $x1 $y1 $x2 $y2]
            continue
        }
        if {[regexp "^tri\\s+$int\\s+$int\\s+$int\\s+$int\\s+(\[nsew\]+)\$" $line -> x1 y1 x2 y2]} {
            if {$section ne "layer"} {
                error "line $number: tri outside a layer section"
            }
            dict lappend tris $layer [list $x1 $y1 $x2 $y2]
            continue
        }

        set labelPattern "^rlabel\\s+(\\S+)\\s+(?:s\\s+)?$int\\s+$int\\s+$int\\s+$int\\s+$int\\s+(.+)\$"
        set flabelPattern "^flabel\\s+(\\S+)\\s+(?:s\\s+)?$int\\s+$int\\s+$int\\s+$int\\s+$int\\s+\\S+\\s+$int\\s+$int\\s+$int\\s+$int\\s+(.+)\$"
        if {[regexp $labelPattern $line -> type x1 y1 x2 y2 position label]
            || [regexp $flabelPattern $line -> type x1 y1 x2 y2 position size rotation dx dy label]} {
            if {$section ne "labels"} {
                error "line $number: label outside the labels section"
            }
            if {![dict exists $known $type] && $type ne "space"} {
                error "line $number: label on unknown layer $type"
            }
            lappend labels [dict create layer $type text $label rect [list $x1 $y1 $x2 $y2]]
            continue
        }
        if {[regexp {^port\s+[0-9]+(\s+\S+)*$} $line]} {
            if {$section ne "labels"} {
                error "line $number: port outside the labels section"
            }
            continue
        }
        if {[regexp {^string\s+\S+} $line]} {
            if {$section ne "properties"} {
                error "line $number: property outside the properties section"
            }
            continue
        }
        if {$section eq "header"} {
            if {[regexp {^tech\s+(\S+)$} $line -> techName]} {
                continue
            }
            if {[regexp {^magscale\s+([0-9]+)\s+([0-9]+)$} $line -> numerator denominator]} {
                if {$numerator == 0 || $denominator == 0} {
                    error "line $number: zero magscale"
                }
                set magscale [list $numerator $denominator]
                continue
            }
            if {[regexp {^timestamp\s+-?[0-9]+$} $line]} {
                continue
            }
        }
        if {[regexp {^use\s+(\S+)\s+(\S+)(\s+\S+)?$} $line -> def instance]} {
            if {$section in {labels properties}} {
                error "line $number: use after the $section section"
            }
            lappend uses [dict create def $def instance $instance line $number]
            set section use
            continue
        }
        if {$section eq "use"} {
            if {[regexp {^(timestamp|box)\s} $line]} {
                continue
            }
            if {[regexp "^transform\\s+$int\\s+$int\\s+$int\\s+$int\\s+$int\\s+$int\$" $line -> a b c d e f]} {
                if {!(($a == 0 && $e == 0 && abs($b) == 1 && abs($d) == 1)
                      || ($b == 0 && $d == 0 && abs($a) == 1 && abs($e) == 1))} {
                    error "line $number: transform is not a Manhattan rotation or mirror"
                }
                lset uses end [dict replace [lindex $uses end] transform [list $a $b $c $d $e $f]]
                continue
            }
            if {[regexp {^array\s} $line]} {
                error "line $number: arrays of instances are not read"
            }
        }
        error "line $number: cannot read \"$line\""
    }

    if {!$ended} {
        error "no << end >> line, the file is truncated"
    }
    foreach use $uses {
        if {![dict exists $use transform]} {
            error "line [dict get $use line]: use of [dict get $use def] has no transform"
        }
    }
    if {$techName ne [dict get $tech name]} {
        error "layout is for tech \"$techName\", not [dict get $tech name]"
    }
    lassign $magscale numerator denominator
    set unitUm [expr {[dict get $tech lambda] * $numerator / double($denominator)}]
    return [dict create layers $layers tris $tris labels $labels uses $uses unit $unitUm]
}

proc rings::parse_mag_file {path tech} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return [parse_mag $text $tech]
}

# Hierarchy

proc rings::transform_rect {transform rect} {
    lassign $transform a b c d e f
    lassign $rect x1 y1 x2 y2
    set xa [expr {$a * $x1 + $b * $y1 + $c}]
    set ya [expr {$d * $x1 + $e * $y1 + $f}]
    set xb [expr {$a * $x2 + $b * $y2 + $c}]
    set yb [expr {$d * $x2 + $e * $y2 + $f}]
    list [expr {min($xa, $xb)}] [expr {min($ya, $yb)}] [expr {max($xa, $xb)}] [expr {max($ya, $yb)}]
}

proc rings::compose {outer inner} {
    lassign $outer a1 b1 c1 d1 e1 f1
    lassign $inner a2 b2 c2 d2 e2 f2
    list [expr {$a1 * $a2 + $b1 * $d2}] [expr {$a1 * $b2 + $b1 * $e2}] [expr {$a1 * $c2 + $b1 * $f2 + $c1}] \
        [expr {$d1 * $a2 + $e1 * $d2}] [expr {$d1 * $b2 + $e1 * $e2}] [expr {$d1 * $c2 + $e1 * $f2 + $f1}]
}

proc rings::scale_def {def factor} {
    if {$factor == 1} {
        return $def
    }
    foreach key {layers tris} {
        set scaled [dict create]
        dict for {type rects} [dict get $def $key] {
            dict set scaled $type [lmap rect $rects {lmap value $rect {expr {$value * $factor}}}]
        }
        dict set def $key $scaled
    }
    dict set def labels [lmap label [dict get $def labels] {
        dict replace $label rect [lmap value [dict get $label rect] {expr {$value * $factor}}]
    }]
    dict set def uses [lmap use [dict get $def uses] {
        lassign [dict get $use transform] a b c d e f
        dict replace $use transform [list $a $b [expr {$c * $factor}] $d $e [expr {$f * $factor}]]
    }]
    return $def
}

proc rings::labels_net {labels nets} {
    foreach label $labels {
        if {[dict get $label text] in $nets} {
            return 1
        }
    }
    return 0
}

# Flattens cell top from defs (cell name to parsed layout). Every instance
# whose cell labels a ring net is a scope of its own: it owns its paint and
# the paint of its unlabelled subcells, such as the kit's device cells.
proc rings::build_layout {defs top nets} {
    if {![dict exists $defs $top]} {
        error "cell $top is not among the layouts read"
    }
    # Magic saves a cell without magscale in lambda, so every cell is
    # brought to the finest unit among them
    set unit [tcl::mathfunc::min {*}[lmap {name def} $defs {dict get $def unit}]]
    set scaled [dict create]
    dict for {name def} $defs {
        set ratio [expr {[dict get $def unit] / $unit}]
        set factor [expr {round($ratio)}]
        if {abs($ratio - $factor) > 1e-9} {
            error "cell $name is saved at a scale that is no whole multiple of the finest"
        }
        dict set scaled $name [scale_def $def $factor]
    }
    set defs $scaled
    array set flat {}
    array set owner {}
    array set tris {}
    set scopes [list [dict create path "" parent -1 labels [dict get $defs $top labels]]]
    flatten_into flat owner tris scopes $defs $top {1 0 0 0 1 0} 0 [list $top] $nets

    set layers [dict create]
    set owners [dict create]
    foreach type [lsort [array names flat]] {
        dict set layers $type $flat($type)
        dict set owners $type $owner($type)
    }
    dict create layers $layers owners $owners tris [array get tris] scopes $scopes unit $unit
}

proc rings::flatten_into {flatVar ownerVar trisVar scopesVar defs name transform scope stack nets} {
    upvar 1 $flatVar flat $ownerVar owner $trisVar tris $scopesVar scopes
    set def [dict get $defs $name]
    dict for {type rects} [dict get $def layers] {
        foreach rect $rects {
            lappend flat($type) [transform_rect $transform $rect]
            lappend owner($type) $scope
        }
    }
    dict for {type shapes} [dict get $def tris] {
        foreach shape $shapes {
            lappend tris($type) [transform_rect $transform $shape]
        }
    }
    foreach use [dict get $def uses] {
        set child [dict get $use def]
        if {$child in $stack} {
            error "cell $child contains itself"
        }
        if {![dict exists $defs $child]} {
            error "cell $name uses $child, which was not read"
        }
        set placed [compose $transform [dict get $use transform]]
        set childScope $scope
        set childLabels [dict get $defs $child labels]
        if {[labels_net $childLabels $nets]} {
            set path [string trimleft "[dict get [lindex $scopes $scope] path]/[dict get $use instance]" /]
            set moved {}
            foreach label $childLabels {
                lappend moved [dict replace $label rect [transform_rect $placed [dict get $label rect]]]
            }
            lappend scopes [dict create path $path parent $scope labels $moved]
            set childScope [expr {[llength $scopes] - 1}]
        }
        flatten_into flat owner tris scopes $defs $child $placed $childScope [linsert $stack end $child] $nets
    }
}

# Rectangles

proc rings::touching {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set overlapX [expr {min($ax2, $bx2) - max($ax1, $bx1)}]
    set overlapY [expr {min($ay2, $by2) - max($ay1, $by1)}]
    expr {$overlapX >= 0 && $overlapY >= 0 && ($overlapX > 0 || $overlapY > 0)}
}

proc rings::overlapping {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    expr {min($ax2, $bx2) > max($ax1, $bx1) && min($ay2, $by2) > max($ay1, $by1)}
}

proc rings::bbox {rects} {
    set first [lindex $rects 0]
    lassign $first x1 y1 x2 y2
    foreach rect $rects {
        lassign $rect a b c d
        set x1 [expr {min($x1, $a)}]
        set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]
        set y2 [expr {max($y2, $d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

proc rings::grow {rect amount} {
    lassign $rect x1 y1 x2 y2
    list [expr {$x1 - $amount}] [expr {$y1 - $amount}] [expr {$x2 + $amount}] [expr {$y2 + $amount}]
}

# Union-find

proc rings::uf_find {parentVar node} {
    upvar 1 $parentVar parent
    set root $node
    while {$parent($root) != $root} {
        set root $parent($root)
    }
    while {$parent($node) != $root} {
        set next $parent($node)
        set parent($node) $root
        set node $next
    }
    return $root
}

proc rings::uf_union {parentVar a b} {
    upvar 1 $parentVar parent
    set rootA [uf_find parent $a]
    set rootB [uf_find parent $b]
    if {$rootA < $rootB} {
        set parent($rootB) $rootA
    } elseif {$rootB < $rootA} {
        set parent($rootA) $rootB
    }
}

# Spatial bins

proc rings::bin_size {rects} {
    lassign [bbox $rects] x1 y1 x2 y2
    expr {max(1, max($x2 - $x1, $y2 - $y1) / 64 + 1)}
}

# Keys of the bins a rectangle reaches, edges included
proc rings::bin_keys {rect size} {
    lassign $rect x1 y1 x2 y2
    set keys {}
    set top [expr {$y2 / $size}]
    for {set bx [expr {$x1 / $size}]} {$bx <= $x2 / $size} {incr bx} {
        for {set by [expr {$y1 / $size}]} {$by <= $top} {incr by} {
            lappend keys $bx,$by
        }
    }
    return $keys
}

proc rings::bin_index {rects size} {
    set bins [dict create]
    foreach rect $rects {
        foreach key [bin_keys $rect $size] {
            dict lappend bins $key $rect
        }
    }
    return $bins
}

# Joins every pair of touching items, each item being {node rect}
proc rings::join_touching {parentVar items} {
    upvar 1 $parentVar parent
    if {[llength $items] < 2} {
        return
    }
    set size [bin_size [lmap item $items {lindex $item 1}]]
    set bins [dict create]
    foreach item $items {
        foreach key [bin_keys [lindex $item 1] $size] {
            dict lappend bins $key $item
        }
    }
    dict for {key members} $bins {
        set count [llength $members]
        for {set i 0} {$i < $count} {incr i} {
            lassign [lindex $members $i] nodeA rectA
            lassign $rectA ax1 ay1 ax2 ay2
            for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
                lassign [lindex $members $j] nodeB rectB
                lassign $rectB bx1 by1 bx2 by2
                set overlapX [expr {min($ax2, $bx2) - max($ax1, $bx1)}]
                set overlapY [expr {min($ay2, $by2) - max($ay1, $by1)}]
                if {$overlapX >= 0 && $overlapY >= 0 && ($overlapX > 0 || $overlapY > 0)} {
                    uf_union parent $nodeA $nodeB
                }
            }
        }
    }
}

# Groups of touching rectangles, as lists of indices in input order
proc rings::components {rects} {
    array set parent {}
    set items {}
    set index 0
    foreach rect $rects {
        set parent($index) $index
        lappend items [list $index $rect]
        incr index
    }
    join_touching parent $items
    set groups [dict create]
    for {set i 0} {$i < $index} {incr i} {
        dict lappend groups [uf_find parent $i] $i
    }
    return [dict values $groups]
}

# Compressed grid

proc rings::grid {rects} {
    set xs {}
    set ys {}
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        lappend xs $x1 $x2
        lappend ys $y1 $y2
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    set xIndex [dict create]
    set yIndex [dict create]
    set i 0
    foreach x $xs {
        dict set xIndex $x $i
        incr i
    }
    set i 0
    foreach y $ys {
        dict set yIndex $y $i
        incr i
    }
    dict create xs $xs ys $ys xIndex $xIndex yIndex $yIndex \
        nx [expr {[llength $xs] - 1}] ny [expr {[llength $ys] - 1}]
}

# Flat cell indices covered by one rectangle
proc rings::grid_indices {grid rect} {
    lassign $rect x1 y1 x2 y2
    set ny [dict get $grid ny]
    set i1 [dict get $grid xIndex $x1]
    set i2 [dict get $grid xIndex $x2]
    set j1 [dict get $grid yIndex $y1]
    set j2 [dict get $grid yIndex $y2]
    set indices {}
    for {set i $i1} {$i < $i2} {incr i} {
        for {set j $j1} {$j < $j2} {incr j} {
            lappend indices [expr {$i * $ny + $j}]
        }
    }
    return $indices
}

# Sets the cells of each rectangle to value in a flat cell list
proc rings::grid_mark {grid cellsVar rects value} {
    upvar 1 $cellsVar cells
    foreach rect $rects {
        foreach index [grid_indices $grid $rect] {
            lset cells $index $value
        }
    }
}

proc rings::grid_any {grid cells rects} {
    foreach rect $rects {
        foreach index [grid_indices $grid $rect] {
            if {[lindex $cells $index]} {
                return 1
            }
        }
    }
    return 0
}

proc rings::clip {rect frame} {
    lassign $rect x1 y1 x2 y2
    lassign $frame fx1 fy1 fx2 fy2
    set x1 [expr {max($x1, $fx1)}]
    set y1 [expr {max($y1, $fy1)}]
    set x2 [expr {min($x2, $fx2)}]
    set y2 [expr {min($y2, $fy2)}]
    if {$x1 >= $x2 || $y1 >= $y2} {
        return {}
    }
    list $x1 $y1 $x2 $y2
}

# Flood fill from outside the frame around the blockers. Returns, for each
# target (a list of rectangles), whether the fill misses it, and the sides of
# the blockers' bounding box where the fill gets in.
proc rings::enclosure {blockers targets frame} {
    set clipped {}
    foreach rect $blockers {
        set rect [clip $rect $frame]
        if {[llength $rect]} {
            lappend clipped $rect
        }
    }
    set all [list $frame {*}$clipped]
    foreach target $targets {
        lappend all {*}$target
    }
    set grid [grid $all]
    set nx [dict get $grid nx]
    set ny [dict get $grid ny]

    set state [lrepeat [expr {$nx * $ny}] 0]
    grid_mark $grid state $clipped 1

    # Breadth-first fill from the border; 2 marks a reached cell
    set border {}
    for {set i 0} {$i < $nx} {incr i} {
        lappend border $i 0 $i [expr {$ny - 1}]
    }
    for {set j 0} {$j < $ny} {incr j} {
        lappend border 0 $j [expr {$nx - 1}] $j
    }
    set queue {}
    foreach {i j} $border {
        set cell [expr {$i * $ny + $j}]
        if {[lindex $state $cell] == 0} {
            lset state $cell 2
            lappend queue $i $j
        }
    }
    set head 0
    while {$head < [llength $queue]} {
        set i [lindex $queue $head]
        set j [lindex $queue [expr {$head + 1}]]
        incr head 2
        foreach {di dj} {1 0 -1 0 0 1 0 -1} {
            set ni [expr {$i + $di}]
            set nj [expr {$j + $dj}]
            if {$ni < 0 || $nj < 0 || $ni >= $nx || $nj >= $ny} {
                continue
            }
            set cell [expr {$ni * $ny + $nj}]
            if {[lindex $state $cell] == 0} {
                lset state $cell 2
                lappend queue $ni $nj
            }
        }
    }

    set reached [lmap value $state {expr {$value == 2}}]
    set enclosed {}
    foreach target $targets {
        lappend enclosed [expr {![grid_any $grid $reached $target]}]
    }

    # Sides: reached cells just inside the blockers' bounding box
    set sides {}
    if {[llength $clipped]} {
        lassign [bbox $clipped] bx1 by1 bx2 by2
        set xIndex [dict get $grid xIndex]
        set yIndex [dict get $grid yIndex]
        set i1 [dict get $xIndex $bx1]
        set i2 [dict get $xIndex $bx2]
        set j1 [dict get $yIndex $by1]
        set j2 [dict get $yIndex $by2]
        set strips [list \
            left [list $i1 [expr {$i1 + 1}] $j1 $j2] \
            right [list [expr {$i2 - 1}] $i2 $j1 $j2] \
            bottom [list $i1 $i2 $j1 [expr {$j1 + 1}]] \
            top [list $i1 $i2 [expr {$j2 - 1}] $j2]]
        foreach {side strip} $strips {
            lassign $strip a b c d
            set hit 0
            for {set i $a} {$i < $b && !$hit} {incr i} {
                for {set j $c} {$j < $d} {incr j} {
                    if {[lindex $reached [expr {$i * $ny + $j}]]} {
                        set hit 1
                        break
                    }
                }
            }
            if {$hit} {
                lappend sides $side
            }
        }
    }
    dict create enclosed $enclosed sides $sides
}

# Lowest-left point of the targets that no cover reaches, or an empty list
proc rings::uncovered {targets covers} {
    if {![llength $targets]} {
        return {}
    }
    set frame [bbox $targets]
    set clipped {}
    foreach rect $covers {
        set rect [clip $rect $frame]
        if {[llength $rect]} {
            lappend clipped $rect
        }
    }
    set grid [grid [concat $targets $clipped]]
    set nx [dict get $grid nx]
    set ny [dict get $grid ny]
    set state [lrepeat [expr {$nx * $ny}] 0]
    grid_mark $grid state $targets 1
    grid_mark $grid state $clipped 2
    set xs [dict get $grid xs]
    set ys [dict get $grid ys]
    for {set i 0} {$i < $nx} {incr i} {
        for {set j 0} {$j < $ny} {incr j} {
            if {[lindex $state [expr {$i * $ny + $j}]] == 1} {
                return [list [expr {([lindex $xs $i] + [lindex $xs [expr {$i + 1}]]) / 2.0}] \
                    [expr {([lindex $ys $j] + [lindex $ys [expr {$j + 1}]]) / 2.0}]]
            }
        }
    }
    return {}
}

# Disjoint rectangles covering the union of rects, band by band
proc rings::union_rects {rects} {
    if {![llength $rects]} {
        return {}
    }
    set ys {}
    foreach rect $rects {
        lappend ys [lindex $rect 1] [lindex $rect 3]
    }
    set ys [lsort -integer -unique $ys]
    set pending [lsort -integer -index 1 $rects]
    set next 0
    set count [llength $pending]
    set active {}
    set open [dict create]
    set result {}
    foreach ya [lrange $ys 0 end-1] yb [lrange $ys 1 end] {
        while {$next < $count && [lindex $pending $next 1] <= $ya} {
            lappend active [lindex $pending $next]
            incr next
        }
        set active [lmap rect $active {if {[lindex $rect 3] <= $ya} continue; set rect}]

        set spans {}
        foreach rect [lsort -integer -index 0 $active] {
            lassign $rect x1 -> x2
            if {[llength $spans] && $x1 <= [lindex $spans end 1]} {
                lset spans end 1 [expr {max([lindex $spans end 1], $x2)}]
            } else {
                lappend spans [list $x1 $x2]
            }
        }
        set still [dict create]
        foreach span $spans {
            if {[dict exists $open $span]} {
                dict set still $span [dict get $open $span]
            } else {
                dict set still $span $ya
            }
        }
        dict for {span start} $open {
            if {![dict exists $still $span]} {
                lassign $span x1 x2
                lappend result [list $x1 $start $x2 $ya]
            }
        }
        set open $still
    }
    set last [lindex $ys end]
    dict for {span start} $open {
        lassign $span x1 x2
        lappend result [list $x1 $start $x2 $last]
    }
    return $result
}

# Covers that come within limit of a point
proc rings::near_covers {bins size x y limit} {
    set found {}
    set bx1 [expr {int(floor(($x - $limit) / $size))}]
    set bx2 [expr {int(floor(($x + $limit) / $size))}]
    set by1 [expr {int(floor(($y - $limit) / $size))}]
    set by2 [expr {int(floor(($y + $limit) / $size))}]
    for {set bx $bx1} {$bx <= $bx2} {incr bx} {
        for {set by $by1} {$by <= $by2} {incr by} {
            if {![dict exists $bins $bx,$by]} {
                continue
            }
            foreach rect [dict get $bins $bx,$by] {
                if {[distance $rect $x $y] <= $limit} {
                    lappend found $rect
                }
            }
        }
    }
    lsort -unique $found
}

proc rings::distance {rect x y} {
    lassign $rect x1 y1 x2 y2
    expr {hypot(max($x1 - $x, 0, $x - $x2), max($y1 - $y, 0, $y - $y2))}
}

# A point of the targets farther than reach from every cover, or an empty
# list. The points within reach of one cover form a convex set, so a piece
# whose corners all lie within reach of one cover is covered whole; a piece
# whose centre lies beyond reach of every cover gives the point. Other
# pieces are halved down to the layout grid, where a piece still undecided
# is counted as beyond reach.
proc rings::beyond {targets covers reach} {
    if {![llength $targets]} {
        return {}
    }
    set size [expr {max(1, int($reach))}]
    set bins [bin_index $covers $size]
    set step [expr {max(1.0, $reach / 2.0)}]
    set stack {}
    foreach rect [lsort -real -decreasing -index 1 [lsort -real -decreasing -index 0 $targets]] {
        lassign $rect x1 y1 x2 y2
        set columns [expr {max(1, int(ceil(($x2 - $x1) / $step)))}]
        set rows [expr {max(1, int(ceil(($y2 - $y1) / $step)))}]
        set width [expr {double($x2 - $x1) / $columns}]
        set height [expr {double($y2 - $y1) / $rows}]
        for {set i [expr {$columns - 1}]} {$i >= 0} {incr i -1} {
            for {set j [expr {$rows - 1}]} {$j >= 0} {incr j -1} {
                lappend stack [list [expr {$x1 + $i * $width}] [expr {$y1 + $j * $height}] \
                    [expr {$x1 + ($i + 1) * $width}] [expr {$y1 + ($j + 1) * $height}]]
            }
        }
    }
    while {[llength $stack]} {
        lassign [lindex $stack end] x1 y1 x2 y2
        set stack [lreplace $stack end end]
        set x [expr {($x1 + $x2) / 2.0}]
        set y [expr {($y1 + $y2) / 2.0}]
        set half [expr {hypot($x2 - $x1, $y2 - $y1) / 2.0}]
        set candidates [near_covers $bins $size $x $y [expr {$reach + $half}]]
        set covered 0
        set closest -1
        foreach rect $candidates {
            set centre [distance $rect $x $y]
            if {$closest < 0 || $centre < $closest} {
                set closest $centre
            }
            if {[distance $rect $x1 $y1] <= $reach && [distance $rect $x1 $y2] <= $reach
                && [distance $rect $x2 $y1] <= $reach && [distance $rect $x2 $y2] <= $reach} {
                set covered 1
                break
            }
        }
        if {$covered} {
            continue
        }
        if {$closest < 0 || $closest > $reach || ($x2 - $x1 <= 1 && $y2 - $y1 <= 1)} {
            return [list $x $y]
        }
        if {$x2 - $x1 >= $y2 - $y1} {
            lappend stack [list $x $y1 $x2 $y2] [list $x1 $y1 $x $y2]
        } else {
            lappend stack [list $x1 $y $x2 $y2] [list $x1 $y1 $x2 $y]
        }
    }
    return {}
}

# Reporting

proc rings::um {value unit} {
    set text [format %.3f [expr {$value * $unit}]]
    regsub {\.?0+$} $text {} text
    if {$text eq "-0"} {
        set text 0
    }
    return $text
}

proc rings::point {x y unit} {
    return "[um $x $unit],[um $y $unit]"
}

proc rings::center {rects unit} {
    lassign [bbox $rects] x1 y1 x2 y2
    point [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}] $unit
}

proc rings::sides_text {sides} {
    if {[llength $sides] == 1} {
        return "the [lindex $sides 0] side"
    }
    return "the [join [lrange $sides 0 end-1] {, }] and [lindex $sides end] sides"
}

# Layout check

# Touching groups of rects, each with its box and the one instance that
# drew it, in order of place
proc rings::device_groups {rects owners kind unit} {
    set devices {}
    foreach group [components $rects] {
        set members [lmap index $group {lindex $rects $index}]
        set scope [lsort -integer -unique [lmap index $group {lindex $owners $index}]]
        if {[llength $scope] > 1} {
            error "$kind at [center $members $unit] is drawn by two instances"
        }
        lappend devices [list [bbox $members] $members $scope]
    }
    lsort -integer -index {0 0} [lsort -integer -index {0 1} $devices]
}

# Rectangles of the given types and the instance that drew each
proc rings::typed_shapes {layers owners types} {
    set rects {}
    set drawnBy {}
    foreach type $types {
        if {[dict exists $layers $type]} {
            lappend rects {*}[dict get $layers $type]
            lappend drawnBy {*}[dict get $owners $type]
        }
    }
    list $rects $drawnBy
}

proc rings::layer_rects {layers type} {
    if {[dict exists $layers $type]} {
        return [dict get $layers $type]
    }
    return {}
}

# Kind, polarity and contact reach of one ring, the same in every scope
proc rings::ring_facts {members nodeType nodeRect tech nwell reach unit} {
    set planeTypes [dict get $tech planeTypes]
    set ptapTypes [dict get $planeTypes ptap]
    set tapContacts [dict get $tech tapContacts]
    set rects {}
    set contacts {}
    set kinds {}
    set polarity ""
    foreach member $members {
        set type [dict get $nodeType $member]
        set rect [dict get $nodeRect $member]
        lappend rects $rect
        if {$type in $tapContacts} {
            lappend contacts $rect
        }
        if {$type in $ptapTypes} {
            lappend kinds p
            if {$polarity eq ""} {
                foreach well $nwell {
                    if {[overlapping $rect $well]} {
                        set polarity "tap at [center [list $rect] $unit] is p-tap in n-well"
                        break
                    }
                }
            }
        } else {
            lappend kinds n
            if {$polarity eq "" && [llength [uncovered [list $rect] $nwell]]} {
                set polarity "tap at [center [list $rect] $unit] is n-tap outside n-well"
            }
        }
    }
    set kinds [lsort -unique $kinds]
    set kind [expr {[llength $kinds] == 1 ? $kinds : "mixed"}]

    set area [union_rects $rects]
    if {![llength $contacts]} {
        set contact "has no tap contact"
    } else {
        set spot [beyond $area $contacts $reach]
        set contact ""
        if {[llength $spot]} {
            set contact "not contacted: tap at [point {*}$spot $unit] is more than [um $reach $unit] um from a tap contact"
        }
    }
    dict create rects $rects area $area kind $kind polarity $polarity contact $contact
}

# Where one ring's tap, locali and metal1 enclose the targets
proc rings::ring_reach {facts targets frame planeItems netVar} {
    upvar 1 $netVar net
    set ringBox [dict get $facts box]
    set roots [dict get $facts roots]
    set fill [enclosure [dict get $facts area] $targets $frame]
    set result [dict create tap [dict get $fill enclosed] sides [dict get $fill sides]]

    set rects [dict get $facts rects]
    set size [bin_size $rects]
    set ringBins [bin_index $rects $size]
    foreach plane {locali metal1} {
        set over {}
        if {[dict exists $planeItems $plane]} {
            foreach item [dict get $planeItems $plane] {
                lassign $item member rect
                if {![overlapping $rect $ringBox] || [uf_find net $member] ni $roots} {
                    continue
                }
                set hit 0
                foreach key [bin_keys $rect $size] {
                    if {![dict exists $ringBins $key]} {
                        continue
                    }
                    foreach ringRect [dict get $ringBins $key] {
                        if {[overlapping $rect $ringRect]} {
                            set hit 1
                            break
                        }
                    }
                    if {$hit} {
                        break
                    }
                }
                if {$hit} {
                    lappend over $rect
                }
            }
        }
        if {![llength $over]} {
            dict set result $plane {}
            continue
        }
        set loop [enclosure [union_rects $over] $targets $frame]
        dict set result $plane [dict get $loop enclosed]
        dict set result ${plane}Sides [dict get $loop sides]
    }
    return $result
}

# Why a ring is not whole: closed around at least one target, contacted,
# of one polarity, and with locali and metal1 loops around every target
# that its tap surrounds. Returns the indices of those targets and the
# failures.
proc rings::ring_whole {facts reached words} {
    set inside [lsearch -all -exact [dict get $reached tap] 1]
    if {![llength $inside]} {
        if {[llength [dict get $reached sides]]} {
            return [list {} [list "open on [sides_text [dict get $reached sides]]"]]
        }
        return [list {} [list "does not surround any [dict get $words any]"]]
    }
    set failures {}
    foreach key {contact polarity} {
        if {[dict get $facts $key] ne ""} {
            lappend failures [dict get $facts $key]
        }
    }
    foreach plane {locali metal1} {
        set loop [dict get $reached $plane]
        if {![llength $loop]} {
            lappend failures "has no $plane over it"
        } elseif {[llength [lmap k $inside {expr {[lindex $loop $k] ? [continue] : $k}}]]} {
            if {[llength [dict get $reached ${plane}Sides]]} {
                lappend failures "$plane loop open on [sides_text [dict get $reached ${plane}Sides]]"
            } else {
                lappend failures "$plane loop does not surround every [dict get $words every]"
            }
        }
    }
    list $inside $failures
}

# Returns the list of reasons the layout fails, empty when it passes
proc rings::check_layout {layout tech nets shield} {
    variable contactReachUm
    variable ignoredSections

    set layers [dict get $layout layers]
    set owners [dict get $layout owners]
    set scopes [dict get $layout scopes]
    set unit [dict get $layout unit]
    set typePlanes [dict get $tech typePlanes]
    set mosfets [dict get $tech mosfets]
    set capTypes [dict get $tech capacitors]

    # Shapes the check cannot read
    set used [concat $mosfets $capTypes [dict get $tech resistors] [dict keys $typePlanes] dnwell nwell]
    dict for {type shapes} [dict get $layout tris] {
        if {$type in $used} {
            error "non-Manhattan $type shape at [center [list [lindex $shapes 0]] $unit]"
        }
    }
    set nwell [union_rects [layer_rects $layers nwell]]
    set dnwell [layer_rects $layers dnwell]

    # Transistors in order of place, each with its scope and body, and MIM
    # capacitors, each a touching group of plate and plate contact
    lassign [typed_shapes $layers $owners $mosfets] fetRects fetOwners
    lassign [typed_shapes $layers $owners $capTypes] capRects capOwners
    lassign [typed_shapes $layers $owners [dict get $tech resistors]] resRects resOwners
    if {![llength $fetRects] && ![llength $capRects] && ![llength $resRects]} {
        return [list "no transistor, capacitor or resistor found"]
    }
    set transistors {}
    foreach device [device_groups $fetRects $fetOwners transistor $unit] {
        lassign $device box rects scope
        set body p
        foreach rect $rects {
            foreach well $nwell {
                if {[overlapping $rect $well]} {
                    set body n
                }
            }
        }
        lappend transistors [list $box $rects $scope $body transistor]
    }

    # A capacitor sits on the substrate whatever well lies under it, so it
    # wants a p-tap ring as a transistor on a p body does
    set capacitors {}
    foreach device [device_groups $capRects $capOwners capacitor $unit] {
        lappend capacitors [list {*}$device p capacitor]
    }

    # So does a poly resistor, a touching group of its body
    foreach device [device_groups $resRects $resOwners resistor $unit] {
        lappend capacitors [list {*}$device p resistor]
    }

    set everything {}
    dict for {type rects} $layers {
        if {$type ni $ignoredSections} {
            lappend everything {*}$rects
        }
    }
    set frame [grow [bbox $everything] 1]

    # Nodes on the connectivity planes
    set node 0
    set nodeRect [dict create]
    set nodeType [dict create]
    set nodeOwner [dict create]
    set planeItems [dict create]
    array set net {}
    array set tap {}
    foreach type [lsort [dict keys $typePlanes]] {
        if {![dict exists $layers $type]} {
            continue
        }
        foreach rect [dict get $layers $type] owner [dict get $owners $type] {
            dict set nodeRect $node $rect
            dict set nodeType $node $type
            dict set nodeOwner $node $owner
            set net($node) $node
            set tap($node) $node
            foreach plane [dict get $typePlanes $type] {
                dict lappend planeItems $plane [list $node $rect]
            }
            incr node
        }
    }
    dict for {plane items} $planeItems {
        join_touching net $items
    }

    # Rings: tap of either kind in one touching piece, so that a stretch of
    # the wrong kind shows as such and not as a gap
    set tapItems {}
    foreach plane {ptap ntap} {
        if {[dict exists $planeItems $plane]} {
            lappend tapItems {*}[dict get $planeItems $plane]
        }
    }
    join_touching tap $tapItems
    set ringGroups [dict create]
    foreach item $tapItems {
        set member [lindex $item 0]
        dict lappend ringGroups [uf_find tap $member] $member
    }
    set rings {}
    dict for {root members} $ringGroups {
        set members [lsort -integer -unique $members]
        set rects [lmap member $members {dict get $nodeRect $member}]
        lappend rings [list [bbox $rects] $members]
    }
    set rings [lsort -integer -index {0 0} [lsort -integer -index {0 1} [lsort -integer -index {0 3} [lsort -integer -index {0 2} $rings]]]]
    set reach [expr {$contactReachUm / $unit}]
    set ringInfo {}
    foreach ring $rings {
        lassign $ring ringBox members
        set facts [ring_facts $members $nodeType $nodeRect $tech $nwell $reach $unit]
        dict set facts box $ringBox
        dict set facts roots [lsort -integer -unique [lmap member $members {uf_find net $member}]]
        dict set facts owners [lsort -integer -unique [lmap member $members {dict get $nodeOwner $member}]]
        dict set facts where "[point {*}[lrange $ringBox 0 1] $unit] to [point {*}[lrange $ringBox 2 3] $unit]"
        lappend ringInfo $facts
    }

    # The well of each target and ring
    set devices [concat $transistors $capacitors]
    set samples [concat [lmap device $devices {lindex $device 1 0}] \
                     [lmap facts $ringInfo {lindex [dict get $facts rects] 0}]]
    set wells [well_keys [layer_rects $layers nwell] $samples $frame]
    set devices [lmap device $devices well [lrange $wells 0 [llength $devices]-1] {
        linsert $device end $well
    }]
    set ringInfo [lmap facts $ringInfo well [lrange $wells [llength $devices] end] {
        dict set facts well $well
    }]

    # Each scope with the transistors and capacitors it holds, its own and
    # its instances'; transistors come first, so they keep their numbers
    set reasons {}
    set scopeIndex 0
    foreach scope $scopes {
        set scopeReasons [check_scope $scopeIndex $scopes $devices $ringInfo \
            $nets $shield $planeItems net $frame $dnwell $tech $unit]
        set path [dict get $scope path]
        foreach reason $scopeReasons {
            lappend reasons [expr {$path eq "" ? $reason : "$path: $reason"}]
        }
        incr scopeIndex
    }
    return $reasons
}

# A key per sample rectangle naming its well: the n-well pieces it lies in
# and those that close around it. A transistor and a ring with one key lie
# in one n-well, or in one p-well that no n-well divides.
proc rings::well_keys {nwell samples frame} {
    set keys [lrepeat [llength $samples] ""]
    set piece 0
    foreach group [components $nwell] {
        set rects [lmap index $group {lindex $nwell $index}]
        set around [dict get [enclosure $rects [lmap sample $samples {list $sample}] $frame] enclosed]
        set index 0
        foreach sample $samples inside $around {
            set over 0
            foreach rect $rects {
                if {[overlapping $sample $rect]} {
                    set over 1
                    break
                }
            }
            if {$over} {
                lset keys $index "[lindex $keys $index] in$piece"
            } elseif {$inside} {
                lset keys $index "[lindex $keys $index] around$piece"
            }
            incr index
        }
        incr piece
    }
    return $keys
}

proc rings::meets {first second} {
    foreach item $first {
        if {$item in $second} {
            return 1
        }
    }
    return 0
}

proc rings::in_scope {scopes inner outer} {
    while {$inner >= 0} {
        if {$inner == $outer} {
            return 1
        }
        set inner [dict get [lindex $scopes $inner] parent]
    }
    return 0
}

proc rings::check_scope {index scopes devices ringInfo nets shield planeItems netVar frame dnwell tech unit} {
    upvar 1 $netVar net

    set typePlanes [dict get $tech typePlanes]
    set targets {}
    set own {}
    set kinds {}
    set names {}
    set numbers [dict create transistor 0 capacitor 0 resistor 0]
    set targetWells {}
    foreach device $devices {
        lassign $device box rects scope body kind well
        if {[in_scope $scopes $scope $index]} {
            lappend targets $rects
            lappend targetWells $well
            lappend own [expr {$scope == $index ? $body : ""}]
            lappend kinds $kind
            dict incr numbers $kind
            lappend names "$kind [dict get $numbers $kind]"
        }
    }
    set count [llength $targets]
    if {!$count} {
        return {}
    }
    set words [target_words $kinds]
    set labels [dict get [lindex $scopes $index] labels]
    if {$index == 0 && [llength [lsearch -all -not -exact $own ""]]} {
        set scopeNets $nets
    } else {
        set scopeNets [lmap name $nets {if {![labels_net $labels [list $name]]} continue; set name}]
    }

    # Labels and the nets they sit on
    set labelledRoots {}
    set rootsOf {}
    foreach label $labels {
        set roots [label_roots $label $typePlanes $planeItems net]
        lappend rootsOf $roots
        lappend labelledRoots {*}$roots
    }
    set labelRoots [dict create]
    set labelProblems [dict create]
    foreach name $scopeNets {
        set found 0
        set roots {}
        set loose ""
        foreach label $labels under $rootsOf {
            if {[dict get $label text] ne $name} {
                continue
            }
            set found 1
            lappend roots {*}$under
            if {![llength $under] && $loose eq ""} {
                set loose [center [list [dict get $label rect]] $unit]
            }
        }
        dict set labelRoots $name [lsort -integer -unique $roots]
        if {!$found} {
            dict set labelProblems $name "label $name missing"
        } elseif {![llength $roots]} {
            dict set labelProblems $name "label $name at $loose is not on locali or metal"
        }
    }

    # Rings drawn by this scope or by any instance inside it
    set candidates {}
    set reached [dict create]
    set ringIndex 0
    foreach facts $ringInfo {
        foreach owner [dict get $facts owners] {
            if {[in_scope $scopes $owner $index]} {
                lappend candidates $ringIndex
                dict set reached $ringIndex [ring_reach $facts $targets $frame $planeItems net]
                break
            }
        }
        incr ringIndex
    }
    set ownTargets [lsearch -all -not -exact $own ""]
    set reasons {}

    # One ring per ring net: two ring labels on one net fail once
    set shared {}
    set good [lmap name $scopeNets {if {[dict exists $labelProblems $name]} continue; set name}]
    foreach name $good {
        foreach other [lrange $good [expr {[lsearch -exact $good $name] + 1}] end] {
            set common {}
            foreach root [dict get $labelRoots $name] {
                if {$root in [dict get $labelRoots $other]} {
                    lappend common $root
                }
            }
            if {![llength $common]} {
                continue
            }
            lappend shared {*}$common
            set text "labels $name and $other are on one net"
            foreach ring $candidates {
                if {[meets [dict get [lindex $ringInfo $ring] roots] $common]} {
                    set text "one ring carries labels $name and $other (the ring at [dict get [lindex $ringInfo $ring] where])"
                    break
                }
            }
            lappend reasons $text
        }
    }

    # Every ring tied to a ring net is judged whole, and with transistors
    # or capacitors of the scope's own, one of them must surround them all
    foreach name $scopeNets {
        if {[dict exists $labelProblems $name]} {
            lappend reasons [dict get $labelProblems $name]
            continue
        }
        set roots [dict get $labelRoots $name]
        set tied {}
        set tiedShared 0
        foreach ring $candidates {
            set ringRoots [dict get [lindex $ringInfo $ring] roots]
            if {[meets $ringRoots $roots]} {
                if {[meets $ringRoots $shared]} {
                    set tiedShared 1
                } else {
                    lappend tied $ring
                }
            }
        }
        if {[llength $tied]} {
            set best {}
            foreach ring $tied {
                lassign [ring_whole [lindex $ringInfo $ring] [dict get $reached $ring] $words] inside failures
                foreach failure $failures {
                    lappend reasons "$name ring $failure"
                }
                set held [lmap k $ownTargets {expr {$k in $inside ? $k : [continue]}}]
                if {[llength $held] > [llength $best]} {
                    set best $held
                }
            }
            # an open ring has said so already
            if {[llength $best] && [llength $best] < [llength $ownTargets]} {
                set outside [lindex [lmap k $ownTargets {expr {$k in $best ? [continue] : $k}}] 0]
                lappend reasons "$name ring [failure_text [list outside $outside [llength $best]] $targets $names $words [llength $ownTargets] $unit]"
            }
            continue
        }
        if {!$tiedShared} {
            lappend reasons [untied_text $name $scopeNets $labelRoots $candidates $ringInfo $reached $words]
        }
    }

    # Every transistor and capacitor of the scope's own lies in a whole ring
    # of its body's kind, in its own well, tied to a label of the scope (a
    # well tie such as VPW need not be a ring net). Asked only when the ring
    # nets pass, because it is there for a ring that went missing together
    # with its label, which only an instance can do, and for a ring in
    # another well.
    set labelled {}
    dict for {name roots} $labelRoots {
        lappend labelled {*}$roots
    }
    set ties {}
    foreach ring $candidates {
        set facts [lindex $ringInfo $ring]
        if {[meets [dict get $facts roots] $labelledRoots]
            && ![llength [lindex [ring_whole $facts [dict get $reached $ring] $words] 1]]} {
            lappend ties $ring
        }
    }
    set bare [dict create transistor {} capacitor {} resistor {}]
    foreach k $ownTargets {
        set body [lindex $own $k]
        set held 0
        foreach ring $ties {
            set facts [lindex $ringInfo $ring]
            if {[dict get $facts kind] eq $body && [dict get $facts well] eq [lindex $targetWells $k]
                && [lindex [dict get $reached $ring tap] $k] == 1} {
                set held 1
                break
            }
        }
        if {!$held} {
            dict lappend bare [lindex $kinds $k] $k
        }
    }
    if {![llength $reasons]} {
        dict for {kind list} $bare {
            if {![llength $list]} {
                continue
            }
            set ownCount [llength [lmap k $ownTargets {expr {[lindex $kinds $k] eq $kind ? $k : [continue]}}]]
            set first [lindex $list 0]
            lappend reasons "[llength $list] of $ownCount ${kind}s lie in no whole [lindex $own $first]-tap ring of their own well tied to a label ([lindex $names $first] at [center [lindex $targets $first] $unit])"
        }
    }

    # Bottom plate: a capacitor wholly over metal3
    set metal3 {}
    if {[dict exists $planeItems metal3]} {
        set metal3 [lmap item [dict get $planeItems metal3] {lindex $item 1}]
    }
    foreach rects $targets body $own kind $kinds targetName $names {
        if {$body ne "" && $kind eq "capacitor" && [llength [uncovered $rects $metal3]]} {
            lappend reasons "$targetName at [center $rects $unit] not over metal3"
        }
    }

    # Shield: deep n-well under a transistor, and under a capacitor metal2
    # tied to a labelled ring net. Either may come from anywhere in the
    # layout, since a primitive drawn with -shield 0 relies on the cell above.
    if {$shield} {
        set plates {}
        if {[dict exists $planeItems metal2]} {
            foreach item [dict get $planeItems metal2] {
                lassign $item member rect
                if {[uf_find net $member] in $labelled} {
                    lappend plates $rect
                }
            }
        }
        foreach rects $targets body $own kind $kinds targetName $names {
            if {$body eq ""} {
                continue
            }
            if {$kind eq "transistor" && [llength [uncovered $rects $dnwell]]} {
                lappend reasons "$targetName at [center $rects $unit] not over deep n-well"
            }
            if {$kind eq "capacitor" && [llength [uncovered $rects $plates]]} {
                lappend reasons "$targetName at [center $rects $unit] not over a met2 plate tied to a ring net"
            }
        }
    }
    return $reasons
}

# Nets under a label: the conductors of its layer's planes that it touches
proc rings::label_roots {label typePlanes planeItems netVar} {
    upvar 1 $netVar net
    variable conductorPlanes
    set layer [dict get $label layer]
    lassign [dict get $label rect] lx1 ly1 lx2 ly2
    set planes {}
    if {[dict exists $typePlanes $layer]} {
        set planes [dict get $typePlanes $layer]
    }
    set roots {}
    foreach plane $conductorPlanes {
        if {![dict exists $planeItems $plane] || $plane ni $planes} {
            continue
        }
        foreach item [dict get $planeItems $plane] {
            lassign $item member rect
            lassign $rect x1 y1 x2 y2
            if {$lx1 <= $x2 && $x1 <= $lx2 && $ly1 <= $y2 && $y1 <= $ly2} {
                lappend roots [uf_find net $member]
            }
        }
    }
    lsort -integer -unique $roots
}

# Why a ring net has no ring: a closed ring on no other ring net that is
# not connected to the label, or none at all
proc rings::untied_text {name scopeNets labelRoots candidates ringInfo reached words} {
    set otherRoots {}
    foreach other $scopeNets {
        if {$other ne $name && [dict exists $labelRoots $other]} {
            lappend otherRoots {*}[dict get $labelRoots $other]
        }
    }
    set closed ""
    set closedFailures {}
    foreach ring $candidates {
        set facts [lindex $ringInfo $ring]
        lassign [ring_whole $facts [dict get $reached $ring] $words] inside failures
        if {[meets [dict get $facts roots] $otherRoots] || ![llength $inside]} {
            continue
        }
        if {![llength $failures]} {
            set closed $ring
            set closedFailures {}
            break
        }
        if {$closed eq ""} {
            set closed $ring
            set closedFailures $failures
        }
    }
    if {$closed eq ""} {
        return "no tap ring tied to label $name"
    }
    set text "$name ring not tied to its label: the ring at [dict get [lindex $ringInfo $closed] where] is not connected to label $name"
    if {[llength $closedFailures]} {
        append text " (it also [join $closedFailures {, }])"
    }
    return $text
}

# Words for the targets of a scope: what "any" and "every" take, and the plural
proc rings::target_words {kinds} {
    set present [lsort -unique $kinds]
    if {[llength $present] == 1} {
        return [dict create any $present every $present plural ${present}s]
    }
    set order [lmap kind {transistor capacitor resistor} {expr {$kind in $present ? $kind : [continue]}}]
    set last [lindex $order end]
    set first [join [lrange $order 0 end-1] {, }]
    dict create any "$first or $last" every "$first and $last" \
        plural "[join [lmap kind [lrange $order 0 end-1] {string cat $kind s}] {, }] and ${last}s"
}

proc rings::failure_text {failure targets names words count unit} {
    if {[lindex $failure 0] eq "outside"} {
        lassign $failure -> outside inside
        return "surrounds only $inside of $count [dict get $words plural] ([lindex $names $outside] at [center [lindex $targets $outside] $unit] is outside)"
    }
    return [lindex $failure 1]
}

# GDS stream

# Structure names in a GDS file; errors when the record framing is broken
proc rings::gds_structures {path} {
    set handle [open $path rb]
    set data [read $handle]
    close $handle

    set size [string length $data]
    if {$size < 4} {
        error "$size bytes, too short for GDSII"
    }
    set names {}
    set position 0
    set count 0
    set ended 0
    while {$position + 4 <= $size} {
        binary scan $data "@${position}Sucucu" length type datatype
        if {$length < 4 || $length % 2} {
            error "bad record length $length at byte $position"
        }
        if {$position + $length > $size} {
            error "record at byte $position runs past the end of the file"
        }
        if {$count == 0 && $type != 0x00} {
            error "no GDSII HEADER record at the start"
        }
        if {$count == 1 && $type != 0x01} {
            error "no BGNLIB record after the header"
        }
        if {$type > 0x3B} {
            error "unknown record type $type at byte $position"
        }
        if {$type == 0x06} {
            set name [string range $data [expr {$position + 4}] [expr {$position + $length - 1}]]
            lappend names [string trimright $name \0]
        }
        incr position $length
        incr count
        if {$type == 0x04} {
            set ended 1
            break
        }
    }
    if {!$ended} {
        error "no ENDLIB record, the file is truncated"
    }
    if {[string trim [string range $data $position end] \0] ne ""} {
        error "data after the ENDLIB record"
    }
    return $names
}

# Magic side

# Reads the GDS and saves each of its cells in workDir under its own name;
# returns the file of every cell by name. Saving under another name would
# rename the cell, and parents saved later would then use the new name.
proc rings::save_cells {gdsPath cell workDir} {
    if {[info commands ::magic::gds] eq ""} {
        error "not running under Magic"
    }
    if {[catch {::magic::gds read $gdsPath} message]} {
        error "Magic could not read the GDS: $message"
    }
    set cells [::magic::cellname list allcells]
    if {$cell ni $cells} {
        error "Magic did not read cell $cell from the GDS"
    }
    set files [dict create]
    set here [pwd]
    cd $workDir
    set code [catch {
        foreach name $cells {
            if {$name eq "(UNNAMED)"} {
                continue
            }
            if {![regexp {^[A-Za-z0-9_$.-]+$} $name]} {
                error "cell name \"$name\" cannot be a file name"
            }
            ::magic::load $name
            ::magic::save $name
            set path [file join $workDir $name.mag]
            if {![file exists $path]} {
                error "Magic did not write $path"
            }
            dict set files $name $path
        }
    } message]
    cd $here
    if {$code} {
        error $message
    }
    return $files
}

# Returns the reasons the saved cells fail as a layout of top
proc rings::check_files {files top nets shield techPath} {
    set tech [load_tech $techPath]
    set defs [dict create]
    dict for {name path} $files {
        if {[catch {parse_mag_file $path $tech} parsed]} {
            error "cell $name: $parsed"
        }
        dict set defs $name $parsed
    }
    check_layout [build_layout $defs $top $nets] $tech $nets $shield
}

# Checks one cell under Magic and returns "pass" or "fail: REASON"
proc rings::check_cell {gdsDir cell nets shield {techPath ""}} {
    if {$techPath eq ""} {
        if {![info exists ::env(PDK_ROOT)]} {
            return "fail: PDK_ROOT is not set"
        }
        set techPath [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.tech]
    }
    set gdsPath [file join $gdsDir $cell.gds]
    if {![file exists $gdsPath]} {
        return "fail: file missing ($gdsPath)"
    }
    if {[catch {gds_structures $gdsPath} names]} {
        return "fail: file unreadable ($names)"
    }
    if {$cell ni $names} {
        return "fail: cell not in file $gdsPath"
    }

    set temporary /tmp
    if {[info exists ::env(TMPDIR)] && [file isdirectory $::env(TMPDIR)]} {
        set temporary $::env(TMPDIR)
    }
    # Magic's interpreter has no clock command, so the folder is named by pid and count
    set serial 0
    while {[file exists [set workDir [file join $temporary rings.[pid].$serial]]]} {
        incr serial
    }
    file mkdir $workDir
    set workDir [file normalize $workDir]
    set code [catch {
        set files [save_cells [file normalize $gdsPath] $cell $workDir]
        check_files $files $cell $nets $shield $techPath
    } reasons]
    file delete -force $workDir

    if {$code} {
        return "fail: could not check the layout ($reasons)"
    }
    if {[llength $reasons]} {
        return "fail: [join $reasons {; }]"
    }
    return pass
}
