source [file join [file dirname [info script]] setup.tcl]

set scratch [file join [temporaryDirectory] limits]
file delete -force $scratch
file mkdir $scratch

proc limits_file {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# CORNER MARKS

test limits-1 {the locked limits mark ss and ff unlike the kit, and not tt} -body {
    lmap corner {tt ss ff} {expr {[::irteb::limits::unlike_kit $corner] ne ""}}
} -result {0 1 1}

test limits-2 {a mark is read with its reason, keys before the name included} -body {
    set path [limits_file marks.toml "kind = \"models\"\n\[\[corner\]\]\nprocess = \"ss\"\nname = \"ss\"\nunlike_kit = \"slower \\\"tables\\\"\" # note\n\n\[\[corner\]\]\nname = \"tt\"\nvdd = 1.80\n\[models\]\nno_liberty = \"x\"\n"]
    list [::irteb::limits::unlike_kit ss $path] [::irteb::limits::unlike_kit tt $path] \
        [dict get [::irteb::limits::corners $path] ss process]
} -result {{slower "tables"} {} ss}

test limits-3 {a corner that the limits do not name stops} -body {
    ::irteb::limits::unlike_kit nokit
} -returnCodes error -match glob -result "*irteb.limits.toml: no corner nokit among tt, ss, ff"

test limits-4 {a missing limits file stops} -body {
    ::irteb::limits::unlike_kit tt [file join $scratch none.toml]
} -returnCodes error -match glob -result "*none.toml: no such limits file"

test limits-5 {a garbled line inside a corner stops with its line} -body {
    ::irteb::limits::unlike_kit tt [limits_file garbled.toml "\[\[corner\]\]\nname = \"tt\"\nunlike_kit = slower\n"]
} -returnCodes error -match glob -result "*garbled.toml:3: not a key of a corner: unlike_kit = slower"

test limits-6 {a corner without a name stops with the line of its table} -body {
    ::irteb::limits::unlike_kit tt [limits_file nameless.toml "\[\[corner\]\]\nname = \"tt\"\n\[\[corner\]\]\nvdd = 1.6\n"]
} -returnCodes error -match glob -result "*nameless.toml:3: a \\\[\\\[corner\\\]\\\] table without a name"

test limits-7 {a mark without a reason stops} -body {
    ::irteb::limits::unlike_kit ss [limits_file empty.toml "\[\[corner\]\]\nname = \"ss\"\nunlike_kit = \" \"\n"]
} -returnCodes error -match glob -result "*empty.toml: corner ss gives unlike_kit without a reason"

test limits-8 {a corner named twice stops} -body {
    ::irteb::limits::corners [limits_file twice.toml "\[\[corner\]\]\nname = \"tt\"\n\[\[corner\]\]\nname = \"tt\"\n"]
} -returnCodes error -match glob -result "*twice.toml:4: corner tt is given twice"

file delete -force $scratch
cleanupTests
