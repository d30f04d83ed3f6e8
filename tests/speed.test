source [file join [file dirname [info script]] setup.tcl]

set scratch [file join [temporaryDirectory] speed]
file delete -force $scratch
file mkdir $scratch

test speed-nets-1 {whole nets are taken in order until they hold the pins asked for, and the same draw comes again} -body {
    lassign [::irteb::speed::nets [file join $scratch a] 40] files count
    lassign [::irteb::speed::nets [file join $scratch b] 40] again same
    set before 0
    foreach file [lrange $files 0 end-1] {
        incr before [llength [dict get [::irteb::rctree::parse $file] loads]]
    }
    list [expr {$count >= 40}] [expr {$before < 40}] [expr {$count == $same}] \
        [expr {[lmap file $files {file tail $file}] eq [lmap file $again {file tail $file}]}]
} -result {1 1 1 1}

test speed-bounds-1 {the timed pass gives two delays a load pin, one an edge, and positive times} -body {
    lassign [::irteb::speed::nets [file join $scratch c] 12] files count
    set result [::irteb::speed::bounds [::irteb::tech::load tt] $files]
    list [expr {[dict get $result delays] == 2 * $count}] [llength [dict get $result entries]] [llength $files] \
        [expr {[dict get $result bounds_s] > 0}]
} -match glob -result {1 * * 1}

test speed-cli-1 {a pin count that is not a positive number is one line} -body {
    set status [catch {exec [info nameofexecutable] [file join $::root irteb.tcl] speed -pins x 2>@1} message]
    list $status [lindex [split $message \n] 0]
} -result {1 {irteb: -pins: "x" is not a positive count}}

file delete -force $scratch
cleanupTests
