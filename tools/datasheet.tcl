#!/usr/bin/env tclsh
# datasheet.tcl: the datasheet's tables and plot data, read from a finished `signoff run` of
# signoff/otptrim.toml (its spec folder: values.csv and each run's folder).
#
#   tclsh tools/datasheet.tcl table SPECDIR ROWS       markdown table, min/typ/max by row
#   tclsh tools/datasheet.tcl samples SPECDIR BENCH FIGURE...   CSV: corner,sample,FIGURE...
#   tclsh tools/datasheet.tcl cycles WAVES T0 TCK N [SCALE]   CSV: cycle,t_ns,mean
#   tclsh tools/datasheet.tcl fill DOC SPECDIR ROWS RUN   the table into DOC, between its lines
#       "<!-- BEGIN table" and "<!-- END table -->", with a line naming RUN
#
# table: ROWS is a file of lines "ROW | label | source" ('#' comments), or "BENCH.FIGURE | label |
# source | unit" for a figure that a bench prints but no row judges: its values are the last
# "FIGURE = number" line in the logs of each run folder SPECDIR/BENCH/* (one a corner, or one a
# sample), and a folder without one fails. For each ROW, values.csv
# gives one value a corner (nominal rows) or two (mismatch rows: mean - 3 sigma and mean + 3 sigma,
# "CORNER, 3sigma of N samples"), or one a sample ("CORNER sample K"). min is the least value,
# max the greatest, typ the value at tt (nominal), the mean of the two tt 3-sigma bounds, or the
# mean of the tt samples. A row that is missing, a line of values.csv that does not parse, or a
# row with values in two units fails.
# cycles: WAVES is ngspice wrdata output of one signal (lines "time value"); prints the mean of
# the signal over each of N clock cycles from T0 (seconds; TCK the period), trapezoidal, times
# SCALE (default 1). A line that is not two numbers, times that do not rise, or waves that do not
# cover the N cycles fail.
# samples: reads FIGURE = number from the log files of SPECDIR/BENCH/CORNER_sample_K/*.log, one
# CSV line a sample; a sample folder without one of the figures fails.
package require Tcl 8.6
package require csv

namespace eval datasheet {}

proc datasheet::fail {msg} {
    puts stderr "datasheet: $msg"
    exit 1
}

proc datasheet::readfile {path} {
    if {![file readable $path]} { fail "cannot read $path" }
    set f [open $path r]
    set text [read $f]
    close $f
    return $text
}

# values.csv -> dict ROW -> list of {where value unit}
proc datasheet::values {specdir} {
    set path [file join $specdir values.csv]
    set lines [split [string trimright [readfile $path] \n] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        fail "$path: the header is not row,where,value,unit,netlist"
    }
    set out [dict create]
    set n 1
    foreach line [lrange $lines 1 end] {
        incr n
        if {![csv::iscomplete $line]} { fail "$path line $n: an unfinished quote" }
        set fields [csv::split $line]
        if {[llength $fields] != 5} { fail "$path line $n: [llength $fields] fields, not 5" }
        lassign $fields row where value unit
        if {![string is double -strict $value]} { fail "$path line $n: value '$value' is no number" }
        dict lappend out $row [list $where $value $unit]
    }
    return $out
}

proc datasheet::fmt {x} {
    set a [expr {abs($x)}]
    if {$a == 0} { return 0 }
    if {$a >= 100} { return [format %.1f $x] }
    if {$a >= 10} { return [format %.2f $x] }
    if {$a >= 0.01} { return [format %.3f $x] }
    return [format %.2e $x]
}

# min, typ and max of one row's values (see the header).
proc datasheet::mintypmax {row entries} {
    set all {}
    set tt {}
    set units {}
    foreach e $entries {
        lassign $e where value unit
        lappend all $value
        if {$unit ni $units} { lappend units $unit }
        set corner [lindex [split [string map {, " "} $where] " "] 0]
        if {$corner eq "tt"} { lappend tt $value }
    }
    if {[llength $units] != 1} { fail "row $row: values in [llength $units] units ($units)" }
    if {[llength $tt] == 0} { fail "row $row: no value at tt" }
    set sum 0.0
    foreach v $tt { set sum [expr {$sum + $v}] }
    return [list [tcl::mathfunc::min {*}$all] [expr {$sum / [llength $tt]}] \
                [tcl::mathfunc::max {*}$all] [lindex $units 0] [llength $entries]]
}

# A printed figure's values: {where value unit} for each run folder of the bench.
proc datasheet::printed {specdir bench figure unit} {
    set dirs [lsort -dictionary [glob -nocomplain -type d [file join $specdir $bench *]]]
    if {[llength $dirs] == 0} { fail "no run folders under [file join $specdir $bench]" }
    set out {}
    foreach d $dirs {
        set value ""
        foreach log [lsort [glob -nocomplain -type f [file join $d *.log]]] {
            foreach line [split [readfile $log] \n] {
                if {[regexp {^\s*([A-Za-z0-9_]+)\s*=\s*(\S+)\s*$} $line -> name v]
                    && $name eq $figure && [string is double -strict $v]} {
                    set value $v
                }
            }
        }
        if {$value eq ""} { fail "$d: no '$figure = number' in its logs" }
        set where [string map {_sample_ " sample "} [file tail $d]]
        lappend out [list $where $value $unit]
    }
    return $out
}

proc datasheet::table {specdir rowsfile} {
    set vals [values $specdir]
    set out {}
    lappend out "| Figure | Min | Typ | Max | Unit | Source |"
    lappend out "|---|---|---|---|---|---|"
    set n 0
    foreach line [split [readfile $rowsfile] \n] {
        incr n
        set line [string trim [regsub {#.*$} $line ""]]
        if {$line eq ""} continue
        set parts [lmap p [split $line |] {string trim $p}]
        if {[regexp {^([A-Za-z0-9_]+)\.([A-Za-z0-9_]+)$} [lindex $parts 0] -> bench figure]} {
            if {[llength $parts] != 4 || [lindex $parts 3] eq ""} {
                fail "$rowsfile line $n: not 'BENCH.FIGURE | label | source | unit'"
            }
            lassign $parts row label source unit
            set entries [printed $specdir $bench $figure $unit]
        } else {
            if {[llength $parts] != 3} { fail "$rowsfile line $n: not 'ROW | label | source'" }
            lassign $parts row label source
            if {![dict exists $vals $row]} { fail "row $row is not in $specdir/values.csv" }
            set entries [dict get $vals $row]
        }
        lassign [mintypmax $row $entries] lo typ hi unit
        lappend out "| $label | [fmt $lo] | [fmt $typ] | [fmt $hi] | $unit | $source |"
    }
    return [join $out \n]
}

proc datasheet::cycles {path t0 tck n scale} {
    foreach {name v} [list T0 $t0 TCK $tck N $n SCALE $scale] {
        if {![string is double -strict $v]} { fail "$name '$v' is no number" }
    }
    if {$tck <= 0 || $n < 1 || $n != int($n)} { fail "TCK must be positive and N a whole number >= 1" }
    set ts {}
    set vs {}
    set k 0
    foreach line [split [readfile $path] \n] {
        incr k
        set line [string trim $line]
        if {$line eq ""} continue
        if {[llength $line] != 2 || ![string is double -strict [lindex $line 0]]
            || ![string is double -strict [lindex $line 1]]} {
            fail "$path line $k: not 'time value'"
        }
        lassign $line t v
        if {[llength $ts] && $t < [lindex $ts end]} { fail "$path line $k: time goes back" }
        lappend ts $t
        lappend vs $v
    }
    set tend [expr {$t0 + $n * $tck}]
    if {[llength $ts] < 2 || [lindex $ts 0] > $t0 || [lindex $ts end] < $tend} {
        fail "$path: the waves do not cover $t0 to $tend s"
    }
    # Integral of the linear interpolation over [a, b].
    set out [list "cycle,t_ns,mean"]
    for {set c 0} {$c < $n} {incr c} {
        set a [expr {$t0 + $c * $tck}]
        set b [expr {$a + $tck}]
        set sum 0.0
        for {set i 1} {$i < [llength $ts]} {incr i} {
            set t1 [lindex $ts [expr {$i - 1}]]
            set t2 [lindex $ts $i]
            if {$t2 <= $a || $t1 >= $b || $t2 == $t1} continue
            set v1 [lindex $vs [expr {$i - 1}]]
            set v2 [lindex $vs $i]
            set lo [expr {max($t1, $a)}]
            set hi [expr {min($t2, $b)}]
            set vlo [expr {$v1 + ($v2 - $v1) * ($lo - $t1) / ($t2 - $t1)}]
            set vhi [expr {$v1 + ($v2 - $v1) * ($hi - $t1) / ($t2 - $t1)}]
            set sum [expr {$sum + 0.5 * ($vlo + $vhi) * ($hi - $lo)}]
        }
        lappend out [format "%d,%.3f,%.6g" $c [expr {$a * 1e9}] [expr {$scale * $sum / $tck}]]
    }
    return [join $out \n]
}

proc datasheet::fill {doc specdir rowsfile run} {
    set text [readfile $doc]
    set re {(<!-- BEGIN table[^\n]*-->\n).*?(<!-- END table -->)}
    if {![regexp $re $text]} { fail "$doc: no '<!-- BEGIN table ... -->' ... '<!-- END table -->' lines" }
    set body "[table $specdir $rowsfile]\n\nFrom $run.\n"
    regsub $re $text "\\1[string map {\\ \\\\ & \\&} $body]\\2" text
    set f [open $doc w]
    puts -nonewline $f $text
    close $f
}

proc datasheet::samples {specdir bench figures} {
    set dirs [lsort -dictionary [glob -nocomplain -type d [file join $specdir $bench *_sample_*]]]
    if {[llength $dirs] == 0} { fail "no sample folders under [file join $specdir $bench]" }
    puts "corner,sample,[join $figures ,]"
    foreach d $dirs {
        if {![regexp {^([a-z]+)_sample_([0-9]+)$} [file tail $d] -> corner k]} {
            fail "$d: not CORNER_sample_K"
        }
        set found [dict create]
        foreach log [lsort [glob -nocomplain -type f [file join $d *.log]]] {
            foreach line [split [readfile $log] \n] {
                if {[regexp {^\s*([A-Za-z0-9_]+)\s*=\s*(\S+)\s*$} $line -> name value]
                    && $name in $figures && [string is double -strict $value]} {
                    dict set found $name $value
                }
            }
        }
        set row [list $corner $k]
        foreach fig $figures {
            if {![dict exists $found $fig]} { fail "$d: no '$fig = number' in its logs" }
            lappend row [dict get $found $fig]
        }
        puts [join $row ,]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set usage "usage: tclsh tools/datasheet.tcl table SPECDIR ROWS | samples SPECDIR BENCH FIGURE... | cycles WAVES T0 TCK N \[SCALE\] | fill DOC SPECDIR ROWS RUN"
    switch -- [lindex $argv 0] {
        table {
            if {[llength $argv] != 3} { datasheet::fail $usage }
            puts [datasheet::table [lindex $argv 1] [lindex $argv 2]]
        }
        cycles {
            if {[llength $argv] ni {5 6}} { datasheet::fail $usage }
            lassign [lrange $argv 1 end] waves t0 tck n scale
            if {$scale eq ""} { set scale 1 }
            puts [datasheet::cycles $waves $t0 $tck $n $scale]
        }
        fill {
            if {[llength $argv] != 5} { datasheet::fail $usage }
            datasheet::fill {*}[lrange $argv 1 end]
        }
        samples {
            if {[llength $argv] < 4} { datasheet::fail $usage }
            datasheet::samples [lindex $argv 1] [lindex $argv 2] [lrange $argv 3 end]
        }
        default { datasheet::fail $usage }
    }
}
