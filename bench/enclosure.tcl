set root [file dirname [file dirname [file normalize [info script]]]]
foreach library [lsort [glob -directory [file join $root lib] *.tcl]] {
    source $library
}
set started [clock milliseconds]

foreach name {SIGNOFF_DIR SIGNOFF_CORNER} {
    if {![info exists env($name)]} {
        puts stderr "bench/enclosure.tcl: $name is not set; this bench runs under signoff"
        exit 1
    }
}

# Seen and unseen trees and the hand-made fault cases, all at this corner.
set folders [lmap folder {seen unseen faults} {file join $root tests cases $folder}]
set files [::irteb::study::case_files $folders]
set study [::irteb::study::enclosure $env(SIGNOFF_DIR) $env(SIGNOFF_CORNER) $files [file join $root build netlists]]
::irteb::report::write [file join $env(SIGNOFF_DIR) report.md] $study "tclsh bench/enclosure.tcl"

set figures [dict get $study figures]
puts [format "escape_ps = %.6f" [dict get $figures escape_ps]]
puts [format "escape_original_ps = %.6f" [dict get $figures escape_original_ps]]
puts [format "escape_tightened_ps = %.6f" [dict get $figures escape_tightened_ps]]
puts [format "looser_ps = %.6f" [dict get $figures looser_ps]]
puts [format "tightening_min = %.6f" [dict get $figures tightening_min]]
foreach name {floor_samples outside_samples samples waveforms} {
    puts "$name = [dict get $figures $name]"
}
dict for {pin caps} [dict get $study pincaps] {
    set label [string map {/ _} [regsub {^sky130_fd_sc_hd__} $pin {}]]
    puts [format "pin_%s_rise_ff = %.5f" $label [expr {[dict get $caps rise] * 1e15}]]
    puts [format "pin_%s_fall_ff = %.5f" $label [expr {[dict get $caps fall] * 1e15}]]
}
puts [format "nets = %d" [llength $files]]
puts [format "decks = %d" [dict get $figures decks]]
puts [format "ngspice_peak_mb = %.1f" [dict get $figures ngspice_peak_mb]]
puts [format "run_s = %.1f" [expr {([clock milliseconds] - $started) / 1000.0}]]
