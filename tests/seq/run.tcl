# Tests of the sequencer bench's scoreboard (benches/seq_score.sv, through
# tests/rtl/seq_score_tb.sv) and of the benches' runner (benches/seq_run.tcl): the words the
# scoreboard expects of known cell files, worked by hand here, and the cell files and command
# lines that must fail.
#
#   tclsh tests/seq/run.tcl [WORKDIR]      (default build/tests/seq)
#
# Prints one line a case and "N passed, N failed" last; exits 1 on any failure.

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
set work [file normalize [expr {[llength $argv] ? [lindex $argv 0] : [file join $root build tests seq]}]]
cd $root
file mkdir $work

source [file join $root tests harness.tcl]

# The scoreboard's test bench, compiled once.
set vvp [file join $work seq_score_tb.vvp]
if {[catch {exec iverilog -g2012 -Wall -s seq_score_tb -o $vvp benches/seq_score.sv tests/rtl/seq_score_tb.sv} msg]} {
    report 0 compile "iverilog: $msg"
    summary
}
report 1 compile "benches/seq_score.sv and tests/rtl/seq_score_tb.sv"

# Runs the scoreboard on a cell file; returns {status lines}.
proc score {path} {
    global vvp
    set status 0
    if {[catch {exec vvp -n $vvp +cells=$path 2>@1} out eopts]} {
        set ec [dict get $eopts -errorcode]
        set status [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : -1}]
    }
    return [list $status [split [string trim $out] \n]]
}

# The expected words of some words of a cell file: checks {word normal verify ...}.
proc expect_words {name path checks} {
    lassign [score $path] status lines
    if {$status != 0 || [lindex $lines end] ne "words = 16"} {
        report 0 $name "status $status, last line '[lindex $lines end]'"
        return
    }
    set wrong {}
    foreach {w n v} $checks {
        set want [format "word %d normal 0x%04x verify 0x%04x" $w $n $v]
        if {[lsearch -exact $lines $want] < 0} {
            lappend wrong "'$want' not printed ([lindex $lines $w])"
        }
    }
    report [expr {![llength $wrong]}] $name [expr {[llength $wrong] ? [join $wrong {; }] : "[expr {[llength $checks] / 3}] words as worked by hand"}]
}

# Must fail: non-zero status, no word printed, the reason named.
proc expect_refused {name path pattern} {
    lassign [score $path] status lines
    set text [join $lines \n]
    set ok [expr {$status != 0 && ![regexp -line {^word } $text] && [regexp -- $pattern $text]}]
    report $ok $name "status $status: [lindex $lines 0]"
}

# Writes a cell file: comment lines, then the 256 values of vals (a list).
proc cellfile {name vals {extra {}}} {
    global work
    set path [file join $work $name.cells]
    set f [open $path w]
    puts $f "# $name: written by tests/seq/run.tcl"
    puts $f ""
    foreach v $vals {
        puts $f $v
    }
    foreach l $extra {
        puts $f $l
    }
    close $f
    return $path
}

proc all5k {} {
    return [lrepeat 256 5000]
}

# --- known answers
foreach p {checker mixed} {
    set c($p) [file join $work $p.cells]
    if {[catch {exec tclsh tools/pattern.tcl cells tests/cases/$p.pat $c($p)} msg]} {
        report 0 cells_$p "tools/pattern.tcl cells: $msg"
    }
}
# Checkerboard: 5k where word + column is even: even words 0x5555, odd 0xAAAA, in both ranges.
expect_words checker $c(checker) {0 0x5555 0x5555 1 0xAAAA 0xAAAA 14 0x5555 0x5555 15 0xAAAA 0xAAAA}
# Mixed: word 0 all 1G; word 15 all 5k; word 14 all 5k but column 7 at 200k (verify reads it 0:
# bit 7, 0xFF7F; bit 8 would be 0xFEFF); word 13 all 5k but column 8 at 1G (0 in both ranges).
# Word 1: column c holds (5k 10k 20k 50k 200k 500k 1G)[(1 + c) mod 7]: 1G at columns 5 and 12
# (normal 0xEFDF); 200k, 500k, 1G at columns 3-5 and 10-12 (verify 0xE3C7). Word 5:
# (5 + c) mod 7: 1G at columns 1, 8, 15 (normal 0x7EFD); at most 50k at columns 2-5 and 9-12
# (verify 0x1E3C).
expect_words mixed $c(mixed) {0 0x0000 0x0000 15 0xFFFF 0xFFFF 14 0xFFFF 0xFF7F 13 0xFEFF 0xFEFF
    1 0xEFDF 0xE3C7 5 0x7EFD 0x1E3C}
# The thresholds themselves: word 0 columns 0-3 at 50k, 200k, 500k, 1G; the rest 5k. Normal reads
# 1 up to 500k: column 3 alone is 0 (0xFFF7); verify reads 1 up to 50k: columns 1-3 are 0
# (0xFFF1). Word 15 column 15 at 200k, written with a comment after it (verify 0x7FFF).
set v [all5k]
lset v 0 50000
lset v 1 2e5
lset v 2 500000.0
lset v 3 1e9
lset v 255 "200000   # a comment after the value"
expect_words thresholds [cellfile thresholds $v] {0 0xFFF7 0xFFF1 1 0xFFFF 0xFFFF 15 0xFFFF 0x7FFF}

# --- refused cell files
set v [all5k]
lset v 40 5k
expect_refused suffix [cellfile suffix $v] {line 43 is not one number}
expect_refused count_255 [cellfile count255 [lrange [all5k] 0 254]] {holds 255 values; 256 expected}
expect_refused count_257 [cellfile count257 [all5k] {5000}] {holds more than 256 values}
set v [all5k]
lset v 100 100e3
expect_refused verify_window [cellfile vwindow $v] {line 103: 100000 ohms lies in a read window}
set v [all5k]
lset v 7 700000
expect_refused normal_window [cellfile nwindow $v] {line 10: 700000 ohms lies in a read window}
set v [all5k]
lset v 0 0
expect_refused zero [cellfile zero $v] {line 3: 0 is not a resistance}
set v [all5k]
lset v 0 -5000
expect_refused negative [cellfile negative $v] {line 3: -5000 is not a resistance}
expect_refused missing [file join $work nosuch.cells] {cell file .*nosuch.cells not found}

# --- the runner's refusals
with_env {SIGNOFF_DIR {}} {
    lassign [run_tool $work benches/seq_run.tcl bench] status out err
}
report [expr {$status == 1 && $out eq "" && [string match "*SIGNOFF_DIR is not set*" $err]}] runner_no_dir "status $status, stderr '$err'"
with_env [list SIGNOFF_DIR [file join $work runner]] {
    lassign [run_tool $work benches/seq_run.tcl frob] status out err
}
report [expr {$status == 2 && $out eq "" && [string match "usage:*" $err]}] runner_usage "status $status, stderr '$err'"

# The runner with a stand-in vvp (a shell script first on PATH), after a real compile of
# seq_reset: a count is taken only from a simulation that exits 0 and ends with it.
set fakebin [file join $work fakebin]
file mkdir $fakebin
set f [open [file join $fakebin vvp] w]
puts $f {#!/bin/sh
case "$FAKE_VVP" in
  ok)      echo "seq_reset: stand-in"; echo "unknown_outputs = 0" ;;
  crash)   echo "unknown_outputs = 0"; exit 1 ;;
  silent)  echo "seq_reset: stand-in" ;;
  twice)   echo "unknown_outputs = 0"; echo "unknown_outputs = 0" ;;
  notlast) echo "unknown_outputs = 0"; echo "more" ;;
esac}
close $f
file attributes [file join $fakebin vvp] -permissions 0755
foreach {mode want} {ok 0 crash 1 silent 1 twice 1 notlast 1} {
    with_env [list SIGNOFF_DIR [file join $work runner_$mode] FAKE_VVP $mode PATH $fakebin:$env(PATH)] {
        lassign [run_tool $work benches/seq_run.tcl reset] status out err
    }
    set why [expr {$want ? "vvp exited with status|did not end with one line" : ""}]
    set ok [expr {$status == $want && ($want == 0 ? [string match "*unknown_outputs = 0" $out] : [regexp $why $err])}]
    report $ok runner_vvp_$mode "status $status, stderr '$err'"
}

summary
