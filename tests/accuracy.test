source [file join [file dirname [info script]] setup.tcl]

set scratch [file join [temporaryDirectory] accuracy]
file delete -force $scratch
file mkdir $scratch

# LIMIT
# 5% of 40 ps is 2 ps, where the two parts of the limit meet.

test accuracy-limit-1 {at a 40 ps wire delay an error of 2.01 ps misses and 2.00 ps meets the limit, early or late} -body {
    list [expr {[::irteb::real::excess 42.01e-12 40e-12] > 0}] [expr {[::irteb::real::excess 42.00e-12 40e-12] <= 0}] \
        [expr {[::irteb::real::excess 37.99e-12 40e-12] > 0}] [expr {[::irteb::real::excess 38.00e-12 40e-12] <= 0}] \
        [format %.6f [expr {[::irteb::real::excess 42.01e-12 40e-12] * 1e12}]]
} -result {1 1 1 1 0.010000}

test accuracy-limit-2 {above 40 ps the 5% part holds, below it the 2 ps part} -body {
    list [format %.3f [expr {[::irteb::real::limit 100e-12] * 1e12}]] [format %.3f [expr {[::irteb::real::limit 10e-12] * 1e12}]] \
        [expr {[::irteb::real::excess 105.01e-12 100e-12] > 0}] [expr {[::irteb::real::excess 104.99e-12 100e-12] <= 0}] \
        [expr {[::irteb::real::excess 12.01e-12 10e-12] > 0}] [expr {[::irteb::real::excess 11.99e-12 10e-12] <= 0}]
} -result {5.000 2.000 1 1 1 1}

# FIGURES

proc record {net wire stage} {
    dict create net $net input 1e-10 edge rise load 1 instance ff1 cell sky130_fd_sc_hd__dfrtp_2 pin CLK \
        typ_wire 0 real_wire 0 wire_excess $wire typ_stage 0 real_stage 0 stage_excess $stage
}

test accuracy-figures-1 {the largest excess of wire and stage is taken in both orders} -body {
    set records [list [record a -1e-12 -3e-12] [record b 0.5e-12 -0.2e-12] [record c -0.2e-12 0.7e-12]]
    set forward [::irteb::real::figures $records {}]
    set backward [::irteb::real::figures [lreverse $records] {}]
    lmap figures [list $forward $backward] {
        list [format %.3f [dict get $figures typ_excess_ps]] [format %.3f [dict get $figures stage_excess_ps]] \
            [dict keys [dict get $figures misses]]
    }
} -result {{0.500 0.700 {b c}} {0.500 0.700 {c b}}}

test accuracy-figures-2 {a listed net is left out of both rows, and a miss elsewhere is not} -body {
    set records [list [record a -1e-12 -1e-12] [record b 3e-12 4e-12] [record c 0.1e-12 -1e-12]]
    set figures [::irteb::real::figures $records {b}]
    list [format %.3f [dict get $figures typ_excess_ps]] [format %.3f [dict get $figures stage_excess_ps]] \
        [dict get $figures listed_passing] [dict keys [dict get $figures misses]]
} -result {0.100 -1.000 0 {b c}}

test accuracy-figures-3 {listed_passing counts one mended net of two listed ones} -body {
    set records [list [record a -1e-12 -1e-12] [record mended -0.5e-12 -0.1e-12] [record still 2e-12 -1e-12]]
    set figures [::irteb::real::figures $records {mended still}]
    list [dict get $figures listed_passing] [format %.3f [dict get $figures typ_excess_ps]]
} -result {1 -1.000}

test accuracy-figures-4 {a listed net that meets the wire limit but misses the stage limit is not mended} -body {
    set records [list [record a -1e-12 -1e-12] [record half -1e-12 0.01e-12]]
    dict get [::irteb::real::figures $records {half}] listed_passing
} -result 0

test accuracy-figures-5 {every net listed leaves the rows nothing to judge, which fails} -body {
    ::irteb::real::figures [list [record a 1e-12 1e-12]] {a}
} -returnCodes error -result {accuracy: every net with typ figures is listed, so the typ and stage rows have nothing to judge}

test accuracy-figures-6 {a listed net outside the sample fails} -body {
    ::irteb::real::figures [list [record a 1e-12 1e-12]] {gone}
} -returnCodes error -result {gone: listed, but not in the accuracy sample, so it can never be judged}

test accuracy-worst-1 {the worst error in ps and in percent, in both orders} -body {
    set small [dict merge [record a 0 0] {typ_wire 11e-12 real_wire 10e-12}]
    set large [dict merge [record b 0 0] {typ_wire 97e-12 real_wire 100e-12}]
    set result {}
    foreach records [list [list $small $large] [list $large $small]] {
        lassign [::irteb::real::worst $records wire ps] ps by_ps
        lassign [::irteb::real::worst $records wire pct] pct by_pct
        lappend result [format %.3f $ps] [dict get $by_ps net] [format %.3f $pct] [dict get $by_pct net]
    }
    set result
} -result {3.000 b 10.000 a 3.000 b 10.000 a}

# COMPARISON

proc typ_of {args} {
    set pins {}
    set load 0
    foreach {wire stage} $args {
        incr load
        dict set pins $load [dict create instance ff$load cell sky130_fd_sc_hd__dfrtp_2 pin CLK wire $wire stage $stage]
    }
    dict create n1 [dict create 1e-10 [dict create rise [dict create delay 1e-10 pins $pins] fall [dict create delay 1e-10 pins $pins]]]
}

proc real_of {args} {
    set pins {}
    set load 0
    foreach {wire stage} $args {
        incr load
        dict set pins $load [dict create instance ff$load wire $wire stage $stage]
    }
    dict create n1 [dict create inputs [dict create 1e-10 [dict create rise [dict create pins $pins] fall [dict create pins $pins]]]]
}

test accuracy-compare-1 {each pin's errors beyond the limit, typ against the real stage} -body {
    set records [::irteb::real::compare [typ_of 50e-12 150e-12 10e-12 110e-12] [real_of 52e-12 160e-12 13e-12 108e-12]]
    lmap record $records {
        list [dict get $record edge] [dict get $record instance] [format %.3f [expr {[dict get $record wire_excess] * 1e12}]] \
            [format %.3f [expr {[dict get $record stage_excess] * 1e12}]]
    }
} -result {{rise ff1 -0.600 2.000} {rise ff2 1.000 -3.400} {fall ff1 -0.600 2.000} {fall ff2 1.000 -3.400}}

test accuracy-compare-2 {a pin without its reference measurement fails} -body {
    ::irteb::real::compare [typ_of 50e-12 150e-12 10e-12 110e-12] [real_of 52e-12 160e-12]
} -returnCodes error -result {n1: load pins 1 2 of the typ figures differ from 1 of the real stage}

test accuracy-compare-3 {a garbled reference measurement fails} -body {
    ::irteb::real::compare [typ_of 50e-12 150e-12] [real_of 5x2e-12 160e-12]
} -returnCodes error -result {n1: load 1 rise: no real-stage wire delay}

test accuracy-compare-4 {a net without its reference measurement fails, and so does one without typ figures} -body {
    list [catch {::irteb::real::compare [typ_of 50e-12 150e-12] {}} first] $first \
        [catch {::irteb::real::compare {} [real_of 50e-12 150e-12]} second] $second
} -result {1 {n1: no real-stage measurement of this net} 1 {n1: a real-stage measurement without typ figures}}

test accuracy-compare-5 {a reference pin that is another instance fails} -body {
    set real [real_of 52e-12 160e-12]
    dict set real n1 inputs 1e-10 rise pins 1 instance lat9
    ::irteb::real::compare [typ_of 50e-12 150e-12] $real
} -returnCodes error -result {n1: load 1 is ff1 in the typ figures and lat9 in the real stage}

# HAND-WORKED STAGE DELAY
# One load pin behind 1 kohm with 8 fF of wire and 2 fF of pin is a single RC of 10 ps,
# where T_D = T_R = T_P and the single-pole estimate is exact. Through a saturating ramp of
# T = 10 ps the output is 1 - tau / T (exp((T - t) / tau) - exp(-t / tau)) after the ramp,
# and at t = T it is exp(-1) = 0.37, so the 50% crossing comes after the ramp at
# t = tau ln(2 tau / T (exp(T / tau) - 1)) = 10 ln(2 (e - 1)) = 12.34472 ps. Less the ramp's
# own 50% point at 5 ps, the wire delay is 7.34472 ps, and with a driver delay of 150 ps
# the typ stage delay is 157.34472 ps.

test accuracy-typ-1 {a typ stage delay worked by hand from a driver delay and a single-pole delay} -body {
    set path [file join $scratch real_rc.net]
    set channel [open $path w]
    puts $channel "net rc\ndriver drv sky130_fd_sc_hd__dlclkp_2 GCLK\nresistor drv a 1000\ncapacitor a 8e-15\nload a ff1 sky130_fd_sc_hd__dfrtp_2 CLK"
    close $channel
    set loadcaps {sky130_fd_sc_hd__dfrtp_2/CLK {rise {{5e-12 2e-15} {1e-9 2e-15}} fall {{5e-12 2e-15} {1e-9 2e-15}}}}
    set drive {rc {driver sky130_fd_sc_hd__dlclkp_2 inputs {8e-11 {rise {delay 150e-12 slew 6e-12 tsat 10e-12} fall {delay 140e-12 slew 6e-12 tsat 10e-12}}}}}
    set typ [::irteb::real::typ [::irteb::tech::load tt] $loadcaps [list $path] $drive]
    set rise [dict get $typ rc 8e-11 rise pins 1]
    set fall [dict get $typ rc 8e-11 fall pins 1]
    list [format %.5f [expr {[dict get $rise wire] * 1e12}]] [format %.5f [expr {[dict get $rise stage] * 1e12}]] \
        [format %.5f [expr {[dict get $fall stage] * 1e12}]] [dict get $rise instance]
} -result {7.34472 157.34472 147.34472 ff1}

test accuracy-typ-2 {a net that the drive stage did not measure fails} -body {
    ::irteb::real::typ [::irteb::tech::load tt] {} [list [case_path hand pin_edges.net]] {}
} -returnCodes error -match glob -result {*pin_edges.net: the drive stage has no figures for net pin_edges}

# PENDING LIST

proc pending_file {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts $channel $text
    close $channel
    return $path
}

test accuracy-listed-1 {nets listed for this corner are read, and other rows and corners left alone} -body {
    set path [pending_file pending "# open items\nunbuilt:sdf   not written yet\nnets:unseen_05/tt  typ wire 2.4 ps over at ff3\nnets:unseen_09/ss  stage 1.1 ps over\n\nnets:unseen_11/tt  wire 0.3 ps over"]
    list [::irteb::real::listed $path tt] [::irteb::real::listed $path ss] [::irteb::real::listed $path ff]
} -result {{unseen_05 unseen_11} unseen_09 {}}

foreach {name text pattern} {
    garbled {nets:unseen_05 over by 2 ps} {*garbled:1: "nets:unseen_05" is not nets:NAME/CORNER}
    bare {nets:unseen_05/tt} {*bare:1: nets:unseen_05/tt gives no measured error}
    twice "nets:unseen_05/tt 2 ps\nnets:unseen_05/tt 3 ps" {*twice:2: nets:unseen_05/tt is listed twice}
} {
    test accuracy-listed-$name "a $name row fails with its line" -body {
        ::irteb::real::listed [pending_file $name $text] tt
    } -returnCodes error -match glob -result $pattern
}

test accuracy-listed-missing {a missing pending file fails} -body {
    ::irteb::real::listed [file join $scratch no_such_pending] tt
} -returnCodes error -match glob -result {*no_such_pending: no pending file}

# REPORT

test accuracy-report-1 {the report names every pin, the worst of each net and the listed nets} -body {
    set records [::irteb::real::compare [typ_of 50e-12 150e-12 10e-12 110e-12] [real_of 52e-12 160e-12 13e-12 108e-12]]
    set real [real_of 52e-12 160e-12 13e-12 108e-12]
    foreach edge {rise fall} {
        foreach load {1 2} {
            dict set real n1 inputs 1e-10 $edge pins $load [dict merge [dict get $real n1 inputs 1e-10 $edge pins $load] \
                [dict create pin CLK original -1e-12 tightened [expr {$load == 2 ? 0.8e-12 : -0.5e-12}] outside 3 edge_tightened [expr {$load == 2 ? 0.3e-12 : -0.6e-12}] edge_level 0.45]]
        }
    }
    set figures [::irteb::real::figures $records {}]
    set path [::irteb::real::report [file join $scratch report.md] $records [dict create nets $real figures {real_escape_ps 0.8 real_escape_level_pct 99.5 real_escape_edge_ps -0.4 real_escape_edge_level_pct 30.0}] \
        [dict merge $figures {typ_excess_ps 0.0 stage_excess_ps 0.0}] {n1} "test"]
    set channel [open $path]
    set text [read $channel]
    close $channel
    set rows {}
    foreach line [split $text \n] {
        if {[string match "| n1 |*" $line]} {
            lappend rows $line
        }
    }
    set rows
} -result {{| n1 | 100.000 | rise | ff1/CLK | 50.000 | 52.000 | -2.000 | -3.85 | 150.000 | 160.000 | -10.000 | -6.25 |} {| n1 | 100.000 | rise | ff2/CLK | 10.000 | 13.000 | -3.000 | -23.08 | 110.000 | 108.000 | 2.000 | 1.85 |} {| n1 | 100.000 | fall | ff1/CLK | 50.000 | 52.000 | -2.000 | -3.85 | 150.000 | 160.000 | -10.000 | -6.25 |} {| n1 | 100.000 | fall | ff2/CLK | 10.000 | 13.000 | -3.000 | -23.08 | 110.000 | 108.000 | 2.000 | 1.85 |} {| n1 | 1.000 | 2.000 | yes |} {| n1 | ff2/CLK | -1.000 | 0.800 | 6 | 0.300 | 45.0 |} {| n1 | 1.000 | 2.000 |}}

# One pin whose escapes between the slew thresholds differ by edge, in both orders
proc edge_findings {rise fall} {
    set nets {}
    foreach edge {rise fall} values [list $rise $fall] {
        lassign $values distance level
        dict set nets n1 inputs 1e-10 $edge pins 1 [dict create instance ff1 pin CLK original 1e-12 tightened 2e-12 outside 4 \
            edge_tightened $distance edge_level $level]
    }
    lsearch -inline -all [::irteb::real::finding_lines $nets] "| n1 |*"
}

test accuracy-report-edge-1 {a pin's worst escape between the slew thresholds keeps its level, in both orders of the edges} -body {
    list [edge_findings {3e-12 0.25} {-1e-12 0.7}] [edge_findings {-1e-12 0.7} {3e-12 0.25}]
} -result {{{| n1 | ff1/CLK | 1.000 | 2.000 | 8 | 3.000 | 25.0 |}} {{| n1 | ff1/CLK | 1.000 | 2.000 | 8 | 3.000 | 25.0 |}}}

test accuracy-report-2 {a refused net is named with its reason, also when it is listed} -body {
    set records [::irteb::real::compare [typ_of 50e-12 150e-12] [real_of 52e-12 160e-12]]
    set real [real_of 52e-12 160e-12]
    foreach edge {rise fall} {
        dict set real n1 inputs 1e-10 $edge pins 1 [dict merge [dict get $real n1 inputs 1e-10 $edge pins 1] {pin CLK original -1e-12 tightened -1e-12 outside 0 edge_tightened -1e-12 edge_level 0.5}]
    }
    set path [::irteb::real::report [file join $scratch refused.md] $records [dict create nets $real figures {real_escape_ps -1.0 real_escape_level_pct 50.0 real_escape_edge_ps -1.0 real_escape_edge_level_pct 50.0}] \
        [::irteb::real::figures $records {}] {n9} "test" {n9 {n9: T_sat 4292 ps is outside the probe ramps}}]
    set channel [open $path]
    set text [read $channel]
    close $channel
    lsearch -all -inline [split $text \n] {| n9 |*}
} -result {{| n9 | n9: T_sat 4292 ps is outside the probe ramps |} {| n9 | refused | refused |}}

# CLOCK GATES AGAINST THE REAL STAGE
# Drive-stage and real-stage figures of nets n1 and n2 at one input ramp, DELAYS and SLEWS
# as {n1 drive, n1 real, n2 drive, n2 real}, the same on both edges
proc driver_pair {delays slews} {
    lassign $delays d1 r1 d2 r2
    lassign $slews s1 q1 s2 q2
    set drive {}
    set real {}
    foreach edge {rise fall} {
        dict set drive n1 inputs 1e-10 $edge [dict create delay $d1 slew $s1 tsat 1e-10]
        dict set drive n2 inputs 1e-10 $edge [dict create delay $d2 slew $s2 tsat 1e-10]
        dict set real n1 inputs 1e-10 $edge [dict create delay $r1 slew $q1 tsat 1e-10 pins {}]
        dict set real n2 inputs 1e-10 $edge [dict create delay $r2 slew $q2 tsat 1e-10 pins {}]
    }
    list $drive $real
}

test accuracy-driver-1 {a driver 22 ps slow and 15% fast, by hand: 172 - 150 ps and 85 / 100 ps} -body {
    lassign [driver_pair {172e-12 150e-12 100e-12 100e-12} {85e-12 100e-12 50e-12 50e-12}] drive real
    set records [::irteb::real::drivers $drive $real]
    lassign [::irteb::real::worst $records delay ps] - delay_record delay
    lassign [::irteb::real::worst $records slew pct] - slew_record slew
    list [llength $records] [format %.3f $delay] [dict get $delay_record net] [format %.3f $slew] [dict get $slew_record net]
} -result {4 22.000 n1 -15.000 n1}

test accuracy-driver-2 {unequal errors, the larger on the second net: its signed value is the worst, a negative one too} -body {
    lassign [driver_pair {101e-12 100e-12 97e-12 100e-12} {101e-12 100e-12 130e-12 100e-12}] drive real
    set records [::irteb::real::drivers $drive $real]
    lassign [::irteb::real::worst $records delay ps] - delay_record delay
    lassign [::irteb::real::worst $records slew pct] - slew_record slew
    list [format %.3f $delay] [dict get $delay_record net] [format %.3f $slew] [dict get $slew_record net]
} -result {-3.000 n2 30.000 n2}

test accuracy-driver-3 {unequal errors, the larger on the first net} -body {
    lassign [driver_pair {97e-12 100e-12 101e-12 100e-12} {130e-12 100e-12 101e-12 100e-12}] drive real
    set records [::irteb::real::drivers $drive $real]
    lassign [::irteb::real::worst $records delay ps] - delay_record delay
    lassign [::irteb::real::worst $records slew pct] - slew_record slew
    list [format %.3f $delay] [dict get $delay_record net] [format %.3f $slew] [dict get $slew_record net]
} -result {-3.000 n1 30.000 n1}

test accuracy-driver-4 {a real-stage net without drive-stage figures fails} -body {
    lassign [driver_pair {1e-10 1e-10 1e-10 1e-10} {1e-10 1e-10 1e-10 1e-10}] drive real
    ::irteb::real::drivers [dict remove $drive n2] $real
} -returnCodes error -result {n2: no drive-stage figures for this net of the real stage}

test accuracy-driver-5 {a missing real driver slew fails} -body {
    lassign [driver_pair {1e-10 1e-10 1e-10 1e-10} {1e-10 1e-10 1e-10 1e-10}] drive real
    dict unset real n1 inputs 1e-10 fall slew
    ::irteb::real::drivers $drive $real
} -returnCodes error -result {n1: no positive real driver slew at input ramp 100.000 ps, fall}

test accuracy-driver-6 {a garbled drive-stage delay fails} -body {
    lassign [driver_pair {1e-10 1e-10 1e-10 1e-10} {1e-10 1e-10 1e-10 1e-10}] drive real
    dict set drive n1 inputs 1e-10 rise delay 12ps
    ::irteb::real::drivers $drive $real
} -returnCodes error -result {n1: no positive typ driver delay at input ramp 100.000 ps, rise}

test accuracy-driver-7 {no records to take a worst of fails} -body {
    ::irteb::real::worst {} slew pct
} -returnCodes error -result {accuracy: no record to take the worst slew error of}

test accuracy-driver-8 {the report gives each net, ramp and edge with both delays and slews} -body {
    lassign [driver_pair {172e-12 150e-12 100e-12 100e-12} {85e-12 100e-12 50e-12 50e-12}] drive real
    set lines [::irteb::real::report_lines {} [dict create nets {} figures {real_escape_ps -1.0 real_escape_level_pct 50.0 real_escape_edge_ps -1.0 real_escape_edge_level_pct 50.0}] \
        {typ_excess_ps 0.0 stage_excess_ps 0.0 listed_passing 0} {} {} [::irteb::real::drivers $drive $real]]
    lsearch -all -inline $lines {| n1 |*}
} -result {{| n1 | 100.000 | rise | 172.000 | 150.000 | 22.000 | 85.000 | 100.000 | -15.00 |} {| n1 | 100.000 | fall | 172.000 | 150.000 | 22.000 | 85.000 | 100.000 | -15.00 |}}

file delete -force $scratch
cleanupTests
