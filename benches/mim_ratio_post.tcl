# Figures of the mim_ratio bench from the deck's log in $SIGNOFF_DIR

source [file join [file dirname [info script]] mim_ratio_lib.tcl]
post::main mim_ratio mim_ratio::read_log mim_ratio::figures
