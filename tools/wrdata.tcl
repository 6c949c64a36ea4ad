# wrdata: a reader of the wave files that ngspice's wrdata writes, shared by the measurements
# Usage, formats and what it refuses: doc/tools.md, section "wrdata".

package require Tcl 8.6
package provide wrdata 1.0

namespace eval wrdata {
    # A plain finite number as wrdata prints it (no nan, no inf).
    variable numre {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    # Open readers, by handle: path, channel, vector names, scan format, last line read, rows
    # read, last time.
    variable path
    variable chan
    variable names
    variable fmt
    variable line
    variable rows
    variable tprev
    variable serial 0
}

proc wrdata::fail {msg} {
    return -code error -errorcode {WRDATA FAIL} $msg
}

# The vectors, for messages: "v(a), v(b) .. v(z)", or with prefix "time " and sep "",
# "time v(a) time v(b) .. time v(z)".
proc wrdata::describe {names {prefix ""} {sep ","}} {
    set v [lmap x $names {string cat $prefix "v($x)"}]
    if {[llength $v] > 3} {
        return "[lindex $v 0]$sep [lindex $v 1] .. [lindex $v end]"
    }
    return [join $v "$sep "]
}

# Opens FILE, the waves of VECTORS (their names) in that order. Returns a handle.
proc wrdata::openwaves {file vectors} {
    variable path
    variable chan
    variable names
    variable fmt
    variable line
    variable rows
    variable tprev
    variable serial
    if {$file eq ""} {
        fail "no waves file given"
    }
    if {![file isfile $file] || ![file readable $file]} {
        fail "waves file not found or not readable: $file"
    }
    if {![llength $vectors]} {
        fail "internal: no vector names for $file"
    }
    set h wrdata[incr serial]
    set path($h) $file
    set names($h) $vectors
    # 2N numbers and nothing after them; scan reads them as C does, and the character class in
    # nextrow keeps out inf and nan, which scan would take.
    set fmt($h) "[string repeat {%g } [expr {2 * [llength $vectors]}]]%s"
    set line($h) 0
    set rows($h) 0
    set tprev($h) ""
    set chan($h) [open $file r]
    return $h
}

proc wrdata::closewaves {h} {
    variable path
    variable chan
    variable names
    variable fmt
    variable line
    variable rows
    variable tprev
    if {[info exists chan($h)]} {
        close $chan($h)
    }
    foreach a {path chan names fmt line rows tprev} {
        unset -nocomplain ${a}($h)
    }
}

# The line number of the last row that nextrow returned (at the end: the file's last line).
proc wrdata::lineno {h} {
    variable line
    return $line($h)
}

# The names line of "set wr_vecnames": time, then each vector, in order.
proc wrdata::checknames {path n names fields} {
    set want "'[describe $names {time } {}]'"
    foreach {tname vname} $fields wanted $names {
        set v [string tolower $vname]
        regsub {^v\((.*)\)$} $v {\1} v
        regsub {^.*\.} $v {} v
        regsub {^.*\.} [string tolower $wanted] {} w
        if {[string tolower $tname] ne "time" || $v ne $w} {
            fail "$path line $n: the names must read $want; found '$tname $vname' where 'time v($wanted)' belongs"
        }
    }
}

# Reads the next time point into rowVar: {t v1 .. vN}. Returns 1, or 0 at the end of the file.
proc wrdata::nextrow {h rowVar} {
    variable path
    variable chan
    variable names
    variable fmt
    variable line
    variable rows
    variable tprev
    variable numre
    upvar 1 $rowVar row
    set file $path($h)
    set ncol [expr {2 * [llength $names($h)]}]
    while {[gets $chan($h) text] >= 0} {
        set n [incr line($h)]
        if {[string trim $text] eq ""} {
            continue
        }
        set vals [scan $text $fmt($h)]
        if {[regexp {[^-0-9eE.+ \t\r]} $text] || [lsearch -exact $vals {}] != $ncol ||
                [llength $text] != $ncol} {
            set fields [regexp -all -inline {\S+} $text]
            if {$rows($h) == 0 && $n == 1 && [string tolower [lindex $fields 0]] eq "time" &&
                    [llength $fields] == $ncol} {
                checknames $file $n $names($h) $fields
                continue
            }
            if {[llength $fields] != $ncol} {
                fail "$file line $n: [llength $fields] columns; $ncol expected (time and value of [describe $names($h)])"
            }
            set i 0
            foreach x $fields {
                if {![regexp "^${numre}\$" $x]} {
                    fail "$file line $n column [expr {$i + 1}]: '$x' is not a number"
                }
                incr i
            }
            fail "$file line $n: unparsable line"
        }
        set t [lindex $vals 0]
        set row [list $t]
        set i 0
        foreach {tv v} [lrange $vals 0 end-1] {
            if {$tv != $t} {
                fail "$file line $n: the time columns disagree ([lindex $text 0] in column 1, [lindex $text $i] in column [expr {$i + 1}])"
            }
            lappend row $v
            incr i 2
        }
        set tp $tprev($h)
        if {$tp ne "" && $t < $tp} {
            fail "$file line $n: time goes back ($t s after $tp s); one transient a file"
        }
        set tprev($h) $t
        incr rows($h)
        return 1
    }
    if {!$rows($h)} {
        fail "$file holds no time point"
    }
    return 0
}
