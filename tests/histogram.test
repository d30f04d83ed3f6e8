source [file join [file dirname [info script]] setup.tcl]

set scratch [file join [temporaryDirectory] histogram]
file delete -force $scratch
file mkdir $scratch

# A record whose every method gives the same wire delay ESTIMATE (ps) against REAL (ps)
proc record {estimate real {sta 1}} {
    set bounds {}
    foreach method {elmore single min_original max_original min max} {
        dict set bounds $method [expr {$estimate * 1e-12}]
    }
    set record [dict create net n input 1e-10 edge rise instance ff1 pin CLK real_wire [expr {$real * 1e-12}] bounds $bounds]
    if {$sta} {
        dict set record sta_wire [expr {$estimate * 1e-12}]
    }
    return $record
}

# BINS

test histogram-bins-1 {a value on an edge goes to the bin above it, one just under to the bin below} -body {
    set counts [::irteb::histogram::counts {0.2 0.19999 -20 -20.0001 20 19.9999} ps]
    set labels [::irteb::histogram::labels ps]
    lmap label $labels count $counts {expr {$count ? "$label:$count" : [continue]}}
} -result {{below -20:1} {-20 to -10:1} {0 to 0.2:1} {0.2 to 0.5:1} {10 to 20:1} {20 and above:1}}

test histogram-bins-2 {percent bins have their own fixed edges} -body {
    set counts [::irteb::histogram::counts {-100 99.99 100 -0.5} pct]
    lmap label [::irteb::histogram::labels pct] count $counts {expr {$count ? "$label:$count" : [continue]}}
} -result {{-100 to -50:1} {-1 to 0:1} {50 to 100:1} {100 and above:1}}

# Five errors counted by hand, none near an edge: -0.25 ps lies in -0.5 to -0.2, 0.125 twice
# in 0 to 0.2, 0.6 in 0.5 to 1 and 25 in 20 and above; every other bin is empty. Against a
# real delay of 8 ps the same errors are -3.125% (-5 to -2), 1.5625% twice (1 to 2), 7.5%
# (5 to 10) and 312.5% (100 and above).
test histogram-hand-1 {one histogram worked by hand from five errors, in ps and in percent} -body {
    set records [lmap error {-0.25 0.125 0.125 0.6 25} {record [expr {8 + $error}] 8}]
    set result {}
    foreach unit {ps pct} {
        set counts [::irteb::histogram::counts [::irteb::histogram::errors $records single $unit] $unit]
        lappend result [lmap label [::irteb::histogram::labels $unit] count $counts {expr {$count ? "$label:$count" : [continue]}}]
    }
    set result
} -result {{{-0.5 to -0.2:1} {0 to 0.2:2} {0.5 to 1:1} {20 and above:1}} {{-5 to -2:1} {1 to 2:2} {5 to 10:1} {100 and above:1}}}

test histogram-empty-1 {a method with no figure fails rather than draw an empty histogram} -body {
    set without [list [record 10.1 10 0]]
    list [catch {::irteb::histogram::errors $without sta ps} first] $first \
        [catch {::irteb::histogram::errors {} single ps} second] $second \
        [catch {::irteb::histogram::lines $without} third] $third
} -result {1 {n: no OpenSTA wire delay} 1 {single: no wire delay to take a histogram of} 1 {n: no OpenSTA wire delay}}

test histogram-counts-1 {a value that is no number fails} -body {
    ::irteb::histogram::counts {0.1 x} ps
} -returnCodes error -result {histogram: "x" is not a number}

# SUMMARY

test histogram-worst-1 {the worst signed error and the median are the same in both orders} -body {
    set values {1.0 -3.0 2.0 0.5}
    list [::irteb::histogram::worst $values] [::irteb::histogram::worst [lreverse $values]] \
        [::irteb::histogram::median $values] [::irteb::histogram::median [lreverse $values]] \
        [::irteb::histogram::median {4.0 1.0 2.0}]
} -result {-3.0 -3.0 0.75 0.75 2.0}

test histogram-wrong-1 {a lower bound above the real delay and an upper bound below it are each counted} -body {
    set record [record 10 10]
    dict set record bounds min 10.5e-12
    dict set record bounds max_original 9.5e-12
    dict set record bounds max 10.2e-12
    ::irteb::histogram::wrong_side [list $record [record 10 10]]
} -result {min_original 0 max_original 1 min 1 max 0}

test histogram-lines-1 {the report holds a table a unit with a column a method, and the summary} -body {
    set lines [::irteb::histogram::lines [list [record 10.1 10] [record 9.8 10]]]
    list [lindex $lines 2] [lsearch -inline $lines {| 0 to 0.2 |*}] [lsearch -inline $lines {| OpenSTA |*}]
} -result {{| Error (ps) | Elmore | single-pole (typ) | original lower bound | original upper bound | tightened lower bound | tightened upper bound | OpenSTA |} {| 0 to 0.2 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |} {| OpenSTA | -0.050 | -0.200 | -0.50 | -2.00 | - |}}

test histogram-plots-1 {gnuplot draws one PNG a method and unit} -body {
    set paths [::irteb::histogram::plots [file join $::scratch plots] [list [record 10.1 10] [record 9.8 10]] tt]
    list [llength $paths] [llength [lmap path $paths {expr {[file size $path] > 1000 ? 1 : [continue]}}]] \
        [glob -nocomplain -directory [file join $::scratch plots] *.dat]
} -result {14 14 {}}

# ERROR FILE

test histogram-file-1 {the error file reads back to the same histograms, and a garbled line fails with its line} -body {
    set records [list [record 10.1 10] [record 9.8 10]]
    set path [file join $::scratch errors.txt]
    ::irteb::histogram::write_errors $path $records test
    set same [expr {[::irteb::histogram::lines [::irteb::histogram::read_errors $path]] eq [::irteb::histogram::lines $records]}]
    set channel [open $path a]
    puts $channel "n 1e-10 rise ff1/CLK 1e-11 x 1 1 1 1 1 1"
    close $channel
    list $same [catch {::irteb::histogram::read_errors $path} message] [regexp {errors\.txt:5: "x" is not a number} $message]
} -result {1 1 1}

# THE COMMITTED COPY
# reports/tt holds the default study's histograms and the error file that they count.

test histogram-reports-1 {the committed histograms of the default study are counted again from its committed error file} -body {
    set folder [file join $::root reports tt]
    set committed [split [string trimright [::irteb::spice::read_file [file join $folder histograms.md]] \n] \n]
    set again [::irteb::histogram::lines [::irteb::histogram::read_errors [file join $folder errors.txt]]]
    # the committed file has a header of 4 lines before the tables and the plot list after them
    set tables [lrange $committed 4 end-2]
    expr {$tables eq [lrange $again 0 end-1]}
} -result 1

file delete -force $scratch
cleanupTests
