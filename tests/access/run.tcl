# Tests of tools/access.tcl (and of tools/wrdata.tcl under it): known answers on hand-made wave
# files (tests/access/cases/, rows in its README.md), what must fail, one short real ngspice
# run of PWL sources (no kit models) whose wrdata output the tool must read, and a step through
# RC sections in ngspice (tests/access/rc_ladder.sp) whose delays are worked by hand. Expected
# answers are worked by hand here, not taken from the tool.
#
#   tclsh tests/access/run.tcl [WORKDIR]      (default build/tests/access)
#
# Prints one line a case and "N passed, N failed" last; exits 1 on any failure.

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
set work [file normalize [expr {[llength $argv] ? [lindex $argv 0] : [file join $root build tests access]}]]
cd $root
file mkdir $work

source [file join $root tests harness.tcl]

set cases tests/access/cases
# The bench's lists: the even columns read 1, the odd ones 0.
set evens {0 2 4 6 8 10 12 14}
set odds {1 3 5 7 9 11 13 15}
set std [list -vdd 1.8 -after 100n -ones $evens -zeros $odds]

# Runs the tool; returns {status stdout stderr}.
proc tool {args} {
    global work
    return [run_tool $work tools/access.tcl {*}$args]
}


# 1 ps, in ns.
set tol 1e-3

# The tool must exit 0 and print exactly: the word line's line, one line a listed column in
# column order, t_access_ns, t_access0_ns; every time within 1 ps of the hand answer, and each
# figure with 4 significant digits or more. wl: the word line's 50 % crossing, ns; cols: dict
# column -> {bit settling-ns}; ones, zeros: the figures.
proc expect_figures {name args_ wl wlv cols ones zeros} {
    global tol
    lassign [tool {*}$args_] status out err
    if {$status != 0 || $err ne ""} {
        report 0 $name "status $status, stderr '$err'"
        return
    }
    set lines [split $out \n]
    set want [expr {[dict size $cols] + 3}]
    set wrong {}
    if {[llength $lines] != $want} {
        lappend wrong "[llength $lines] lines, $want expected"
    }
    set l [lindex $lines 0]
    if {![regexp {^# word line v\(xcore\.wl5\) rises through (\S+) V at (\S+) ns$} $l -> v t] ||
            ![string is double -strict $t] || abs($t - $wl) > $tol || $v ne $wlv} {
        lappend wrong "line 1 '$l': word line through $wlv V at $wl ns expected"
    }
    set i 1
    foreach c [lsort -integer [dict keys $cols]] {
        lassign [dict get $cols $c] bit x
        set l [lindex $lines $i]
        if {![regexp "^# col $c reads $bit settled at (\\S+) ns after WL\$" $l -> got] ||
                ![string is double -strict $got] || abs($got - $x) > $tol} {
            lappend wrong "line [expr {$i + 1}] '$l': col $c reads $bit settled at $x expected"
        }
        incr i
    }
    foreach fig {t_access_ns t_access0_ns} x [list $ones $zeros] {
        set l [lindex $lines $i]
        if {![regexp "^$fig = (\[0-9\]+\\.\[0-9\]+)\$" $l -> got] || abs($got - $x) > $tol ||
                [string length [string trimleft [string map {. ""} $got] 0]] < 4} {
            lappend wrong "line [expr {$i + 1}] '$l': $fig = $x expected, 4 significant digits or more"
        }
        incr i
    }
    if {[llength $wrong]} {
        report 0 $name [join $wrong {; }]
    } else {
        report 1 $name [join [lrange $lines end-1 end] {, }]
    }
}

# Must fail with a non-zero status, print no figure, and name the reason on stderr.
proc expect_fail {name pattern args_} {
    lassign [tool {*}$args_] status out err
    set ok [expr {$status != 0 && $out eq "" && [regexp -- $pattern $err]}]
    report $ok $name "status $status, stderr '$err'[expr {$out ne "" ? ", stdout '$out'" : ""}]"
}

# The columns of a case from its settling times (ns after the word line's edge, column order):
# even columns read 1, odd ones 0.
proc colsof {xs {shift1 0} {shift0 0}} {
    set d [dict create]
    set c 0
    foreach x $xs {
        set bit [expr {$c % 2 ? 0 : 1}]
        dict set d $c [list $bit [expr {$x + ($bit ? $shift1 : $shift0)}]]
        incr c
    }
    return $d
}
proc only {cols keep} {
    return [dict filter $cols script {c v} {expr {$c in $keep}}]
}

# --- known answers (tests/access/cases/README.md). The word line crosses 0.9 V at 130n; a
# column's band entry is at 130n + x, the x below.
set kx {31.8 30.7 30.9 29.9 32.6 31.45 33.25 30.25 30.15 32.85 31.35 31.05 32.05 30.55 31.55 31.15}
set known [colsof $kx]
# Worst 1 is column 6 (33.25), worst 0 column 9 (32.85): neither the first nor the last column,
# nor the best (column 8: 30.15; column 3: 29.9).
expect_figures known [concat $cases/known.txt $std] 130 0.9 $known 33.25 32.85
expect_figures known_commas [list $cases/known.txt -vdd 1.8 -after 100n -ones [join $evens ,] -zeros [join $odds ,]] \
    130 0.9 $known 33.25 32.85
# The names line of "set wr_vecnames".
expect_figures names_line [concat $cases/names.txt $std] 130 0.9 $known 33.25 32.85
# Only some columns: the worst of those listed.
expect_figures known_subset [list $cases/known.txt -vdd 1.8 -after 100n -ones {4 0} -zeros 3] \
    130 0.9 [only $known {0 3 4}] 32.6 29.9
# vdd 1.0: the word line (0 -> 1.8 V over 129n..131n) crosses 0.5 V at 129n + 2n*0.5/1.8 =
# 129.5556n. A 1 (0 -> 1.8 V over x-1.8 .. x+0.2) enters >= 0.9 V at x - 0.8; a 0 (1.8 -> 0 V)
# enters <= 0.1 V at x - 1.8 + 2*1.7/1.8 = x + 0.08889. From the word line: ones x - 0.35556,
# zeros x + 0.53333.
set s1 [expr {-0.8 - (2.0 * 0.5 / 1.8 - 1.0)}]
set s0 [expr {-1.8 + 2.0 * 1.7 / 1.8 - (2.0 * 0.5 / 1.8 - 1.0)}]
expect_figures vdd_scales [list $cases/known.txt -vdd 1 -after 100n -ones $evens -zeros $odds] \
    129.5556 0.5 [colsof $kx $s1 $s0] [expr {33.25 + $s1}] [expr {32.85 + $s0}]

# Unequal settling in both orders. order_up: the ones settle later with the column (worst: 14),
# the zeros earlier (worst: 1); order_down the reverse (worst: 0 and 15). A tool that takes the
# first or the last column, or the best, fails one list in each file.
set up {30.2 32.95 30.5 32.5 30.9 32.15 31.4 31.6 31.75 31.3 32.3 30.85 32.8 30.4 33.45 30.05}
set down {33.45 30.05 32.8 30.4 32.3 30.85 31.75 31.3 31.4 31.6 30.9 32.15 30.5 32.5 30.2 32.95}
expect_figures order_up [concat $cases/order_up.txt $std] 130 0.9 [colsof $up] 33.45 32.95
expect_figures order_down [concat $cases/order_down.txt $std] 130 0.9 [colsof $down] 33.45 32.95

# Glitches after settling: column 2 (1) leaves its band at 170.8n and enters again at 171.4n;
# column 5 (0) leaves at 175.3n and enters at 175.9n: the later entries count (41.4, 45.9).
# Column 8 dips to 1.65 V and column 13 rises to 0.15 V, both still in their bands: no change.
set g [colsof $kx]
dict set g 2 {1 41.4}
dict set g 5 {0 45.9}
expect_figures glitch [concat $cases/glitch.txt $std] 130 0.9 $g 41.4 45.9

# A word-line pulse before -after (rising through 0.9 V at 30n): ignored with -after 100n;
# with -after 20n it is the edge, and every column counts from it (the zeros rose at 60n).
expect_figures early_ignored [concat $cases/early.txt $std] 130 0.9 $known 33.25 32.85
expect_figures early_after_20n [list $cases/early.txt -vdd 1.8 -after 20n -ones $evens -zeros $odds] \
    30 0.9 [colsof $kx 100 100] 133.25 132.85

# --- what must fail
expect_fail falling_only {falling\.txt: the word line v\(xcore\.wl5\) never rises through vdd/2 = 0\.9 V after 100 ns} \
    [concat $cases/falling.txt $std]
expect_fail no_edge_after {known\.txt: the word line v\(xcore\.wl5\) never rises through vdd/2 = 0\.9 V after 140 ns} \
    [list $cases/known.txt -vdd 1.8 -after 140n -ones $evens -zeros $odds]
expect_fail not_in_band_at_end {noend\.txt: column 4 \(reads 1\) ends at 1\.2 V, outside its band \(>= 1\.62 V\); column 7 \(reads 0\) ends at 0\.5 V, outside its band \(<= 0\.18 V\)$} \
    [concat $cases/noend.txt $std]
# The lists swapped: every column ends outside the band it is given.
expect_fail lists_swapped {known\.txt: column 0 \(reads 0\) ends at 1\.8 V, outside its band \(<= 0\.18 V\); column 1 \(reads 1\) ends at 0 V} \
    [list $cases/known.txt -vdd 1.8 -after 100n -ones $odds -zeros $evens]
# At vdd 3.6 V no 1 reaches 3.24 V.
expect_fail vdd_double {known\.txt: column 0 \(reads 1\) ends at 1\.8 V, outside its band \(>= 3\.24 V\)} \
    [list $cases/known.txt -vdd 3.6 -after 100n -ones $evens -zeros $odds]
# stuck.txt: column 2 stays at 1.8 V; column 3 falls to 0 V at 100n, before the word line.
expect_fail stuck_one {stuck\.txt: column 2 \(reads 1\) never left its band \(>= 1\.62 V\) after the word line's edge at 130 ns: it did not toggle$} \
    [list $cases/stuck.txt -vdd 1.8 -after 100n -ones {0 2 4} -zeros {1 5}]
expect_fail stuck_zero_before_wl {stuck\.txt: column 3 \(reads 0\) never left its band \(<= 0\.18 V\) after the word line's edge at 130 ns: it did not toggle$} \
    [list $cases/stuck.txt -vdd 1.8 -after 100n -ones {0 4} -zeros {1 3 5}]
expect_figures stuck_others [list $cases/stuck.txt -vdd 1.8 -after 100n -ones {0 4} -zeros {1 5}] \
    130 0.9 [only $known {0 1 4 5}] 32.6 31.45
# Garbled or missing files.
set wl5cols {34 expected \(time and value of v\(xcore\.wl5\), v\(dout0\) \.\. v\(dout15\)\)}
foreach {name file pattern} [list \
    missing nosuch.txt {waves file not found or not readable: tests/access/cases/nosuch\.txt} \
    empty empty.txt {empty\.txt holds no time point} \
    line_cut cutline.txt "cutline\\.txt line 40: 20 columns; $wl5cols" \
    text_line text.txt "text\\.txt line 6: 6 columns; $wl5cols" \
    single_scale singlescale.txt "singlescale\\.txt line 1: 18 columns; $wl5cols" \
    nan nan.txt {nan\.txt line 5 column 10: '-nan' is not a number} \
    times_disagree timesdisagree.txt {timesdisagree\.txt line 5: the time columns disagree} \
    time_back backwards.txt {backwards\.txt line 41: time goes back} \
    names_other namesvalid.txt {namesvalid\.txt line 1: the names must read 'time v\(xcore\.wl5\) time v\(dout0\) \.\. time v\(dout15\)'; found 'time v\(valid\)'} \
] {
    expect_fail file_$name $pattern [concat $cases/$file $std]
}
# The command line. Every refusal names the file.
set k $cases/known.txt
foreach {name pattern args_} [list \
    column_twice {known\.txt: -ones: column 2 is listed twice} [list $k -vdd 1.8 -after 100n -ones {0 2 2} -zeros $odds] \
    column_both {known\.txt: column 2 is listed in both -ones and -zeros} [list $k -vdd 1.8 -after 100n -ones {0 2} -zeros {2 3}] \
    column_16 {known\.txt: -zeros: '16' is not a column \(0\.\.15\)} [list $k -vdd 1.8 -after 100n -ones $evens -zeros {1 16}] \
    column_negative {known\.txt: -ones: '-1' is not a column} [list $k -vdd 1.8 -after 100n -ones {-1 0} -zeros $odds] \
    column_text {known\.txt: -ones: 'x' is not a column} [list $k -vdd 1.8 -after 100n -ones {0 x} -zeros $odds] \
    ones_empty {known\.txt: -ones lists no column} [list $k -vdd 1.8 -after 100n -ones {} -zeros $odds] \
    zeros_empty {known\.txt: -zeros lists no column} [list $k -vdd 1.8 -after 100n -ones $evens -zeros { , }] \
    vdd_zero {known\.txt: -vdd must be positive, not 0} [list $k -vdd 0 -after 100n -ones $evens -zeros $odds] \
    vdd_negative {known\.txt: -vdd must be positive, not -1\.8} [list $k -vdd -1.8 -after 100n -ones $evens -zeros $odds] \
    vdd_garbled {known\.txt: -vdd is not a number: '1\.8V'} [list $k -vdd 1.8V -after 100n -ones $evens -zeros $odds] \
    after_garbled {known\.txt: -after is not a number: '100x'} [list $k -vdd 1.8 -after 100x -ones $evens -zeros $odds] \
    no_after {missing option -after} [list $k -vdd 1.8 -ones $evens -zeros $odds] \
    no_zeros {missing option -zeros} [list $k -vdd 1.8 -after 100n -ones $evens] \
    unknown_option {unknown option '-one'} [list $k -vdd 1.8 -after 100n -one $evens -zeros $odds] \
    option_twice {option -vdd given twice} [list $k -vdd 1.8 -vdd 1.8 -after 100n -ones $evens -zeros $odds] \
    no_file {no WAVES file given} {} \
] {
    expect_fail cmdline_$name $pattern $args_
}

# --- ngspice's own wrdata output: the waves of tests/access/cases/early.txt as PWL sources, the
# word line inside a subcircuit instance xcore as in the bench. Written three ways: as ngspice
# writes by default, with "set numdgt=10" (as under signoff), and with "set wr_vecnames".
proc ns {t} {
    return [format %.4fn $t]
}
proc pwl {name node pts} {
    set p {}
    foreach {t v} $pts {
        lappend p "[ns $t] $v"
    }
    return "$name $node 0 PWL([join $p { }])"
}
set ndir [file join $work ngspice]
file delete -force $ndir
file mkdir $ndir
set vec "v(xcore.wl5)"
set deck [list "* access test: a word line and 16 DOUT as PWL sources, written by wrdata" \
    ".subckt wlcore out" \
    [pwl VWL wl5 {0 0 29 0 31 1.8 79 1.8 80 0 129 0 131 1.8 189 1.8 190 0 200 0}] \
    "RWL wl5 out 1k" ".ends" "xcore wl wlcore" "RL wl 0 1meg"]
for {set c 0} {$c < 16} {incr c} {
    set e [expr {130 + [lindex $kx $c]}]
    if {$c % 2} {
        set pts [list 0 0 59 0 61 1.8 [expr {$e - 1.8}] 1.8 [expr {$e + 0.2}] 0 200 0]
    } else {
        set pts [list 0 0 [expr {$e - 1.8}] 0 [expr {$e + 0.2}] 1.8 200 1.8]
    }
    lappend deck [pwl VD$c dout$c $pts]
    append vec " v(dout$c)"
}
lappend deck ".control" "set num_threads=1" "tran 0.1n 200n" "wrdata waves.txt $vec" \
    "set numdgt=10" "wrdata waves10.txt $vec" "unset numdgt" \
    "set wr_vecnames" "wrdata wavesnames.txt $vec" ".endc" ".end"
set f [open [file join $ndir access_test.sp] w]
puts $f [join $deck \n]
close $f

proc ngspice {dir deck} {
    set here [pwd]
    cd $dir
    set failed [catch {exec timeout 600 ngspice -b $deck >& ngspice.log} msg]
    cd $here
    set log [readtext [file join $dir ngspice.log]]
    if {$failed} {
        error "ngspice failed ($msg): [string range $log end-400 end]"
    }
    foreach l [split $log \n] {
        if {[regexp -nocase {^\s*error|fatal|aborted|not a valid|can't find|undefined parameter|could not find} $l]} {
            error "ngspice error: $l"
        }
    }
    return $log
}
if {[catch {ngspice $ndir access_test.sp} log]} {
    report 0 ngspice_run $log
} else {
    set first [lindex [split [readtext [file join $ndir waves.txt]] \n] 0]
    report [expr {[llength $first] == 34 && [regexp {^ [0-9]\.[0-9]{8}e[-+][0-9]{2} } $first]}] \
        ngspice_wrdata_layout "first line: [llength $first] columns, '[string range $first 0 33]'"
    set first [lindex [split [readtext [file join $ndir waves10.txt]] \n] 0]
    report [expr {[llength $first] == 34 && [regexp {^ [0-9]\.[0-9]{10}e[-+][0-9]{2} } $first]}] \
        ngspice_wrdata_numdgt10 "first line: [llength $first] columns, '[string range $first 0 35]'"
    set names [lindex [split [readtext [file join $ndir wavesnames.txt]] \n] 0]
    report [expr {[lrange $names 0 3] eq {time v(xcore.wl5) time v(dout0)}}] ngspice_wrdata_names \
        "names line begins '[lrange $names 0 3]'"
    foreach w {waves waves10 wavesnames} {
        set p [file join $ndir $w.txt]
        expect_figures ngspice_$w [list $p -vdd 1.8 -after 100n -ones $evens -zeros $odds] \
            130 0.9 $known 33.25 32.85
    }
    expect_figures ngspice_after_20n [list [file join $ndir waves.txt] -vdd 1.8 -after 20n -ones $evens -zeros $odds] \
        30 0.9 [colsof $kx 100 100] 133.25 132.85
}

# --- a step through RC sections in ngspice (tests/access/rc_ladder.sp), delays worked by hand.
# Word line: tau 1 ns, 50 % at 100n + ln 2 = 100.693147 ns. A single RC of tau enters its band
# (90 % rising, 10 % falling) at tau ln 10 after the step. A two-section ladder (R, C, R, C,
# tau = RC): H(s) = 1 / (1 + 3 s tau + s^2 tau^2), poles p1,2 = (-3 +- sqrt 5) / (2 tau), step
# response 1 + (p2 exp(p1 t) - p1 exp(p2 t)) / (p1 - p2), which reaches 0.9 at the root found
# below by bisection (6.4411 tau). Within 5 ps: a factor of 2, the word line taken at 90 % (1.6 ns
# later) or a column at the wrong band (tau ln 10/9) are each ns away.
proc ladder_unit {} {
    set p1 [expr {(-3.0 + sqrt(5.0)) / 2.0}]
    set p2 [expr {(-3.0 - sqrt(5.0)) / 2.0}]
    set lo 0.0
    set hi 50.0
    for {set i 0} {$i < 100} {incr i} {
        set m [expr {($lo + $hi) / 2.0}]
        set v [expr {1 + ($p2 * exp($p1 * $m) - $p1 * exp($p2 * $m)) / ($p1 - $p2)}]
        if {$v < 0.9} {
            set lo $m
        } else {
            set hi $m
        }
    }
    return $lo
}
set lu [ladder_unit]
report [expr {abs($lu - 6.4411) < 1e-4}] ladder_unit_root "two-section ladder at 90 % after $lu tau (6.4411 by hand)"
set twl [expr {log(2.0)}]
set rcols [dict create]
set worst [dict create 1 0 0 0]
foreach {c tau sections} {0 10 1 1 4 1 2 20 1 3 3 2 4 5 2 5 12 1 6 2 1 7 1 1
                          8 8 1 9 6 2 10 3 1 11 2 1 12 6 1 13 5 1 14 4 2 15 3 1} {
    set bit [expr {$c % 2 ? 0 : 1}]
    set x [expr {($sections == 1 ? $tau * log(10.0) : $tau * $lu) - $twl}]
    dict set rcols $c [list $bit $x]
    if {$x > [dict get $worst $bit]} {
        dict set worst $bit $x
    }
}
# Worst 1: column 2 (tau 20 ns, 45.3586 ns); worst 0: column 9 (ladder, tau 6 ns, 37.9536 ns).
report [expr {abs([dict get $worst 1] - 45.3586) < 1e-4 && abs([dict get $worst 0] - 37.9536) < 1e-4}] \
    ladder_hand_worst "worst 1 [dict get $worst 1] ns (45.3586), worst 0 [dict get $worst 0] ns (37.9536)"
set rdir [file join $work rc_ladder]
file delete -force $rdir
file mkdir $rdir
if {[catch {ngspice $rdir [file join $root tests access rc_ladder.sp]} log]} {
    report 0 ngspice_rc_ladder $log
} else {
    set rw [file join $rdir rc_waves.txt]
    set saved $tol
    set tol 5e-3
    # Every column, then two ladders and two single RCs alone.
    expect_figures rc_ladder [list $rw -vdd 1.8 -after 50n -ones $evens -zeros $odds] \
        [expr {100 + $twl}] 0.9 $rcols [dict get $worst 1] [dict get $worst 0]
    expect_figures rc_ladder_subset [list $rw -vdd 1.8 -after 50n -ones {4 14} -zeros {3 1}] \
        [expr {100 + $twl}] 0.9 [only $rcols {1 3 4 14}] [lindex [dict get $rcols 4] 1] [lindex [dict get $rcols 3] 1]
    set tol $saved
    # The lists swapped; -after past the word line's edge.
    expect_fail rc_ladder_swapped {rc_waves\.txt: column 0 \(reads 0\) ends at 1\.8 V} \
        [list $rw -vdd 1.8 -after 50n -ones $odds -zeros $evens]
    expect_fail rc_ladder_after_step {rc_waves\.txt: the word line v\(xcore\.wl5\) never rises through vdd/2 = 0\.9 V after 101 ns} \
        [list $rw -vdd 1.8 -after 101n -ones $evens -zeros $odds]
}

summary
