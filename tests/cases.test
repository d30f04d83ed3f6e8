source [file join [file dirname [info script]] setup.tcl]

# HELPERS

set scratch [file join [temporaryDirectory] cases]
file delete -force $scratch
file mkdir $scratch

set cut_layers {mcon {li1 met1} via {met1 met2} via2 {met2 met3} via3 {met3 met4} via4 {met4 met5}}
set driver_cells {sky130_fd_sc_hd__dlclkp_2 sky130_fd_sc_hd__sdlclkp_4}
set load_pins {
    sky130_fd_sc_hd__dfrtp_2/CLK sky130_fd_sc_hd__dlxtp_1/GATE
    sky130_fd_sc_hd__edfxtp_1/CLK sky130_fd_sc_hd__sdfxtp_1/CLK
}
set long_title "# taps off a trunk of 0.6 to 2 mm"
set mesh_shapes {
    ring {ring fed at one point with stubs to the pins}
    grid {grid of met2 and met3 straps with met1 taps to the pins}
    quarter {H-tree quarter with one shorting strap}
}

proc slurp {path} {
    set handle [open $path rb]
    set text [read $handle]
    close $handle
    return $text
}

proc write_text {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

proc net_files {folder} {
    lsort [glob -nocomplain -directory $folder *.net]
}

# Trees of a generated set are PREFIX_NN.net and meshes PREFIX_mesh_NN.net.
proc tree_files {folder} {
    lmap path [net_files $folder] {
        expr {[regexp {_[0-9]+\.net$} $path] && ![string match *_mesh_* [file tail $path]] ? $path : [continue]}
    }
}

proc mesh_files {folder} {
    lmap path [net_files $folder] {
        expr {[string match *_mesh_* [file tail $path]] ? $path : [continue]}
    }
}

# Folders hold the same file names with byte-equal contents; returns the differences.
proc compare_folders {expected actual} {
    set differences {}
    set names [lsort -unique [concat \
        [lmap path [net_files $expected] {file tail $path}] \
        [lmap path [net_files $actual] {file tail $path}]]]
    foreach name $names {
        set left [file join $expected $name]
        set right [file join $actual $name]
        if {![file exists $left] || ![file exists $right] || [slurp $left] ne [slurp $right]} {
            lappend differences $name
        }
    }
    return $differences
}

# Line check of a net file, independent of lib/rctree.tcl. Raises an error naming the
# file and line on anything out of place, and returns the figures the tests need.
# GENERATED also asks for the generator's header and its 0.01 um lengths. A generated
# net whose second line is the long shape's title counts as long. A generated net whose
# second line reads "# mesh, SHAPE, N loops" must close exactly N loops; any other net
# must close none.
proc check_net {path {generated 1}} {
    set lines [split [slurp $path] \n]
    if {$generated && ![string match "# written by lib/cases.tcl from seed *" [lindex $lines 0]]} {
        error "$path:1: no generator header"
    }
    set mesh ""
    set intended 0
    if {$generated && [string match "# mesh*" [lindex $lines 1]]} {
        set title ""
        regexp {^# mesh, (.+), ([0-9]+) loops?$} [lindex $lines 1] - title intended
        dict for {shape words} $::mesh_shapes {
            if {$words eq $title} {
                set mesh $shape
            }
        }
        if {$mesh eq "" || $intended < 1} {
            error "$path:2: mesh line is not '# mesh, SHAPE, N loops' with a known shape and N of 1 or more"
        }
    }
    set net ""
    set driver ""
    set driver_cell ""
    set segments {}
    set vias {}
    set resistors {}
    set capacitors {}
    set loads {}
    set outputs {}
    set number 0
    foreach line $lines {
        incr number
        set words [regexp -all -inline {\S+} [lindex [split $line #] 0]]
        if {![llength $words]} {
            continue
        }
        set keyword [lindex $words 0]
        set counts {net 2 driver 4 segment 5 via 4 resistor 4 capacitor 3 load 5 output 2}
        if {![dict exists $counts $keyword]} {
            error "$path:$number: unknown keyword $keyword"
        }
        if {[llength $words] != [dict get $counts $keyword]} {
            error "$path:$number: $keyword takes [expr {[dict get $counts $keyword] - 1}] words"
        }
        if {$generated && $keyword in {resistor capacitor output}} {
            error "$path:$number: $keyword in a generated net"
        }
        set nodes [switch -- $keyword {
            driver - capacitor - load - output {lindex $words 1}
            segment - via - resistor {lrange $words 1 2}
            default {list}
        }]
        foreach node $nodes {
            if {![regexp {^[A-Za-z0-9_]+$} $node]} {
                error "$path:$number: bad node name $node"
            }
        }
        switch -- $keyword {
            net {
                if {$net ne ""} {
                    error "$path:$number: second net line"
                }
                set net [lindex $words 1]
            }
            driver {
                if {$driver ne ""} {
                    error "$path:$number: second driver line"
                }
                lassign $words - driver driver_cell pin
                if {$driver_cell ni $::driver_cells || $pin ne "GCLK"} {
                    error "$path:$number: driver $driver_cell $pin is not GCLK of a clock gate"
                }
            }
            segment {
                lassign $words - from to layer length
                if {$layer ni {li1 met1 met2 met3 met4}} {
                    error "$path:$number: layer $layer"
                }
                set pattern [expr {$generated ? {^[0-9]+\.[0-9][0-9]$} : {^[0-9]+(\.[0-9]+)?$}}]
                if {![regexp $pattern $length] || $length <= 0} {
                    error "$path:$number: length $length"
                }
                lappend segments [list $from $to $layer $length]
            }
            via {
                lassign $words - from to cut
                if {![dict exists $::cut_layers $cut]} {
                    error "$path:$number: cut $cut"
                }
                lappend vias [list $from $to $cut $number]
            }
            resistor {
                lassign $words - from to ohms
                if {![string is double -strict $ohms] || $ohms <= 0} {
                    error "$path:$number: resistance $ohms"
                }
                lappend resistors [list $from $to $ohms]
            }
            capacitor {
                lassign $words - node farads
                if {![string is double -strict $farads] || $farads < 0} {
                    error "$path:$number: capacitance $farads"
                }
                lappend capacitors [list $node $farads]
            }
            load {
                lassign $words - node instance cell pin
                if {"$cell/$pin" ni $::load_pins} {
                    error "$path:$number: load $cell/$pin is not a clock pin of a load cell"
                }
                if {$instance in [lmap load $loads {lindex $load 1}]} {
                    error "$path:$number: instance $instance twice"
                }
                lappend loads [list $node $instance $cell/$pin]
            }
            output {
                lappend outputs [lindex $words 1]
            }
        }
    }
    if {$net eq "" || $driver eq ""} {
        error "$path: no net or no driver line"
    }
    if {$generated && $net ne [file rootname [file tail $path]]} {
        error "$path: net $net in a file of another name"
    }

    # tree from the driver
    set adjacent [dict create $driver {}]
    set edges [concat $segments $vias $resistors]
    foreach edge $edges {
        lassign $edge from to
        if {$from eq $to} {
            error "$path: branch from $from to itself"
        }
        dict lappend adjacent $from $to
        dict lappend adjacent $to $from
    }
    set reached [dict create $driver 0]
    set queue [list $driver]
    while {[llength $queue]} {
        set queue [lassign $queue node]
        foreach next [dict get $adjacent $node] {
            if {![dict exists $reached $next]} {
                dict set reached $next [expr {[dict get $reached $node] + 1}]
                lappend queue $next
            }
        }
    }
    if {[dict size $reached] != [dict size $adjacent]} {
        error "$path: a node does not reach the driver"
    }
    set loops [expr {[llength $edges] - [dict size $adjacent] + 1}]
    if {$mesh eq "" && $loops} {
        error "$path: the branches close a loop"
    }
    if {$loops != $intended} {
        error "$path: the branches close $loops of the $intended loops that the mesh line gives"
    }
    foreach node [concat [lmap load $loads {lindex $load 0}] $outputs [lmap lump $capacitors {lindex $lump 0}]] {
        if {![dict exists $adjacent $node]} {
            error "$path: load, output or capacitor on missing node $node"
        }
    }

    # layers of the nodes: set by segments, then carried across each via's cut
    set layer_of [dict create]
    foreach segment $segments {
        lassign $segment from to layer
        foreach node [list $from $to] {
            if {[dict exists $layer_of $node] && [dict get $layer_of $node] ne $layer} {
                error "$path: node $node on [dict get $layer_of $node] and $layer"
            }
            dict set layer_of $node $layer
        }
    }
    set changed 1
    while {$changed} {
        set changed 0
        foreach via $vias {
            lassign $via from to cut number
            lassign [dict get $::cut_layers $cut] below above
            foreach {one other} [list $from $to $to $from] {
                if {![dict exists $layer_of $one]} {
                    continue
                }
                set here [dict get $layer_of $one]
                if {$here ni [list $below $above]} {
                    error "$path:$number: $cut at node $one on $here"
                }
                set there [expr {$here eq $below ? $above : $below}]
                if {![dict exists $layer_of $other]} {
                    dict set layer_of $other $there
                    set changed 1
                } elseif {[dict get $layer_of $other] ne $there} {
                    error "$path:$number: $cut from $here to [dict get $layer_of $other]"
                }
            }
        }
    }
    if {[llength $vias] && [dict size $layer_of] != [dict size $adjacent]} {
        error "$path: a node has no layer"
    }

    # figures
    set inner 0
    set wire 0.0
    set trunk 0.0
    set layers {}
    set longest_li1 0.0
    foreach segment $segments {
        lassign $segment from to layer length
        incr inner [expr {int(ceil($length / 5.0 - 1e-9)) - 1}]
        set wire [expr {$wire + $length}]
        if {$layer in {met2 met3 met4}} {
            set trunk [expr {$trunk + $length}]
        }
        if {$layer ni $layers} {
            lappend layers $layer
        }
        if {$layer eq "li1"} {
            set longest_li1 [expr {max($longest_li1, $length)}]
        }
    }
    set root_branches [llength [dict get $adjacent $driver]]
    set inner_loads 0
    foreach load $loads {
        if {[llength [dict get $adjacent [lindex $load 0]]] > 1} {
            incr inner_loads
        }
    }
    set leaves [lmap node [dict keys $adjacent] {
        expr {$node ne $driver && [llength [dict get $adjacent $node]] == 1 ? $node : [continue]}
    }]
    set long [expr {$generated && [lindex $lines 1] eq $::long_title}]
    return [dict create net $net driver $driver driver_cell $driver_cell nodes [expr {[dict size $adjacent] + $inner}] \
        loads [llength $loads] load_nodes [lmap load $loads {lindex $load 0}] \
        load_pins [lmap load $loads {lindex $load 2}] outputs $outputs long $long trunk $trunk \
        segments [llength $segments] resistors $resistors capacitors $capacitors \
        wire $wire layers [lsort $layers] longest_li1 $longest_li1 root_branches $root_branches \
        inner_loads $inner_loads leaves $leaves depth [dict get $reached] mesh $mesh loops $loops]
}

# Every check_net figure of the generated trees of one set, keyed by file name.
proc set_figures {name} {
    set figures [dict create]
    foreach path [tree_files [case_path $name]] {
        dict set figures [file tail $path] [check_net $path]
    }
    return $figures
}

proc mesh_figures {name} {
    set figures [dict create]
    foreach path [mesh_files [case_path $name]] {
        dict set figures [file tail $path] [check_net $path]
    }
    return $figures
}

# A mesh holds at most 400 nodes, 1500 um of wire and 16 loads, and at least one loop.
proc mesh_limit_misses {figures} {
    set misses {}
    dict for {name figure} $figures {
        dict with figure {
            if {$nodes > 400 || $wire > 1500.0 || $loads < 1 || $loads > 16 || $segments < 1
                    || $longest_li1 > 2.0 || $loops < 1} {
                lappend misses $name
            }
        }
    }
    return $misses
}

# A long net has its own node and wire limits, and its trunk is 500 to 2000 um on
# exactly one of met2 and met3.
proc limit_misses {figures} {
    set misses {}
    dict for {name figure} $figures {
        dict with figure {
            if {$long} {
                set upper [lmap layer $layers {expr {$layer in {met2 met3 met4} ? $layer : [continue]}}]
                set over [expr {$nodes > 500 || $wire > 2150.0 || $trunk < 500.0 || $trunk > 2000.0
                    || $upper ni {met2 met3}}]
            } else {
                set over [expr {$nodes > 200 || $wire > 900.0}]
            }
            if {$over || $loads < 1 || $loads > 12 || $segments < 1 || $longest_li1 > 2.0} {
                lappend misses $name
            }
        }
    }
    return $misses
}

# T_D of the slowest pin per edge at tt, with every load pin at 2 fF.
proc slowest_td {path tech} {
    set stand_in [dict create]
    foreach key $::load_pins {
        dict set stand_in $key {rise 2e-15 fall 2e-15}
    }
    set tree [::irteb::rctree::read $path $tech $stand_in]
    lmap edge {rise fall} {
        tcl::mathfunc::max {*}[lmap values [::irteb::rctree::analyse $tree $edge] {dict get $values td}]
    }
}

proc separable_count {figures} {
    set count 0
    dict for {name figure} $figures {
        incr count [expr {[dict get $figure root_branches] >= 2}]
    }
    return $count
}

proc set_layers {figures} {
    set layers {}
    dict for {name figure} $figures {
        lappend layers {*}[dict get $figure layers]
    }
    return [lsort -unique $layers]
}

# RANDOM NUMBERS

test cases-random-1 {first two draws from seed 1 match the LCG worked outside Tcl} -body {
    ::irteb::cases::seed 1
    list [::irteb::cases::draw] [::irteb::cases::draw]
} -result {1817669548 2187888307}

# GENERATOR

test cases-generate-1 {same seed twice gives byte-equal files} -body {
    ::irteb::cases::generate 7 6 [file join $scratch a] net -command {tclsh irteb.tcl cases}
    ::irteb::cases::generate 7 6 [file join $scratch b] net -command {tclsh irteb.tcl cases}
    list [llength [net_files [file join $scratch a]]] [compare_folders [file join $scratch a] [file join $scratch b]]
} -result {6 {}}

test cases-generate-2 {another seed gives other nets, header lines aside} -body {
    ::irteb::cases::generate 8 6 [file join $scratch c] net -command {tclsh irteb.tcl cases}
    set same 0
    foreach path [net_files [file join $scratch a]] {
        set other [file join $scratch c [file tail $path]]
        if {[lrange [split [slurp $path] \n] 2 end] eq [lrange [split [slurp $other] \n] 2 end]} {
            incr same
        }
    }
    set same
} -result 0

test cases-generate-3 {returns the paths written, numbered from 01} -body {
    lmap path [::irteb::cases::generate 3 2 [file join $scratch d] demo] {file tail $path}
} -result {demo_01.net demo_02.net}

test cases-generate-4 {header names the seed and the command} -body {
    ::irteb::cases::generate 3 1 [file join $scratch e] demo -command {tclsh irteb.tcl cases}
    lindex [split [slurp [file join $scratch e demo_01.net]] \n] 0
} -result {# written by lib/cases.tcl from seed 3 (net 1 of 1), regenerate with tclsh irteb.tcl cases}

test cases-generate-5 {a longer set starts with the nets of a shorter one} -body {
    ::irteb::cases::generate 5 3 [file join $scratch f] net -command x
    ::irteb::cases::generate 5 5 [file join $scratch g] net -command x
    set same {}
    foreach path [net_files [file join $scratch f]] {
        set other [file join $scratch g [file tail $path]]
        lappend same [expr {[lrange [split [slurp $path] \n] 1 end] eq [lrange [split [slurp $other] \n] 1 end]}]
    }
    set same
} -result {1 1 1}

test cases-regenerate-1 {committed seen and unseen sets, trees and meshes, equal the generator's output} -body {
    set copy [file join $scratch root]
    file mkdir $copy
    ::irteb::cases::regenerate $copy
    list [compare_folders [case_path seen] [file join $copy tests cases seen]] \
        [compare_folders [case_path unseen] [file join $copy tests cases unseen]] \
        [llength [tree_files [case_path seen]]] [llength [tree_files [case_path unseen]]] \
        [llength [mesh_files [case_path seen]]] [llength [mesh_files [case_path unseen]]]
} -result {{} {} 16 16 3 3}

test cases-regenerate-2 {regenerate removes a stray net of a set} -body {
    set copy [file join $scratch root2]
    file mkdir [file join $copy tests cases seen]
    write_text [file join $copy tests cases seen seen_17.net] "net seen_17\n"
    ::irteb::cases::regenerate $copy
    file exists [file join $copy tests cases seen seen_17.net]
} -result 0

test cases-regenerate-3 {regenerate removes a stray mesh and writes trees and meshes again} -body {
    set copy [file join $scratch root3]
    file mkdir [file join $copy tests cases unseen]
    write_text [file join $copy tests cases unseen unseen_mesh_04.net] "net unseen_mesh_04\n"
    ::irteb::cases::regenerate $copy
    set folder [file join $copy tests cases unseen]
    list [file exists [file join $folder unseen_mesh_04.net]] [llength [tree_files $folder]] [llength [mesh_files $folder]]
} -result {0 16 3}

test cases-regenerate-4 {net names are unique across the seen and unseen sets} -body {
    set names [lmap path [concat [net_files [case_path seen]] [net_files [case_path unseen]]] {
        lindex [regexp -inline -line {^net (\S+)$} [slurp $path]] 1
    }]
    list [llength $names] [llength [lsort -unique $names]]
} -result {38 38}

# MESH GENERATOR

test cases-mesh-generate-1 {same seed twice gives byte-equal meshes named PREFIX_mesh_NN} -body {
    ::irteb::cases::generate_meshes 7 3 [file join $scratch ma] net -command {tclsh irteb.tcl cases}
    ::irteb::cases::generate_meshes 7 3 [file join $scratch mb] net -command {tclsh irteb.tcl cases}
    list [lmap path [net_files [file join $scratch ma]] {file tail $path}] \
        [compare_folders [file join $scratch ma] [file join $scratch mb]]
} -result {{net_mesh_01.net net_mesh_02.net net_mesh_03.net} {}}

test cases-mesh-generate-2 {shapes take turns, and every second mesh takes the other clock gate} -body {
    set shapes {}
    set drivers {}
    foreach path [::irteb::cases::generate_meshes 5 6 [file join $scratch mc] net] {
        set figure [check_net $path]
        lappend shapes [dict get $figure mesh]
        lappend drivers [dict get $figure driver_cell]
    }
    list $shapes [lmap {first second} $drivers {expr {$first ne $second}}]
} -result {{ring grid quarter ring grid quarter} {1 1 1}}

test cases-mesh-generate-3 {header names the seed, the mesh and the command, and the shape line the loops} -body {
    ::irteb::cases::generate_meshes 3 1 [file join $scratch md] demo -command {tclsh irteb.tcl cases}
    lrange [split [slurp [file join $scratch md demo_mesh_01.net]] \n] 0 1
} -match glob -result {{# written by lib/cases.tcl from seed 3 (mesh 1 of 1), regenerate with tclsh irteb.tcl cases} {# mesh, ring fed at one point with stubs to the pins, * loops}}

test cases-mesh-generate-4 {trees and meshes of one prefix share a folder and leave each other alone} -body {
    set folder [file join $scratch me]
    ::irteb::cases::generate 3 2 $folder demo
    set before [slurp [file join $folder demo_01.net]]
    ::irteb::cases::generate_meshes 3 2 $folder demo
    list [lmap path [net_files $folder] {file tail $path}] [expr {[slurp [file join $folder demo_01.net]] eq $before}] \
        [llength [tree_files $folder]] [llength [mesh_files $folder]]
} -result {{demo_01.net demo_02.net demo_mesh_01.net demo_mesh_02.net} 1 2 2}

foreach {name call message} {
    seed {one 1} {*seed 'one' is not an integer*}
    count {1 0} {*count '0' is not a positive integer}
    prefix {1 1 {my net}} {*prefix 'my net'*}
    option {1 1 bad -seed 4} {*unknown option '-seed'}
    value {1 1 bad -command} {*option '-command' has no value}
} {
    if {[llength $call] == 2} {
        lappend call bad
    }
    test cases-mesh-arguments-$name "garbled mesh arguments fail ($name)" -body {
        ::irteb::cases::generate_meshes {*}[linsert $call 2 [file join $scratch mesh_bad]]
    } -returnCodes error -match glob -result $message
}

test cases-mesh-arguments-written {nothing is written for a garbled mesh call} -body {
    file exists [file join $scratch mesh_bad]
} -result 0

# GARBLED ARGUMENTS

test cases-arguments-1 {negative count fails} -body {
    ::irteb::cases::generate 1 -3 [file join $scratch bad] bad
} -returnCodes error -match glob -result {*count '-3' is not a positive integer}

test cases-arguments-2 {zero count fails} -body {
    ::irteb::cases::generate 1 0 [file join $scratch bad] bad
} -returnCodes error -match glob -result {*count '0'*}

test cases-arguments-3 {non-integer seed fails} -body {
    ::irteb::cases::generate 1.5 4 [file join $scratch bad] bad
} -returnCodes error -match glob -result {*seed '1.5' is not an integer*}

test cases-arguments-4 {word as seed fails} -body {
    ::irteb::cases::generate one 4 [file join $scratch bad] bad
} -returnCodes error -match glob -result {*seed 'one'*}

test cases-arguments-5 {negative seed fails} -body {
    ::irteb::cases::generate -1 4 [file join $scratch bad] bad
} -returnCodes error -match glob -result {*seed '-1'*}

test cases-arguments-6 {seed just past 64 bits fails} -body {
    ::irteb::cases::generate 18446744073709551616 1 [file join $scratch bad] bad
} -returnCodes error -match glob -result {*seed '18446744073709551616'*}

test cases-arguments-7 {largest 64-bit seed is taken} -body {
    llength [::irteb::cases::generate 18446744073709551615 1 [file join $scratch big] big]
} -result 1

test cases-arguments-8 {prefix that is not a word fails} -body {
    ::irteb::cases::generate 1 1 [file join $scratch bad] {my net}
} -returnCodes error -match glob -result {*prefix 'my net'*}

test cases-arguments-9 {unknown option fails} -body {
    ::irteb::cases::generate 1 1 [file join $scratch bad] bad -seed 4
} -returnCodes error -match glob -result {*unknown option '-seed'}

test cases-arguments-10 {option without a value fails} -body {
    ::irteb::cases::generate 1 1 [file join $scratch bad] bad -command
} -returnCodes error -match glob -result {*option '-command' has no value}

test cases-arguments-11 {regenerate into a missing folder fails} -body {
    ::irteb::cases::regenerate [file join $scratch nowhere]
} -returnCodes error -match glob -result {*nowhere: no such folder}

test cases-arguments-12 {nothing is written for a garbled call} -body {
    file exists [file join $scratch bad]
} -result 0

# LINE CHECK
# The check must refuse broken files, or the tests below would pass on anything.

test cases-check-1 {unknown keyword is refused} -body {
    check_net [write_text [file join $scratch check1.net] "# written by lib/cases.tcl from seed 1\nnet check1\ndriver drv sky130_fd_sc_hd__dlclkp_2 GCLK\nwire drv a met1 1.00\n"]
} -returnCodes error -match glob -result {*check1.net:4: unknown keyword wire}

test cases-check-2 {loop is refused} -body {
    check_net [write_text [file join $scratch check2.net] [join {
        {# written by lib/cases.tcl from seed 1} {net check2} {driver drv sky130_fd_sc_hd__dlclkp_2 GCLK}
        {segment drv a met1 1.00} {segment a b met1 1.00} {segment b drv met1 1.00}
        {load b ff1 sky130_fd_sc_hd__dfrtp_2 CLK}
    } \n]]
} -returnCodes error -match glob -result {*check2.net: the branches close a loop}

test cases-check-3 {via across the wrong layers is refused} -body {
    check_net [write_text [file join $scratch check3.net] [join {
        {# written by lib/cases.tcl from seed 1} {net check3} {driver drv sky130_fd_sc_hd__dlclkp_2 GCLK}
        {segment drv a li1 1.00} {via a b via2} {segment b c met2 1.00}
        {load c ff1 sky130_fd_sc_hd__dfrtp_2 CLK}
    } \n]]
} -returnCodes error -match glob -result {*check3.net:5: via2 at node a on li1}

test cases-check-4 {995.00 um in one segment is 200 nodes, 995.01 um is 201} -body {
    set figures {}
    foreach length {995.00 995.01} {
        set figure [check_net [write_text [file join $scratch check4.net] [join [list \
            {# written by lib/cases.tcl from seed 1} {net check4} {driver drv sky130_fd_sc_hd__dlclkp_2 GCLK} \
            "segment drv a met1 $length" {load a ff1 sky130_fd_sc_hd__dfrtp_2 CLK}] \n]]]
        lappend figures [dict get $figure nodes]
    }
    set figures
} -result {200 201}

test cases-check-5 {limits flag 13 loads and 0 loads, pass 12 and 1} -body {
    set figures [dict create \
        a {long 0 loads 13 nodes 10 segments 1 wire 10.0 longest_li1 0.5} \
        b {long 0 loads 0 nodes 10 segments 1 wire 10.0 longest_li1 0.5} \
        c {long 0 loads 12 nodes 200 segments 1 wire 900.0 longest_li1 2.0} \
        d {long 0 loads 1 nodes 10 segments 1 wire 10.0 longest_li1 0.5}]
    limit_misses $figures
} -result {a b}

test cases-check-6 {limits flag 201 nodes, 900.01 um and a 2.01 um li1 stub} -body {
    set figures [dict create \
        a {long 0 loads 1 nodes 201 segments 1 wire 10.0 longest_li1 0.5} \
        b {long 0 loads 1 nodes 10 segments 1 wire 900.01 longest_li1 0.5} \
        c {long 0 loads 1 nodes 10 segments 1 wire 10.0 longest_li1 2.01} \
        d {long 0 loads 1 nodes 10 segments 0 wire 10.0 longest_li1 0.5}]
    limit_misses $figures
} -result {a b c d}

test cases-check-7 {long limits pass 500 nodes, 2150 um and a 500 or 2000 um trunk, and flag one step past} -body {
    set base {long 1 loads 12 nodes 500 segments 1 wire 2150.0 trunk 500.0 layers {li1 met1 met2} longest_li1 2.0}
    set figures [dict create \
        a $base \
        b [dict replace $base trunk 2000.0 layers {li1 met1 met3}] \
        c [dict replace $base nodes 501] \
        d [dict replace $base wire 2150.01] \
        e [dict replace $base trunk 499.99] \
        f [dict replace $base trunk 2000.01] \
        g [dict replace $base layers {li1 met1 met2 met3}] \
        h [dict replace $base layers {li1 met1 met4}] \
        i [dict replace $base loads 13] \
        j [dict replace $base longest_li1 2.01]]
    limit_misses $figures
} -result {c d e f g h i j}

test cases-check-8 {2495.00 um in one segment is 500 nodes, 2495.01 um is 501} -body {
    set figures {}
    foreach length {2495.00 2495.01} {
        set figure [check_net [write_text [file join $scratch check8.net] [join [list \
            {# written by lib/cases.tcl from seed 1} $long_title {net check8} \
            {driver drv sky130_fd_sc_hd__sdlclkp_4 GCLK} "segment drv a met2 $length" \
            {load a lat1 sky130_fd_sc_hd__dlxtp_1 GATE}] \n]]]
        lappend figures [dict get $figure nodes] [dict get $figure long]
    }
    set figures
} -result {500 1 501 1}

foreach {name driver load message} {
    driver_cell {sky130_fd_sc_hd__dlclkp_1 GCLK} {sky130_fd_sc_hd__dfrtp_2 CLK} {*check9.net:3: driver sky130_fd_sc_hd__dlclkp_1 GCLK*}
    driver_pin {sky130_fd_sc_hd__sdlclkp_4 CLK} {sky130_fd_sc_hd__dfrtp_2 CLK} {*check9.net:3: driver sky130_fd_sc_hd__sdlclkp_4 CLK*}
    latch_clk {sky130_fd_sc_hd__dlclkp_2 GCLK} {sky130_fd_sc_hd__dlxtp_1 CLK} {*check9.net:5: load sky130_fd_sc_hd__dlxtp_1/CLK*}
    flop_gate {sky130_fd_sc_hd__dlclkp_2 GCLK} {sky130_fd_sc_hd__edfxtp_1 GATE} {*check9.net:5: load sky130_fd_sc_hd__edfxtp_1/GATE*}
    flop_data {sky130_fd_sc_hd__dlclkp_2 GCLK} {sky130_fd_sc_hd__sdfxtp_1 D} {*check9.net:5: load sky130_fd_sc_hd__sdfxtp_1/D*}
} {
    test cases-check-9-$name "a wrong driver or load pin is refused ($name)" -body {
        check_net [write_text [file join $scratch check9.net] [join [list \
            {# written by lib/cases.tcl from seed 1} {net check9} "driver drv $driver" \
            {segment drv a met1 1.00} "load a u1 $load"] \n]]
    } -returnCodes error -match glob -result $message
}

# Node a carries 1 fF behind 1 kohm, b and c are 2 kohm and 0.5 kohm further, with a pin
# of 2 fF on each: T_D(b) = 1 + 3 * 2 + 1 * 2 = 9 ps and T_D(c) = 1 + 1 * 2 + 1.5 * 2 = 6 ps.
test cases-check-10 {slowest T_D is the larger of two unequal pins, in either order} -body {
    set first [write_text [file join $scratch slow_first.net] [join {
        {net slow_first} {driver drv sky130_fd_sc_hd__dlclkp_2 GCLK}
        {resistor drv a 1000} {resistor a b 2000} {resistor a c 500} {capacitor a 1e-15}
        {load b ff1 sky130_fd_sc_hd__edfxtp_1 CLK} {load c lat2 sky130_fd_sc_hd__dlxtp_1 GATE}
    } \n]]
    set last [write_text [file join $scratch slow_last.net] [join {
        {net slow_last} {driver drv sky130_fd_sc_hd__dlclkp_2 GCLK}
        {resistor drv a 1000} {resistor a c 500} {resistor a b 2000} {capacitor a 1e-15}
        {load c lat2 sky130_fd_sc_hd__dlxtp_1 GATE} {load b ff1 sky130_fd_sc_hd__edfxtp_1 CLK}
    } \n]]
    lmap path [list $first $last] {
        lmap td [slowest_td $path {}] {format %.3f [expr {$td * 1e12}]}
    }
} -result {{9.000 9.000} {9.000 9.000}}

# A mesh of one loop, a triangle a-b-c fed at a: 5 um sides and a closing side of LENGTH,
# so 1985.00 um make 3 + 397 = 400 nodes and 1985.01 um make 401.
proc triangle {name title length} {
    write_text [file join $::scratch $name.net] [join [list \
        {# written by lib/cases.tcl from seed 1} $title "net $name" \
        {driver drv sky130_fd_sc_hd__dlclkp_2 GCLK} {segment drv a met2 5.00} {segment a b met2 5.00} \
        {segment b c met2 5.00} "segment c a met2 $length" {load b ff1 sky130_fd_sc_hd__dfrtp_2 CLK}] \n]
}

test cases-check-11 {a mesh line that names one loop passes a net of one loop} -body {
    set figure [check_net [triangle check11 "# mesh, ring fed at one point with stubs to the pins, 1 loop" 10.00]]
    list [dict get $figure mesh] [dict get $figure loops] [dict get $figure nodes]
} -result {ring 1 5}

test cases-check-12 {a mesh line that names more loops than the net closes is refused} -body {
    check_net [triangle check12 "# mesh, grid of met2 and met3 straps with met1 taps to the pins, 2 loops" 10.00]
} -returnCodes error -match glob -result {*check12.net: the branches close 1 of the 2 loops that the mesh line gives}

foreach {name title} {
    shape {# mesh, star of met1 spokes, 1 loop}
    zero {# mesh, H-tree quarter with one shorting strap, 0 loops}
    garbled {# mesh H-tree quarter with one shorting strap}
} {
    test cases-check-13-$name "a garbled mesh line is refused ($name)" -body {
        check_net [triangle check13 $title 10.00]
    } -returnCodes error -match glob -result {*check13.net:2: mesh line is not*}
}

test cases-check-14 {1985.00 um closing a mesh loop is 400 nodes and 1985.01 um is 401, as the reader counts} -body {
    set stand_in [dict create sky130_fd_sc_hd__dfrtp_2/CLK {rise 2e-15 fall 2e-15}]
    set result {}
    foreach length {1985.00 1985.01} {
        set path [triangle check14 "# mesh, ring fed at one point with stubs to the pins, 1 loop" $length]
        set tree [::irteb::rctree::read $path [::irteb::tech::load tt] $stand_in]
        lappend result [dict get [check_net $path] nodes] [llength [dict get $tree names]]
    }
    set result
} -result {400 400 401 401}

test cases-check-15 {mesh limits pass 400 nodes, 1500 um and 16 loads, and flag one step past} -body {
    set base {nodes 400 wire 1500.0 loads 16 segments 1 longest_li1 2.0 loops 1}
    set figures [dict create \
        a $base \
        b [dict replace $base loads 1] \
        c [dict replace $base nodes 401] \
        d [dict replace $base wire 1500.01] \
        e [dict replace $base loads 17] \
        f [dict replace $base loads 0] \
        g [dict replace $base longest_li1 2.01] \
        h [dict replace $base loops 0]]
    mesh_limit_misses $figures
} -result {c d e f g h}

# GENERATOR LIMITS

test cases-limit-1 {the generator takes a net at each limit and refuses one step past} -body {
    list [::irteb::cases::fits short 200 90000] [::irteb::cases::fits short 201 90000] \
        [::irteb::cases::fits short 200 90001] [::irteb::cases::fits long 500 215000] \
        [::irteb::cases::fits long 501 215000] [::irteb::cases::fits long 500 215001]
} -result {1 0 0 1 0 0}

# Net 1 of seed 1 is a short net and net 7 a long one. With a limit at a net's own nodes
# or wire the same net comes out; one node or 0.01 um less and its draw is refused, so
# another net within the limit comes out in its place.
foreach {name class index figure} {
    short_nodes short 1 nodes
    short_wire short 1 wire
    long_nodes long 7 nodes
    long_wire long 7 wire
} {
    test cases-limit-2-$name "a $class net one step past the $figure limit is drawn again" -setup {
        set saved $::irteb::cases::limits
    } -body {
        set file [format net_%02d.net $index]
        ::irteb::cases::generate 1 $index [file join $scratch limit_$name free] net
        set before [check_net [file join $scratch limit_$name free $file]]
        set value [dict get $before $figure]
        if {$figure eq "wire"} {
            set value [expr {round($value * 100)}]
        }
        set result [dict get $before long]
        foreach {folder limit} [list at $value under [expr {$value - 1}]] {
            dict set ::irteb::cases::limits $class $figure $limit
            ::irteb::cases::generate 1 $index [file join $scratch limit_$name $folder] net
            set after [check_net [file join $scratch limit_$name $folder $file]]
            set within [expr {($figure eq "wire" ? round([dict get $after wire] * 100) : [dict get $after nodes]) <= $limit}]
            set same [expr {[lrange [split [slurp [file join $scratch limit_$name free $file]] \n] 1 end]
                eq [lrange [split [slurp [file join $scratch limit_$name $folder $file]] \n] 1 end]}]
            lappend result $same $within
        }
        set result
    } -cleanup {
        set ::irteb::cases::limits $saved
    } -result [list [expr {$class eq "long"}] 1 1 0 1]
}

test cases-limit-3 {no long net within 100 nodes stops the generator on that net} -setup {
    set saved $::irteb::cases::limits
} -body {
    dict set ::irteb::cases::limits long nodes 100
    ::irteb::cases::generate 1 7 [file join $scratch limit_none] net
} -cleanup {
    set ::irteb::cases::limits $saved
} -returnCodes error -match glob -result {*net_07.net: no net within 100 nodes and 2150 um in 1000 draws}

test cases-mesh-limit-1 {the generator takes a mesh of 400 nodes and 1500 um and refuses one step past} -body {
    list [::irteb::cases::fits mesh 400 150000] [::irteb::cases::fits mesh 401 150000] \
        [::irteb::cases::fits mesh 400 150001]
} -result {1 0 0}

# Mesh 1 of seed 11 is seen_mesh_01, drawn as for limit-2 above.
foreach figure {nodes wire} {
    test cases-mesh-limit-2-$figure "a mesh one step past the $figure limit is drawn again" -setup {
        set saved $::irteb::cases::limits
    } -body {
        set folder [file join $scratch mesh_limit_$figure]
        ::irteb::cases::generate_meshes 11 1 [file join $folder free] net
        set before [check_net [file join $folder free net_mesh_01.net]]
        set value [dict get $before $figure]
        if {$figure eq "wire"} {
            set value [expr {round($value * 100)}]
        }
        set result {}
        foreach {name limit} [list at $value under [expr {$value - 1}]] {
            dict set ::irteb::cases::limits mesh $figure $limit
            ::irteb::cases::generate_meshes 11 1 [file join $folder $name] net
            set after [check_net [file join $folder $name net_mesh_01.net]]
            set within [expr {($figure eq "wire" ? round([dict get $after wire] * 100) : [dict get $after nodes]) <= $limit}]
            set same [expr {[lrange [split [slurp [file join $folder free net_mesh_01.net]] \n] 1 end]
                eq [lrange [split [slurp [file join $folder $name net_mesh_01.net]] \n] 1 end]}]
            lappend result $same $within [dict get $after mesh]
        }
        set result
    } -cleanup {
        set ::irteb::cases::limits $saved
    } -result {1 1 ring 0 1 ring}
}

test cases-mesh-limit-3 {no mesh within 50 nodes stops the generator on that mesh} -setup {
    set saved $::irteb::cases::limits
} -body {
    dict set ::irteb::cases::limits mesh nodes 50
    ::irteb::cases::generate_meshes 11 1 [file join $scratch mesh_limit_none] net
} -cleanup {
    set ::irteb::cases::limits $saved
} -returnCodes error -match glob -result {*net_mesh_01.net: no mesh within 50 nodes and 1500 um in 1000 draws}

# GENERATED SETS

set tech [::irteb::tech::load tt]

foreach set_name {seen unseen} {
    test cases-$set_name-1 "every $set_name net passes the line check" -body {
        llength [dict keys [set_figures $set_name]]
    } -result 16

    test cases-$set_name-2 "every $set_name net is within the load, node, wire and li1 limits" -body {
        limit_misses [set_figures $set_name]
    } -result {}

    test cases-$set_name-3 "at least four $set_name nets are separable at the root" -body {
        expr {[separable_count [set_figures $set_name]] >= 4}
    } -result 1

    test cases-$set_name-4 "$set_name nets use li1 to met4" -body {
        set_layers [set_figures $set_name]
    } -result {li1 met1 met2 met3 met4}

    test cases-$set_name-5 "$set_name set holds a single load, a load on an inner node and a net over 500 um" -body {
        set single 0
        set inner 0
        set long 0
        dict for {name figure} [set_figures $set_name] {
            incr single [expr {[dict get $figure loads] == 1}]
            incr inner [expr {[dict get $figure inner_loads] > 0}]
            incr long [expr {[dict get $figure wire] > 500.0}]
        }
        list [expr {$single > 0}] [expr {$inner > 0}] [expr {$long > 0}]
    } -result {1 1 1}

    test cases-$set_name-6 "every $set_name net is read and built at tt with the node count of the line check" -body {
        set misses {}
        set stand_in [dict create]
        foreach key $load_pins {
            dict set stand_in $key {rise 2e-15 fall 2e-15}
        }
        dict for {name figure} [set_figures $set_name] {
            set tree [::irteb::rctree::read [case_path $set_name $name] $tech $stand_in]
            if {[llength [dict get $tree names]] != [dict get $figure nodes]
                    || [llength [dict get $tree outputs]] != [dict get $figure loads]} {
                lappend misses $name
            }
        }
        set misses
    } -result {}

    test cases-$set_name-7 "$set_name set holds both clock gates and all four load pins" -body {
        set drivers {}
        set pins {}
        dict for {name figure} [set_figures $set_name] {
            lappend drivers [dict get $figure driver_cell]
            lappend pins {*}[dict get $figure load_pins]
        }
        list [lsort -unique $drivers] [lsort -unique $pins]
    } -result [list $driver_cells [lsort $load_pins]]

    test cases-$set_name-8 "most $set_name nets with two or more loads mix load pins" -body {
        set several 0
        set mixed 0
        dict for {name figure} [set_figures $set_name] {
            if {[dict get $figure loads] >= 2} {
                incr several
                incr mixed [expr {[llength [lsort -unique [dict get $figure load_pins]]] > 1}]
            }
        }
        expr {$several > 0 && 2 * $mixed > $several}
    } -result 1

    test cases-$set_name-9 "at least two $set_name nets are long, and exactly those are over 900 um" -body {
        set long {}
        set over {}
        dict for {name figure} [set_figures $set_name] {
            if {[dict get $figure long]} {
                lappend long $name
            }
            if {[dict get $figure wire] > 900.0} {
                lappend over $name
            }
        }
        list [expr {[llength $long] >= 2}] [expr {$long eq $over}]
    } -result {1 1}

    test cases-$set_name-10 "every long $set_name net reaches 10 ps at its slowest pin at tt" -body {
        set misses {}
        dict for {name figure} [set_figures $set_name] {
            if {[dict get $figure long]} {
                foreach td [slowest_td [case_path $set_name $name] $tech] edge {rise fall} {
                    if {!($td >= 10e-12)} {
                        lappend misses "$name $edge [format %.2f [expr {$td * 1e12}]] ps"
                    }
                }
            }
        }
        set misses
    } -result {}
}

# GENERATED MESHES

# The net file with every loop-closing statement the reader names opened at its far node.
# An opened segment keeps its wire, hanging from its first node, so only the loop goes.
proc open_loops {path tree} {
    set lines [split [slurp $path] \n]
    foreach link [dict get $tree links] {
        set number [lindex $link 3]
        set words [regexp -all -inline {\S+} [lindex $lines $number-1]]
        if {[lindex $words 0] eq "segment"} {
            lset lines $number-1 [join [lreplace $words 2 2 open_$number]]
        } else {
            lset lines $number-1 ""
        }
    }
    write_text [file join $::scratch open_[file tail $path]] [join $lines \n]
}

foreach set_name {seen unseen} {
    test cases-$set_name-mesh-1 "$set_name meshes pass the line check, one of each shape, with the loops of their shape" -body {
        set shapes {}
        dict for {name figure} [mesh_figures $set_name] {
            set loops [dict get $figure loops]
            lappend shapes [list [dict get $figure mesh] [expr {[dict get $figure mesh] eq "quarter" ? $loops == 1 : $loops >= 2}]]
        }
        lsort $shapes
    } -result {{grid 1} {quarter 1} {ring 1}}

    test cases-$set_name-mesh-2 "every $set_name mesh is within the mesh limits, with its pins on leaves" -body {
        set figures [mesh_figures $set_name]
        set inner [dict keys [dict filter $figures script {name figure} {expr {[dict get $figure inner_loads] > 0}}]]
        list [mesh_limit_misses $figures] $inner
    } -result {{} {}}

    test cases-$set_name-mesh-3 "$set_name meshes hold both clock gates and all four load pins" -body {
        set drivers {}
        set pins {}
        dict for {name figure} [mesh_figures $set_name] {
            lappend drivers [dict get $figure driver_cell]
            lappend pins {*}[dict get $figure load_pins]
        }
        list [lsort -unique $drivers] [lsort -unique $pins]
    } -result [list $driver_cells [lsort $load_pins]]

    test cases-$set_name-mesh-4 "every $set_name mesh is read at tt as a mesh with the nodes, pins and loops of the line check" -body {
        set misses {}
        set stand_in [dict create]
        foreach key $load_pins {
            dict set stand_in $key {rise 2e-15 fall 2e-15}
        }
        dict for {name figure} [mesh_figures $set_name] {
            set tree [::irteb::rctree::read [case_path $set_name $name] $tech $stand_in]
            if {![::irteb::rctree::mesh $tree] || [llength [dict get $tree names]] != [dict get $figure nodes]
                    || [llength [dict get $tree outputs]] != [dict get $figure loads]
                    || [llength [dict get $tree links]] != [dict get $figure loops]} {
                lappend misses $name
            }
        }
        set misses
    } -result {}

    test cases-$set_name-mesh-5 "the slowest pin of every $set_name mesh lies between 2 and 50 ps at tt" -body {
        set misses {}
        dict for {name figure} [mesh_figures $set_name] {
            foreach td [slowest_td [case_path $set_name $name] $tech] edge {rise fall} {
                if {!($td >= 2e-12 && $td <= 50e-12)} {
                    lappend misses "$name $edge [format %.2f [expr {$td * 1e12}]] ps"
                }
            }
        }
        set misses
    } -result {}

    # A loop of negligible resistance, or one that no load current passes, would leave every
    # T_D within rounding once it is opened.
    test cases-$set_name-mesh-6 "opening the loops of every $set_name mesh moves the T_D of a pin by 1% or more" -body {
        set misses {}
        set stand_in [dict create]
        foreach key $load_pins {
            dict set stand_in $key {rise 2e-15 fall 2e-15}
        }
        dict for {name figure} [mesh_figures $set_name] {
            set tree [::irteb::rctree::read [case_path $set_name $name] $tech $stand_in]
            set opened [::irteb::rctree::read [open_loops [case_path $set_name $name] $tree] $tech $stand_in]
            set moved 0.0
            foreach closed [::irteb::rctree::analyse $tree rise] open [::irteb::rctree::analyse $opened rise] {
                set moved [expr {max($moved, abs([dict get $open td] / [dict get $closed td] - 1))}]
            }
            if {[::irteb::rctree::mesh $opened] || $moved < 0.01} {
                lappend misses "$name [format %.2f [expr {100 * $moved}]] %"
            }
        }
        set misses
    } -result {}
}

# HAND CASES

test cases-hand-1 {Example 2.1 is a line of six 1 ohm resistors with 1/6 F at n1 to n6} -body {
    set figure [check_net [case_path hand example21.net] 0]
    set resistances [lsort -unique [lmap resistor [dict get $figure resistors] {lindex $resistor 2}]]
    set capacitances [lsort -unique [lmap lump [dict get $figure capacitors] {expr {[lindex $lump 1] == 1.0 / 6}}]]
    set nodes [lsort [lmap lump [dict get $figure capacitors] {lindex $lump 0}]]
    list [dict get $figure driver] [llength [dict get $figure resistors]] $resistances $capacitances $nodes \
        [dict get $figure outputs] [dict get $figure leaves] [dict get [dict get $figure depth] n6]
} -result {n0 6 1 1 {n1 n2 n3 n4 n5 n6} n3 n6 6}

test cases-hand-2 {single RC is 1 kohm into 10 fF at the output} -body {
    set figure [check_net [case_path hand single_rc.net] 0]
    list [dict get $figure resistors] [expr {[lindex [dict get $figure capacitors] 0 1] == 10e-15}] [dict get $figure outputs]
} -result {{{drv out 1000}} 1 out}

test cases-hand-3 {separable star has three unequal RC branches at the driver, each an output} -body {
    set figure [check_net [case_path hand separable_star.net] 0]
    set products [lmap resistor [dict get $figure resistors] lump [dict get $figure capacitors] {
        expr {[lindex $resistor 2] * [lindex $lump 1]}
    }]
    list [dict get $figure root_branches] [lsort [dict get $figure outputs]] [llength [lsort -unique -real $products]]
} -result {3 {a b c} 3}

test cases-hand-4 {met1 line has one load, at its only leaf} -body {
    set figure [check_net [case_path hand line_end_load.net] 0]
    list [dict get $figure layers] [dict get $figure segments] [dict get $figure load_nodes] [dict get $figure leaves] \
        [dict get $figure inner_loads] [dict get $figure root_branches]
} -result {met1 4 n4 n4 0 1}

file delete -force $scratch
cleanupTests
