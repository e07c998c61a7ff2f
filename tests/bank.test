# prims::bank under Magic: its slot grid, refusals, latch-up reach, DRC and extraction
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set pdkRoot [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set magic [list magic -dnull -noconsole -rcfile $pdkRoot/sky130A/libs.tech/magic/sky130A.magicrc]
set scratchBase [expr {[info exists env(TMPDIR)] && $env(TMPDIR) ne "" ? $env(TMPDIR) : "/tmp"}]

# Magic runs from an empty folder, so that a file left in it shows
set folder [file join $scratchBase bank_[pid]]
file delete -force $folder
file mkdir [file join $folder work] [file join $folder extract]
set env(BANK_SCRATCH) [file join $folder extract]
set here [pwd]
cd [file join $folder work]
catch {exec {*}$magic [file join $root tests cases bank_cases.tcl] < /dev/null 2>@1} output
cd $here
set results {}
foreach line [split $output \n] {
    if {[regexp {^CASE (\S+) \| (.*)$} $line -> name result]} {
        dict set results $name $result
    }
}
file delete -force $folder

proc result {name} {
    if {![dict exists $::results $name]} { return "missing" }
    dict get $::results $name
}

# Good calls
test bank-1 {the OTA's sink bank draws 16 units and 4 dummies} -body {
    list [result sink] [result sink.instances]
} -result {ok 20}
test bank-2 {sink: every device net and both ring nets are pins} -body { result sink.pins } \
    -result {DN DNX DP DPX FN FP VC VDD VSS}
test bank-3 {sink: the p-tap ring and the deep n-well ring are recorded} -body { result sink.rings } \
    -result {VDD VSS}
test bank-4 {a pfet bank with one odd device draws 13 units, 2 fillers and 6 dummies} -body {
    list [result odd] [result odd.instances]
} -result {ok 21}
test bank-5 {odd: pins} -body { result odd.pins } -result {DA DB DC G VDD}
test bank-6 {odd: the n-tap ring is recorded} -body { result odd.rings } -result VDD
test bank-7 {-replace 1 draws a bank over a cell with paint} -body { result replace } \
    -result {6 {VDD VSS}}

# Limits, and just past them
foreach {number name} {8 w_at_limit 9 pfet_l_at_limit 10 nfet_l_at_limit} {
    test bank-$number "$name is drawn" -body { result $name } -result ok
}
foreach {number name message} {
    11 w_under "w: 0.41 um is under the 0.42 um minimum"
    12 pfet_l_under "l: 0.34 um is under the 0.35 um minimum"
    13 nfet_l_under "l: 0.14 um is under the 0.15 um minimum"
    14 type_unknown "type: 'q' must be n or p"
    15 fingers_zero "fingers: '0' must be an integer of at least 1"
    16 rows_zero "rows: '0' must be an integer of at least 1"
    17 dummies_zero "dummies: '0' must be an integer of at least 1"
    18 ring_flag "ring: 'yes' must be 0 or 1"
    19 shield_flag "shield: '2' must be 0 or 1"
    20 kit_nokit "kit: process nokit is not supported, only sky130A"
    21 option_unknown "unknown option -width (known: -type, -w, -l, -fingers, -rows, -devices, -tracks, -dummies, -ring, -shield, -kit, -nets, -replace)"
    22 option_no_value "option -rows has no value"
    23 nets_unknown "nets: unknown net key 'well' (known: ring, shield)"
    24 nets_odd "nets: 'ring VSS shield' must be key and net name pairs"
    25 devices_empty "devices: '' must be name and terminal pairs, at least one device"
    26 devices_odd "devices: 'A {d X g G s VSS count 2} B' must be name and terminal pairs, at least one device"
    27 device_digits "devices: name 'A1' must be letters only and not D, which marks a dummy"
    28 device_dummy "devices: name 'D' must be letters only and not D, which marks a dummy"
    29 device_no_count "devices: A needs exactly d, g, s and count (got 'd X g G s VSS')"
    30 device_extra "devices: A needs exactly d, g, s and count (got 'd X g G s VSS b VSS count 2')"
    31 net_space "devices: A d net 'O P' must be letters, digits and underscores"
    32 odd_three "devices: A, B, C have odd counts; a common centroid takes at most two, in the centre slot or the two slots beside it"
    33 odd_even_rows "rows: 2 rows have no centre slot for the odd count of A; give an odd number of rows"
    34 row_empty "rows: 2 units leave row 1 without a device; give fewer rows"
    35 cell_held "cell: held already holds layout; give another name or -replace 1"
} {
    test bank-$number "$name is refused, naming the option, and leaves nothing" -body {
        list [result $name] [result $name.left]
    } -result [list "error: prims::bank: $message" unchanged]
}

# The other primitives name the option first in a count's message too
# (mimarray's "groups: a: '0' ..."), and refuse a name given twice.
test bank-36 {a device count of 0 is refused under devices, and leaves nothing} -body {
    list [result count_zero] [result count_zero.left]
} -match glob -result {{error: prims::bank: devices: A*'0' must be an integer of at least 1} unchanged}
test bank-37 {a device named twice is refused, and leaves nothing} -body {
    list [result device_twice] [result device_twice.left]
} -match glob -result {{error: prims::bank: devices: *A*} unchanged}
test bank-tracks-1 {a track that is no net of the devices is refused, and leaves nothing} -body {
    list [result tracks_unknown] [result tracks_unknown.left]
} -result {{error: prims::bank: tracks: 'Q' is no net of the devices} unchanged}
test bank-tracks-2 {a track given twice is refused, and leaves nothing} -body {
    list [result tracks_twice] [result tracks_twice.left]
} -result {{error: prims::bank: tracks: 'X' is given twice} unchanged}
test bank-tracks-3 {a garbled track list is refused, and leaves nothing} -body {
    list [result tracks_garbled] [result tracks_garbled.left]
} -result [list "error: prims::bank: tracks: '\{X' must be a list of net names" unchanged]
test bank-tracks-4 {without -tracks the gate bus lies below and the source bus nearest above} -body {
    result tracks_default
} -result {G VSS DA DB}
test bank-tracks-5 {-tracks parts the twin drains by the source bus} -body {
    result tracks_parted
} -result {G DA VSS DB}

# Slot grid

# Each set is its devices by count and the number of rows. A grid is
# printed with its top row first.
set sets {
    sink   {{SP 4 SN 4 DP 1 DN 1 CP 2 CN 2 CD 2} 2}
    odd    {{A 6 B 6 C 1} 3}
    nbias  {{BI 2 BV 2 ET 4 BC 1} 3}
    cmload {{LA 6 LB 6 LC 8 IP 2 IN 2} 2}
    ends   {{A 4 B 4} 3}
    a6b2   {{A 6 B 2} 2}
    a2b6   {{A 2 B 6} 2}
    a6b2_1 {{A 6 B 2} 1}
    a2b6_1 {{A 2 B 6} 1}
    a3b5   {{A 3 B 5} 2}
    a5b3   {{A 5 B 3} 2}
    a1b3c4 {{A 1 B 3 C 4} 1}
    a3b1c4 {{A 3 B 1 C 4} 1}
}
set number 38
foreach {name grid} {
    sink   {{SP SN CP CN DN CD SP SN} {SN SP CD DP CN CP SN SP}}
    odd    {{B A B A F} {A B C B A} {F A B A B}}
    nbias  {{BV BI ET} {ET BC ET} {ET BI BV}}
    cmload {{LC LB LA IP LC LB LA IN LC LB LA LC} {LC LA LB LC IN LA LB LC IP LA LB LC}}
    ends   {{A B A F} {F B B F} {F A B A}}
    a6b2   {{A B A A} {A A B A}}
    a2b6   {{B A B B} {B B A B}}
    a6b2_1 {{A A B A A B A A}}
    a3b5   {{B A B B} {B A A B}}
    a5b3   {{A B B A} {A A B A}}
    a1b3c4 {{C B C A B C B C}}
    a3b1c4 {{C A C A B C A C}}
} {
    test bank-[incr number] "$name: slot grid" -body { result layout.$name } -result $grid
}

# Two odd devices hold one slot each, partners of each other
foreach {name loose} {
    sink   {DP r0c3 DN r1c4}
    odd    none
    nbias  none
    cmload none
    ends   none
    a6b2   none
    a2b6   none
    a6b2_1 none
    a2b6_1 none
    a3b5   {A r0c1 B r1c2}
    a5b3   {A r0c1 B r1c2}
    a1b3c4 {A r0c3 B r0c4}
    a3b1c4 {A r0c3 B r0c4}
} {
    test bank-[incr number] "$name: every slot but the odd units' holds the same device as its point partner" \
        -body { result partners.$name } -result $loose
}

foreach {name set} $sets {
    test bank-[incr number] "$name: every device keeps its count" -body { result counts.$name } \
        -result [lindex $set 0]
}

# Centroids in slots from the array centre, of the devices with even
# counts and of a lone odd device, which takes the centre slot
proc centred {name} {
    set counts [lindex [dict get $::sets $name] 0]
    set odd [lmap {device count} $counts {expr {$count % 2 ? $device : [continue]}}]
    dict filter [result centroids.$name] script {device offset} {
        expr {[llength $odd] < 2 || $device ni $odd}
    }
}
foreach {name offsets} {
    sink   {SP {0 0} SN {0 0} CP {0 0} CN {0 0} CD {0 0}}
    odd    {A {0 0} B {0 0} C {0 0}}
    nbias  {BI {0 0} BV {0 0} ET {0 0} BC {0 0}}
    cmload {LA {0 0} LB {0 0} LC {0 0} IP {0 0} IN {0 0}}
    ends   {A {0 0} B {0 0}}
    a6b2   {A {0 0} B {0 0}}
    a2b6   {A {0 0} B {0 0}}
    a6b2_1 {A {0 0} B {0 0}}
    a2b6_1 {A {0 0} B {0 0}}
    a3b5   {}
    a5b3   {}
    a1b3c4 {C {0 0}}
    a3b1c4 {C {0 0}}
} {
    test bank-[incr number] "$name: centroids on the array centre exactly" -body { centred $name } \
        -result $offsets
}

# Distance from the centre, in slots, of the two odd units and of the
# nearest slot that holds any device
foreach {name distances} {
    sink   {DP 0.71 DN 0.71 least 0.71}
    a3b5   {A 0.71 B 0.71 least 0.71}
    a5b3   {A 0.71 B 0.71 least 0.71}
    a1b3c4 {A 0.50 B 0.50 least 0.50}
    a3b1c4 {A 0.50 B 0.50 least 0.50}
} {
    test bank-[incr number] "$name: the two odd units lie nearest the centre" -body { result nearest.$name } \
        -result $distances
}

# Fillers of each row, top row first, as the runs at its left and right ends
foreach {name runs} {
    sink   {0+0 0+0}
    odd    {0+1 0+0 1+0}
    nbias  {0+0 0+0 0+0}
    ends   {0+1 1+1 1+0}
    a6b2_1 0+0
} {
    test bank-[incr number] "$name: fillers only at row ends" -body { result fillers.$name } -result $runs
}

# Counts in the other order must give the same grid with the names
# exchanged, or its mirror image, flip or half turn.
foreach {name counts} {
    a6b2   {A 6 B 2 in two rows}
    a6b2_1 {A 6 B 2 in one row}
    a3b5   {A 3 B 5 in two rows, both odd}
    a3b1   {A 3 B 1 in one row, both odd}
} {
    test bank-[incr number] "$counts and the other order agree" -body { result orders.$name } \
        -match regexp -result {^(same|mirrored|flipped|turned)$}
}

# Every set of two devices of 1 to 9 units and three of 1 to 5, in 1 to 4 rows
test bank-[incr number] {sweep: every grid keeps partners, counts, centroids, the odd units and the row ends} \
    -body { result sweep.faults } -result none
test bank-[incr number] {sweep: two devices with their counts exchanged give alike grids} \
    -body { result sweep.orders } -result none

# Latch-up reach
#
# The reach is the farthest diffusion from the middle of the ring's 0.17 um
# contacts, measured on the drawn layout. prims::bank refuses a reach over
# 14.5 um. On these banks Magic's full DRC passes 14.99 um and flags 15.05 um
# under LU.3, and passes 14.95 um and flags 15.02 um under LU.2 and LU.2.1.
test bank-[incr number] {a pfet bank at 14.48 um reach is drawn} -body {
    list [result reach_under] [result reach_under.reach]
} -result {ok 14.480}
test bank-[incr number] {at 14.48 um Magic finds no LU.3 error} -body { result reach_under.drc } -result 0
test bank-[incr number] {a pfet bank at 14.52 um reach is refused, and leaves nothing} -body {
    list [result reach_over] [result reach_over.left] [result reach_over.reach]
} -result [list "error: prims::bank: rows: row 1 lies 14.52 um from the ring's tap contacts, over the 14.5 um kept for the latch-up rules (15 um); give fewer rows or shorter fingers" unchanged 14.525]
test bank-[incr number] {drawn without the check at 14.52 um, Magic finds no LU.3 error, inside the 0.5 um kept in hand} -body {
    list [result reach_over.unchecked] [result reach_over.drc]
} -result {t_reach_over_unchecked 0}
test bank-[incr number] {a pfet bank at 15.05 um reach is refused, and leaves nothing} -body {
    list [result reach_far] [result reach_far.left] [result reach_far.reach]
} -result [list "error: prims::bank: rows: row 1 lies 15.05 um from the ring's tap contacts, over the 14.5 um kept for the latch-up rules (15 um); give fewer rows or shorter fingers" unchanged 15.050]
test bank-[incr number] {drawn without the check at 15.05 um, Magic reports LU.3} -body {
    list [result reach_far.unchecked] [result reach_far.drc]
} -match regexp -result {^t_reach_far_unchecked {[1-9]\d* LU\.3}$}
test bank-[incr number] {an nfet bank with -shield 0 at 15.17 um reach is refused, and leaves nothing} -body {
    list [result bare_far] [result bare_far.left] [result bare_far.reach]
} -result [list "error: prims::bank: rows: row 1 lies 15.17 um from the ring's tap contacts, over the 14.5 um kept for the latch-up rules (15 um); give fewer rows or shorter fingers" unchanged 15.170]
test bank-[incr number] {drawn without the check at 15.17 um, Magic reports LU.2} -body {
    list [result bare_far.unchecked] [result bare_far.drc]
} -match regexp -result {^t_bare_far_unchecked {[1-9]\d* LU\.2}$}
test bank-[incr number] {drawn at 15.17 um over deep n-well, Magic reports LU.2.1} -body {
    list [result shielded_far.unchecked] [result shielded_far.reach] [result shielded_far.drc]
} -match regexp -result {^t_shielded_far_unchecked 15.170 {[1-9]\d* LU\.2\.1}$}
test bank-[incr number] {an nfet bank over deep n-well at 15.17 um reach is refused, and leaves nothing} -body {
    list [result shielded_far] [result shielded_far.left]
} -match glob -result {{error: prims::bank: rows: row 1 lies * um from the ring's tap contacts*} unchanged}

# Magic's full DRC
foreach cell {t_sink t_odd t_w042 t_pl035 t_nl015} {
    test bank-[incr number] "$cell is clean in Magic's full DRC" -body { result $cell.drc } -result 0
}

# A bank of 0.5/0.5 units whose drain nets are also gate nets. Before the
# straps stopped at their own side's buses, a drain's strap down to its gate
# bus passed another gate's via stack closer than met2.2 allows.
test bank-short-diodes {short units with diode-connected nets are drawn clean in Magic's full DRC} -body {
    list [result short_diodes] [result t_short_diodes.drc]
} -result {ok 0}

# Magic's flat extraction, as ports and every drain, gate, source and body
# with its number of units. Dummies and fillers have every terminal on the
# ring net.
test bank-[incr number] {sink: the extracted units are wired as the -devices list} -body {
    result sink.extracted
} -result {{DN DNX DP DPX FN FP VC VDD VSS} {{DNX DN VSS VSS 1} {DNX VC VSS VSS 2} {DPX DP VSS VSS 1} {DPX VC VSS VSS 2} {FN DN VSS VSS 4} {FP DP VSS VSS 4} {VC VC VSS VSS 2} {VSS VSS VSS VSS 4}}}
test bank-[incr number] {odd: the extracted units are wired as the -devices list} -body {
    result odd.extracted
} -result {{DA DB DC G VDD} {{DA G VDD VDD 6} {DB G VDD VDD 6} {DC G VDD VDD 1} {VDD VDD VDD VDD 8}}}

cleanupTests
