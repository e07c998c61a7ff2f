# prims::mimarray: cap_mim_m3_1 unit array with a dummy ring and a met2 shield

namespace eval prims {
    # MIM array geometry (um)
    variable mim [dict create \
        rowGap 0.84 columnGap 1.6 plate 0.2 end 0.7 \
        route 0.6 riser 1.0 bus 0.8 busPitch 1.4 regionGap 1.5 \
        pinLength 1.0 ringGap 1.2]
}

proc prims::mimarray_defaults {} {
    dict create unit 5 groups {} rows 1 columns 0 ring 1 shield 1 kit {} nets {}
}

# Returns the net names: ring, and group.top and group.bottom for every group
proc prims::mimarray_check {p} {
    dict with p {}
    prims::check_kit prims::mimarray $kit
    prims::check_number prims::mimarray unit $unit 2
    if {$unit > 30} {
        prims::fail prims::mimarray "unit: $unit um is over the 30 um that the MIM model is given for"
    }
    prims::check_count prims::mimarray rows $rows 1
    prims::check_count prims::mimarray columns $columns 0
    prims::check_flag prims::mimarray ring $ring
    prims::check_flag prims::mimarray shield $shield
    if {!$ring && !$shield} {
        prims::fail prims::mimarray "ring and shield: with both 0 the right dummy column has no tie; keep the ring or the shield"
    }
    if {![llength $groups] || [llength $groups] % 2} {
        prims::fail prims::mimarray "groups: give name and unit count pairs"
    }

    set names [dict create ring VSS]
    set needed 0
    foreach {name count} $groups {
        if {![regexp {^[a-z][a-z0-9]*$} $name] || [dict exists $names $name.top]} {
            prims::fail prims::mimarray "groups: '$name' must be a new lower-case name"
        }
        prims::check_count prims::mimarray "groups: $name" $count 1
        if {$count % $rows} {
            prims::fail prims::mimarray "groups: $name has $count units, not whole columns of $rows"
        }
        incr needed [expr {$count / $rows}]
        dict set names $name.top [string toupper $name]_T
        dict set names $name.bottom [string toupper $name]_B
    }
    if {$columns && $columns < $needed} {
        prims::fail prims::mimarray "columns: $columns columns of $rows are too small for the groups, which take $needed"
    }
    if {$columns && ($columns - $needed) % 2} {
        prims::fail prims::mimarray "columns: $columns leaves an odd number of spare columns, which cannot sit symmetrically"
    }
    prims::check_nets prims::mimarray $nets [dict keys $names]
    dict for {key name} $nets {
        if {![dict exists $names $key]} {
            prims::fail prims::mimarray "nets: unknown net key '$key'"
        }
        dict set names $key $name
    }
    return $names
}

# Group of each active column, mirror-symmetric about the middle. Whole
# pairs of columns are spread over the left half by largest deficit and
# mirrored; a group with an odd column count puts its last column in the
# middle. Spare columns are dummies ("") at both ends.
proc prims::mimarray_pattern {groups rows {columns 0}} {
    set pairs {}
    set middle {}
    set total 0
    foreach {name count} $groups {
        set count [expr {$count / $rows}]
        incr total $count
        dict set pairs $name [expr {$count / 2}]
        if {$count % 2} {
            lappend middle $name
        }
    }
    set halfLength [tcl::mathop::+ {*}[dict values $pairs]]
    set half {}
    set placed [dict map {name count} $pairs {expr 0}]
    for {set i 1} {$i <= $halfLength} {incr i} {
        set best ""
        dict for {name count} $pairs {
            set deficit [expr {double($count) * $i / $halfLength - [dict get $placed $name]}]
            if {$best eq "" || $deficit > $bestDeficit + 1e-9} {
                set best $name
                set bestDeficit $deficit
            }
        }
        lappend half $best
        dict incr placed $best
    }
    set spare [expr {$columns ? ($columns - $total) / 2 : 0}]
    concat [lrepeat $spare ""] $half $middle [lreverse $half] [lrepeat $spare ""]
}

proc prims::mimarray {cell args} {
    prims::generate mimarray $cell $args
}

# Inset of the top plate contact from the unit's edge. The contact keeps
# well inside the plate, because Magic extracts fringe from every met4 edge
# onto the bottom plate's rim. In a scratch extraction of a small test
# array of 5 um units, each unit gained 2.6 fF of top-to-bottom wiring
# (5 %) at the generator's 0.2 um and 1.5 fF at 1.5 um.
proc prims::mim_inset {unit} {
    expr {min(1.5, ($unit - 1.0) / 2.0)}
}

# One unit: plate, contact and top metal, lower left corner at x y. The
# contact may keep other insets from the left and right edges.
proc prims::mim_unit {x y unit {left ""} {right ""}} {
    set inset [prims::mim_inset $unit]
    if {$left eq ""} { set left $inset }
    if {$right eq ""} { set right $inset }
    prims::paint mimcap $x $y [expr {$x + $unit}] [expr {$y + $unit}]
    set x1 [expr {$x + $left}]
    set x2 [expr {$x + $unit - $right}]
    prims::paint mimcc $x1 [expr {$y + $inset}] $x2 [expr {$y + $unit - $inset}]
    prims::paint metal4 [expr {$x1 - 0.005}] [expr {$y + $inset - 0.005}] [expr {$x2 + 0.005}] [expr {$y + $unit - $inset + 0.005}]
}

# Top plate of the unit at x y shorted to the column plate through a via3
# in the plate's end, below the unit (side -1) or above it (side 1), at
# middle um from the unit's left edge
proc prims::mim_short {x y unit side middle} {
    set edge [expr {$side < 0 ? $y : $y + $unit}]
    set middle [expr {$x + $middle}]
    set near [expr {$edge + $side * 0.16}]
    set far [expr {$edge + $side * 0.48}]
    prims::paint via3 [expr {$middle - 0.16}] [expr {min($near, $far)}] [expr {$middle + 0.16}] [expr {max($near, $far)}]
    set tab [expr {$edge - $side * ([prims::mim_inset $unit] + 0.1)}]
    set reach [expr {$edge + $side * 0.53}]
    prims::paint metal4 [expr {$middle - 0.26}] [expr {min($tab, $reach)}] [expr {$middle + 0.26}] [expr {max($tab, $reach)}]
}

# Met4 bar joining the top plates of two units of one column
proc prims::mim_bridge {x ylow unit} {
    set inset [prims::mim_inset $unit]
    set middle [expr {$x + $unit / 2.0}]
    prims::paint metal4 [expr {$middle - 0.5}] [expr {$ylow + $unit - $inset}] \
        [expr {$middle + 0.5}] [expr {$ylow + $unit + [dict get $prims::mim rowGap] + $inset}]
}

# One column of rows + 2 units on one met3 plate. A dummy column has
# every top plate on the plate and a via2 to the shield at each end. An
# active column's end units are dummies shorted to its bottom plate, and
# its top plates are joined by met4.
proc prims::mim_column {x unit rows dummy} {
    dict with prims::mim {}
    set pitch [expr {$unit + $rowGap}]
    set top [expr {($rows + 1) * $pitch + $unit}]
    prims::paint metal3 [expr {$x - $plate}] [expr {-$end}] [expr {$x + $unit + $plate}] [expr {$top + $end}]
    for {set row 0} {$row <= $rows} {incr row} {
        prims::mim_unit $x [expr {$row * $pitch}] $unit
    }
    prims::mim_short $x 0 $unit -1 [expr {$unit / 2.0}]

    # The top plate route of an active column passes over the right side of
    # its top dummy, so that dummy's contact keeps to the left, 0.5 um from
    # the route (met4.5b asks 0.4 um beside met4 over 3 um wide)
    set highest [expr {($rows + 1) * $pitch}]
    if {$dummy} {
        prims::mim_unit $x $highest $unit
        prims::mim_short $x $highest $unit 1 [expr {$unit / 2.0}]
    } else {
        prims::mim_unit $x $highest $unit 0.2 [expr {$route + 0.8}]
        prims::mim_short $x $highest $unit 1 [expr {($unit - $route - 0.6) / 2.0}]
    }
    set first [expr {$dummy ? 0 : 1}]
    set last [expr {$dummy ? $rows : $rows - 1}]
    for {set row $first} {$row <= $last} {incr row} {
        prims::mim_bridge $x [expr {$row * $pitch}] $unit
    }
    if {$dummy} {
        prims::via2 [expr {$x + $unit - 0.64}] [expr {-0.3}]
        prims::via2 [expr {$x + $unit - 0.64}] [expr {$top + 0.3}]
    }
    return $top
}

# Bus centres of the top plates (above the array) and bottom plates (below)
proc prims::mim_bus_y {side index top} {
    dict with prims::mim {}
    if {$side eq "top"} {
        return [expr {$top + $end + $regionGap + 1.3 + $index * $busPitch}]
    }
    expr {-$end - $regionGap - 1.3 - $index * $busPitch}
}

# Top plate of an active column: met4 from its highest unit up over the
# right side of the top dummy to the bus region. It stays over its own
# column, because in the channel beside it the route coupled to the next
# column's bottom plate, and Ci1 gained 0.17 fF per unit more than Cs1
# where its neighbour was Ci1 too. The first bus is reached on met4; a
# later one by met3 under the nearer buses, so that no met3 runs within
# the 1.34 um that capm.11 keeps around every plate.
proc prims::mim_top_route {x unit rows index top} {
    dict with prims::mim {}
    set pitch [expr {$unit + $rowGap}]
    set inset [prims::mim_inset $unit]
    set high [expr {$rows * $pitch + $unit - $inset}]
    set x2 [expr {$x + $unit - 0.3}]
    set x1 [expr {$x2 - $route}]
    set xc [expr {($x1 + $x2) / 2.0}]
    prims::paint metal4 [expr {min($x1, $x + $unit - $inset - 0.1)}] [expr {$high - 1.0}] $x2 [expr {$high + 0.005}]
    set region [expr {$top + $end + $regionGap}]
    set bus [prims::mim_bus_y top $index $top]
    if {$index == 0} {
        prims::paint metal4 $x1 [expr {$high - 1.0}] $x2 $bus
        return
    }
    prims::paint metal4 $x1 [expr {$high - 1.0}] $x2 [expr {$region + 0.47}]
    prims::paint via3 [expr {$xc - 0.16}] [expr {$region + 0.1}] [expr {$xc + 0.16}] [expr {$region + 0.42}]
    prims::paint metal3 $x1 $region $x2 [expr {$bus + 0.3}]
    prims::paint via3 [expr {$xc - 0.16}] [expr {$bus - 0.16}] [expr {$xc + 0.16}] [expr {$bus + 0.16}]
}

# Bottom plate of an active column: the plate runs on down as a met3
# riser. The first bus is reached on met3, a later one by met2 under the
# nearer buses.
proc prims::mim_bottom_route {x unit index} {
    dict with prims::mim {}
    set xc [expr {$x + $unit / 2.0}]
    set region [expr {-$end - $regionGap}]
    set bus [prims::mim_bus_y bottom $index 0]
    if {$index == 0} {
        prims::paint metal3 [expr {$xc - $riser / 2.0}] $bus [expr {$xc + $riser / 2.0}] [expr {-$end}]
        return
    }
    prims::paint metal3 [expr {$xc - $riser / 2.0}] [expr {$region - 0.47}] [expr {$xc + $riser / 2.0}] [expr {-$end}]
    prims::via2 $xc [expr {$region - 0.28}]
    prims::paint metal2 [expr {$xc - 0.3}] [expr {$bus - 0.3}] [expr {$xc + 0.3}] $region
    prims::via2 $xc $bus
}

# Background DRC is held off while the array is painted, since it would
# recheck the plates after each rectangle. The caller's setting is put back.
proc prims::mimarray_draw {cell p names} {
    set checking [drc status]
    drc off
    try {
        prims::mimarray_paint $cell $p $names
    } finally {
        if {$checking} { drc on }
    }
}

# Columns left to right: a dummy column, the pattern (spare columns are
# dummies too) and a dummy column. Each group has one bus for its top
# plates and one for its bottom plates, in the order the groups are given,
# with its pins at the left end.
proc prims::mimarray_paint {cell p names} {
    dict with p {}
    dict with prims::mim {}
    set pattern [prims::mimarray_pattern $groups $rows $columns]
    set pitch [expr {$unit + $columnGap}]
    set columnList [concat [list ""] $pattern [list ""]]
    set order [dict keys $groups]

    set x 0
    foreach group $columnList {
        set top [prims::mim_column $x $unit $rows [expr {$group eq ""}]]
        if {$group ne ""} {
            set index [lsearch -exact $order $group]
            prims::mim_top_route $x $unit $rows $index $top
            prims::mim_bottom_route $x $unit $index
        }
        set x [expr {$x + $pitch}]
    }
    set left [expr {-$plate - $pinLength}]
    set right [expr {$x - $columnGap + $plate}]

    set index 0
    foreach group $order {
        foreach side {top bottom} layer {metal4 metal3} {
            set y [prims::mim_bus_y $side $index $top]
            set half [expr {$bus / 2.0}]
            prims::paint $layer $left [expr {$y - $half}] $right [expr {$y + $half}]
            prims::pin [dict get $names $group.$side] $layer $left [expr {$y - $half}] \
                [expr {$left + $bus}] [expr {$y + $half}]
        }
        incr index
    }
    set high [expr {[prims::mim_bus_y top [expr {$index - 1}] $top] + $bus / 2.0}]
    set low [expr {[prims::mim_bus_y bottom [expr {$index - 1}] $top] - $bus / 2.0}]
    prims::mimarray_enclose $p $names [list $left $low $right $high] \
        [list [expr {-$plate}] [expr {-$end}] $right [expr {$top + $end}]] $unit
}

# The p-tap ring goes round the array and its buses. The met2 shield lies
# under every unit, dummies included, and reaches out to the ring's two
# sides, where via1 ties it to the ring. Without the shield only the two
# side strips are kept, so the dummy columns still reach VSS.
proc prims::mimarray_enclose {p names region plates unit} {
    dict with p {}
    set gap [dict get $prims::mim ringGap]
    lassign $region x1 y1 x2 y2
    set outer [list [expr {$x1 - $gap - 0.5}] [expr {$y1 - $gap - 0.5}] \
        [expr {$x2 + $gap + 0.5}] [expr {$y2 + $gap + 0.5}]]
    lassign $outer rx1 ry1 rx2 ry2
    lassign $plates px1 py1 px2 py2
    set sy1 [expr {$py1 - 0.3}]
    set sy2 [expr {$py2 + 0.3}]
    set dummyWidth [expr {$unit + 2 * [dict get $prims::mim plate] + 0.3}]
    if {$shield} {
        prims::paint metal2 $rx1 $sy1 $rx2 $sy2
    } else {
        prims::paint metal2 $rx1 $sy1 [expr {$px1 + $dummyWidth}] $sy2
        prims::paint metal2 [expr {$px2 - $dummyWidth}] $sy1 $rx2 $sy2
    }
    if {$ring} {
        prims::tapring p {*}$outer [dict get $names ring]
        foreach xc [list [expr {$rx1 + 0.25}] [expr {$rx2 - 0.25}]] {
            prims::paint via1 [expr {$xc - 0.13}] [expr {$sy1 + 0.2}] [expr {$xc + 0.13}] [expr {$sy2 - 0.2}]
        }
    } else {
        prims::pin [dict get $names ring] metal2 $rx1 $sy1 [expr {$rx1 + 0.5}] $sy2
    }
}
