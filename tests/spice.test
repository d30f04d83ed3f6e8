source [file join [file dirname [info script]] setup.tcl]

set scratch [file join [temporaryDirectory] spice]
file delete -force $scratch
file mkdir $scratch

proc scratch_file {name text} {
    set path [file join $::scratch $name]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Runs BODY with the environment variable NAME set to VALUE, or unset for {}.
proc with_env {name value body} {
    set saved [expr {[info exists ::env($name)] ? [list $::env($name)] : {}}]
    if {[llength $value]} {
        set ::env($name) [lindex $value 0]
    } else {
        unset -nocomplain ::env($name)
    }
    set code [catch {uplevel 1 $body} result options]
    if {[llength $saved]} {
        set ::env($name) [lindex $saved 0]
    } else {
        unset -nocomplain ::env($name)
    }
    return -options $options $result
}

set tt [::irteb::tech::corner tt]

# HEADER
test spice-1.1 {outside signoff the header writes out the corner's section of the kit's combined library} -body {
    set lines [split [with_env SIGNOFF_HEADER {} {::irteb::spice::header $tt}] \n]
    set includes [lsearch -all -inline -regexp $lines {^\.include }]
    set paths [lmap line $includes {regexp -inline {/[^"]+} $line}]
    list [llength $includes] [lsort -unique [lmap path $paths {file isfile $path}]] \
        [llength [lsearch -all $paths */parameters_fet_tt.spice]] [lrange $lines end-1 end]
} -result [list 13 1 1 [list ".temp [dict get $tt temp]" ".param vdd=[dict get $tt vdd]"]]

test spice-1.2 {under signoff the header includes SIGNOFF_HEADER only} -body {
    with_env SIGNOFF_HEADER [list [file join $scratch header.spice]] {::irteb::spice::header $tt}
} -result ".include \"[file join $scratch header.spice]\""

test spice-1.3 {the ss header takes the ss section} -body {
    set text [with_env SIGNOFF_HEADER {} {::irteb::spice::header [::irteb::tech::corner ss]}]
    list [regexp {/parameters_fet_ss\.spice"} $text] [regexp {/parameters_fet_tt\.spice"} $text]
} -result {1 0}

# TEMPLATES
set template_folder [file join $scratch decks]
scratch_file decks/pair.sp "* pair\nR1 a b @OHMS@\nC1 b 0 @FARADS@\nV1 a 0 @OHMS@\n.end\n"

proc fill {name map} {
    set saved $::irteb::spice::decks
    set ::irteb::spice::decks $::template_folder
    set code [catch {::irteb::spice::template $name $map} result options]
    set ::irteb::spice::decks $saved
    return -options $options $result
}

test spice-2.1 {every placeholder is replaced, each time it occurs} -body {
    fill pair {OHMS 1k FARADS 2f}
} -result "* pair\nR1 a b 1k\nC1 b 0 2f\nV1 a 0 1k\n.end\n"

test spice-2.2 {a key that the template does not hold fails} -body {
    fill pair {OHMS 1k FARADS 2f VOLTS 1}
} -returnCodes error -match glob -result {*pair.sp: no placeholder @VOLTS@ in the template}

test spice-2.3 {a placeholder left without a value fails with its line} -body {
    fill pair {OHMS 1k}
} -returnCodes error -match glob -result {*pair.sp:3: placeholder @FARADS@ is given no value}

test spice-2.4 {a value holding @WORD@ is not filled again} -body {
    fill pair {OHMS @FARADS@ FARADS 2f}
} -result "* pair\nR1 a b @FARADS@\nC1 b 0 2f\nV1 a 0 @FARADS@\n.end\n"

test spice-2.5 {a missing template fails} -body {
    fill absent {}
} -returnCodes error -match glob -result {*absent.sp: no such deck template}

test spice-2.6 {the product's load deck fills completely} -body {
    set text [::irteb::loads::deck $tt sky130_fd_sc_hd__dfrtp_2 CLK {D 0 RESET_B 1} {Q} \
        [scratch_file cells/sky130_fd_sc_hd__dfrtp_2.spice ".subckt sky130_fd_sc_hd__dfrtp_2 CLK D RESET_B VGND VNB VPB VPWR Q\n.ends\n"]]
    regexp {@[A-Za-z0-9_]+@} $text
} -result 0

# LOG SCAN
set clean_log {
Circuit: * rc

Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
No. of Data Rows : 214
tout                =  4.468912e-11 targ=  6.4e-11 trig=  1.0e-11
Warning: singular matrix, trying gmin stepping
Total analysis time (seconds) = 0.00159028
Stack = 0 bytes.
}

test spice-3.1 {a clean log has no error lines} -body {
    ::irteb::spice::log_errors [scratch_file logs/clean.log $clean_log]
} -result {}

set error_lines {
    error_line {Error on line 4 or its substitute:}
    upper_error {ERROR: fatal error in ngspice, exit(1)}
    fatal {Fatal error: out of memory}
    timestep {doAnalyses: TRAN:  Timestep too small; time = 1.2e-09, timestep = 1.25e-22: trouble with node "x1.a"}
    aborted {tran simulation(s) aborted}
    measure { meas tran tbad when v(out)=5 rise=1 failed!}
    vector {no such vector v(nothere)}
    open_input {Unable to open input file deck.sp}
    no_file {/work/deck.sp: No such file or directory}
    model {could not find a valid modelname}
    missing_model {warning, can't find model 'nomodel' from line}
    include {Could not find include file /nonexistent/x.spice}
    subckt {unknown subckt: x1 out 0 nosub}
    interrupted {    Simulation interrupted due to error!}
    command {Command 'source' failed:}
}
set index 0
foreach {kind line} $error_lines {
    incr index
    test spice-3.2.$index "a log with one $kind line fails on that line" -body {
        ::irteb::spice::log_errors [scratch_file logs/$kind.log "$clean_log$line\n"]
    } -result [list "$kind.log:10: [string trim $line]"]
}

test spice-3.3 {a missing log is an error of its own} -body {
    ::irteb::spice::log_errors [file join $scratch logs absent.log]
} -match glob -result {{no log *absent.log}}

# MEASURES
test spice-4.1 {measures reads name = value lines and nothing else} -body {
    ::irteb::spice::measures [scratch_file logs/measures.log "$clean_log\ndelay_rise =  4.825767e-12 targ=  2.3e-09 trig=  2.3e-09\nrun_count = 3\nlabel = text\n"]
} -result {tout 4.468912e-11 Stack 0.0 delay_rise 4.825767e-12 run_count 3.0}

test spice-4.2 {a failed measure gives no value} -body {
    dict exists [::irteb::spice::measures [scratch_file logs/failed.log \
        "Error: measure  tbad  when(WHEN) : out of interval\n meas tran tbad when v(out)=5 rise=1 failed!\n"]] tbad
} -result 0

test spice-4.3 {a measure printed twice fails} -body {
    ::irteb::spice::measures [scratch_file logs/twice.log "d = 1e-12\nd = 2e-12\n"]
} -returnCodes error -match glob -result {*twice.log:2: measure d is printed twice}

test spice-4.4 {measures of a missing log fail} -body {
    ::irteb::spice::measures [file join $scratch logs absent.log]
} -returnCodes error -match glob -result {*absent.log: no such log}

# RUNS
set rc_deck {* rc through spice::run
V1 in 0 PWL(0 0 10p 0 60p 1)
R1 in out 1k
C1 out 0 10f
.control
set wr_singlescale
set wr_vecnames
tran 1p 200p
meas tran delay when v(out)=0.5 rise=1
wrdata out.txt v(in) v(out)
.endc
.end
}

test spice-5.1 {ngspice: an RC deck runs in its own folder and its output reads back} -body {
    set build [file join $scratch good]
    set folders [::irteb::spice::run $build [list [dict create name rc deck $rc_deck outputs {out.txt}]]]
    set folder [dict get $folders rc]
    set waves [::irteb::waves::read [file join $folder out.txt]]
    set delay [dict get [::irteb::spice::measures [file join $folder run.log]] delay]
    # 50% of the ramp is at 35 ps; the RC of 10 ps lags it by about 10 ps
    list [expr {$folder eq [file join $build runs rc]}] [dict keys $waves] \
        [file exists [file join $build runs .spiceinit]] [expr {abs($delay - 45e-12) < 1e-12}]
} -result {1 {time v(in) v(out)} 1 1}

test spice-5.2 {ngspice: a deck with a syntax error and one without its output both fail by folder} -body {
    set build [file join $scratch bad]
    set broken [string map {"C1 out 0 10f" "C1 out 0 10f nonsense"} $rc_deck]
    set silent [string map {"wrdata out.txt v(in) v(out)" ""} $rc_deck]
    set code [catch {::irteb::spice::run $build [list \
        [dict create name broken deck $broken outputs {out.txt}] \
        [dict create name silent deck $silent outputs {out.txt}]]} message]
    list $code [regexp "[file join $build runs broken]: ngspice exit 1, signal 0; run.log:\[0-9\]+: Error on line 4" $message] \
        [regexp "[file join $build runs silent]: no output out.txt" $message]
} -result {1 1 1}

test spice-5.3 {a job without outputs fails before anything runs} -body {
    ::irteb::spice::run [file join $scratch nooutputs] [list [dict create name rc deck $rc_deck]]
} -returnCodes error -match glob -result {*runs: a job has no outputs}

test spice-5.4 {a run name given twice fails} -body {
    ::irteb::spice::run [file join $scratch twice] [list \
        [dict create name rc deck $rc_deck outputs {}] [dict create name rc deck $rc_deck outputs {}]]
} -returnCodes error -match glob -result {*runs: run name rc is given twice}

# CORE SLOTS
# The slot folder of a made-up core list keeps these tests away from real runs.
proc with_cores {count list body} {
    rename ::irteb::spice::cores ::irteb::spice::cores_saved
    proc ::irteb::spice::cores {} [list list $count $list]
    set code [catch {uplevel 1 $body} result options]
    rename ::irteb::spice::cores {}
    rename ::irteb::spice::cores_saved ::irteb::spice::cores
    return -options $options $result
}

test spice-6.1 {jobs start in order of falling cost and come back under their own names} -body {
    set build [file join $scratch order]
    set jobs {}
    foreach {name cost} {cheap 1.0 dear 3.0 middle 2.0 none {}} {
        set job [dict create name $name deck $rc_deck outputs {out.txt}]
        if {$cost ne ""} {
            dict set job cost $cost
        }
        lappend jobs $job
    }
    set folders [with_cores 1 "test-[pid]-order" {::irteb::spice::run $build $jobs}]
    set channel [open [file join $build runs joblog1.txt] r]
    set rows [lrange [split [string trim [read $channel]] \n] 1 end]
    close $channel
    set started [lmap row $rows {file tail [lindex [split [lindex [split $row \t] 8] " "] 1]}]
    list $started [lmap name {cheap dear middle none} {expr {[dict get $folders $name] eq [file join $build runs $name]}}]
} -result {{dear middle cheap none} {1 1 1 1}}

test spice-6.2 {a deck waits while the only core slot is held by another process} -constraints unix -body {
    set list "test-[pid]-held"
    set folder [::irteb::spice::slot_folder $list]
    set holder [open "|flock [file join $folder core0] sleep 2" r]
    after 300
    set began [clock milliseconds]
    with_cores 1 $list {::irteb::spice::run [file join $scratch held] [list [dict create name rc deck $rc_deck outputs {out.txt}]]}
    set waited [expr {[clock milliseconds] - $began}]
    close $holder
    expr {$waited > 1000}
} -result 1

test spice-6.3 {two slots run two decks side by side, and no more} -body {
    set list "test-[pid]-two"
    set folder [::irteb::spice::slot_folder $list]
    set holder [open "|flock [file join $folder core1] sleep 2" r]
    after 300
    set began [clock milliseconds]
    with_cores 2 $list {::irteb::spice::run [file join $scratch two] [list [dict create name rc deck $rc_deck outputs {out.txt}]]}
    set free [expr {[clock milliseconds] - $began}]
    close $holder
    expr {$free < 1000}
} -result 1

test spice-6.4 {a deck whose asking process has ended never starts} -body {
    set folder [file join $scratch orphan]
    file mkdir $folder
    scratch_file orphan/deck.sp $rc_deck
    set slots [::irteb::spice::slot_folder "test-[pid]-orphan"]
    # No process has the kernel's largest process id.
    set gone [string trim [::irteb::spice::read_file /proc/sys/kernel/pid_max]]
    set code [catch {exec sh -c "cd '$folder' && sh '$::irteb::spice::runner' '$slots' 1 $gone -"} message]
    list $code [string trim [::irteb::spice::read_file [file join $folder run.log]]] [file exists [file join $folder started]]
} -match glob -result {1 {deck.sh: process * that asked for this run has ended} 0}

test spice-6.5 {a core count that is not a number fails} -body {
    rename ::irteb::spice::cores ::irteb::spice::cores_saved
    rename ::exec ::exec_saved
    proc ::exec {args} {
        if {[lindex $args end] eq "nproc"} {
            return "two"
        }
        ::exec_saved {*}$args
    }
    ::irteb::spice::cores_saved
} -cleanup {
    rename ::exec {}
    rename ::exec_saved ::exec
    rename ::irteb::spice::cores_saved ::irteb::spice::cores
} -returnCodes error -result {nproc: printed "two", not a core count}

test spice-6.6 {the core count ignores OMP_NUM_THREADS, which signoff sets to 1} -body {
    with_env OMP_NUM_THREADS 1 {
        lindex [::irteb::spice::cores] 0
    }
} -result [exec env -u OMP_NUM_THREADS nproc]

# MODEL SECTIONS

test spice-8.2 {a section that calls another is written out in place, and a missing one fails} -body {
    scratch_file lib/inner.inc "R1 a b 1\n"
    scratch_file lib/models.lib ".lib outer\n.param x=1\n.lib models.lib inner\n.endl outer\n.lib inner\n.include inner.inc\n.endl inner\n"
    set path [file join $scratch lib models.lib]
    list [::irteb::spice::section_lines $path outer] [catch {::irteb::spice::section_lines $path nokit} message] $message
} -result [list [list ".param x=1" ".include \"[file join $scratch lib inner.inc]\""] 1 "[file join $scratch lib models.lib]: no section nokit"]

test spice-8.3 {a garbled include and a missing included file fail with the line} -body {
    scratch_file lib/bad.lib ".lib tt\n.include a.inc b.inc\n.endl tt\n.lib ss\n.include absent.inc\n.endl ss\n"
    set path [file join $scratch lib bad.lib]
    list [catch {::irteb::spice::section_lines $path tt} first] $first [catch {::irteb::spice::section_lines $path ss} second] $second
} -result [list 1 "[file join $scratch lib bad.lib]:2: an .include that names no single file" 1 "[file join $scratch lib bad.lib]:5: no included file [file join $scratch lib absent.inc]"]

test spice-8.4 {ngspice: an inverter's delay is the same through .lib and through the written-out section} -body {
    set kit [file join [::irteb::tech::kit_root] libs.tech combined sky130.lib.spice]
    set body {
Vs s 0 1.8
Vin a 0 PWL(0 0 100p 0 150p 1.8)
X0 y a 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 y a s s sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
C1 y 0 5f
.control
tran 1p 400p
meas tran delay trig v(a) val=0.9 rise=1 targ v(y) val=0.9 fall=1
.endc
.end
}
    set delays {}
    foreach {name header} [list lib ".lib \"$kit\" tt\n.temp 25\n.param vdd=1.8" \
            section [with_env SIGNOFF_HEADER {} {::irteb::spice::header [::irteb::tech::corner tt]}]] {
        set folders [::irteb::spice::run [file join $scratch inverter_$name] [list [dict create name inv deck "* inverter\n$header\n$body" outputs {}]]]
        lappend delays [dict get [::irteb::spice::measures [file join [dict get $folders inv] run.log]] delay]
    }
    list [expr {[lindex $delays 0] > 5e-12}] [expr {[lindex $delays 0] == [lindex $delays 1]}]
} -result {1 1}

# SHARED RESULTS

proc shared_run {build name deck} {
    with_cores 2 "test-[pid]-shared" {
        ::irteb::spice::run [file join $::scratch $build] [list [dict create name $name deck $deck outputs {out.txt}]]
    }
}

test spice-7.1 {under IRTEB_SHARED an equal deck takes the first one's results but keeps its own deck, and another deck runs} -body {
    set shared [file join $scratch shared]
    file mkdir $shared
    scratch_file shared_in/a.inc "* first copy\nR1 in out 1k\n"
    scratch_file shared_in/b.inc "* second copy, other comment\nR1 in out 1k\n"
    scratch_file shared_in/c.inc "* third copy\nR1 in out 2k\n"
    set template [string map {"R1 in out 1k" ".include \"@INC@\""} $rc_deck]
    with_env IRTEB_SHARED $shared {
        set first [dict get [shared_run one rc [string map [list @INC@ [file join $scratch shared_in a.inc]] $template]] rc]
        set second [dict get [shared_run two rc [string map [list @INC@ [file join $scratch shared_in b.inc]] $template]] rc]
        set third [dict get [shared_run three rc [string map [list @INC@ [file join $scratch shared_in c.inc]] $template]] rc]
    }
    set delays [lmap folder [list $first $second $third] {
        format %.4e [dict get [::irteb::spice::measures [file join $folder run.log]] delay]
    }]
    list [file exists [file join $first reused]] [file exists [file join $second reused]] [file exists [file join $third reused]] \
        [expr {[lindex $delays 0] == [lindex $delays 1]}] [expr {[lindex $delays 0] != [lindex $delays 2]}] \
        [file exists [file join $second out.txt]] [llength [glob -directory $shared -type d *]] \
        [string match {*b.inc*} [::irteb::spice::read_file [file join $second deck.sp]]]
} -result {0 1 0 1 1 1 2 1}

test spice-7.2 {without IRTEB_SHARED nothing is shared} -body {
    with_env IRTEB_SHARED {} {
        ::irteb::spice::shared_folder [dict create deck $rc_deck]
    }
} -result -

test spice-7.3 {IRTEB_SHARED naming no folder fails} -body {
    with_env IRTEB_SHARED [file join $scratch no_such_folder] {
        ::irteb::spice::shared_folder [dict create deck $rc_deck]
    }
} -returnCodes error -match glob -result {*no_such_folder: IRTEB_SHARED names no folder}

file delete -force $scratch
foreach folder [glob -nocomplain -directory [file dirname [::irteb::spice::slot_folder test-[pid]-order]] irteb-cores-*-test-[pid]-*] {
    file delete -force $folder
}
# PEAK MEMORY

test spice-peak-1 {the peak memory line of a run log is read} -body {
    set log [makeFile "Total elapsed time (seconds) = 0.1\nMaximum ngspice program size =   83.594 MB.\nCurrent ngspice program size =   77.684 MB.\n" peak.log]
    ::irteb::spice::peak_mb $log
} -cleanup {
    removeFile peak.log
} -result 83.594

test spice-peak-2 {a log without the peak memory line fails} -body {
    set log [makeFile "Current ngspice program size =   77.684 MB.\n" nopeak.log]
    ::irteb::spice::peak_mb $log
} -cleanup {
    removeFile nopeak.log
} -returnCodes error -match glob -result {*nopeak.log: no peak memory line}

test spice-peak-3 {a missing log fails} -body {
    ::irteb::spice::peak_mb [file join [temporaryDirectory] no_such_run.log]
} -returnCodes error -match glob -result {*no_such_run.log: no such log}

cleanupTests
