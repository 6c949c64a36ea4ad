# Tests of tools/datasheet.tcl: min/typ/max from a values.csv written here by hand (nominal,
# 3-sigma pairs and per-sample rows), the per-sample figures from run folders, the filling of a
# document's table, and inputs that must fail. No simulation.
#
#   tclsh tests/datasheet/run.tcl [WORKDIR]
#
# Prints one line a case and "N passed, N failed" last; exits 1 on any failure.

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
set work [file normalize [expr {[llength $argv] ? [lindex $argv 0] : [file join $root build tests datasheet]}]]
cd $root
file mkdir $work
source [file join $root tests harness.tcl]
set tool tools/datasheet.tcl
set cases tests/cases

proc ok_run {name args} {
    global work tool
    lassign [run_tool $work $tool {*}$args] status out err
    if {$status != 0} { report 0 $name "exit $status: $err" }
    return [list $status $out]
}

proc must_fail {name pattern args} {
    global work tool
    lassign [run_tool $work $tool {*}$args] status out err
    report [expr {$status != 0 && [regexp -nocase -- $pattern $err]}] $name \
        "exit $status, stderr '$err' (must fail with '$pattern')"
}

# --- table: nominal row (min 29 at ff, typ 30.5 at tt, max 31 at ss, unequal and out of order),
# a 3-sigma row (typ = mean of the tt bounds, 4; min 2.5 and max 5 across corners), a per-sample
# row (typ = mean of the tt samples, 1.8), one value alone.
lassign [ok_run table_known table $cases/datasheet_spec $cases/datasheet_rows.txt] status out
if {$status == 0} {
    report [expr {[string first "| Access | 29.00 | 30.50 | 31.00 | ns | extracted slice |" $out] >= 0}] \
        table_nominal $out
    report [expr {[string first "| Margin | 2.500 | 4.000 | 5.000 | x | extracted slice |" $out] >= 0}] \
        table_3sigma $out
    report [expr {[string first "| DOUT | 1.500 | 1.800 | 1.900 | V | schematic |" $out] >= 0}] \
        table_samples $out
    report [expr {[string first "| Current | 93.60 | 93.60 | 93.60 | uA | schematic |" $out] >= 0}] \
        table_single $out
}
must_fail table_missing_row {not in} table $cases/datasheet_spec $cases/datasheet_rows_missing.txt
must_fail table_garbled_rows {not 'ROW} table $cases/datasheet_spec $cases/datasheet_rows_garbled.txt
must_fail table_garbled_value {no number} table $cases/datasheet_garbled $cases/datasheet_rows.txt
must_fail table_two_units {units} table $cases/datasheet_units $cases/datasheet_rows.txt
must_fail table_no_csv {cannot read} table $work/nothing $cases/datasheet_rows.txt
must_fail table_no_tt {no value at tt} table $cases/datasheet_nott $cases/datasheet_rows_access.txt

# --- a printed figure: the last value in each corner folder's logs (tt 31.25 after 30.0, ss 32.5,
# ff 30.75 in run.log), its unit from the rows file.
lassign [ok_run table_printed table $cases/datasheet_spec $cases/datasheet_rows_printed.txt] status out
if {$status == 0} {
    report [expr {[string first "| Access of a 0 | 30.75 | 31.25 | 32.50 | ns | schematic |" $out] >= 0}] \
        table_printed $out
}
must_fail table_printed_nounit {BENCH.FIGURE} table $cases/datasheet_spec $cases/datasheet_rows_nounit.txt
must_fail table_printed_missing {no 't_access_x} table $cases/datasheet_spec $cases/datasheet_rows_nofigure.txt

# --- samples: three sample folders, figures from trip.log or command.log, sorted by corner
lassign [ok_run samples_known samples $cases/datasheet_spec trip r_trip_kohm r_trip_after0_kohm] status out
if {$status == 0} {
    set want "corner,sample,r_trip_kohm,r_trip_after0_kohm\nss,1,70.25,71\ntt,1,101.5,99.25\ntt,2,88,90.5"
    report [expr {[string trim $out] eq $want}] samples_known $out
}
must_fail samples_missing_figure {no 'r_trip_after0_kohm} samples $cases/datasheet_nofig trip r_trip_kohm r_trip_after0_kohm
must_fail samples_no_folders {no sample folders} samples $cases/datasheet_spec margin ratio
must_fail samples_usage {usage} samples $cases/datasheet_spec trip

# --- cycles: a step at 1 ns and two ramps, by hand: [0, 2 ns] means 1, [2, 4 ns] 2; from 1 ns
# with 1 ns cycles and a scale of -1e6: -2e6, -3e6, -1e6 (the sign and scale of a supply current).
lassign [ok_run cycles_known cycles $cases/datasheet_waves.txt 0 2e-9 2] status out
if {$status == 0} {
    report [expr {[string trim $out] eq "cycle,t_ns,mean\n0,0.000,1\n1,2.000,2"}] cycles_known $out
}
lassign [ok_run cycles_scaled cycles $cases/datasheet_waves.txt 1e-9 1e-9 3 -1e6] status out
if {$status == 0} {
    report [expr {[string trim $out] eq "cycle,t_ns,mean\n0,1.000,-2e+06\n1,2.000,-3e+06\n2,3.000,-1e+06"}] \
        cycles_scaled $out
}
must_fail cycles_short {do not cover} cycles $cases/datasheet_waves.txt 0 2e-9 3
must_fail cycles_garbled {not 'time value'} cycles $cases/datasheet_waves_garbled.txt 0 1e-9 1
must_fail cycles_time_back {time goes back} cycles $cases/datasheet_waves_back.txt 0 1e-9 1
must_fail cycles_missing {cannot read} cycles $work/nothing.txt 0 1e-9 1
must_fail cycles_bad_tck {positive} cycles $cases/datasheet_waves.txt 0 -1e-9 1

# --- fill: the table between the markers, the run named, the rest of the document kept
set doc [file join $work doc.md]
set f [open $doc w]
puts -nonewline $f "head\n<!-- BEGIN table: generated -->\nold line\n<!-- END table -->\ntail & more\n"
close $f
lassign [ok_run fill_known fill $doc $cases/datasheet_spec $cases/datasheet_rows_access.txt {the run of x & y}] status out
if {$status == 0} {
    set t [readtext $doc]
    report [expr {[string match "head\n<!-- BEGIN table: generated -->\n| Figure |*| Access | 29.00 | 30.50 | 31.00 | ns | schematic |\n\nFrom the run of x & y.\n<!-- END table -->\ntail & more\n" $t]
                  && [string first "old line" $t] < 0}] fill_known $t
}
set f [open $doc w]
puts $f "no markers here"
close $f
must_fail fill_no_markers {no '<!-- BEGIN} fill $doc $cases/datasheet_spec $cases/datasheet_rows_access.txt run

summary
