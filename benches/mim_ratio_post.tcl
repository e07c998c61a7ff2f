# Figures of the mim_ratio bench from the deck's log in $SIGNOFF_DIR

source [file join [file dirname [info script]] mim_ratio_lib.tcl]

if {![info exists env(SIGNOFF_DIR)]} {
    puts stderr "mim_ratio: SIGNOFF_DIR is not set"
    exit 1
}

# Every figure is computed before the first is printed, so a bad log
# leaves no partial set behind.
if {[catch {
    set caps [mim_ratio::read_log [file join $env(SIGNOFF_DIR) run.log]]
    set figures [mim_ratio::figures $caps]
} message]} {
    puts stderr $message
    exit 1
}

foreach {name value} $figures {
    puts "$name = $value"
}
