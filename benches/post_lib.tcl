# Shared parts of the benches' post scripts

namespace eval post {
    variable numberPattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

proc post::number {bench word where} {
    variable numberPattern
    if {![regexp $numberPattern $word]} {
        error "$bench: $where: '$word' is not a number"
    }
    return [expr {double($word)}]
}

proc post::read_log {bench path} {
    if {![file isfile $path]} {
        error "$bench: no simulation log at $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# Reads run.log in $SIGNOFF_DIR with reader and prints what figures makes of
# it. Every figure is computed before the first is printed, so a bad log
# leaves no partial set behind.
proc post::main {bench reader figures} {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        puts stderr "$bench: SIGNOFF_DIR is not set"
        exit 1
    }
    if {[catch {
        set values [{*}$figures [{*}$reader [file join $::env(SIGNOFF_DIR) run.log]]]
    } message]} {
        puts stderr $message
        exit 1
    }
    foreach {name value} $values {
        puts "$name = $value"
    }
}
