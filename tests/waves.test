source [file join [file dirname [info script]] setup.tcl]

set scratch [file join [temporaryDirectory] waves]
file delete -force $scratch
file mkdir $scratch

proc scratch_file {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# GOOD FILE
test waves-1.1 {an ngspice wrdata file gives time and both vectors} -body {
    dict keys [::irteb::waves::read [case_path waves ramp_rc.txt]]
} -result {time v(in) v(out)}

test waves-1.2 {every column holds every row} -body {
    set waves [::irteb::waves::read [case_path waves ramp_rc.txt]]
    lmap name {time v(in) v(out)} {llength [dict get $waves $name]}
} -result {23 23 23}

test waves-1.3 {values are read as numbers, first and last rows} -body {
    set waves [::irteb::waves::read [case_path waves ramp_rc.txt]]
    list [lindex [dict get $waves time] 1] [lindex [dict get $waves v(in)] 1] \
        [lindex [dict get $waves time] end] [lindex [dict get $waves v(out)] end]
} -result {4e-15 0.0002 4e-11 0.942851121}

test waves-1.4 {a leading zero is decimal, not octal} -body {
    set path [scratch_file octal.txt " time v(a)\n 010 012\n"]
    dict get [::irteb::waves::read $path] v(a)
} -result 12.0

# GARBLED FILES
test waves-2.1 {a short row fails with its line} -body {
    ::irteb::waves::read [case_path waves short_row.txt]
} -returnCodes error -match glob -result {*short_row.txt:6: 2 values where the header names 3}

test waves-2.2 {a letter in a number fails with its line} -body {
    ::irteb::waves::read [case_path waves not_number.txt]
} -returnCodes error -match glob -result {*not_number.txt:7: *}

test waves-2.3 {a malformed number of number characters fails} -body {
    ::irteb::waves::read [scratch_file points.txt " time v(a)\n 0 1.2.3\n"]
} -returnCodes error -match glob -result {*points.txt:2: "1.2.3" in column v(a) is not a number}

test waves-2.4 {nan is refused} -body {
    ::irteb::waves::read [scratch_file nan.txt " time v(a)\n 0 nan\n"]
} -returnCodes error -match glob -result {*nan.txt:2: *}

test waves-2.5 {a file without the vector names fails} -body {
    ::irteb::waves::read [scratch_file nonames.txt " 0 1\n 1 2\n"]
} -returnCodes error -match glob -result {*nonames.txt:1: first column is "0", not time*}

test waves-2.6 {a header without rows fails} -body {
    ::irteb::waves::read [scratch_file norows.txt " time v(a)\n"]
} -returnCodes error -match glob -result {*norows.txt: no samples}

test waves-2.7 {an empty file fails} -body {
    ::irteb::waves::read [scratch_file empty.txt ""]
} -returnCodes error -match glob -result {*empty.txt: empty waveform file}

test waves-2.8 {a missing file fails} -body {
    ::irteb::waves::read [file join $scratch absent.txt]
} -returnCodes error -match glob -result {*absent.txt: no such waveform file}

test waves-2.9 {time alone is no waveform} -body {
    ::irteb::waves::read [scratch_file timeonly.txt " time\n 0\n"]
} -returnCodes error -match glob -result {*timeonly.txt:1: no vector after time}

test waves-2.10 {a column named twice fails} -body {
    ::irteb::waves::read [scratch_file twice.txt " time v(a) v(a)\n 0 1 2\n"]
} -returnCodes error -match glob -result {*twice.txt:1: column v(a) is named twice}

# WHOLE-FILE PASS
# A clean file is read in one pass and anything else row by row; both must give the
# same numbers and the same messages.
test waves-3.1 {every value of a clean file equals its own text read as a number} -body {
    set path [case_path waves ramp_rc.txt]
    set waves [::irteb::waves::read $path]
    set channel [open $path]
    set rows [lrange [split [string trim [read $channel]] \n] 1 end]
    close $channel
    set differ 0
    set index 0
    foreach row $rows {
        foreach name {time v(in) v(out)} text $row {
            if {[lindex [dict get $waves $name] $index] != double($text)} {
                incr differ
            }
        }
        incr index
    }
    list $index $differ
} -result {23 0}

test waves-3.2 {two numbers run together in one value fail with its line} -body {
    ::irteb::waves::read [scratch_file joined.txt " time v(a)\n 0 1\n 1 1-2\n"]
} -returnCodes error -match glob -result {*joined.txt:3: "1-2" in column v(a) is not a number}

test waves-3.3 {a row of one value that reads as two numbers fails with its line} -body {
    ::irteb::waves::read [scratch_file one.txt " time v(a)\n 0 1\n 1-2\n"]
} -returnCodes error -match glob -result {*one.txt:3: 1 values where the header names 2}

test waves-3.4 {a row with one value too many fails with its line} -body {
    ::irteb::waves::read [scratch_file long.txt " time v(a)\n 0 1\n 1 2 3\n"]
} -returnCodes error -match glob -result {*long.txt:3: 3 values where the header names 2}

test waves-3.5 {a value with an exponent and no digits fails with its line} -body {
    ::irteb::waves::read [scratch_file exponent.txt " time v(a)\n 0 1\n 1 2e\n"]
} -returnCodes error -match glob -result {*exponent.txt:3: "2e" in column v(a) is not a number}

test waves-3.6 {blank rows are passed over, and files of two widths read in turn keep their own columns} -body {
    set two [::irteb::waves::read [scratch_file two.txt " time v(a)\n 0 1\n\n 1 2\n"]]
    set three [::irteb::waves::read [scratch_file three.txt " time v(a) v(b)\n 0 1 2\n 1 3 4\n"]]
    list [dict get $two v(a)] [dict get $three v(b)] [dict get [::irteb::waves::read [file join $scratch two.txt]] time]
} -result {{1.0 2.0} {2.0 4.0} {0.0 1.0}}

file delete -force $scratch
cleanupTests
