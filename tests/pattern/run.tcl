# Tests of tools/pattern.tcl: the pattern and schedule files, the oxide and stimulus fragments,
# and the check of a read, on hand-made wave files (tests/pattern/cases/) and on two short real
# ngspice runs of PWL sources (no kit models). Expected answers are worked by hand here, not
# taken from the tool.
#
#   tclsh tests/pattern/run.tcl [WORKDIR]      (default build/tests/pattern)
#
# Prints one line a case and "N passed, N failed" last; exits 1 on any failure.

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
set work [file normalize [expr {[llength $argv] ? [lindex $argv 0] : [file join $root build tests pattern]}]]
cd $root
file mkdir $work

source [file join $root tests harness.tcl]

set cases tests/pattern/cases
set checker tests/cases/checker.pat
set mixed tests/cases/mixed.pat

# Runs the tool; returns {status stdout stderr}.
proc tool {args} {
    global work
    return [run_tool $work tools/pattern.tcl {*}$args]
}


# The check must print exactly these lines (the reads', then errors and reads).
proc expect_check {name args_ want} {
    lassign [tool check {*}$args_] status out err
    if {$status != 0} {
        report 0 $name "status $status, stderr '$err'"
        return
    }
    if {$out ne [join $want \n]} {
        report 0 $name "printed\n$out\nexpected\n[join $want \n]"
        return
    }
    report 1 $name [lindex $want end-1]
}

# Must fail with a non-zero status, print no figure, and name the reason on stderr.
proc expect_fail {name pattern args_} {
    lassign [tool {*}$args_] status out err
    set ok [expr {$status != 0 && $out eq "" && [regexp -nocase -- $pattern $err]}]
    report $ok $name "status $status, stderr '$err'[expr {$out ne "" ? ", stdout '$out'" : ""}]"
}

set two [list $checker $cases/two.sched]
set t2 {-tfirst 100n -tck 10n -vdd 1.8}
set ok0 "# read 0 word 0 range N read 0x5555 expected 0x5555 ok"
set ok1 "# read 1 word 1 range V read 0xAAAA expected 0xAAAA ok"

# --- check: known answers on hand-made wave files (two reads, E0 = 100n and 200n; rows in
# tests/pattern/cases/README.md)
expect_check check_right [concat $two $cases/waves_ok.txt $t2] [list $ok0 $ok1 "errors = 0" "reads = 2"]
expect_check check_one_flip [concat $two $cases/waves_flip.txt $t2] [list $ok0 \
    "# read 1 word 1 range V read 0xAAA2 expected 0xAAAA ERR(1 bits)" "errors = 1" "reads = 2"]
# Only dout0 high in read 0, only dout15 in read 1: a swapped bit order prints 0x8000 and 0x0001.
expect_check check_bit_order [concat $two $cases/waves_bit0.txt $t2] [list \
    "# read 0 word 0 range N read 0x0001 expected 0x5555 ERR(7 bits)" \
    "# read 1 word 1 range V read 0x8000 expected 0xAAAA ERR(7 bits)" "errors = 14" "reads = 2"]
# Thresholds 0.3*vdd = 0.54 V and 0.7*vdd = 1.26 V. Read 0: dout4 at 1.2 V (above vdd/2: the
# right 1, but undecided), dout6 at 1.35 V (a clean 1). Read 1: dout0 at 0.6 V (below vdd/2: the
# right 0, but undecided), dout2 at 0.5 V (a clean 0).
expect_check check_undecided [concat $two $cases/waves_undecided.txt $t2] [list \
    "# read 0 word 0 range N read 0x5555 expected 0x5555 ERR(1 bits) undecided 0x0010" \
    "# read 1 word 1 range V read 0xAAAA expected 0xAAAA ERR(1 bits) undecided 0x0001" \
    "errors = 2" "reads = 2"]
# The same waves at vdd = 3.6 V: every level halves against the thresholds, so each 1.8 V bit is
# undecided (0.3*3.6 = 1.08 < 1.8 < 2.52) and reads 0: read 0 has 8 ones, read 1 8 ones.
expect_check check_vdd_scales [concat $two $cases/waves_ok.txt {-tfirst 100n -tck 10n -vdd 3.6}] [list \
    "# read 0 word 0 range N read 0x0000 expected 0x5555 ERR(8 bits) undecided 0x5555" \
    "# read 1 word 1 range V read 0x0000 expected 0xAAAA ERR(8 bits) undecided 0xAAAA" \
    "errors = 16" "reads = 2"]
# DOUT holds the right word only 0.35n..0.65n after each VALID edge (the complement after, all
# zero or the other word before): right only when sampled 0.5 ns after the edge.
expect_check check_sample_time [concat $two $cases/waves_window.txt $t2] [list $ok0 $ok1 "errors = 0" "reads = 2"]
# A VALID pulse at 50n, before E0_0, is no read.
expect_check check_edge_before_first [concat $two $cases/waves_early.txt $t2] [list $ok0 $ok1 "errors = 0" "reads = 2"]
# The names line that "set wr_vecnames" adds.
expect_check check_vecnames [concat $two $cases/waves_names.txt $t2] [list $ok0 $ok1 "errors = 0" "reads = 2"]
# The same waves with the reads taken 50n earlier (tfirst 50n): read 0's window (50n, 150n]
# holds no edge, read 1's holds read 0's, and read 1's edge comes after the last window.
expect_fail check_tfirst_early {extra VALID rising edge at 270.5n} [concat check $two $cases/waves_ok.txt {-tfirst 50n -tck 10n -vdd 1.8}]
# tck 20n: read 0's window is (100n, 300n], so read 0 has both edges.
expect_fail check_tck_double {read 0 has two VALID rising edges} [concat check $two $cases/waves_ok.txt {-tfirst 100n -tck 20n -vdd 1.8}]

# --- check: what must fail
expect_fail check_no_valid {read 1 gave no VALID} [concat check $two $cases/waves_novalid.txt $t2]
expect_fail check_extra_valid_in_window {read 1 has two VALID rising edges} [concat check $two $cases/waves_extra.txt $t2]
expect_fail check_extra_valid_after_last {extra VALID rising edge at 310.5n, after the last read's window} \
    [concat check $two $cases/waves_late.txt $t2]
expect_fail check_truncated {waves stop at 250n, before the last read's window ends at 300n} \
    [concat check $two $cases/waves_truncated.txt $t2]
expect_fail check_stops_before_sample {before read 1's DOUT sample at 300.3n} \
    [concat check $two $cases/waves_samplecut.txt $t2]
expect_fail check_line_cut {waves_cutline.txt line 12: 20 columns; 34 expected} [concat check $two $cases/waves_cutline.txt $t2]
expect_fail check_singlescale {line 1: 18 columns; 34 expected} [concat check $two $cases/waves_singlescale.txt $t2]
expect_fail check_nan {line 5 column 10: '-nan' is not a number} [concat check $two $cases/waves_nan.txt $t2]
expect_fail check_garbled_line {waves_garbled.txt line 6: 4 columns} [concat check $two $cases/waves_garbled.txt $t2]
expect_fail check_times_disagree {line 5: the time columns disagree} [concat check $two $cases/waves_timesdisagree.txt $t2]
expect_fail check_time_back {line 13: time goes back} [concat check $two $cases/waves_backwards.txt $t2]
expect_fail check_names_swapped {line 1: the names must read.*'time v\(dout1\)' where 'time v\(dout0\)' belongs} \
    [concat check $two $cases/waves_namesswapped.txt $t2]
expect_fail check_waves_missing {waves file not found.*nosuch.txt} [concat check $two $cases/nosuch.txt $t2]
expect_fail check_pattern_missing {pattern file not found} [concat check $cases/nosuch.pat $cases/two.sched $cases/waves_ok.txt $t2]
expect_fail check_schedule_missing {schedule file not found} [concat check $checker $cases/nosuch.sched $cases/waves_ok.txt $t2]
expect_fail check_pattern_15_rows {rows15.pat: 15 rows} [concat check $cases/rows15.pat $cases/two.sched $cases/waves_ok.txt $t2]
expect_fail check_pattern_window {window_normal.pat line 5 \(word 3, column 9\): 700k lies in the normal range's window} \
    [concat check $cases/window_normal.pat $cases/two.sched $cases/waves_ok.txt $t2]
expect_fail check_no_vdd {missing option -vdd} [concat check $two $cases/waves_ok.txt {-tfirst 100n -tck 10n}]
expect_fail check_vdd_garbled {-vdd is not a number: '1.8V'} [concat check $two $cases/waves_ok.txt {-tfirst 100n -tck 10n -vdd 1.8V}]

# --- pattern and schedule files that must be refused
foreach {name file pattern} {
    pattern_15_rows rows15.pat {rows15.pat: 15 rows of values}
    pattern_17_rows rows17.pat {rows17.pat line 18: a row beyond word 15}
    pattern_15_columns cols15.pat {cols15.pat line 8 \(word 6\): 15 values}
    pattern_normal_window window_normal.pat {line 5 \(word 3, column 9\): 700k lies in the normal range's window \(500k < R < 1G\)}
    pattern_verify_window window_verify.pat {line 14 \(word 12, column 0\): 100k lies in the verify range's window \(50k < R < 200k\)}
    pattern_non_numeric nonnumeric.pat {line 10 \(word 8, column 2\): '5kx' is not a resistance}
    pattern_milli milli.pat {line 4 \(word 2, column 1\): '1M' is refused}
    pattern_missing nosuch.pat {pattern file not found or not readable}
} {
    set out [file join $work refused.sp]
    file delete $out
    expect_fail oxide_$name $pattern [list oxide $cases/$file $out]
    if {[file exists $out] || [file exists $out.tmp]} {
        report 0 oxide_${name}_no_output "a refused pattern left $out"
    }
}
foreach {name file pattern} {
    word_16 badword.sched {badword.sched line 3: '16 N' is not a read}
    range_x badrange.sched {badrange.sched line 3: '3 X' is not a read}
    no_read noread.sched {noread.sched holds no read}
    missing nosuch.sched {schedule file not found}
} {
    expect_fail stim_schedule_$name $pattern [list stim $cases/$file [file join $work refused.sp] -tfirst 100n -tck 10n]
}
expect_fail stim_no_tck {missing option -tck} [list stim $cases/two.sched [file join $work x.sp] -tfirst 100n]
expect_fail stim_tfirst_garbled {-tfirst is not a number: '100x'} [list stim $cases/two.sched [file join $work x.sp] -tfirst 100x -tck 10n]
expect_fail stim_rd_late {-trd0 95n: RD must be up} [list stim $cases/two.sched [file join $work x.sp] -tfirst 100n -tck 10n -trd0 95n]
expect_fail stim_unknown_option {unknown option '-tclk'} [list stim $cases/two.sched [file join $work x.sp] -tfirst 100n -tclk 10n]
expect_fail no_subcommand {usage:} {}
expect_fail unknown_subcommand {unknown subcommand 'frob'} {frob}

# --- oxide: the generated fragment, spot-checked
proc oxide_values {name pat} {
    global work
    set out [file join $work oxide $name.sp]
    lassign [tool oxide $pat $out] status o err
    if {$status != 0} {
        report 0 oxide_$name "status $status, stderr '$err'"
        return {}
    }
    set text [readtext $out]
    set lines [split [string trim $text] \n]
    set ok [expr {[string match "* Generated by tools/pattern.tcl*" [lindex $lines 0]] &&
                  [string first "* Command: tclsh tools/pattern.tcl oxide $pat $out" $text] >= 0 &&
                  [string first "* From: $pat" $text] >= 0}]
    report $ok oxide_${name}_header [lindex $lines 0]
    set vals [dict create]
    set bad {}
    foreach l $lines {
        if {[string index $l 0] eq "*"} {
            continue
        }
        if {![regexp {^ROX([0-9]+) af([0-9]+) 0 (\S+)$} $l -> i j v] || $i != $j || [dict exists $vals $i]} {
            lappend bad $l
            continue
        }
        dict set vals $i $v
    }
    set n [dict size $vals]
    set full [expr {$n == 256 && ![llength $bad] && [lindex [lsort -integer [dict keys $vals]] end] == 255}]
    report $full oxide_${name}_count "$n resistors ROX<i> af<i> 0 R, i = 0..255; other lines: [llength $bad]"
    return $vals
}

proc spot {name vals checks} {
    set wrong {}
    foreach {i want} $checks {
        if {![dict exists $vals $i] || abs([dict get $vals $i] / $want - 1) > 1e-9} {
            lappend wrong "af$i = [expr {[dict exists $vals $i] ? [dict get $vals $i] : {none}}], $want expected"
        }
    }
    report [expr {![llength $wrong]}] $name [expr {[llength $wrong] ? [join $wrong {; }] : "[expr {[llength $checks] / 2}] nodes as worked by hand"}]
}

# Checkerboard: af<16r + c> is 5k where r + c is even.
set v [oxide_values checker $checker]
spot oxide_checker_values $v {0 5e3 1 1e9 16 1e9 17 5e3 30 1e9 31 5e3 254 1e9 255 5e3}
# Mixed: af231 = word 14 column 7 (200k), af126 = word 7 column 14 ((7+14) mod 7 = 0: 5k);
# af216 = word 13 column 8 (1G), af141 = word 8 column 13 ((8+13) mod 7 = 0: 5k); word 0 is all
# 1G, column 0 is not; af18 = word 1 column 2 ((1+2) mod 7 = 3: 50k); af21 = word 1 column 5
# (6: 1G); af84 = word 5 column 4 (9 mod 7 = 2: 20k); af69 = word 4 column 5 (same sum: 20k);
# af83 = word 5 column 3 (8 mod 7 = 1: 10k); af109 = word 6 column 13 (19 mod 7 = 5: 500k).
set v [oxide_values mixed $mixed]
spot oxide_mixed_values $v {231 200e3 126 5e3 216 1e9 141 5e3 15 1e9 240 5e3 18 50e3 21 1e9 84 20e3 69 20e3 83 10e3 109 500e3}

# --- stim: the generated fragment
set stimout [file join $work stim stim4.sp]
lassign [tool stim $cases/stim4.sched $stimout -tfirst 100n -tck 10n -trd0 20n] status o err
if {$status != 0} {
    report 0 stim4 "status $status, stderr '$err'"
} else {
    set text [readtext $stimout]
    report [expr {[string match "* Generated by tools/pattern.tcl*" $text] &&
        [string first "* Command: tclsh tools/pattern.tcl stim $cases/stim4.sched $stimout -tfirst 100n -tck 10n -trd0 20n" $text] >= 0 &&
        [string first "* From: $cases/stim4.sched" $text] >= 0}] stim4_header "generated, command and source named"
    # The last E0 (400n) + 10*tck.
    report [regexp -line {^\* tstop 5e-07$} $text] stim4_tstop "'* tstop 5e-07' [expr {[regexp -line {^\* tstop.*$} $text m] ? "found: $m" : "missing"}]"
    set srcs [regexp -all -inline -line {^V\S+ \S+ 0 PWL\($} $text]
    report [expr {$srcs eq [list "VRD rd_s 0 PWL(" "VA0 a0_s 0 PWL(" "VA1 a1_s 0 PWL(" "VA2 a2_s 0 PWL(" "VA3 a3_s 0 PWL(" "VVERIFY verify_s 0 PWL("]}] \
        stim4_sources "[llength $srcs] sources: [join $srcs {, }]"
}
# Default trd0 = 0: RD rises from the first point.
set out2 [file join $work stim two.sp]
lassign [tool stim $cases/two.sched $out2 -tfirst 100n -tck 10n] status o err
report [expr {$status == 0 && [string first "VRD rd_s 0 PWL(\n+ 0 0   0.2n {vdd}   104.9n {vdd}   105.1n 0" [readtext $out2]] >= 0}] \
    stim_rd_default "RD from 0 (an edge at time 0 starts there) to E0_0 + tck/2 = 105n (centred)"

# ngspice in a work folder; returns the log's text, or an error.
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

# --- stim in ngspice: input levels at chosen times, worked by hand from tests/pattern/cases/stim4.sched
set sdir [file join $work stim]
# Each edge is centred on its time: half-way (0.5) there, the old level 0.1 ns before it, the new
# one 0.1 ns after it (an edge 0.1 ns late or early, or one that starts at its time, fails).
set probes {
    10n    0 0 0 0 0 0
    19.9n  0 0 0 0 0 0
    20n    0.5 0 0 0 0 0
    20.1n  1 0 0 0 0 0
    94.9n  1 0 0 0 0 0
    95n    1 0.5 0 0.5 0 0
    95.1n  1 1 0 1 0 0
    104.9n 1 1 0 1 0 0
    105n   0.5 1 0 1 0 0
    105.1n 0 1 0 1 0 0
    150n   0 1 0 1 0 0
    194.9n 0 1 0 1 0 0
    195.1n 1 0 1 0 1 1
    204.9n 1 0 1 0 1 1
    205.1n 0 0 1 0 1 1
    294.9n 0 0 1 0 1 1
    295n   0.5 0 1 0 1 0.5
    295.1n 1 0 1 0 1 0
    305.1n 0 0 1 0 1 0
    395.1n 1 1 1 0 0 1
    405.1n 0 1 1 0 0 1
    499n   0 1 1 0 0 1
}
set lines [list "* stimulus test: tools/pattern.tcl stim on tests/pattern/cases/stim4.sched" \
    ".param vdd=1.8" ".include stim4.sp" ".control" "set num_threads=1" "tran 0.05n 500n"]
set names {}
set n 0
foreach {t rd a0 a1 a2 a3 vf} $probes {
    foreach node {rd_s a0_s a1_s a2_s a3_s verify_s} want [list $rd $a0 $a1 $a2 $a3 $vf] {
        set m p${n}_[string map {_s ""} $node]
        lappend lines "meas tran $m find v($node) at=$t"
        lappend names $m [expr {$want * 1.8}] "$node at $t"
    }
    incr n
}
lappend lines ".endc" ".end"
set f [open [file join $sdir stim_test.sp] w]
puts $f [join $lines \n]
close $f
if {[catch {ngspice $sdir stim_test.sp} log]} {
    report 0 stim_ngspice $log
} else {
    set wrong {}
    foreach {m want what} $names {
        if {![regexp -line "^$m\\s+=\\s+(\\S+)" $log -> got] || ![string is double -strict $got] ||
                abs($got - $want) > 1e-3} {
            lappend wrong "$what: [expr {[info exists got] ? $got : {none}}], $want expected"
        }
        unset -nocomplain got
    }
    report [expr {![llength $wrong]}] stim_ngspice_levels \
        [expr {[llength $wrong] ? [join [lrange $wrong 0 5] {; }] : "[expr {[llength $names] / 3}] levels as worked by hand"}]
}

# --- the check on ngspice's own wrdata output: 32 reads at tfirst 2000n, tck 10n, as the read
# benches run them. PWL sources stand for VALID and DOUT as the sequencer drives them: VALID
# falls 0.3 ns after E0 (when the next read starts) and rises at E0 + 70.3 ns; DOUT moves to the
# read's word from E0 + 25 ns with 1 ns edges. The words are worked by hand:
# checkerboard: even words 0x5555, odd words 0xAAAA, in both ranges.
# mixed, normal (a 0 where (r + c) mod 7 = 6, words 1-12; words 0, 13, 14, 15 as drawn):
set mixed_n {0x0000 0xEFDF 0xF7EF 0xFBF7 0xFDFB 0x7EFD 0xBF7E 0xDFBF
             0xEFDF 0xF7EF 0xFBF7 0xFDFB 0x7EFD 0xFEFF 0xFFFF 0xFFFF}
# mixed, verify (a 1 where (r + c) mod 7 <= 3; word 14 loses column 7 to its 200k cell):
set mixed_v {0x0000 0xE3C7 0xF1E3 0x78F1 0x3C78 0x1E3C 0x8F1E 0xC78F
             0xE3C7 0xF1E3 0x78F1 0x3C78 0x1E3C 0xFEFF 0xFF7F 0xFFFF}
proc checker_word {w range} {
    return [expr {$w % 2 ? 0xAAAA : 0x5555}]
}
proc mixed_word {w range} {
    global mixed_n mixed_v
    return [expr {[lindex [expr {$range eq "N" ? $mixed_n : $mixed_v}] $w]}]
}
proc schedule {path} {
    set reads {}
    foreach l [split [readtext $path] \n] {
        if {[regexp {^([0-9]+) ([NV])$} [string trim $l] -> w r]} {
            lappend reads [list [scan $w %d] $r]
        }
    }
    return $reads
}
proc ns {t} {
    return [format %.4fn $t]
}
# PWL sources for VALID and DOUT (node prefix p) that read words in turn; flips: {read bit}.
proc readsources {p words flips} {
    set tfirst 2000.0
    set period 100.0
    set valid [list "0 0"]
    for {set c 0} {$c < 16} {incr c} {
        set d($c) [list "0 0"]
        set lv($c) 0
    }
    set k 0
    foreach w $words {
        set e0 [expr {$tfirst + $k * $period}]
        if {$k > 0} {
            lappend valid "[ns [expr {$e0 + 0.3}]] {vdd}" "[ns [expr {$e0 + 0.4}]] 0"
        }
        lappend valid "[ns [expr {$e0 + 70.3}]] 0" "[ns [expr {$e0 + 70.4}]] {vdd}"
        for {set c 0} {$c < 16} {incr c} {
            set b [expr {($w >> $c) & 1}]
            if {[list $k $c] in $flips} {
                set b [expr {1 - $b}]
            }
            if {$b != $lv($c)} {
                set from [expr {$lv($c) ? "{vdd}" : 0}]
                set to [expr {$b ? "{vdd}" : 0}]
                lappend d($c) "[ns [expr {$e0 + 25}]] $from" "[ns [expr {$e0 + 26}]] $to"
                set lv($c) $b
            }
        }
        incr k
    }
    set lines [list "v${p}valid ${p}valid 0 PWL([join $valid { }])"]
    for {set c 0} {$c < 16} {incr c} {
        lappend lines "v${p}dout$c ${p}dout$c 0 PWL([join $d($c) { }])"
    }
    return $lines
}
proc vectors {p} {
    set v "v(${p}valid)"
    for {set c 0} {$c < 16} {incr c} {
        append v " v(${p}dout$c)"
    }
    return $v
}

set fdir [file join $work full]
file mkdir $fdir
set chk_reads [schedule tests/cases/read_checker.sched]
set mix_reads [schedule tests/cases/read_mixed.sched]
set chk_words {}
foreach r $chk_reads {
    lappend chk_words [checker_word {*}$r]
}
set mix_words {}
foreach r $mix_reads {
    lappend mix_words [mixed_word {*}$r]
}
report [expr {[llength $chk_reads] == 32 && [llength $mix_reads] == 32}] schedules_32_reads \
    "read_checker [llength $chk_reads], read_mixed [llength $mix_reads]"

# The generated fragments of read_checker go in too, so that ngspice reads them as a bench would.
foreach {sub a b} [list oxide $checker [file join $fdir checker_rox.sp] \
        stim tests/cases/read_checker.sched [file join $fdir read_checker_stim.sp]] {
    lassign [tool $sub $a $b {*}[expr {$sub eq "stim" ? {-tfirst 2000n -tck 10n} : {}}]] status o err
    if {$status != 0} {
        report 0 full_$sub "status $status, stderr '$err'"
    }
}
set deck [list "* check test: VALID and DOUT of 32 reads as PWL sources, written by wrdata" \
    ".param vdd=1.8" ".include checker_rox.sp" ".include read_checker_stim.sp"]
# Nodes valid, dout0..: checkerboard right; f...: one bit wrong (read 21, word 5 verify, bit 15);
# m...: mixed right.
lappend deck {*}[readsources "" $chk_words {}] {*}[readsources f $chk_words {{21 15}}] {*}[readsources m $mix_words {}]
lappend deck ".control" "set num_threads=1" "tran 1n 5.2u" \
    "wrdata checker_ok.txt [vectors {}]" "wrdata checker_flip.txt [vectors f]" \
    "wrdata mixed_ok.txt [vectors m]" "set wr_vecnames" "wrdata checker_names.txt [vectors {}]" \
    ".endc" ".end"
set f [open [file join $fdir full.sp] w]
puts $f [join $deck \n]
close $f
proc want_lines {reads words flips} {
    set lines {}
    set k 0
    set errors 0
    foreach r $reads w $words {
        lassign $r word range
        set got $w
        foreach fl $flips {
            if {[lindex $fl 0] == $k} {
                set got [expr {$got ^ (1 << [lindex $fl 1])}]
            }
        }
        set n 0
        for {set c 0} {$c < 16} {incr c} {
            incr n [expr {(($got ^ $w) >> $c) & 1}]
        }
        incr errors $n
        lappend lines [format "# read %d word %d range %s read 0x%04X expected 0x%04X %s" $k $word $range \
            $got $w [expr {$n ? "ERR($n bits)" : "ok"}]]
        incr k
    }
    lappend lines "errors = $errors" "reads = [llength $reads]"
    return $lines
}
set tf {-tfirst 2000n -tck 10n -vdd 1.8}
if {[catch {ngspice $fdir full.sp} log]} {
    report 0 full_ngspice $log
} else {
    # wrdata's layout, as ngspice 45 writes it: a time column before each vector's values.
    set first [lindex [split [readtext [file join $fdir checker_ok.txt]] \n] 0]
    report [expr {[llength $first] == 34 && [lindex $first 0] == 0 && [lindex $first 2] == 0 && [lindex $first 32] == 0}] \
        full_wrdata_layout "first line: [llength $first] columns"
    set names [lindex [split [readtext [file join $fdir checker_names.txt]] \n] 0]
    report [expr {[lrange $names 0 3] eq {time v(valid) time v(dout0)}}] full_wrdata_names "names line begins '[lrange $names 0 3]'"
    expect_check full_checker_right [concat $checker tests/cases/read_checker.sched [file join $fdir checker_ok.txt] $tf] \
        [want_lines $chk_reads $chk_words {}]
    expect_check full_checker_one_flip [concat $checker tests/cases/read_checker.sched [file join $fdir checker_flip.txt] $tf] \
        [want_lines $chk_reads $chk_words {{21 15}}]
    expect_check full_mixed_right [concat $mixed tests/cases/read_mixed.sched [file join $fdir mixed_ok.txt] $tf] \
        [want_lines $mix_reads $mix_words {}]
    # The checkerboard's right waves against the mixed pattern: the hand table's differences.
    set diff 0
    foreach w $chk_words r $chk_reads {
        set m [mixed_word {*}$r]
        for {set c 0} {$c < 16} {incr c} {
            incr diff [expr {(($w ^ $m) >> $c) & 1}]
        }
    }
    lassign [tool check $mixed tests/cases/read_checker.sched [file join $fdir checker_ok.txt] {*}$tf] status out err
    report [expr {$status == 0 && [regexp -line {^errors = ([0-9]+)$} $out -> e] && $e == $diff}] full_wrong_pattern \
        "errors [expr {[info exists e] ? $e : {none}}], hand count $diff"
    # The same waves with the names line of "set wr_vecnames".
    expect_check full_checker_names [concat $checker tests/cases/read_checker.sched [file join $fdir checker_names.txt] $tf] \
        [want_lines $chk_reads $chk_words {}]
}

# --- cells: the model's and the sequencer bench's cell file, spot-checked
# Reads the values of a cell file: lines that are not '#' comments, each one number.
proc cell_values {name pat} {
    global work
    set out [file join $work cells $name.cells]
    file delete $out
    lassign [tool cells $pat $out] status o err
    if {$status != 0} {
        report 0 cells_$name "status $status, stderr '$err'"
        return {}
    }
    set text [readtext $out]
    set lines [split [string trim $text] \n]
    set ok [expr {[string match "# Generated by tools/pattern.tcl*" [lindex $lines 0]] &&
                  [string first "# Command: tclsh tools/pattern.tcl cells $pat $out" $text] >= 0 &&
                  [string first "# From: $pat" $text] >= 0}]
    report $ok cells_${name}_header [lindex $lines 0]
    set vals [dict create]
    set bad {}
    set i 0
    foreach l $lines {
        if {[string index $l 0] eq "#"} {
            continue
        }
        if {![string is double -strict $l]} {
            lappend bad $l
            continue
        }
        dict set vals $i $l
        incr i
    }
    report [expr {$i == 256 && ![llength $bad]}] cells_${name}_count "$i values, other lines: [llength $bad]"
    return $vals
}
# The same nodes as the oxide fragment's: value i is word i / 16, column i % 16.
set v [cell_values checker $checker]
spot cells_checker_values $v {0 5e3 1 1e9 16 1e9 17 5e3 30 1e9 31 5e3 254 1e9 255 5e3}
set v [cell_values mixed $mixed]
spot cells_mixed_values $v {231 200e3 126 5e3 216 1e9 141 5e3 15 1e9 240 5e3 18 50e3 21 1e9 84 20e3 69 20e3 83 10e3 109 500e3}
foreach {name file pattern} {
    rows_15 rows15.pat {rows15.pat: 15 rows}
    verify_window window_verify.pat {100k lies in the verify range's window}
    missing nosuch.pat {pattern file not found or not readable}
} {
    set out [file join $work refused.cells]
    file delete $out
    expect_fail cells_$name $pattern [list cells $cases/$file $out]
    if {[file exists $out] || [file exists $out.tmp]} {
        report 0 cells_${name}_no_output "a refused pattern left $out"
    }
}
expect_fail cells_one_argument {cells takes PATTERN OUT} [list cells $checker]

# --- random: a pattern drawn from the values outside both read windows, fixed by its seed
proc random_values {name seed} {
    global work
    set pat [file join $work random $name.pat]
    file delete $pat
    lassign [tool random $seed $pat] status o err
    if {$status != 0} {
        report 0 random_$name "status $status, stderr '$err'"
        return {}
    }
    # The pattern reads back through the pattern reader (16 x 16, no value in a window).
    set v [cell_values random_$name $pat]
    set body {}
    foreach l [split [readtext $pat] \n] {
        if {[string index $l 0] ne "#"} {
            lappend body $l
        }
    }
    return [list $v $body]
}
lassign [random_values seed7 7] v7 body7
lassign [random_values seed7_again 7] v7b body7b
lassign [random_values seed8 8] v8 body8
report [expr {[llength $body7] && $body7 eq $body7b}] random_same_seed "seed 7 twice: the same 16 words"
report [expr {[llength $body7] && $body7 ne $body8}] random_other_seed "seeds 7 and 8 differ"
# Bands: <= 50k reads 1 in both ranges, 200k..500k reads 1 in normal and 0 in verify, >= 1G reads
# 0 in both; equal odds, so each holds about 85 of 256 (at least 40 asked); a value at a
# threshold (50k, 200k, 500k, 1G) one time in four or so (at least 30 asked).
set low 0; set mid 0; set high 0; set edge 0; set out 0
dict for {i x} $v7 {
    if {$x <= 50e3} {
        incr low
    } elseif {$x >= 200e3 && $x <= 500e3} {
        incr mid
    } elseif {$x >= 1e9} {
        incr high
    } else {
        incr out
    }
    if {$x in {50000 200000 500000 1000000000}} {
        incr edge
    }
}
report [expr {$out == 0 && $low >= 40 && $mid >= 40 && $high >= 40 && $edge >= 30 && $low + $mid + $high == 256}] \
    random_bands "low $low, middle $mid, high $high, at a threshold $edge, in a window $out"
foreach {name seed pattern} {
    letters x1 {the seed must be a whole number}
    negative -1 {the seed must be a whole number}
    empty {} {the seed must be a whole number}
} {
    set out [file join $work refused.pat]
    file delete $out
    expect_fail random_seed_$name $pattern [list random $seed $out]
    if {[file exists $out]} {
        report 0 random_seed_${name}_no_output "a refused seed left $out"
    }
}

summary
