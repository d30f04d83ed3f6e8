source [file join [file dirname [info script]] setup.tcl]

set scratch [file join [temporaryDirectory] cli]
file delete -force $scratch
file mkdir $scratch

# Runs irteb.tcl in its own process; returns the exit status and the lines of stderr.
proc irteb {path args} {
    set stderr [file join $::scratch stderr.txt]
    set status [catch {
        exec env PATH=$path [info nameofexecutable] [file join $::root irteb.tcl] {*}$args 2>$stderr
    }]
    set channel [open $stderr r]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    list $status $lines
}

# A folder for PATH holding ngspice and not parallel
set bare [file join $scratch bare_path]
file mkdir $bare
file link -symbolic [file join $bare ngspice] [lindex [auto_execok ngspice] 0]

# USER MISTAKES

test cli-1 {an unknown corner is one line and a non-zero exit} -body {
    irteb $env(PATH) study -corner xx -build [file join $scratch xx]
} -result {1 {{irteb: xx: unknown corner, expected one of tt, ss, ff}}}

test cli-2 {a folder with one broken net stops on that file before any run folder is made} -body {
    set cases [file join $scratch broken_cases]
    file mkdir $cases
    file copy -force [case_path seen seen_01.net] [case_path bad island_loop.net] $cases
    set build [file join $scratch broken_build]
    lassign [irteb $env(PATH) study -cases $cases -build $build] status lines
    list $status [llength $lines] [string match "irteb: *island_loop.net:4: node c does not reach the driver node a" [lindex $lines 0]] \
        [file exists [file join $build runs]]
} -result {1 1 1 0}

test cli-3 {a pin that no stage measures stops on its file and line} -body {
    set cases [file join $scratch pin_cases]
    file mkdir $cases
    file copy -force [case_path bad unknown_pin.net] $cases
    irteb $env(PATH) study -cases $cases -build [file join $scratch pin_build]
} -match glob -result {1 {{irteb: *unknown_pin.net:4: sky130_fd_sc_hd__dfrtp_2/D is not a load pin that IRTEB measures*}}}

test cli-4 {a PATH without GNU parallel is one line naming the package, before any run} -body {
    set build [file join $scratch bare_build]
    lassign [irteb $bare study -build $build] status lines
    list $status $lines [file exists [file join $build runs]]
} -result {1 {{irteb: parallel is not installed: install the Debian package parallel (make deps)}} 0}

test cli-5 {the runner alone refuses to start without GNU parallel} -body {
    set saved $env(PATH)
    set env(PATH) $bare
    catch {::irteb::spice::run [file join $scratch runner] [list [dict create name x deck "* x\n.end\n" outputs {}]]} message options
    set env(PATH) $saved
    list [dict get $options -errorcode] $message [file exists [file join $scratch runner]]
} -result {{IRTEB TOOL parallel} {parallel is not installed: install the Debian package parallel (make deps)} 0}

test cli-6 {an option without its value prints the usage} -body {
    lassign [irteb $env(PATH) study -cases] status lines
    list $status [lindex $lines 0]
} -result {1 {usage: tclsh irteb.tcl study ?-corner tt|ss|ff? ?-cases DIR? ?-slews {PS ...}? ?-build DIR?}}

test cli-7 {a driver that is not a clock gate stops on its file and line} -body {
    set cases [file join $scratch driver_cases]
    file mkdir $cases
    file copy -force [case_path bad unknown_driver.net] $cases
    irteb $env(PATH) study -cases $cases -build [file join $scratch driver_build]
} -match glob -result {1 {{irteb: *unknown_driver.net:2: sky130_fd_sc_hd__inv_1 is not a clock gate that IRTEB drives*}}}

test cli-9 {a load instance named twice stops on the second line before any run folder is made} -body {
    set cases [file join $scratch duplicate_cases]
    file mkdir $cases
    file copy -force [case_path bad duplicate_instance.net] $cases
    set build [file join $scratch duplicate_build]
    lassign [irteb $env(PATH) study -cases $cases -build $build] status lines
    list $status $lines [file exists [file join $build runs]]
} -match glob -result {1 {{irteb: *duplicate_instance.net:6: load instance ff1 is already used on line 5}} 0}

test cli-10 {two files that name the same net stop before any run folder is made} -body {
    set build [file join $scratch clash_build]
    lassign [irteb $env(PATH) study -cases [case_path clash] -build $build] status lines
    list $status $lines [file exists [file join $build runs]]
} -match glob -result {1 {{irteb: *second.net:3: net name twin is already used by the net of twin in */first.net}} 0}

test cli-8 {a slew that is not a number is one line} -body {
    irteb $env(PATH) study -slews {50 fast} -build [file join $scratch slews_build]
} -result {1 {{irteb: -slews: "fast" is not a slew in ps}}}

# BENCHES

# Runs a bench in its own process with the given environment; returns the exit status and
# the lines of stderr.
proc bench {name environment} {
    set stderr [file join $::scratch bench_stderr.txt]
    set status [catch {
        exec env -i PATH=$::env(PATH) PDK_ROOT=$::env(PDK_ROOT) {*}$environment \
            [info nameofexecutable] [file join $::root bench $name.tcl] >/dev/null 2>$stderr
    }]
    set channel [open $stderr r]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    list $status $lines
}

test cli-bench-1 {a bench outside signoff stops with one line naming the variable} -body {
    bench outputs {}
} -result {1 {{bench/outputs.tcl: SIGNOFF_DIR is not set; this bench runs under signoff}}}

test cli-bench-2 {a corner that the product does not know stops the outputs bench with one line} -body {
    bench outputs [list SIGNOFF_DIR=[file join $::scratch bench_nokit] SIGNOFF_CORNER=nokit]
} -result {1 {{bench/outputs.tcl: nokit: unknown corner, expected one of tt, ss, ff}}}

file delete -force $scratch
cleanupTests
