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
        gnuplot {the Debian package gnuplot-nox (make deps)}
    }

    variable spiceinit {
        set num_threads=1
        set ngbehavior=hsa
        set ng_nomodcheck
    }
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

proc ::irteb::spice::header {corner} {
    if {[info exists ::env(SIGNOFF_HEADER)]} {
        return ".include \"$::env(SIGNOFF_HEADER)\""
    }
    set models [file join [::irteb::tech::kit_root] libs.tech combined sky130.lib.spice]
    if {![file isfile $models]} {
        fail $models "no device model library"
    }
    return [join [list \
        ".lib \"$models\" [dict get $corner process]" \
        ".temp [dict get $corner temp]" \
        ".param vdd=[dict get $corner vdd]"] \n]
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
    set channel [open $log r]
    set text [read $channel]
    close $channel
    return $text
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

# RUNS
proc ::irteb::spice::run {build jobs} {
    variable spiceinit
    if {![llength $jobs]} {
        fail $build "no decks to run"
    }
    need ngspice parallel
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

    # Under signoff one job runs at a time, because signoff already runs a bench per core.
    if {[info exists ::env(SIGNOFF_DIR)]} {
        set slots 1
    } else {
        set slots 100%
    }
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

    set serial 1
    while {[file exists [file join $runs joblog$serial.txt]]} {
        incr serial
    }
    set joblog [file join $runs joblog$serial.txt]
    set command {cd {} && exec ngspice -b deck.sp > run.log 2>&1}
    # parallel exits with the count of failed jobs; the job log is judged instead.
    catch {
        exec parallel --will-cite --joblog $joblog --halt never -j $slots $command ::: {*}$folders 2>@1
    } output
    if {[llength $saved_init]} {
        set ::env(SPICE_USERINIT_DIR) [lindex $saved_init 0]
    } else {
        unset -nocomplain ::env(SPICE_USERINIT_DIR)
    }
    if {![file isfile $joblog]} {
        fail $runs "GNU parallel wrote no job log: [string trim $output]"
    }

    # JOB LOG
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
        dict set exits $sequence [list $exit $signal]
    }

    # CHECKS
    set failures {}
    set result {}
    set sequence 0
    foreach job $jobs folder $folders {
        incr sequence
        set problems {}
        if {![dict exists $exits $sequence]} {
            lappend problems "no row in [file tail $joblog]"
        } else {
            lassign [dict get $exits $sequence] exit signal
            if {$exit != 0 || $signal != 0} {
                lappend problems "ngspice exit $exit, signal $signal"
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
