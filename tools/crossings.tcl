# crossings: signoff's verdicts at the crossings of the ranges, as a record.
# Usage, formats and what it refuses: doc/tools.md, section "crossings".

package require Tcl 8.6

namespace eval crossings {
    # The benches simulated at the crossing corners.
    variable benches {margin leak trip access verify_reads wldec}
    # signoff's table: its header, as `signoff sim` writes it.
    variable header {| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |}
    variable numre {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

proc crossings::fail {msg} {
    return -code error -errorcode {CROSSINGS FAIL} "crossings: $msg"
}

proc crossings::readfile {path what} {
    if {![file isfile $path] || ![file readable $path]} {
        fail "$what not found or not readable: $path"
    }
    set f [open $path r]
    set text [read $f]
    close $f
    return $text
}

# The corner table (the [[corner]] entries of records/crossings.toml): a list of dicts. Before the
# first corner only include lines; in a corner name, process, vdd, temp, res, cap and params.
proc crossings::corners {path} {
    set text [readfile $path "configuration"]
    set list {}
    set cur {}
    set n 0
    foreach line [split $text \n] {
        incr n
        set l [string trim [regsub {#.*$} $line {}]]
        if {$l eq ""} {
            continue
        }
        if {$l eq "\[\[corner\]\]"} {
            if {[dict size $cur]} { lappend list $cur }
            set cur [dict create res typical]
        } elseif {![dict size $cur] && [regexp {^include\s*=} $l]} {
            continue
        } elseif {[regexp {^(name|process|vdd|temp|res|cap)\s*=\s*"?([^"]+)"?$} $l -> k v]} {
            if {![dict size $cur]} { fail "$path line $n: '$l' outside a corner" }
            dict set cur $k [string trim $v]
        } elseif {![dict size $cur] || ![regexp {^params\s*=} $l]} {
            fail "$path line $n: cannot read '$l'"
        }
    }
    if {[dict size $cur]} { lappend list $cur }
    if {![llength $list]} { fail "$path: no corner" }
    set names {}
    foreach c $list {
        foreach k {name process vdd temp} {
            if {![dict exists $c $k]} { fail "$path: a corner has no $k" }
        }
        if {[dict get $c name] in $names} { fail "$path: corner [dict get $c name] twice" }
        lappend names [dict get $c name]
    }
    return $list
}

# signoff's spec/table.md: the header, the separator, then one line a row of 8 cells. Returns a
# list of dicts (row limit worst unit where least greatest status). No row is a failure.
proc crossings::table {path} {
    variable header
    set lines {}
    foreach l [split [string trim [readfile $path "signoff's table"]] \n] {
        lappend lines [string trim $l]
    }
    if {[lindex $lines 0] ne $header} {
        fail "$path line 1: not signoff's table header '$header': '[lindex $lines 0]'"
    }
    if {![regexp {^\|(---\|){8}$} [lindex $lines 1]]} {
        fail "$path line 2: not the table's separator: '[lindex $lines 1]'"
    }
    set rows {}
    set n 2
    foreach l [lrange $lines 2 end] {
        incr n
        if {![regexp {^\|(.*)\|$} $l -> inner]} {
            fail "$path line $n: not a table row: '$l'"
        }
        set cells {}
        foreach c [split $inner |] {
            lappend cells [string trim $c]
        }
        if {[llength $cells] != 8} {
            fail "$path line $n: [llength $cells] cells, 8 expected: '$l'"
        }
        set r [dict create]
        foreach k {row limit worst unit where least greatest status} v $cells {
            dict set r $k $v
        }
        if {[dict get $r status] eq "" || [dict get $r row] eq ""} {
            fail "$path line $n: a row with no name or no status: '$l'"
        }
        lappend rows $r
    }
    if {![llength $rows]} {
        fail "$path: no row"
    }
    return $rows
}

# One line of a CSV file: fields separated by commas, a field in double quotes may hold commas
# ("" is a quote).
proc crossings::csvsplit {line} {
    set fields {}
    set cur ""
    set inq 0
    set i 0
    set n [string length $line]
    while {$i < $n} {
        set ch [string index $line $i]
        if {$inq} {
            if {$ch eq "\""} {
                if {[string index $line [expr {$i + 1}]] eq "\""} {
                    append cur "\""
                    incr i
                } else {
                    set inq 0
                }
            } else {
                append cur $ch
            }
        } elseif {$ch eq "\""} {
            set inq 1
        } elseif {$ch eq ","} {
            lappend fields $cur
            set cur ""
        } else {
            append cur $ch
        }
        incr i
    }
    if {$inq} {
        error "an unclosed quote"
    }
    lappend fields $cur
    return $fields
}

# signoff's spec/values.csv: "row,where,value,unit,netlist", then one value a line. The corner is
# the first word of where ("tt_rlo, 3sigma of 30 samples", "tt_rlo sample 4"). Returns a dict
# ROW -> CORNER -> list of values, in the file's order of rows.
proc crossings::values {path} {
    variable numre
    set lines [split [string trim [readfile $path "signoff's values"]] \n]
    if {[string trim [lindex $lines 0]] ne "row,where,value,unit,netlist"} {
        fail "$path line 1: not signoff's values header 'row,where,value,unit,netlist': '[lindex $lines 0]'"
    }
    set out [dict create]
    set n 1
    foreach l [lrange $lines 1 end] {
        incr n
        if {[catch {csvsplit [string trim $l]} f]} {
            fail "$path line $n: $f: '$l'"
        }
        if {[llength $f] != 5} {
            fail "$path line $n: [llength $f] fields, 5 expected: '$l'"
        }
        lassign $f row where value
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $row]} {
            fail "$path line $n: '$row' is not a row name"
        }
        if {![regexp {^([A-Za-z0-9_]+)(,|\s|$)} $where -> corner]} {
            fail "$path line $n: no corner in '$where'"
        }
        if {![regexp $numre $value]} {
            fail "$path line $n: '$value' is not a number"
        }
        set have [expr {[dict exists $out $row $corner] ? [dict get $out $row $corner] : {}}]
        dict set out $row $corner [linsert $have end $value]
    }
    if {![dict size $out]} {
        fail "$path: no value"
    }
    return $out
}

# Reads a finished run's spec folder against the corners expected: every row of values.csv has
# a value at every corner, and the table has one row for each. Returns a dict: rows (the
# table's), values, unmet (the table's rows whose status is not met; a stretch row gates
# nothing), stretch (stretch rows not met).
proc crossings::verdicts {specdir corners} {
    set rows [table [file join $specdir table.md]]
    set vals [values [file join $specdir values.csv]]
    set csv [file join $specdir values.csv]
    dict for {row d} $vals {
        foreach c $corners {
            if {![dict exists $d $c]} {
                fail "$csv: row $row has no value at corner $c"
            }
        }
        foreach c [dict keys $d] {
            if {$c ni $corners} {
                fail "$csv: row $row has a value at corner $c, which is not one of [join $corners {, }]"
            }
        }
    }
    if {[llength $rows] != [dict size $vals]} {
        fail "$specdir: table.md has [llength $rows] rows, values.csv [dict size $vals]"
    }
    set unmet {}
    set stretch {}
    foreach r $rows {
        set st [dict get $r status]
        if {[string match "met*" $st]} {
            continue
        }
        if {[string match "*(stretch)" $st]} {
            lappend stretch $r
        } else {
            lappend unmet $r
        }
    }
    return [dict create rows $rows values $vals unmet $unmet stretch $stretch]
}

# The record: the corners, signoff's table unchanged, each row's values by corner.
proc crossings::write {doc cfg corners v bl specdir status} {
    set names {}
    foreach c $corners { lappend names [dict get $c name] }
    set commit [string trim [exec git rev-parse --short HEAD]]
    set dirty [expr {[string trim [exec git status --porcelain --untracked-files=no]] ne "" ? " (with uncommitted changes)" : ""}]
    set unmet [dict get $v unmet]
    set o [open $doc w]
    puts $o "# Otptrim at the crossings of its ranges"
    puts $o ""
    set when [clock format [clock seconds] -format {%Y-%m-%d %H:%M} -gmt 1]
    if {[llength $bl]} {
        puts $o "Generated by \`make crossings\` (tools/crossings.tcl) on $when UTC, commit $commit$dirty:"
        puts $o "\`signoff sim $cfg [join $bl { }] --corner [join $names ,]\`."
    } else {
        puts $o "Generated by tools/crossings.tcl on $when UTC, commit $commit$dirty, from a finished"
        puts $o "run of \`signoff sim $cfg\` at [join $names {, }]."
    }
    puts $o "$cfg includes the sign-off configuration (and through it the locked limits) and adds the"
    puts $o "corners below, which the five locked corners do not take; each row is judged by signoff"
    puts $o "at each of them as at the locked corners, with its own samples. Verdicts and figures are"
    puts $o "signoff's own ($specdir: table.md, copied unchanged, and values.csv)."
    variable benches
    set left {}
    foreach b $benches {
        if {$b ni $bl} { lappend left $b }
    }
    if {[llength $bl] && [llength $left]} {
        puts $o "Benches of the whole record not run here: [join $left {, }]."
    }
    if {$status ne ""} {
        puts $o "signoff sim exited non-zero: $status."
    }
    puts $o "[expr {[llength $unmet] ? "[llength $unmet] of [llength [dict get $v rows]] rows not met" : "Every row met ([llength [dict get $v rows]] rows)"}]."
    puts $o ""
    puts $o "| corner | process | VDD | T (C) | res/cap |"
    puts $o "|---|---|---|---|---|"
    foreach c $corners {
        puts $o "| [dict get $c name] | [dict get $c process] | [dict get $c vdd] | [dict get $c temp] | [dict get $c res] |"
    }
    puts $o ""
    puts $o [string trim [readfile [file join $specdir table.md] "signoff's table"]]
    puts $o ""
    puts $o "Each row's values at each corner (values.csv: one value, the 3-sigma bounds, or the least"
    puts $o "and greatest of the samples):"
    puts $o ""
    puts $o "| row | [join $names { | }] |"
    puts $o "|---|[string repeat ---| [llength $names]]"
    dict for {row d} [dict get $v values] {
        set cells {}
        foreach c $names {
            set xs [lsort -real [dict get $d $c]]
            set lo [lindex $xs 0]
            set hi [lindex $xs end]
            set lo [format %.5g $lo]
            set hi [format %.5g $hi]
            lappend cells [expr {$lo eq $hi ? $lo : "$lo to $hi"}]
        }
        puts $o "| $row | [join $cells { | }] |"
    }
    close $o
}

proc crossings::usage {} {
    return -code error -errorcode {CROSSINGS USAGE} "usage: tclsh tools/crossings.tcl run CONFIG WORKDIR DOC \[-benches \"B ...\"\] \[-corners \"C ...\"\] \[-jobs N\]
       tclsh tools/crossings.tcl report CONFIG SPECDIR DOC \[-corners \"C ...\"\]"
}

proc crossings::main {argv} {
    variable benches
    lassign $argv mode cfg dir doc
    if {$mode ni {run report} || [llength $argv] < 4 || [llength $argv] % 2} {
        usage
    }
    set opts [dict create -benches $benches -corners "" -jobs 2]
    foreach {k val} [lrange $argv 4 end] {
        if {![dict exists $opts $k] || ($mode eq "report" && $k ne "-corners")} {
            usage
        }
        dict set opts $k $val
    }
    set corners [corners $cfg]
    set want [dict get $opts -corners]
    if {[llength $want]} {
        set keep {}
        foreach c $corners {
            if {[dict get $c name] in $want} { lappend keep $c }
        }
        if {[llength $keep] != [llength $want]} {
            fail "-corners names a corner that $cfg does not hold: $want"
        }
        set corners $keep
    }
    set names {}
    foreach c $corners { lappend names [dict get $c name] }
    set status ""
    if {$mode eq "run"} {
        set jobs [dict get $opts -jobs]
        if {![regexp {^[1-9][0-9]*$} $jobs]} {
            usage
        }
        set bl [dict get $opts -benches]
        file mkdir $dir
        set out [file join $dir sim]
        set log [file join $dir sim.log]
        puts "crossings: signoff sim $cfg [join $bl { }] --corner [join $names ,] -j $jobs (log $log)"
        if {[catch {exec signoff sim $cfg {*}$bl --corner [join $names ,] -j $jobs --out $out >& $log} msg]} {
            set status "see $log"
        }
        set specdir [file join $out spec]
    } else {
        set bl {}
        set specdir $dir
    }
    set v [verdicts $specdir $names]
    write $doc $cfg $corners $v $bl $specdir $status
    set unmet [dict get $v unmet]
    foreach r $unmet {
        puts "crossings: not met: [dict get $r row]: [dict get $r worst] [dict get $r unit] ([dict get $r limit]) at [dict get $r where]: [dict get $r status]"
    }
    puts "crossings: wrote $doc; [expr {[llength $unmet] ? "[llength $unmet] rows not met" : "every row met"}] ([llength [dict get $v rows]] rows, [llength $names] corners)"
    if {[llength $unmet] || $status ne ""} {
        return 1
    }
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {crossings::main $argv} rc eopts]} {
        puts stderr $rc
        exit 2
    }
    exit $rc
}
