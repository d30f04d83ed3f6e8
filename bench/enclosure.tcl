set root [file dirname [file dirname [file normalize [info script]]]]
foreach library [lsort [glob -directory [file join $root lib] *.tcl]] {
    source $library
}
set started [clock milliseconds]

::irteb::bench::need bench/enclosure.tcl {SIGNOFF_DIR SIGNOFF_CORNER}

# Seen and unseen trees and the hand-made fault cases, all at this corner, each behind a
# step and behind the ramps that its clock gate puts out at the default input slews.
set folders [lmap folder {seen unseen faults} {file join $root tests cases $folder}]
if {[catch {
    set files [::irteb::study::case_files $folders]
    set study [::irteb::study::enclosure $env(SIGNOFF_DIR) $env(SIGNOFF_CORNER) $files [file join $root build netlists]]
    ::irteb::report::write [file join $env(SIGNOFF_DIR) report.md] $study "tclsh bench/enclosure.tcl"
} message options]} {
    ::irteb::bench::stop bench/enclosure.tcl $message $options
}

set figures [dict get $study figures]
foreach name {escape_ps escape_original_ps escape_tightened_ps escape_step_ps escape_ramp_ps looser_ps looser_step_ps looser_ramp_ps} {
    puts [format "%s = %.6f" $name [dict get $figures $name]]
}
puts [format "tightening_min = %.6f" [dict get $figures tightening_min]]
foreach name {floor_samples outside_samples samples waveforms step_waveforms ramp_waveforms mesh_outputs mesh_waveforms} {
    puts "$name = [dict get $figures $name]"
}
dict for {cell edges} [::irteb::study::slew_ranges [dict get $study drive]] {
    set label [regsub {^sky130_fd_sc_hd__} $cell {}]
    dict for {edge range} $edges {
        puts [format "slew_%s_%s_least_ps = %.3f" $label $edge [expr {[lindex $range 0] * 1e12}]]
        puts [format "slew_%s_%s_greatest_ps = %.3f" $label $edge [expr {[lindex $range 1] * 1e12}]]
    }
}
puts [format "pincap_residual_pct = %.4f" [dict get $figures pincap_residual_pct]]
puts [format "nets = %d" [llength $files]]
puts [format "drive_decks = %d" [dict get $figures drive_decks]]
puts [format "decks = %d" [dict get $figures decks]]
puts [format "judge_s = %.1f" [dict get $figures judge_s]]
lassign $::irteb::spice::longest deck seconds
puts stderr "longest deck: $deck"
puts [format "longest_deck_s = %.1f" $seconds]
puts [format "ngspice_peak_mb = %.1f" [dict get $figures ngspice_peak_mb]]
puts [format "run_s = %.1f" [expr {([clock milliseconds] - $started) / 1000.0}]]
