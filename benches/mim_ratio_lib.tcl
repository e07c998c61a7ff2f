# Capacitance log reader and ratio figures of the mim_ratio bench

source [file join [file dirname [info script]] post_lib.tcl]

namespace eval mim_ratio {
    # Unit counts of each integrator's groups, as in cells/mim_int1.spice and
    # cells/mim_int2.spice. The DAC capacitor is the sum of its two halves.
    variable integrators {
        1 {cs 8 cdac 4 ci 32}
        2 {cs 8 cdac 2 ci 16}
    }
    variable groups {cs1 cdac1a cdac1b ci1 cs2 cdac2a cdac2b ci2}
}

proc mim_ratio::read_log {path} {
    return [parse_log [post::read_log mim_ratio $path] $path]
}

# Returns a dict with plate (group -> fF) and shield (group -> fF)
proc mim_ratio::parse_log {text source} {
    variable groups

    set plate [dict create]
    set shield [dict create]
    set lineNumber 0
    foreach line [split $text \n] {
        incr lineNumber
        if {![regexp {^\s*(\w+)_ff\s*=(.*)$} $line -> name value]} {
            continue
        }
        set where "$source:$lineNumber"
        if {[regexp {^(\w+)_bottom_shield$} $name -> group]} {
            set kind shield
        } else {
            set group $name
            set kind plate
        }
        if {$group ni $groups} {
            continue
        }

        set value [number [string trim $value] $where]
        if {[dict exists [set $kind] $group]} {
            error "mim_ratio: $where: second value for ${name}_ff"
        }
        if {$value < 0} {
            error "mim_ratio: $where: ${name}_ff is negative ($value)"
        }
        if {$kind eq "plate" && $value == 0} {
            error "mim_ratio: $where: ${name}_ff is zero"
        }
        dict set $kind $group $value
    }

    foreach group $groups {
        if {![dict exists $plate $group]} {
            error "mim_ratio: $source: no ${group}_ff"
        }
        if {![dict exists $shield $group]} {
            error "mim_ratio: $source: no ${group}_bottom_shield_ff"
        }
    }
    check_shields $shield $source
    return [dict create plate $plate shield $shield]
}

# The schematic has no capacitance to the shield at all, so every group of a
# cell reading zero is allowed. One group at zero among others that couple
# means that group's bottom plate lost its shield, and the run is refused.
proc mim_ratio::check_shields {shield source} {
    variable integrators
    foreach index [dict keys $integrators] {
        set zero {}
        set cellGroups [cell_groups $index]
        foreach group $cellGroups {
            if {[dict get $shield $group] == 0} {
                lappend zero $group
            }
        }
        if {[llength $zero] > 0 && [llength $zero] < [llength $cellGroups]} {
            error "mim_ratio: $source: bottom plates of [join $zero {, }] have no\
                capacitance to the shield of mim_int$index while the others do"
        }
    }
}

proc mim_ratio::cell_groups {index} {
    return [list cs$index cdac${index}a cdac${index}b ci$index]
}

proc mim_ratio::number {word where} {
    post::number mim_ratio $word $where
}

# Distance of a measured ratio from the unit counts' ratio (%)
proc mim_ratio::error_pct {measured expected} {
    return [expr {100.0 * abs($measured / $expected - 1.0)}]
}

# Ratios and errors of one integrator, as a dict
proc mim_ratio::integrator {plate index} {
    variable integrators
    set units [dict get $integrators $index]
    foreach group [cell_groups $index] {
        set value [dict get $plate $group]
        if {$value <= 0} {
            error "mim_ratio: capacitance of $group must be positive ($value)"
        }
    }

    set cs [dict get $plate cs$index]
    set ci [dict get $plate ci$index]
    set half_a [dict get $plate cdac${index}a]
    set half_b [dict get $plate cdac${index}b]
    set cdac [expr {$half_a + $half_b}]

    set csCi [expr {$cs / $ci}]
    set cdacCs [expr {$cdac / $cs}]
    set csCiError [error_pct $csCi [expr {double([dict get $units cs]) / [dict get $units ci]}]]
    set cdacCsError [error_pct $cdacCs [expr {double([dict get $units cdac]) / [dict get $units cs]}]]
    return [dict create \
        cs_ci $csCi \
        cdac_cs $cdacCs \
        cs_ci_error_pct $csCiError \
        cdac_cs_error_pct $cdacCsError \
        ratio_error_pct [expr {max($csCiError, $cdacCsError)}] \
        dac_half_error_pct [error_pct $half_a $half_b]]
}

# Figure names and values, in the order they are printed. mim_int1's figures
# keep the short names that the locked row reads.
proc mim_ratio::figures {caps} {
    set plate [dict get $caps plate]
    set result {}
    foreach index {1 2} prefix {"" int2_} {
        set values [integrator $plate $index]
        lappend result \
            cs${index}_ci${index}_ratio [format %.6f [dict get $values cs_ci]] \
            cdac${index}_cs${index}_ratio [format %.6f [dict get $values cdac_cs]] \
            cs${index}_ci${index}_error_pct [format %.4f [dict get $values cs_ci_error_pct]] \
            cdac${index}_cs${index}_error_pct [format %.4f [dict get $values cdac_cs_error_pct]] \
            ${prefix}ratio_error_pct [format %.4f [dict get $values ratio_error_pct]] \
            ${prefix}dac_half_error_pct [format %.4f [dict get $values dac_half_error_pct]]
    }
    return $result
}
