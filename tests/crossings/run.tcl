# Tests of tools/crossings.tcl: its reading of the corner table, of signoff's spec/table.md and
# values.csv, of the verdicts there, and the record it writes, on hand-written cases
# (tests/cases/crossings_*); garbled or missing inputs must fail. No simulation.
#
#   tclsh tests/crossings/run.tcl [WORKDIR]
#
# Prints one line a case and "N passed, N failed" last; exits 1 on any failure.

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
set work [file normalize [expr {[llength $argv] ? [lindex $argv 0] : [file join $root build tests crossings]}]]
cd $root
file mkdir $work
source [file join $root tests harness.tcl]
source [file join $root tools crossings.tcl]

proc expect_err {name pattern script} {
    if {![catch {uplevel 1 $script} r]} {
        report 0 $name "returned '$r', should have failed ($pattern)"
    } else {
        report [regexp -nocase -- $pattern $r] $name "failed as it must: $r"
    }
}

proc writetext {path text} {
    set f [open $path w]
    puts -nonewline $f $text
    close $f
}

# A copy of a case folder in the work folder, with table.md and values.csv as given (by default
# the case's own).
proc casecopy {name from {table ""} {values ""}} {
    global work
    set d [file join $work $name]
    file delete -force $d
    file mkdir $d
    foreach {f text} [list table.md $table values.csv $values] {
        if {$text eq ""} {
            file copy [file join $from $f] [file join $d $f]
        } else {
            writetext [file join $d $f] $text
        }
    }
    return $d
}

set met tests/cases/crossings_met
set missed tests/cases/crossings_missed
set ab {a_cold b_hot}

# --- the corner table: the include line passed over, a corner with no res is typical
set c [crossings::corners tests/cases/crossings_corners.toml]
report [expr {[llength $c] == 2 && [dict get [lindex $c 0] res] eq "high"
    && [dict get [lindex $c 1] res] eq "typical" && [dict get [lindex $c 1] temp] == 125
    && [dict get [lindex $c 1] name] eq "b_hot"}] corners_known "$c"
expect_err corners_garbled {cannot read 'voltage} {crossings::corners tests/cases/crossings_garbled.toml}
expect_err corners_missing {configuration not found} {crossings::corners tests/cases/nosuch.toml}
writetext [file join $work outside.toml] "name = \"x\"\n\[\[corner\]\]\nname = \"y\"\nprocess = \"tt\"\nvdd = 1.8\ntemp = 27\n"
expect_err corners_key_outside {line 1: 'name = "x"' outside a corner} {crossings::corners [file join $work outside.toml]}
writetext [file join $work twice.toml] [string repeat "\[\[corner\]\]\nname = \"y\"\nprocess = \"tt\"\nvdd = 1.8\ntemp = 27\n" 2]
expect_err corners_twice {corner y twice} {crossings::corners [file join $work twice.toml]}
writetext [file join $work none.toml] "include = \"signoff/otptrim.toml\"\n"
expect_err corners_none {no corner} {crossings::corners [file join $work none.toml]}

# --- signoff's table
set t [crossings::table $met/table.md]
report [expr {[llength $t] == 4 && [dict get [lindex $t 0] worst] eq "3.3258"
    && [dict get [lindex $t 0] where] eq "b_hot, 3sigma of 30 samples"
    && [dict get [lindex $t 2] status] eq "met" && [dict get [lindex $t 2] limit] eq "at most 1"}] \
    table_known "[llength $t] rows; first [lindex $t 0]"
set tmet [readtext $met/table.md]
set hdr {| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |}
foreach {name text pattern} [list \
    table_header [string map {{| Status |} {| Verdict |}} $tmet] {line 1: not signoff's table header} \
    table_separator [string map {|---|---|---|---|---|---|---|---| |---|---|} $tmet] {line 2: not the table's separator} \
    table_cells [string map {{| ns | a_cold | 0.24 |} {| ns | a_cold |}} $tmet] {line 5: 7 cells, 8 expected} \
    table_no_status [string map {{| 0.41266 | met |} {| 0.41266 | |}} $tmet] {line 5: a row with no name or no status} \
    table_not_row [string map {{| word line rise} {word line rise}} $tmet] {line 5: not a table row} \
    table_no_row "$hdr\n|---|---|---|---|---|---|---|---|\n" {no row} \
    table_empty "" {line 1: not signoff's table header} \
] {
    set p [file join $work $name.md]
    writetext $p $text
    expect_err $name $pattern {crossings::table $p}
}
expect_err table_missing {signoff's table not found} {crossings::table [file join $work nosuch.md]}

# --- signoff's values: quoted where with a comma, samples, one value a corner
set v [crossings::values $met/values.csv]
report [expr {[dict keys $v] eq {margin_500k read_after0 wldec_rise access_stretch}
    && [dict get $v margin_500k a_cold] eq {3.9 4.9} && [dict get $v margin_500k b_hot] eq {3.325818127148664 4.2641}
    && [dict get $v read_after0 a_cold] eq {1.6199 1.62} && [dict get $v wldec_rise b_hot] eq {0.24}}] \
    values_known "$v"
set vmet [readtext $met/values.csv]
foreach {name text pattern} [list \
    values_header [string map {row,where, name,where,} $vmet] {line 1: not signoff's values header} \
    values_nan [string map {,0.24,ns, ,nan,ns,} $vmet] {line 11: 'nan' is not a number} \
    values_fields [string map {wldec_rise,b_hot,0.24,ns,schematic wldec_rise,b_hot,0.24,ns} $vmet] {line 11: 4 fields, 5 expected} \
    values_quote [string map {{"b_hot, 3sigma of 30 samples",4.2641} {"b_hot, 3sigma of 30 samples,4.2641}} $vmet] {line 5: an unclosed quote} \
    values_no_corner [string map {read_after0,a_cold {read_after0, a_cold}} $vmet] {line 6: no corner} \
    values_name [string map {wldec_rise,a_cold {wldec rise,a_cold}} $vmet] {line 10: 'wldec rise' is not a row name} \
    values_none "row,where,value,unit,netlist\n" {no value} \
] {
    set p [file join $work $name.csv]
    writetext $p $text
    expect_err $name $pattern {crossings::values $p}
}
expect_err values_missing {signoff's values not found} {crossings::values [file join $work nosuch.csv]}

# --- verdicts: signoff's statuses as written; a stretch row gates nothing
set r [crossings::verdicts $met $ab]
report [expr {[llength [dict get $r rows]] == 4 && ![llength [dict get $r unmet]] && ![llength [dict get $r stretch]]}] \
    verdicts_met "[llength [dict get $r rows]] rows, unmet [llength [dict get $r unmet]], stretch [llength [dict get $r stretch]]"
set r [crossings::verdicts $missed $ab]
report [expr {[llength [dict get $r unmet]] == 1 && [dict get [lindex [dict get $r unmet] 0] worst] eq "161.2"
    && [llength [dict get $r stretch]] == 1}] verdicts_missed \
    "unmet [lmap x [dict get $r unmet] {dict get $x row}], stretch [lmap x [dict get $r stretch] {dict get $x row}]"
# The missed row last: the same verdict.
set lines [split [string trim [readtext $missed/table.md]] \n]
set rev [join [concat [lrange $lines 0 1] [lreverse [lrange $lines 2 end]]] \n]
set r [crossings::verdicts [casecopy missed_last $missed "$rev\n"] $ab]
report [expr {[llength [dict get $r unmet]] == 1 && [dict get [lindex [dict get $r unmet] 0] worst] eq "161.2"}] \
    verdicts_missed_last "unmet [lmap x [dict get $r unmet] {dict get $x row}]"
expect_err verdicts_corner_missing {row margin_500k has no value at corner c_mid} {crossings::verdicts $met {a_cold b_hot c_mid}}
expect_err verdicts_corner_other {row margin_500k has a value at corner b_hot, which is not one of a_cold} {crossings::verdicts $met a_cold}
set d [casecopy row_gone $met [string map [list "| word line rise | at most 1 | 0.41266 | ns | a_cold | 0.24 | 0.41266 | met |\n" ""] $tmet]]
expect_err verdicts_row_count {table.md has 3 rows, values.csv 4} {crossings::verdicts $d $ab}
set d [casecopy value_gone $met "" [string map [list "wldec_rise,b_hot,0.24,ns,schematic\n" ""] $vmet]]
expect_err verdicts_value_gone {row wldec_rise has no value at corner b_hot} {crossings::verdicts $d $ab}
file delete [file join $d table.md]
expect_err verdicts_table_missing {signoff's table not found} {crossings::verdicts $d $ab}

# --- the record from a finished run (report), as a command
set doc [file join $work doc.md]
file delete -force $doc
lassign [run_tool $work tools/crossings.tcl report tests/cases/crossings_corners.toml $met $doc] status out err
set text [expr {[file exists $doc] ? [readtext $doc] : ""}]
set copied 1
foreach l [split [string trim $tmet] \n] {
    if {[string first "$l\n" $text] < 0} { set copied 0 }
}
report [expr {$status == 0 && $copied && [regexp {every row met \(4 rows, 2 corners\)} $out]
    && [string first "| margin_500k | 3.9 to 4.9 | 3.3258 to 4.2641 |\n" $text] >= 0
    && [string first "| wldec_rise | 0.41266 | 0.24 |\n" $text] >= 0
    && [string first "| b_hot | ff | 1.98 | 125 | typical |\n" $text] >= 0}] report_met \
    "exit $status, table copied $copied, '$out'"
file delete -force $doc
lassign [run_tool $work tools/crossings.tcl report tests/cases/crossings_corners.toml $missed $doc] status out err
report [expr {$status == 1 && [file exists $doc] && [regexp {not met: verify range: trip, with mismatch: 161.2 kOhm \(at least 60, at most 160\) at b_hot} $out]
    && [regexp {1 rows not met} $out] && ![regexp {not met: stretch} $out]}] report_missed "exit $status, '$out'"
file delete -force $doc
lassign [run_tool $work tools/crossings.tcl report tests/cases/crossings_corners.toml [file join $work nosuch] $doc] status out err
report [expr {$status == 2 && ![file exists $doc] && [regexp {signoff's table not found} $err]}] report_no_run "exit $status, '$err'"
lassign [run_tool $work tools/crossings.tcl report tests/cases/crossings_corners.toml $met $doc -corners "a_cold z"] status out err
report [expr {$status == 2 && ![file exists $doc] && [regexp {names a corner that} $err]}] report_unknown_corner "exit $status, '$err'"
lassign [run_tool $work tools/crossings.tcl report tests/cases/crossings_corners.toml $met $doc -corners a_cold] status out err
report [expr {$status == 2 && ![file exists $doc] && [regexp {value at corner b_hot} $err]}] report_one_corner_of_two "exit $status, '$err'"
lassign [run_tool $work tools/crossings.tcl report tests/cases/crossings_corners.toml $met $doc -jobs 2] status out err
report [expr {$status == 2 && [regexp {usage} $err]}] usage_report_jobs "exit $status"
lassign [run_tool $work tools/crossings.tcl sweep tests/cases/crossings_corners.toml $met $doc] status out err
report [expr {$status == 2 && [regexp {usage} $err]}] usage_mode "exit $status"

summary
