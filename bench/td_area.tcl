set root [file dirname [file dirname [file normalize [info script]]]]
foreach library [lsort [glob -directory [file join $root lib] *.tcl]] {
    source $library
}
set started [clock milliseconds]

::irteb::bench::need bench/td_area.tcl {SIGNOFF_DIR SIGNOFF_CORNER}

# The enclosure bench's nets, loads stage and drive stage, then its step decks alone. Under
# IRTEB_SHARED every one of these decks equals one of the enclosure bench's.
set folders [lmap folder {seen unseen faults} {file join $root tests cases $folder}]
if {[catch {
    set files [::irteb::study::case_files $folders]
    set study [::irteb::study::enclosure $env(SIGNOFF_DIR) $env(SIGNOFF_CORNER) $files [file join $root build netlists] {} 0 area]
} message options]} {
    ::irteb::bench::stop bench/td_area.tcl $message $options
}

set figures [dict get $study figures]
set worst [dict get $figures worst]
puts stderr [format "worst pin: %s %s %s, T_D %.6f ps, area %.6f ps" [dict get $worst net] [dict get $worst pin] \
    [dict get $worst edge] [expr {[dict get $worst td] * 1e12}] [expr {[dict get $worst area] * 1e12}]]
puts [format "td_area_excess_ps = %.6f" [dict get $figures td_area_excess_ps]]
puts [format "td_area_difference_pct = %.6f" [dict get $figures difference_pct]]
foreach name {outputs waveforms} {
    puts "$name = [dict get $figures $name]"
}
puts [format "nets = %d" [llength $files]]
puts [format "drive_decks = %d" [dict get $figures drive_decks]]
puts [format "decks = %d" [dict get $figures decks]]
puts [format "reused_decks = %d" [dict get $figures reused_decks]]
puts [format "step_ngspice_s = %.1f" [dict get $figures ngspice_s]]
lassign $::irteb::spice::longest deck seconds
puts stderr "longest deck: $deck"
puts [format "longest_deck_s = %.1f" $seconds]
puts [format "ngspice_peak_mb = %.1f" [dict get $figures ngspice_peak_mb]]
puts [format "run_s = %.1f" [expr {([clock milliseconds] - $started) / 1000.0}]]
