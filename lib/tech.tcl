namespace eval ::irteb::tech {
    variable library sky130_fd_sc_hd
    variable routing {li1 met1 met2 met3 met4 met5}
    variable cuts {mcon via via2 via3 via4}

    # CORNERS
    # Supply and temperature are read from each corner's Liberty header.
    variable corners {
        tt {process tt lef nom liberty tt_025C_1v80}
        ss {process ss lef max liberty ss_100C_1v60}
        ff {process ff lef min liberty ff_n40C_1v95}
    }

    variable time_scale {fs 1e-15 ps 1e-12 ns 1e-9 us 1e-6 ms 1e-3 s 1.0}
    variable cap_scale {ff 1e-15 pf 1e-12}

    # LIBERTY HEADER KEYS
    variable header_keys {
        input_threshold_pct_rise input_rise
        input_threshold_pct_fall input_fall
        output_threshold_pct_rise output_rise
        output_threshold_pct_fall output_fall
        slew_lower_threshold_pct_rise slew_lower_rise
        slew_lower_threshold_pct_fall slew_lower_fall
        slew_upper_threshold_pct_rise slew_upper_rise
        slew_upper_threshold_pct_fall slew_upper_fall
        slew_derate_from_library slew_derate
        nom_voltage voltage
        nom_temperature temperature
        time_unit time_unit
    }
}

proc ::irteb::tech::fail {where message} {
    return -code error -errorcode {IRTEB TECH} "$where: $message"
}

# Decimal numbers only, because expr reads 0x10 as hex and 012 as octal.
proc ::irteb::tech::number {text where what} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {
        fail $where "$what is not a number: \"$text\""
    }
    return [scan $text %g]
}

proc ::irteb::tech::kit_root {{kit sky130A}} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        fail $kit "PDK_ROOT is not set"
    }
    set root [file join $::env(PDK_ROOT) $kit]
    if {![file isdirectory $root]} {
        fail $root "no such kit folder"
    }
    return $root
}

proc ::irteb::tech::corner {name {kit sky130A}} {
    variable corners
    variable library
    if {![dict exists $corners $name]} {
        fail $name "unknown corner, expected one of [join [dict keys $corners] {, }]"
    }
    set root [file join [kit_root $kit] libs.ref $library]
    set lef [file join $root techlef ${library}__[dict get $corners $name lef].tlef]
    set liberty [file join $root lib ${library}__[dict get $corners $name liberty].lib]
    foreach path [list $lef $liberty] {
        if {![file isfile $path]} {
            fail $path "no such file for corner $name"
        }
    }
    set header [read_liberty_header $liberty]
    return [dict create name $name process [dict get $corners $name process] \
        vdd [dict get $header voltage] temp [dict get $header temperature] \
        lef [file normalize $lef] liberty [file normalize $liberty]]
}

# LEF
proc ::irteb::tech::lef_tokens {path} {
    if {![file isfile $path]} {
        fail $path "no such file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set tokens {}
    set number 0
    foreach line [split $text \n] {
        incr number
        foreach token [regexp -all -inline {"[^"]*"|"[^"]*$|#.*$|;|[^\s;"#]+} $line] {
            if {[string index $token 0] eq "#"} {
                break
            }
            if {[string index $token 0] eq "\"" && ([string length $token] < 2 || [string index $token end] ne "\"")} {
                fail $path:$number "unterminated string"
            }
            lappend tokens [list $number $token]
        }
    }
    return $tokens
}

# One statement runs to its semicolon; returns {line words next}.
proc ::irteb::tech::lef_statement {path tokens index} {
    set start [lindex $tokens $index 0]
    set words {}
    for {} {$index < [llength $tokens]} {incr index} {
        lassign [lindex $tokens $index] line token
        if {$token eq ";"} {
            return [list $start $words [expr {$index + 1}]]
        }
        if {$token eq "END"} {
            fail $path:$start "statement has no closing semicolon before END on line $line"
        }
        lappend words $token
    }
    fail $path:$start "statement has no closing semicolon"
}

proc ::irteb::tech::read_lef {path} {
    set tokens [lef_tokens $path]
    set units {}
    set layers {}
    set index 0

    # BLOCKS
    while {$index < [llength $tokens]} {
        lassign [lef_block_start $path $tokens $index] line word name index
        if {$word eq ""} {
            continue
        }
        if {$word eq "END"} {
            break
        }
        lassign [lef_block_statements $path $tokens $index $line $word $name] statements index
        switch -- $word {
            UNITS {
                set units [lef_units $path $statements]
            }
            LAYER {
                if {[dict exists $layers $name]} {
                    fail $path:$line "layer $name is defined twice"
                }
                dict set layers $name [lef_layer $path $name $statements]
            }
        }
    }

    set farads [lef_farads $path $units]
    return [dict create layers [lef_routing $path $layers $farads] cuts [lef_cuts $path $layers]]
}

# Opens a block or steps over a lone statement; returns {line word name next}.
# The word is empty after a lone statement and END at END LIBRARY.
proc ::irteb::tech::lef_block_start {path tokens index} {
    lassign [lindex $tokens $index] line word
    switch -- $word {
        UNITS - PROPERTYDEFINITIONS {
            return [list $line $word $word [expr {$index + 1}]]
        }
        LAYER - SITE - VIA - VIARULE {
            set name [lindex $tokens $index+1 1]
            if {$name eq "" || $name eq ";"} {
                fail $path:$line "$word has no name"
            }
            set index [expr {$index + 2}]
            if {$word ne "LAYER"} {
                while {$index < [llength $tokens] && [lindex $tokens $index 0] == $line} {
                    incr index
                }
            }
            return [list $line $word $name $index]
        }
        END {
            if {[lindex $tokens $index+1 1] eq "LIBRARY"} {
                return [list $line END LIBRARY $index]
            }
            fail $path:$line "END [lindex $tokens $index+1 1] closes no block"
        }
    }
    lassign [lef_statement $path $tokens $index] - - index
    return [list $line {} {} $index]
}

# Statements of a block up to END NAME; returns {statements next}.
proc ::irteb::tech::lef_block_statements {path tokens index line word name} {
    set statements {}
    while {$index < [llength $tokens]} {
        if {[lindex $tokens $index 1] eq "END"} {
            if {[lindex $tokens $index+1 1] ne $name} {
                fail $path:$line "$word $name has no END $name, found END [lindex $tokens $index+1 1] on line [lindex $tokens $index 0]"
            }
            return [list $statements [expr {$index + 2}]]
        }
        lassign [lef_statement $path $tokens $index] start words index
        lappend statements [list $start $words]
    }
    fail $path:$line "$word $name has no END $name"
}

proc ::irteb::tech::lef_units {path statements} {
    set units {}
    foreach statement $statements {
        lassign $statement line words
        set kind [lindex $words 0]
        if {[dict exists $units $kind]} {
            fail $path:$line "UNITS gives $kind twice"
        }
        dict set units $kind [list $line [lrange $words 1 end]]
    }
    return $units
}

proc ::irteb::tech::lef_layer {path name statements} {
    set layer {}
    foreach statement $statements {
        lassign $statement line words
        set key [lindex $words 0]
        set value [lindex $words 1]
        set size 2
        switch -- $key {
            TYPE {
                dict set layer TYPE $value
                continue
            }
            WIDTH - EDGECAPACITANCE {}
            CAPACITANCE {
                if {$value ne "CPERSQDIST"} {
                    fail $path:$line "layer $name: CAPACITANCE $value is not supported"
                }
                set key CPERSQDIST
                set value [lindex $words 2]
                set size 3
            }
            RESISTANCE {
                if {$value eq "RPERSQ"} {
                    set key RPERSQ
                    set value [lindex $words 2]
                    set size 3
                }
            }
            default continue
        }
        if {[llength $words] != $size} {
            fail $path:$line "layer $name: \"[join $words]\" is not understood"
        }
        if {[dict exists $layer $key]} {
            fail $path:$line "layer $name gives $key twice"
        }
        set figure [number $value $path:$line "layer $name $key"]
        if {$figure <= 0} {
            fail $path:$line "layer $name $key must be positive, got $value"
        }
        dict set layer $key $figure
    }
    return $layer
}

proc ::irteb::tech::needed_layer {path layers name type} {
    if {![dict exists $layers $name]} {
        fail $path "no LAYER $name"
    }
    set layer [dict get $layers $name]
    if {![dict exists $layer TYPE] || [dict get $layer TYPE] ne $type} {
        fail $path "layer $name is not of TYPE $type"
    }
    return $layer
}

# Farads per LEF capacitance unit. Only PICOFARADS 1 and OHMS 1 are accepted.
proc ::irteb::tech::lef_farads {path units} {
    foreach {kind unit} {CAPACITANCE PICOFARADS RESISTANCE OHMS} {
        if {![dict exists $units $kind]} {
            fail $path "UNITS gives no $kind, expected $kind $unit 1"
        }
        lassign [dict get $units $kind] line words
        if {[lindex $words 0] ne $unit || [llength $words] != 2
                || [number [lindex $words 1] $path:$line "$kind factor"] != 1.0} {
            fail $path:$line "UNITS $kind is \"[join $words]\", expected $unit 1"
        }
    }
    return 1e-12
}

# Wire figures of each routing layer, with capacitance in farads.
proc ::irteb::tech::lef_routing {path layers farads} {
    variable routing
    set result {}
    foreach name $routing {
        set layer [needed_layer $path $layers $name ROUTING]
        foreach key {WIDTH RPERSQ CPERSQDIST EDGECAPACITANCE} {
            if {![dict exists $layer $key]} {
                fail $path "layer $name has no $key"
            }
        }
        set width [dict get $layer WIDTH]
        set rpersq [dict get $layer RPERSQ]
        set cpersqdist [dict get $layer CPERSQDIST]
        set edgecap [dict get $layer EDGECAPACITANCE]
        dict set result $name [dict create width $width rpersq $rpersq \
            cpersqdist [expr {$cpersqdist * $farads}] edgecap [expr {$edgecap * $farads}] \
            r_per_um [expr {$rpersq / $width}] \
            c_per_um [expr {($cpersqdist * $width + 2.0 * $edgecap) * $farads}]]
    }
    return $result
}

# Resistance of a single cut of each via layer.
proc ::irteb::tech::lef_cuts {path layers} {
    variable cuts
    set result {}
    foreach name $cuts {
        set layer [needed_layer $path $layers $name CUT]
        if {![dict exists $layer RESISTANCE]} {
            fail $path "cut $name has no RESISTANCE"
        }
        dict set result $name [dict create resistance [dict get $layer RESISTANCE]]
    }
    return $result
}

# LIBERTY HEADER
proc ::irteb::tech::read_liberty_header {path} {
    if {![file isfile $path]} {
        fail $path "no such file"
    }
    set found [liberty_attributes $path]
    lassign [liberty_values $path $found] header lines
    check_header $path $header $lines
    return $header
}

# Attributes of the library group up to its first cell; returns a dict of
# attribute to {line value}.
proc ::irteb::tech::liberty_attributes {path} {
    set found {}
    set depth 0
    set comment 0
    set number 0
    set ended 0
    set channel [open $path r]
    try {
        while {[gets $channel line] >= 0} {
            incr number
            lassign [liberty_uncomment $line $comment] line comment
            if {[regexp {^\s*cell\s*\(} $line]} {
                set ended 1
                break
            }
            if {$depth == 0 && [string trim $line] ne ""} {
                if {![regexp {^\s*library\s*\(} $line]} {
                    fail $path:$number "expected the library group, found \"[string trim $line]\""
                }
            }
            if {$depth == 1} {
                set found [liberty_attribute $path $number $line $found]
            }
            regsub -all {"[^"]*"} $line {} bare
            incr depth [expr {[regexp -all \{ $bare] - [regexp -all \} $bare]}]
        }
    } finally {
        close $channel
    }
    if {!$ended} {
        fail $path "no cell group, so the library header has no end"
    }
    return $found
}

# One line without its comments; returns {text open}, where open is 1 while
# a comment runs on into the next line.
proc ::irteb::tech::liberty_uncomment {line comment} {
    if {$comment} {
        set close [string first */ $line]
        if {$close < 0} {
            return {{} 1}
        }
        set line [string range $line $close+2 end]
    }
    regsub -all {/\*.*?\*/} $line {} line
    set open [string first /* $line]
    if {$open >= 0} {
        return [list [string range $line 0 $open-1] 1]
    }
    return [list $line 0]
}

# Adds a header attribute given on the line to the found dict and returns it.
proc ::irteb::tech::liberty_attribute {path number line found} {
    variable header_keys
    if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*:(.*)$} $line -> key value]
            && [dict exists $header_keys $key]} {
        set value [string trim [string trimright [string trim $value] {;}]]
        set value [string trim $value \"]
    } elseif {[regexp {^\s*capacitive_load_unit\s*\((.*)\)\s*;?\s*$} $line -> value]} {
        set key capacitive_load_unit
    } else {
        return $found
    }
    if {[dict exists $found $key]} {
        fail $path:$number "$key is given twice"
    }
    dict set found $key [list $number $value]
    return $found
}

# Thresholds and units of the header, in percent and SI units, with the line
# of each; returns {header lines}.
proc ::irteb::tech::liberty_values {path found} {
    variable header_keys
    variable time_scale
    variable cap_scale
    set header {}
    set lines {}
    dict for {key name} $header_keys {
        if {![dict exists $found $key]} {
            fail $path "no $key in the library header"
        }
        lassign [dict get $found $key] line value
        if {$key eq "time_unit"} {
            if {![regexp {^([0-9.]+)\s*([a-z]+)$} $value -> factor unit] || ![dict exists $time_scale $unit]} {
                fail $path:$line "time_unit \"$value\" is not understood"
            }
            set value [expr {[number $factor $path:$line time_unit] * [dict get $time_scale $unit]}]
        } else {
            set value [number $value $path:$line $key]
        }
        dict set header $name $value
        dict set lines $name $line
    }
    if {![dict exists $found capacitive_load_unit]} {
        fail $path "no capacitive_load_unit in the library header"
    }
    lassign [dict get $found capacitive_load_unit] line value
    dict set lines cap_unit $line
    if {![regexp {^\s*([^,\s]+)\s*,\s*"?([A-Za-z]+)"?\s*$} $value -> factor unit]
            || ![dict exists $cap_scale [string tolower $unit]]} {
        fail $path:$line "capacitive_load_unit($value) is not understood"
    }
    dict set header cap_unit [expr {[number $factor $path:$line capacitive_load_unit] \
        * [dict get $cap_scale [string tolower $unit]]}]
    return [list $header $lines]
}

# Fails on a threshold outside 0 to 100 %, a lower slew threshold that is not
# under the upper one, or a derate, supply or unit that is not positive.
proc ::irteb::tech::check_header {path header lines} {
    foreach name {input_rise input_fall output_rise output_fall
            slew_lower_rise slew_lower_fall slew_upper_rise slew_upper_fall} {
        set value [dict get $header $name]
        if {$value <= 0 || $value >= 100} {
            fail $path:[dict get $lines $name] "threshold $name is $value %, outside 0 to 100 %"
        }
    }
    foreach edge {rise fall} {
        if {[dict get $header slew_lower_$edge] >= [dict get $header slew_upper_$edge]} {
            fail $path:[dict get $lines slew_upper_$edge] "slew_upper_threshold_pct_$edge is not above the lower threshold"
        }
    }
    foreach name {slew_derate voltage time_unit cap_unit} {
        if {[dict get $header $name] <= 0} {
            fail $path:[dict get $lines $name] "$name must be positive"
        }
    }
}

# TECHNOLOGY OF A CORNER
proc ::irteb::tech::load {name {kit sky130A}} {
    set corner [corner $name $kit]
    set lef [read_lef [dict get $corner lef]]
    return [dict create corner $corner layers [dict get $lef layers] cuts [dict get $lef cuts] \
        thresholds [read_liberty_header [dict get $corner liberty]]]
}

proc ::irteb::tech::source_of {tech} {
    if {[dict exists $tech corner lef]} {
        return [dict get $tech corner lef]
    }
    return tech
}

proc ::irteb::tech::wire {tech layer length {width {}}} {
    if {![dict exists $tech layers $layer]} {
        fail [source_of $tech] "no routing layer $layer"
    }
    set data [dict get $tech layers $layer]
    if {![string is double -strict $length] || $length <= 0} {
        fail [source_of $tech] "wire length on $layer must be a positive number of um, got \"$length\""
    }
    if {$width eq ""} {
        return [list [expr {[dict get $data r_per_um] * $length}] [expr {[dict get $data c_per_um] * $length}]]
    }
    if {![string is double -strict $width] || $width < [dict get $data width]} {
        fail [source_of $tech] "wire width \"$width\" on $layer is under the layer's minimum of [dict get $data width] um"
    }
    set resistance [expr {[dict get $data rpersq] * $length / $width}]
    set capacitance [expr {([dict get $data cpersqdist] * $width + 2.0 * [dict get $data edgecap]) * $length}]
    return [list $resistance $capacitance]
}

proc ::irteb::tech::via {tech cut {count 1}} {
    if {![dict exists $tech cuts $cut]} {
        fail [source_of $tech] "no cut $cut"
    }
    if {![string is integer -strict $count] || $count < 1} {
        fail [source_of $tech] "via count on $cut must be a positive integer, got \"$count\""
    }
    return [expr {[dict get $tech cuts $cut resistance] / double($count)}]
}
