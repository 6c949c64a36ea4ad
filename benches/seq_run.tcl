#!/usr/bin/env tclsh
# seq_run: the sequencer's Icarus benches (seq_bench, seq_reset) as signoff command benches.
# Usage, what it writes and what it refuses: doc/tools.md, section "seq_run".

package require Tcl 8.6

proc die {msg} {
    puts stderr "seq_run: $msg"
    exit 1
}

set which [lindex $argv 0]
if {[llength $argv] != 1 || $which ni {bench reset}} {
    puts stderr "usage: tclsh benches/seq_run.tcl bench|reset"
    exit 2
}
if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} {
    die "SIGNOFF_DIR is not set: the run's folder"
}
set dir [file normalize $env(SIGNOFF_DIR)]
file mkdir $dir

# The seeds of seq_bench's stimulus and of its random patterns (fixed).
set stim_seed 1
set pattern_seeds {1 2 3}
set params tests/cases/model_tt.params

# Runs a command with a time limit; its output goes to log. Returns the exit status.
proc run {log seconds args} {
    set status 0
    if {[catch {exec timeout $seconds {*}$args >& $log} msg eopts]} {
        set ec [dict get $eopts -errorcode]
        set status [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : -1}]
        if {$status == -1} {
            puts stderr "seq_run: $msg"
        }
    }
    return $status
}

proc readtext {path} {
    set f [open $path r]
    set t [read $f]
    close $f
    return $t
}

if {$which eq "bench"} {
    set top seq_bench
    set count failures
    set sources {benches/seq_score.sv benches/seq_bench.sv rtl/otp_seq.sv rtl/otp_model.sv}
    foreach f [concat $sources [list $params tests/cases/checker.pat tests/cases/mixed.pat]] {
        if {![file isfile $f]} {
            die "$f not found"
        }
    }
    # The cell files: both patterns of the specification, then random ones.
    set cellfiles {}
    foreach p {checker mixed} {
        set out [file join $dir $p.cells]
        if {[run [file join $dir pattern_$p.log] 60 tclsh tools/pattern.tcl cells tests/cases/$p.pat $out]} {
            die "tools/pattern.tcl cells $p failed: [readtext [file join $dir pattern_$p.log]]"
        }
        lappend cellfiles $out
    }
    foreach s $pattern_seeds {
        set pat [file join $dir random$s.pat]
        set out [file join $dir random$s.cells]
        set log [file join $dir pattern_random$s.log]
        if {[run $log 60 tclsh tools/pattern.tcl random $s $pat] ||
            [run $log 60 tclsh tools/pattern.tcl cells $pat $out]} {
            die "tools/pattern.tcl random $s failed: [readtext $log]"
        }
        lappend cellfiles $out
    }
    set plusargs [list +otp_params=[file normalize $params] +seed=$stim_seed +npat=[llength $cellfiles]]
    set i 0
    foreach c $cellfiles {
        lappend plusargs +pat$i=$c
        incr i
    }
} else {
    set top seq_reset
    set count unknown_outputs
    set sources {benches/seq_reset.sv rtl/otp_seq.sv}
    foreach f $sources {
        if {![file isfile $f]} {
            die "$f not found"
        }
    }
    set plusargs {}
}

set vvp [file join $dir $top.vvp]
file delete $vvp
set clog [file join $dir iverilog.log]
if {[run $clog 300 iverilog -g2012 -Wall -s $top -o $vvp {*}$sources]} {
    puts stderr [readtext $clog]
    die "iverilog failed on [join $sources { }] (log: $clog)"
}
set slog [file join $dir vvp.log]
set status [run $slog 600 vvp -n $vvp {*}$plusargs]
set out [readtext $slog]
puts -nonewline $out
if {$status != 0} {
    die "vvp exited with status $status (log: $slog)"
}
set lines [split [string trim $out] \n]
set found [lsearch -all -regexp $lines "^$count = "]
if {[llength $found] != 1 || ![regexp "^$count = (\[0-9\]+)\$" [lindex $lines end] -> n]} {
    die "the simulation did not end with one line '$count = N' (log: $slog)"
}
exit 0
