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

# BINARY RAWFILE
# A header as ngspice writes it, with the line at each given index replaced or, for "-",
# left out
proc header_lines {args} {
    set lines {{Title: * rc} {Date: Mon Dec 21 07:02:59  2026} {Plotname: Transient Analysis} {Flags: real}
        {No. Variables: 2} {No. Points: 2} Variables: "\t0\ttime\ttime" "\t1\tv(a)\tvoltage" Binary:}
    foreach {index line} $args {
        if {$line eq "-"} {
            set lines [lreplace $lines $index $index]
        } else {
            lset lines $index $line
        }
    }
    return $lines
}

# A rawfile of the header lines and the doubles of each point; "-" gives no doubles
proc raw_file {name {lines {}} {values {0.0 0.0 1e-12 0.5}}} {
    if {![llength $lines]} {
        set lines [header_lines]
    }
    if {$values eq "-"} {
        set values {}
    }
    set path [file join $::scratch $name]
    set channel [open $path wb]
    puts -nonewline $channel "[join $lines \n]\n[binary format q* $values]"
    close $channel
    return $path
}

set rc_raw_deck {* rc written as text and as a binary rawfile
V1 in 0 PWL(0 0 10p 0 60p 1)
R1 in out 1k
C1 out 0 10f
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
tran 1p 200p
wrdata out.txt v(in) v(out)
set filetype=binary
write out.raw v(in) v(out)
.endc
.end
}

test waves-4.1 {an ngspice rawfile reads back as its own wrdata text, every printed digit} -body {
    set folders [::irteb::spice::run [file join $scratch raw_run] [list [dict create name rc deck $rc_raw_deck outputs {out.txt out.raw}]]]
    set folder [dict get $folders rc]
    set binary [::irteb::waves::read_raw [file join $folder out.raw]]
    set channel [open [file join $folder out.txt]]
    set rows [lrange [split [string trim [read $channel]] \n] 1 end]
    close $channel
    set differ 0
    set index 0
    foreach row $rows {
        foreach name {time v(in) v(out)} text $row {
            if {[format %.12e [lindex [dict get $binary $name] $index]] ne $text} {
                incr differ
            }
        }
        incr index
    }
    list [dict keys $binary] [expr {$index == [llength [dict get $binary time]]}] [expr {$index > 100}] $differ
} -result {{time v(in) v(out)} 1 1 0}

test waves-4.2 {a hand rawfile gives its values exactly} -body {
    ::irteb::waves::read_raw [raw_file good.raw]
} -result {time {0.0 1e-12} v(a) {0.0 0.5}}

test waves-4.3 {a missing rawfile fails} -body {
    ::irteb::waves::read_raw [file join $scratch absent.raw]
} -returnCodes error -match glob -result {*absent.raw: no such rawfile}

test waves-4.4 {an empty rawfile fails} -body {
    ::irteb::waves::read_raw [scratch_file empty.raw ""]
} -returnCodes error -match glob -result {*empty.raw: empty rawfile}

test waves-4.5 {each field that the reader needs fails by name when missing, at the Variables line} -body {
    set messages {}
    foreach index {0 1 2 3 4 5} {
        catch {::irteb::waves::read_raw [raw_file field$index.raw [header_lines $index -]]} message
        lappend messages [string range $message [string length $scratch] end]
    }
    join $messages \n
} -result {/field0.raw:6: no Title: field before Variables:
/field1.raw:6: no Date: field before Variables:
/field2.raw:6: no Plotname: field before Variables:
/field3.raw:6: no Flags: field before Variables:
/field4.raw:6: no No. Variables: field before Variables:
/field5.raw:6: no No. Points: field before Variables:}

test waves-4.6 {a header that ends before Variables or before Binary fails} -body {
    set messages {}
    catch {::irteb::waves::read_raw [raw_file novariables.raw [lrange [header_lines] 0 5] {-}]} message
    lappend messages [string range $message [string length $scratch] end]
    catch {::irteb::waves::read_raw [raw_file nobinary.raw [lrange [header_lines] 0 8] {-}]} message
    lappend messages [string range $message [string length $scratch] end]
    catch {::irteb::waves::read_raw [raw_file shortlist.raw [lrange [header_lines] 0 7] {-}]} message
    lappend messages [string range $message [string length $scratch] end]
    join $messages \n
} -result {/novariables.raw: no Variables: field
/nobinary.raw: no Binary: line
/shortlist.raw: 1 of 2 variables before the end}

test waves-4.7 {complex data fails with its line} -body {
    ::irteb::waves::read_raw [raw_file complex.raw [header_lines 3 {Flags: complex}]]
} -returnCodes error -match glob -result {*complex.raw:4: flags "complex", not real}

test waves-4.8 {a truncated rawfile fails with its count} -body {
    ::irteb::waves::read_raw [raw_file short.raw {} {0.0 0.0 1e-12}]
} -returnCodes error -match glob -result {*short.raw:6: 2 points of 2 variables need 32 bytes after Binary:, the file holds 24}

test waves-4.9 {a rawfile with a point too many fails with its count} -body {
    ::irteb::waves::read_raw [raw_file long.raw {} {0.0 0.0 1e-12 0.5 2e-12 1.0}]
} -returnCodes error -match glob -result {*long.raw:6: 2 points of 2 variables need 32 bytes after Binary:, the file holds 48}

test waves-4.10 {a byte past the doubles fails} -body {
    set path [raw_file byte.raw]
    set channel [open $path ab]
    puts -nonewline $channel x
    close $channel
    ::irteb::waves::read_raw $path
} -returnCodes error -match glob -result {*byte.raw:6: * the file holds 33}

test waves-4.11 {a variable list that does not start with time fails with its line} -body {
    ::irteb::waves::read_raw [raw_file notime.raw [header_lines 7 "\t0\tv(b)\tvoltage"]]
} -returnCodes error -match glob -result {*notime.raw:8: first variable is "v(b)", not time}

test waves-4.12 {a variable named twice fails with its line} -body {
    ::irteb::waves::read_raw [raw_file twice.raw [header_lines 7 "\t0\ttime\ttime" 8 "\t1\ttime\tvoltage"]]
} -returnCodes error -match glob -result {*twice.raw:9: variable time is named twice}

test waves-4.13 {NaN and both infinities fail naming the vector and point} -body {
    set messages {}
    foreach value {NaN Inf -Inf} {
        catch {::irteb::waves::read_raw [raw_file bad$value.raw {} [list 0.0 0.0 1e-12 $value]]} message
        lappend messages [string range $message [string length $scratch] end]
    }
    join $messages \n
} -result {/badNaN.raw: v(a) at point 1 is NaN
/badInf.raw: v(a) at point 1 is Inf
/bad-Inf.raw: v(a) at point 1 is -Inf}

test waves-4.14 {a non-finite time fails too} -body {
    ::irteb::waves::read_raw [raw_file badtime.raw {} {0.0 0.0 NaN 0.5}]
} -returnCodes error -match glob -result {*badtime.raw: time at point 1 is NaN}

test waves-4.15 {a wrdata text file is not a rawfile} -body {
    ::irteb::waves::read_raw [case_path waves ramp_rc.txt]
} -returnCodes error -match glob -result {*ramp_rc.txt:1: "*" is not a header field}

test waves-4.16 {a count that is not a number fails with its line} -body {
    ::irteb::waves::read_raw [raw_file count.raw [header_lines 5 {No. Points: 2x}]]
} -returnCodes error -match glob -result {*count.raw:6: No. Points "2x" is not a positive count}

file delete -force $scratch
cleanupTests
