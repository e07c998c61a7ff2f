# Tap ring and deep n-well shield check on a flattened layout

namespace eval rings {
    variable contactReachUm 1.0
    variable techCache [dict create]
    variable conductorPlanes {locali metal1 metal2 metal3 metal4 metal5}
    variable tapBase [dict create ptap {psubdiff mvpsubdiff} ntap {nsubdiff mvnsubdiff}]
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
        typePlanes $typePlanes tapContacts $tapContacts]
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
        if {[regexp {^(use|transform|box|array)\s} $line]} {
            error "line $number: subcell in a flattened layout"
        }
        error "line $number: cannot read \"$line\""
    }

    if {!$ended} {
        error "no << end >> line, the file is truncated"
    }
    if {$techName ne [dict get $tech name]} {
        error "layout is for tech \"$techName\", not [dict get $tech name]"
    }
    lassign $magscale numerator denominator
    set unitUm [expr {[dict get $tech lambda] * $numerator / double($denominator)}]
    return [dict create layers $layers tris $tris labels $labels unit $unitUm]
}

proc rings::parse_mag_file {path tech} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return [parse_mag $text $tech]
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

# Returns the list of reasons the layout fails, empty when it passes
proc rings::check_layout {layout tech nets shield} {
    variable contactReachUm
    variable conductorPlanes
    variable ignoredSections

    set layers [dict get $layout layers]
    set unit [dict get $layout unit]
    set typePlanes [dict get $tech typePlanes]
    set tapContacts [dict get $tech tapContacts]
    set mosfets [dict get $tech mosfets]

    # Shapes the check cannot read
    set used [concat $mosfets [dict keys $typePlanes] dnwell]
    dict for {type shapes} [dict get $layout tris] {
        if {$type in $used} {
            error "non-Manhattan $type shape at [center [list [lindex $shapes 0]] $unit]"
        }
    }

    # Transistors
    set fetRects {}
    foreach type $mosfets {
        if {[dict exists $layers $type]} {
            lappend fetRects {*}[dict get $layers $type]
        }
    }
    if {![llength $fetRects]} {
        return [list "no transistor found"]
    }
    set transistors {}
    foreach group [components $fetRects] {
        set rects {}
        foreach index $group {
            lappend rects [lindex $fetRects $index]
        }
        lappend transistors [list [bbox $rects] $rects]
    }
    set transistors [lmap entry [lsort -integer -index {0 0} [lsort -integer -index {0 1} $transistors]] {
        lindex $entry 1
    }]
    set fetCount [llength $transistors]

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
    set planeItems [dict create]
    array set net {}
    array set tap {}
    foreach type [lsort [dict keys $typePlanes]] {
        if {![dict exists $layers $type]} {
            continue
        }
        foreach rect [dict get $layers $type] {
            dict set nodeRect $node $rect
            dict set nodeType $node $type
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
        if {$plane in {ptap ntap}} {
            join_touching tap $items
        }
    }

    # Rings: connected tap shapes, in a fixed order
    set ringGroups [dict create]
    foreach plane {ptap ntap} {
        if {![dict exists $planeItems $plane]} {
            continue
        }
        foreach item [dict get $planeItems $plane] {
            set member [lindex $item 0]
            dict lappend ringGroups [uf_find tap $member] $member
        }
    }
    set rings {}
    dict for {root members} $ringGroups {
        set members [lsort -integer -unique $members]
        set rects [lmap member $members {dict get $nodeRect $member}]
        lappend rings [list [bbox $rects] $members]
    }
    set rings [lsort -integer -index {0 0} [lsort -integer -index {0 1} [lsort -integer -index {0 3} [lsort -integer -index {0 2} $rings]]]]

    # Labels of the ring nets
    set labelRoots [dict create]
    set labelProblems [dict create]
    foreach name $nets {
        set found 0
        set roots {}
        set loose {}
        foreach label [dict get $layout labels] {
            if {[dict get $label text] ne $name} {
                continue
            }
            set found 1
            set layer [dict get $label layer]
            set labelRect [dict get $label rect]
            lassign $labelRect lx1 ly1 lx2 ly2
            set planes {}
            if {[dict exists $typePlanes $layer]} {
                foreach plane [dict get $typePlanes $layer] {
                    if {$plane in $conductorPlanes} {
                        lappend planes $plane
                    }
                }
            }
            set attached 0
            foreach plane $planes {
                if {![dict exists $planeItems $plane]} {
                    continue
                }
                foreach item [dict get $planeItems $plane] {
                    lassign $item member rect
                    lassign $rect x1 y1 x2 y2
                    if {$lx1 <= $x2 && $x1 <= $lx2 && $ly1 <= $y2 && $y1 <= $ly2} {
                        lappend roots [uf_find net $member]
                        set attached 1
                    }
                }
            }
            if {!$attached} {
                lappend loose [center [list $labelRect] $unit]
            }
        }
        dict set labelRoots $name [lsort -integer -unique $roots]
        if {!$found} {
            dict set labelProblems $name "label $name missing"
        } elseif {![llength $roots]} {
            dict set labelProblems $name "label $name at [lindex $loose 0] is not on locali or metal"
        }
    }

    # Each ring judged once
    set verdicts [dict create]
    set index 0
    foreach ring $rings {
        lassign $ring ringBox members
        set rects [lmap member $members {dict get $nodeRect $member}]
        set contacts {}
        foreach member $members {
            if {[dict get $nodeType $member] in $tapContacts} {
                lappend contacts [dict get $nodeRect $member]
            }
        }
        set root [uf_find net [lindex $members 0]]
        set failures {}

        set fill [enclosure $rects $transistors $frame]
        set flags [dict get $fill enclosed]
        set inside [llength [lsearch -all -exact $flags 1]]
        if {$inside == 0} {
            if {[llength [dict get $fill sides]]} {
                set enclosureText "open on [sides_text [dict get $fill sides]]"
            } else {
                set enclosureText "does not surround any transistor"
            }
            lappend failures $enclosureText
        } elseif {$inside < $fetCount} {
            set outside [lsearch -exact $flags 0]
            set where [center [lindex $transistors $outside] $unit]
            lappend failures "surrounds only $inside of $fetCount transistors (transistor [expr {$outside + 1}] at $where is outside)"
        } else {
            if {![llength $contacts]} {
                lappend failures "has no tap contact"
            } else {
                set reach [expr {round($contactReachUm / $unit)}]
                set spot [uncovered $rects [lmap rect $contacts {grow $rect $reach}]]
                if {[llength $spot]} {
                    lappend failures "not contacted: tap at [point {*}$spot $unit] is more than [um $reach $unit] um from a tap contact"
                }
            }
            set size [bin_size $rects]
            set ringBins [bin_index $rects $size]
            foreach plane {locali metal1} {
                set over {}
                if {[dict exists $planeItems $plane]} {
                    foreach item [dict get $planeItems $plane] {
                        lassign $item member rect
                        if {[uf_find net $member] != $root || ![overlapping $rect $ringBox]} {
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
                    lappend failures "has no $plane over it"
                    continue
                }
                set loop [enclosure $over $transistors $frame]
                if {0 in [dict get $loop enclosed]} {
                    if {[llength [dict get $loop sides]]} {
                        lappend failures "$plane loop open on [sides_text [dict get $loop sides]]"
                    } else {
                        lappend failures "$plane loop does not surround every transistor"
                    }
                }
            }
        }
        dict set verdicts $index [dict create root $root inside $inside failures $failures \
            where "[point {*}[lrange $ringBox 0 1] $unit] to [point {*}[lrange $ringBox 2 3] $unit]"]
        incr index
    }

    # Ring nets
    set reasons {}
    foreach name $nets {
        if {[dict exists $labelProblems $name]} {
            lappend reasons [dict get $labelProblems $name]
            continue
        }
        set roots [dict get $labelRoots $name]
        set tied {}
        dict for {index verdict} $verdicts {
            if {[dict get $verdict root] in $roots} {
                lappend tied $index
            }
        }
        if {[llength $tied]} {
            set best ""
            foreach index $tied {
                set verdict [dict get $verdicts $index]
                if {![llength [dict get $verdict failures]]} {
                    set best ""
                    break
                }
                if {$best eq ""} {
                    set best $index
                    continue
                }
                set current [dict get $verdicts $best]
                if {[dict get $verdict inside] > [dict get $current inside]
                    || ([dict get $verdict inside] == [dict get $current inside]
                        && [llength [dict get $verdict failures]] < [llength [dict get $current failures]])} {
                    set best $index
                }
            }
            if {$best ne ""} {
                foreach failure [dict get $verdicts $best failures] {
                    lappend reasons "$name ring $failure"
                }
            }
            continue
        }

        # No ring on the label's net: name a closed ring that is on no other ring net
        set otherRoots {}
        foreach other $nets {
            if {$other ne $name} {
                lappend otherRoots {*}[dict get $labelRoots $other]
            }
        }
        set loose ""
        set closed ""
        dict for {index verdict} $verdicts {
            if {[dict get $verdict root] in $otherRoots || [dict get $verdict inside] < $fetCount} {
                continue
            }
            if {![llength [dict get $verdict failures]]} {
                set loose $index
                break
            }
            if {$closed eq ""} {
                set closed $index
            }
        }
        if {$loose eq ""} {
            set loose $closed
        }
        if {$loose ne ""} {
            set verdict [dict get $verdicts $loose]
            set text "$name ring not tied to its label: the ring at [dict get $verdict where] is not connected to label $name"
            if {[llength [dict get $verdict failures]]} {
                append text " (it also [join [dict get $verdict failures] {, }])"
            }
            lappend reasons $text
        } else {
            lappend reasons "no tap ring tied to label $name"
        }
    }

    # Deep n-well shield
    if {$shield} {
        set dnwell {}
        if {[dict exists $layers dnwell]} {
            set dnwell [dict get $layers dnwell]
        }
        set number 0
        foreach rects $transistors {
            incr number
            if {[llength [uncovered $rects $dnwell]]} {
                lappend reasons "transistor $number at [center $rects $unit] not over deep n-well"
            }
        }
    }
    return $reasons
}

# Returns the reasons a flattened .mag file fails; errors when it cannot be read
proc rings::check_mag {path nets shield techPath} {
    set tech [load_tech $techPath]
    set layout [parse_mag_file $path $tech]
    return [check_layout $layout $tech $nets $shield]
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

proc rings::flatten_to_mag {gdsPath cell workDir} {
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
    ::magic::load $cell
    set flat ${cell}_rings_flat
    while {$flat in $cells} {
        append flat _
    }
    ::magic::flatten $flat
    ::magic::load $flat
    set magPath [file join $workDir $flat.mag]
    ::magic::save $magPath
    if {![file exists $magPath]} {
        error "Magic did not write $magPath"
    }
    return $magPath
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
    set code [catch {
        set magPath [flatten_to_mag $gdsPath $cell $workDir]
        check_mag $magPath $nets $shield $techPath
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
