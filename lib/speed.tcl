namespace eval ::irteb::speed {
    variable seed 3                 ;# seeds 1 and 2 draw the seen and unseen sets
    variable pins 10000             ;# load pins to reach, in whole nets
    variable tsat 200e-12           ;# input ramp of every delay and deck, rise and fall
    # Every load pin stands in with one capacitance: the benchmark times the bounds, and
    # their cost does not depend on the value.
    variable pin_cap 2e-15
    # The machine is shared, and the Tcl time of one pass moved by a factor of two from one
    # run to the next; the bounds are timed this many times and the median is taken.
    variable repeats 3
}

# Net files of the benchmark in FOLDER: whole nets drawn from the fixed seed, in order, until
# they hold at least the pins asked for. Returns the files and their pin count.
# A net holds 1 to 12 load pins, so the draw starts at one net for five pins and doubles
# until the nets hold enough; the generator draws the same first nets whatever the count.
proc ::irteb::speed::nets {folder {want {}}} {
    variable seed
    variable pins
    if {$want eq ""} {
        set want $pins
    }
    set drawn [expr {max(1, $want / 5)}]
    while 1 {
        file delete -force $folder
        set files [::irteb::cases::generate $seed $drawn $folder speed \
            -command "tclsh irteb.tcl speed (lib/speed.tcl, seed $seed)"]
        set taken {}
        set count 0
        foreach file $files {
            if {$count >= $want} {
                break
            }
            lappend taken $file
            incr count [llength [dict get [::irteb::rctree::parse $file] loads]]
        }
        if {$count >= $want} {
            return [list $taken $count]
        }
        set drawn [expr {$drawn * 2}]
    }
}

# The bounds of every load pin on both edges, timed on this process's one core: the tree
# build (parse and discretize), the time constants of every output and every delay of
# ::irteb::bounds::delays at the benchmark's T_sat. Returns the seconds of each part, the
# entries for the linear decks and the count of delays.
proc ::irteb::speed::bounds {tech files} {
    variable tsat
    variable pin_cap
    set pincaps [dict create]
    foreach key [::irteb::loads::pins] {
        dict set pincaps $key [dict create rise $pin_cap fall $pin_cap]
    }
    set levels {}
    foreach edge {rise fall} {
        dict set levels $edge [::irteb::real::levels [dict get $tech thresholds] $edge]
    }
    set build 0
    set constants 0
    set delays 0
    set count 0
    set entries {}
    set id 0
    foreach file $files {
        set start [clock microseconds]
        set tree [::irteb::rctree::read $file $tech $pincaps]
        set built [clock microseconds]
        set analysed [dict create]
        foreach edge {rise fall} {
            dict set analysed $edge [::irteb::rctree::analyse $tree $edge]
        }
        set timed [clock microseconds]
        foreach edge {rise fall} {
            lassign [dict get $levels $edge] from to
            foreach values [dict get $analysed $edge] {
                if {[dict get $values output cell] eq ""} {
                    continue
                }
                ::irteb::bounds::delays [dict get $values td] [dict get $values tr] [dict get $values tp] \
                    [dict get $values tpi] $tsat $from $to
                incr count
            }
        }
        set done [clock microseconds]
        incr build [expr {$built - $start}]
        incr constants [expr {$timed - $built}]
        incr delays [expr {$done - $timed}]
        lappend entries [dict create id [incr id] file $file tree $tree input $tsat \
            tsat [dict create rise $tsat fall $tsat] rise [dict get $analysed rise] fall [dict get $analysed fall]]
    }
    dict create build_s [expr {$build * 1e-6}] constants_s [expr {$constants * 1e-6}] delays_s [expr {$delays * 1e-6}] \
        bounds_s [expr {($build + $constants + $delays) * 1e-6}] entries $entries delays $count
}

# ngspice on the linear decks of the same trees at the same ramp, each deck on one core.
# Returns the sum of the decks' ngspice seconds, the wall time and the count of decks.
proc ::irteb::speed::ngspice {build entries} {
    set started [clock milliseconds]
    set jobs [::irteb::enclosure::decks $entries speed]
    set folders [::irteb::spice::run $build [lmap job $jobs {dict filter $job key name deck outputs cost}] "speed decks"]
    set total 0.0
    dict for {name folder} $folders {
        set seconds [::irteb::spice::run_seconds $folder]
        if {$seconds eq ""} {
            error "$folder: no ngspice time" {} {IRTEB SPEED}
        }
        set total [expr {$total + $seconds}]
    }
    dict create ngspice_s $total wall_s [expr {([clock milliseconds] - $started) / 1000.0}] decks [llength $jobs]
}

# The benchmark: net files in BUILD/nets, the bounds on one core REPEATS times, then the
# linear decks once. The pass with the median bounds_s gives every Tcl figure.
proc ::irteb::speed::run {build corner {want {}}} {
    variable repeats
    set tech [::irteb::tech::load $corner]
    ::irteb::spice::need ngspice parallel flock
    file mkdir $build
    lassign [nets [file join $build nets] $want] files pins
    set passes {}
    for {set pass 0} {$pass < $repeats} {incr pass} {
        lappend passes [bounds $tech $files]
    }
    set passes [lsort -real -index 1 [lmap pass $passes {list $pass [dict get $pass bounds_s]}]]
    set bounds [lindex $passes [expr {[llength $passes] / 2}] 0]
    set spice [ngspice $build [dict get $bounds entries]]
    dict create nets [llength $files] pins $pins delays [dict get $bounds delays] \
        build_s [dict get $bounds build_s] constants_s [dict get $bounds constants_s] delays_s [dict get $bounds delays_s] \
        bounds_s [dict get $bounds bounds_s] bounds_min_s [lindex $passes 0 1] bounds_max_s [lindex $passes end 1] \
        pins_per_s [expr {$pins / [dict get $bounds bounds_s]}] \
        ngspice_s [dict get $spice ngspice_s] ngspice_wall_s [dict get $spice wall_s] decks [dict get $spice decks] \
        ratio [expr {[dict get $spice ngspice_s] / [dict get $bounds bounds_s]}]
}

# MESH
# A strap grid of SIDE by SIDE nodes 4 um apart on met2, driven at one corner, with a load
# pin at each point of a 4 by 4 spread: 400 nodes and 16 pins for SIDE 20, every segment
# one pi section.
proc ::irteb::speed::mesh_file {path {side 20}} {
    set lines [list "net mesh_speed" "driver n_0_0 sky130_fd_sc_hd__dlclkp_2 GCLK"]
    for {set row 0} {$row < $side} {incr row} {
        for {set column 0} {$column < $side} {incr column} {
            if {$row + 1 < $side} {
                lappend lines "segment n_${row}_$column n_[expr {$row + 1}]_$column met2 4.0"
            }
            if {$column + 1 < $side} {
                lappend lines "segment n_${row}_$column n_${row}_[expr {$column + 1}] met2 4.0"
            }
        }
    }
    set pins [lmap key [::irteb::loads::pins] {split $key /}]
    set index 0
    set spread [expr {$side / 4}]
    for {set row 0} {$row < 4} {incr row} {
        for {set column 0} {$column < 4} {incr column} {
            lassign [lindex $pins [expr {$index % [llength $pins]}]] cell pin
            set node n_[expr {$spread * $row + $spread - 1}]_[expr {$spread * $column + $spread - 1}]
            lappend lines "load $node u[incr index] $cell $pin"
        }
    }
    ::irteb::spice::write_lines $path $lines
}

# Time constants of the grid on one core, both edges, REPEATS times: the factor of G with
# the diagonal of R, T_D of every node and one column of R a pin. The build from the file,
# which factors G once as well, is timed apart. Returns the median and range of the constants' seconds.
proc ::irteb::speed::mesh {build corner} {
    variable repeats
    variable pin_cap
    set tech [::irteb::tech::load $corner]
    file mkdir $build
    set path [mesh_file [file join $build mesh_speed.net]]
    set pincaps [dict create]
    foreach key [::irteb::loads::pins] {
        dict set pincaps $key [dict create rise $pin_cap fall $pin_cap]
    }
    set started [clock microseconds]
    set tree [::irteb::rctree::read $path $tech $pincaps]
    set build_s [expr {([clock microseconds] - $started) * 1e-6}]
    set times {}
    for {set pass 0} {$pass < $repeats} {incr pass} {
        set started [clock microseconds]
        set factor [::irteb::mesh::factor $tree]
        foreach edge {rise fall} {
            ::irteb::mesh::analyse $tree $edge $factor
        }
        lappend times [expr {([clock microseconds] - $started) * 1e-6}]
    }
    set times [lsort -real $times]
    dict create nodes [llength [dict get $tree parent]] links [llength [dict get $tree links]] \
        pins [llength [dict get $tree pins]] build_s $build_s constants_s [lindex $times [expr {[llength $times] / 2}]] \
        constants_min_s [lindex $times 0] constants_max_s [lindex $times end]
}
