# Figures of the pair_match bench from the deck's log in $SIGNOFF_DIR

source [file join [file dirname [info script]] pair_match_lib.tcl]
post::main pair_match pair_match::read_log pair_match::figures
