namespace eval ::irteb::spice {
    variable decks [file join [file dirname [file dirname [file normalize [info script]]]] decks]

    # Lines of an ngspice log that void a run
    variable error_patterns {
        {^\s*(Error|ERROR|Fatal)}
        {(?i)timestep too small}
        {(?i)simulation\(s\) aborted}
        {(?i)simulation interrupted}
        {(?i)no simulations run}
        {failed!\s*$}
        {(?i)no such vector}
        {(?i)unable to open input file}
        {(?i)no such file or directory}
        {(?i)could not find a valid modelname}
        {(?i)can't find model}
        {(?i)could not find include file}
        {(?i)unknown subckt}
        {^Command '[^']*' failed}
    }

    # Programs run by the product, with the Debian package or source of each
    variable tools {
        ngspice {ngspice 45, on PATH}
        parallel {the Debian package parallel (make deps)}
        flock {the Debian package util-linux}
        gnuplot {the Debian package gnuplot-nox (make deps)}
    }

    variable spiceinit {
        set num_threads=1
        set ngbehavior=hsa
        set ng_nomodcheck
    }

    # CORE SLOTS
    # Every ngspice run holds one lock file of a folder shared by all IRTEB processes of
    # this user on the same set of cores, so that benches that signoff starts side by side
    # never run more decks than there are cores in all (lib/deck.sh).
    variable runner [file join [file dirname [file normalize [info script]]] deck.sh]

    variable quiet 0                ;# 1 keeps the progress lines off stderr
    variable started {}             ;# clock milliseconds of the first progress line
    variable done 0                 ;# decks ended in this process
    variable longest {}             ;# {NAME SECONDS} of the longest deck so far
}

proc ::irteb::spice::fail {where message {code RUN}} {
    return -code error -errorcode [list IRTEB SPICE $code] "$where: $message"
}

# A missing program stops the study with one line that names it, before any deck is written.
proc ::irteb::spice::need {args} {
    variable tools
    foreach tool $args {
        # auto_execok keeps its first answer, so a PATH changed since must be searched again.
        unset -nocomplain ::auto_execs($tool)
        if {[auto_execok $tool] eq ""} {
            return -code error -errorcode [list IRTEB TOOL $tool] "$tool is not installed: install [dict get $tools $tool]"
        }
    }
}

# The models are given as the section's own lines, because ngspice took 9 s to find a
# section of the combined library through .lib and 0.5 s to read the same files.
proc ::irteb::spice::header {corner} {
    if {[info exists ::env(SIGNOFF_HEADER)]} {
        return ".include \"$::env(SIGNOFF_HEADER)\""
    }
    set models [file join [::irteb::tech::kit_root] libs.tech combined sky130.lib.spice]
    if {![file isfile $models]} {
        fail $models "no device model library"
    }
    return [join [concat \
        [section_lines $models [dict get $corner process]] \
        [list ".temp [dict get $corner temp]" ".param vdd=[dict get $corner vdd]"]] \n]
}

# Lines of one section of a model library, with included files named by their full path
# and the sections that it calls written out in place
proc ::irteb::spice::section_lines {path section {depth 0}} {
    if {$depth > 8} {
        fail $path "sections call each other more than 8 deep"
    }
    if {![file isfile $path]} {
        fail $path "no model library"
    }
    set folder [file dirname $path]
    set inside 0
    set found 0
    set lines {}
    set number 0
    foreach line [split [read_file $path] \n] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {!$inside} {
            if {$first eq ".lib" && [llength $words] == 2 && [lindex $words 1] eq $section} {
                set inside 1
                set found 1
            }
            continue
        }
        if {$first eq ".endl"} {
            set inside 0
            continue
        }
        if {$first eq ".include"} {
            if {[llength $words] != 2} {
                fail $path:$number "an .include that names no single file"
            }
            set file [file join $folder [string trim [lindex $words 1] {"'}]]
            if {![file isfile $file]} {
                fail $path:$number "no included file $file"
            }
            lappend lines ".include \"$file\""
        } elseif {$first eq ".lib"} {
            if {[llength $words] != 3} {
                fail $path:$number "a .lib call that names no file and section"
            }
            lappend lines {*}[section_lines [file join $folder [string trim [lindex $words 1] {"'}]] [lindex $words 2] [expr {$depth + 1}]]
        } else {
            lappend lines $line
        }
    }
    if {!$found} {
        fail $path "no section $section"
    }
    if {$inside} {
        fail $path "section $section has no .endl"
    }
    return $lines
}

# TEMPLATES
proc ::irteb::spice::template {name map} {
    variable decks
    set path [file join $decks $name.sp]
    if {![file isfile $path]} {
        fail $path "no such deck template" TEMPLATE
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set keys {}
    foreach {- key} [regexp -all -inline {@([A-Za-z0-9_]+)@} $text] {
        if {$key ni $keys} {
            lappend keys $key
        }
    }
    set pairs {}
    dict for {key value} $map {
        if {$key ni $keys} {
            fail $path "no placeholder @$key@ in the template" TEMPLATE
        }
        lappend pairs "@$key@" $value
    }
    foreach key $keys {
        if {![dict exists $map $key]} {
            set line [expr {[llength [split [string range $text 0 [string first "@$key@" $text]] \n]]}]
            fail $path:$line "placeholder @$key@ is given no value" TEMPLATE
        }
    }
    return [string map $pairs $text]
}

# LOGS
proc ::irteb::spice::log_text {log code} {
    if {![file isfile $log]} {
        fail $log "no such log" $code
    }
    read_file $log
}

proc ::irteb::spice::log_errors {log} {
    variable error_patterns
    if {![file isfile $log]} {
        return [list "no log $log"]
    }
    set lines [split [log_text $log RUN] \n]
    set found {}
    set number 0
    foreach line $lines {
        incr number
        foreach pattern $error_patterns {
            if {[regexp -- $pattern $line]} {
                lappend found "[file tail $log]:$number: [string trim $line]"
                break
            }
        }
    }
    return $found
}

proc ::irteb::spice::measures {log} {
    set lines [split [log_text $log MEASURE] \n]
    set values {}
    set number 0
    foreach line $lines {
        incr number
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*(\S+)(\s|$)} $line -> name value]} {
            continue
        }
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
            continue
        }
        if {[dict exists $values $name]} {
            fail $log:$number "measure $name is printed twice" MEASURE
        }
        dict set values $name [scan $value %g]
    }
    return $values
}

# CORES

# Cores that this process may run on, as their count and the kernel's list of them.
# nproc obeys OMP_NUM_THREADS, which signoff sets to 1 for every bench, so both are
# cleared for it.
proc ::irteb::spice::cores {} {
    set count [exec env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc]
    if {![string is integer -strict $count] || $count < 1} {
        fail nproc "printed \"$count\", not a core count"
    }
    set list $count
    if {![catch {open /proc/self/status r} channel]} {
        set text [read $channel]
        close $channel
        regexp -line {^Cpus_allowed_list:\s*(\S+)} $text -> list
    }
    list $count $list
}

proc ::irteb::spice::slot_folder {list} {
    set temporary [expr {[info exists ::env(TMPDIR)] && $::env(TMPDIR) ne "" ? $::env(TMPDIR) : "/tmp"}]
    set folder [file join $temporary "irteb-cores-[exec id -u]-[string map {, _} $list]"]
    file mkdir $folder
    return $folder
}

# SHARED RESULTS
# With IRTEB_SHARED naming a folder (.ci/run sets one for its sign-off run), a deck is
# keyed by its text with every included file outside the kit written out in place of its
# name, the ngspice start-up file and the ngspice program. A deck with the key of one that has already run takes
# that run's results, so that a bench run again in a fault copy, or a loads stage that
# three benches run on the same netlists, simulates once. Comment lines do not enter the
# key, because lib/netlist.tcl names its source file in one.
proc ::irteb::spice::shared_folder {job} {
    if {![info exists ::env(IRTEB_SHARED)] || $::env(IRTEB_SHARED) eq ""} {
        return -
    }
    set folder $::env(IRTEB_SHARED)
    if {![file isdirectory $folder]} {
        fail $folder "IRTEB_SHARED names no folder"
    }
    set material {}
    foreach line [split [dict get $job deck] \n] {
        if {[regexp {^\s*\.include\s+"?([^"]+)"?\s*$} $line -> path] && [file isfile $path]
                && ![string match [::irteb::tech::kit_root]/* [file normalize $path]]} {
            lappend material ".include" {*}[key_lines [read_file $path]]
        } else {
            lappend material $line
        }
    }
    if {[info exists ::env(SPICE_USERINIT_DIR)]} {
        set init [file join $::env(SPICE_USERINIT_DIR) .spiceinit]
        if {[file isfile $init]} {
            # The search path of signoff's start-up file names the project's copy, which
            # differs between fault copies and reads no file of a deck.
            lappend material "* start-up" {*}[lsearch -all -inline -not -regexp [split [read_file $init] \n] {^setcs sourcepath}]
        }
    }
    set program [auto_execok ngspice]
    lappend material "* program $program [file size $program] [file mtime $program]"
    set key [lindex [exec sha256sum << [join $material \n]] 0]
    file join $folder $key
}

proc ::irteb::spice::key_lines {text} {
    lsearch -all -inline -not -regexp [split $text \n] {^\s*\*}
}

proc ::irteb::spice::read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# LINES into PATH, one a line, its folder made first. Returns PATH.
proc ::irteb::spice::write_lines {path lines} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

# Seconds that ngspice ran in a run folder, from the times that the job wrote once it
# held a core slot and once ngspice ended; empty when either is missing or garbled.
proc ::irteb::spice::run_seconds {folder} {
    set times {}
    foreach name {started ended} {
        set path [file join $folder $name]
        if {![file isfile $path]} {
            return ""
        }
        set text [string trim [read_file $path]]
        if {![string is double -strict $text]} {
            return ""
        }
        lappend times $text
    }
    lassign $times started ended
    if {$ended < $started} {
        return ""
    }
    expr {$ended - $started}
}

# PROGRESS

proc ::irteb::spice::progress {message} {
    variable quiet
    variable started
    variable done
    if {$quiet} {
        return
    }
    if {$started eq ""} {
        set started [clock milliseconds]
    }
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    puts stderr [format "irteb: %s (%d decks done in all, %.0f s)" $message $done $seconds]
}

# Lines of a log that start with the word TAG, as {NUMBER WORDS} pairs
proc ::irteb::spice::tagged {log tag} {
    set found {}
    set number 0
    foreach line [split [log_text $log MEASURE] \n] {
        incr number
        if {[regexp "^$tag\\s" $line]} {
            lappend found [list $number [regexp -all -inline {\S+} $line]]
        }
    }
    return $found
}

# NAME VALUE pairs of a tagged line, in exactly the expected order, as a dict of numbers;
# LABEL follows a name in a message (such as "of net 3").
proc ::irteb::spice::named_values {where words expected label} {
    if {[llength $words] != 2 * [llength $expected]} {
        fail $where "[llength $words] words where [llength $expected] names and values were expected: \"$words\"" MEASURE
    }
    set values {}
    foreach {name value} $words expected_name $expected {
        if {$name ne $expected_name} {
            fail $where "found $name where $expected_name was expected" MEASURE
        }
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
            fail $where "$name $label is \"$value\", not a number" MEASURE
        }
        dict set values $name [scan $value %g]
    }
    return $values
}

# RUNS

# Each job is a dict with name, deck, outputs and optionally cost, an estimate of its run
# time in any unit. Jobs start in order of falling cost, so that the longest deck does
# not start last. Returns each job's run folder by name.
proc ::irteb::spice::run {build jobs {stage decks}} {
    finish [start $build $jobs $stage]
}

# Writes the decks and starts them in the background; finish waits for them and checks
# them. Another stage can run while they do, because every deck takes a core slot.
proc ::irteb::spice::start {build jobs {stage decks}} {
    variable spiceinit
    variable runner
    if {![llength $jobs]} {
        fail $build "no decks to run"
    }
    need ngspice parallel flock
    set runs [file normalize [file join $build runs]]
    file mkdir $runs

    set folders {}
    set names {}
    foreach job $jobs {
        foreach key {name deck outputs} {
            if {![dict exists $job $key]} {
                fail $runs "a job has no $key"
            }
        }
        set name [dict get $job name]
        if {![regexp {^[A-Za-z0-9_.-]+$} $name]} {
            fail $runs "run name \"$name\" is not a plain word"
        }
        if {$name in $names} {
            fail $runs "run name $name is given twice"
        }
        lappend names $name
        set folder [file join $runs $name]
        # A run folder starts empty so that an old output never passes for a new one.
        file delete -force $folder
        file mkdir $folder
        set channel [open [file join $folder deck.sp] w]
        puts -nonewline $channel [dict get $job deck]
        close $channel
        lappend folders $folder
    }
    set order [lsort -real -decreasing -indices [lmap job $jobs {
        expr {[dict exists $job cost] ? [dict get $job cost] : 0.0}
    }]]

    # Under signoff its own .spiceinit is kept; anywhere else ours replaces the user's for the run.
    set saved_init [expr {[info exists ::env(SPICE_USERINIT_DIR)] ? [list $::env(SPICE_USERINIT_DIR)] : {}}]
    if {!([info exists ::env(SIGNOFF_DIR)] && [llength $saved_init])} {
        set channel [open [file join $runs .spiceinit] w]
        foreach line [split [string trim $spiceinit] \n] {
            puts $channel [string trim $line]
        }
        close $channel
        set ::env(SPICE_USERINIT_DIR) $runs
    }

    # The job log's name is taken at once, so that a stage started beside this one picks
    # another.
    set serial 1
    while {[file exists [file join $runs joblog$serial.txt]]} {
        incr serial
    }
    set joblog [file join $runs joblog$serial.txt]
    close [open $joblog w]
    lassign [cores] count list
    set slots [slot_folder $list]
    set caches [lmap job $jobs {shared_folder $job}]
    progress "$stage: [llength $jobs] decks started"
    set command "cd {1} && sh '$runner' '$slots' $count [pid] {2}; code=\$?; echo ended; exit \$code"
    set queue [lmap index $order {lindex $folders $index}]
    set queued_caches [lmap index $order {lindex $caches $index}]
    set pipe [open |[list parallel --will-cite --joblog $joblog --halt never -j $count $command \
        ::: {*}$queue :::+ {*}$queued_caches 2>@1] r]
    if {[llength $saved_init]} {
        set ::env(SPICE_USERINIT_DIR) [lindex $saved_init 0]
    } else {
        unset -nocomplain ::env(SPICE_USERINIT_DIR)
    }
    dict create pipe $pipe jobs $jobs folders $folders queue $queue joblog $joblog runs $runs stage $stage
}

proc ::irteb::spice::finish {handle} {
    variable done
    variable longest
    dict with handle {}
    set ended 0
    set output {}
    while {[gets $pipe line] >= 0} {
        if {$line eq "ended"} {
            incr ended
            incr done
            progress "$stage: $ended of [llength $jobs] decks ended"
        } else {
            lappend output $line
        }
    }
    # parallel exits with the count of failed jobs; the job log is judged instead.
    catch {close $pipe}
    set output [join $output \n]
    if {![file isfile $joblog] || ![file size $joblog]} {
        fail $runs "GNU parallel wrote no job log: [string trim $output]"
    }

    # JOB LOG
    # Rows are numbered in the order in which the folders were queued.
    set channel [open $joblog r]
    set rows [lrange [split [string trim [read $channel]] \n] 1 end]
    close $channel
    set exits {}
    foreach row $rows {
        set fields [split $row \t]
        if {[llength $fields] < 9 || ![string is integer -strict [lindex $fields 0]]} {
            fail $joblog "unreadable job log row \"$row\""
        }
        lassign $fields sequence - - - - - exit signal
        dict set exits [lindex $queue $sequence-1] [list $exit $signal]
    }

    # CHECKS
    set failures {}
    set result {}
    foreach job $jobs folder $folders {
        set problems {}
        if {![dict exists $exits $folder]} {
            lappend problems "no row in [file tail $joblog]"
        } else {
            lassign [dict get $exits $folder] exit signal
            if {$exit != 0 || $signal != 0} {
                lappend problems "ngspice exit $exit, signal $signal"
            }
            set seconds [run_seconds $folder]
            if {$seconds eq ""} {
                lappend problems "no start or end time of ngspice"
            } elseif {![llength $longest] || $seconds > [lindex $longest 1]} {
                set longest [list [dict get $job name] $seconds]
            }
        }
        lappend problems {*}[log_errors [file join $folder run.log]]
        foreach file [dict get $job outputs] {
            set path [file join $folder $file]
            if {![file isfile $path]} {
                lappend problems "no output $file"
            } elseif {[file size $path] == 0} {
                lappend problems "empty output $file"
            }
        }
        if {[llength $problems]} {
            lappend failures "$folder: [join $problems {; }]"
        }
        dict set result [dict get $job name] $folder
    }
    if {[llength $failures]} {
        return -code error -errorcode {IRTEB SPICE RUN} [join $failures \n]
    }
    return $result
}

# Peak memory of one run, from the line that ngspice's rusage command prints.
proc ::irteb::spice::peak_mb {log} {
    set text [log_text $log MEMORY]
    if {![regexp {Maximum ngspice program size =\s*([0-9.]+) MB} $text -> size]} {
        fail $log "no peak memory line" MEMORY
    }
    return $size
}
