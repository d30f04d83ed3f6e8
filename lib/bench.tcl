namespace eval ::irteb::bench {}

# The variables that signoff sets for a bench. A bench run outside signoff stops with one
# line that names it.
proc ::irteb::bench::need {script names} {
    foreach name $names {
        if {![info exists ::env($name)]} {
            puts stderr "$script: $name is not set; this bench runs under signoff"
            exit 1
        }
    }
}

# A bench's error: one line for the project's own errors, the trace for any other; exit 1.
proc ::irteb::bench::stop {script message options} {
    if {[lindex [dict get $options -errorcode] 0] eq "IRTEB"} {
        puts stderr "$script: $message"
    } else {
        puts stderr "$script: [dict get $options -errorinfo]"
    }
    exit 1
}
