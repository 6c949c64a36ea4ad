# Tests of bench supply's measurements (tools/supplysum.tcl) and of the bench's refusals
# (benches/supply.tcl, with a stand-in ngspice): known answers on hand-made waves and logs
# (tests/cases/supply_*), worked by hand here, and the inputs that must fail.
#
#   tclsh tests/supply/run.tcl [WORKDIR]      (default build/tests/supply)
#
# Prints one line a case and "N passed, N failed" last; exits 1 on any failure.

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
set work [file normalize [expr {[llength $argv] ? [lindex $argv 0] : [file join $root build tests supply]}]]
cd $root
file mkdir $work

source [file join $root tests harness.tcl]
source [file join $root tools supplysum.tcl]

set cases tests/cases
set n 1e-9

proc near {a b tol} {
    return [expr {[string is double -strict $a] && abs($a - $b) <= $tol}]
}

# Must fail with a message that matches pattern.
proc expect_error {name script pattern} {
    if {![catch {uplevel 1 $script} msg]} {
        report 0 $name "no error; returned '$msg'"
        return
    }
    report [regexp -- $pattern $msg] $name $msg
}

# ---- edges: run 1's lines, a pulse before the window left out ----
set e1 [supplysum::edges $cases/supply_seq1.txt {wlen sae} 0.9 5e-9 48e-9]
set want {wlen {{10.5 1} {30.5 -1}} sae {{21 1} {41 -1}}}
set ok [expr {[lindex [dict get $e1 wlen] 0] == 0 && [lindex [dict get $e1 sae] 0] == 0}]
foreach name {wlen sae} {
    set got [lindex [dict get $e1 $name] 1]
    set w [dict get $want $name]
    if {[llength $got] != [llength $w]} { set ok 0; continue }
    foreach g $got x $w {
        if {![near [expr {[lindex $g 0] / $n}] [lindex $x 0] 1e-6] || [lindex $g 1] != [lindex $x 1]} {
            set ok 0
        }
    }
}
report $ok edges_known "$e1"

# The window's start moved before the first pulse: two more edges on wlen.
set e0 [supplysum::edges $cases/supply_seq1.txt {wlen sae} 0.9 0 48e-9]
report [expr {[llength [lindex [dict get $e0 wlen] 1]] == 4 && [llength [lindex [dict get $e0 sae] 1]] == 2}] edges_window "$e0"
# From 25 ns, between the two lines' rises and falls: both high at the start, one edge each.
set e25 [supplysum::edges $cases/supply_seq1.txt {wlen sae} 0.9 25e-9 48e-9]
report [expr {[lindex [dict get $e25 wlen] 0] == 1 && [lindex [dict get $e25 sae] 0] == 1
              && [near [expr {[lindex [dict get $e25 wlen] 1 0 0] / $n}] 30.5 1e-6]
              && [lindex [dict get $e25 wlen] 1 0 1] == -1
              && [llength [lindex [dict get $e25 sae] 1]] == 1}] edges_level "$e25"

# A threshold at 1.2 V of a 0 to 1.8 V edge over 10-11 ns: 10.6667 ns (not the 50 % point).
set eh [supplysum::edges $cases/supply_seq1.txt {wlen sae} 1.2 5e-9 48e-9]
report [near [expr {[lindex [dict get $eh wlen] 1 0 0] / $n}] [expr {10 + 1.2 / 1.8}] 1e-6] edges_threshold "[dict get $eh wlen]"

expect_error edges_missing {supplysum::edges $cases/supply_none.txt {wlen sae} 0.9 5e-9 48e-9} {not found}
expect_error edges_garbled {supplysum::edges $cases/supply_seq_garbled.txt {wlen sae} 0.9 5e-9 48e-9} {line 2}
expect_error edges_short {supplysum::edges $cases/supply_seq1.txt {wlen sae} 0.9 5e-9 60e-9} {not over}
expect_error edges_vectors {supplysum::edges $cases/supply_seq1.txt {wlen sae lat} 0.9 5e-9 48e-9} {columns}
expect_error edges_window_back {supplysum::edges $cases/supply_seq1.txt {wlen sae} 0.9 40e-9 20e-9} {not after}
expect_error edges_nan {supplysum::edges $cases/supply_seq1.txt {wlen sae} nan 5e-9 48e-9} {not a finite}

# ---- follow: run 2 later by 0.4 ns (wlen) and 0.7 ns (sae) ----
set e2 [supplysum::edges $cases/supply_seq2.txt {wlen sae} 0.9 5e-9 48e-9]
lassign [supplysum::follow $e1 $e2 2e-9 spread] cnt worst line
report [expr {$cnt == 4 && [near [expr {$worst / $n}] 0.7 1e-6] && $line eq "sae"
              && [near [expr {[lindex [dict get $spread wlen] 1] / $n}] 0.4 1e-6]
              && [near [expr {[lindex [dict get $spread sae] 2] / $n}] 0.7 1e-6]}] follow_known \
    "$cnt edges, worst $worst s on $line, spread $spread"
# Both orders: run 2 earlier, the worst still 0.7 ns on sae; then the lines' skews swapped.
lassign [supplysum::follow $e2 $e1 2e-9 spread] cnt worst line
report [expr {$cnt == 4 && [near [expr {$worst / $n}] 0.7 1e-6] && $line eq "sae"
              && [near [expr {[lindex [dict get $spread wlen] 1] / $n}] -0.4 1e-6]}] follow_reversed \
    "$cnt edges, worst $worst s on $line, spread $spread"
set a {wlen {0 {{10e-9 1} {30e-9 -1}}} sae {0 {{20e-9 1}}}}
set b {wlen {0 {{10.7e-9 1} {30.2e-9 -1}}} sae {0 {{20.4e-9 1}}}}
lassign [supplysum::follow $a $b 2e-9] cnt worst line
report [expr {$cnt == 3 && [near [expr {$worst / $n}] 0.7 1e-6] && $line eq "wlen"}] follow_swapped \
    "$cnt edges, worst $worst s on $line"

expect_error follow_slip {
    supplysum::follow $e1 [supplysum::edges $cases/supply_seq_slip.txt {wlen sae} 0.9 5e-9 48e-9] 2e-9
} {sae: 2 edges in run 1, 1 in run 2}
expect_error follow_late {
    supplysum::follow {sae {0 {{20e-9 1}}}} {sae {0 {{30e-9 1}}}} 2e-9
} {sae edge 0: .* apart}
expect_error follow_direction {
    supplysum::follow {sae {0 {{20e-9 1} {40e-9 -1}}}} {sae {0 {{20e-9 -1} {40e-9 1}}}} 2e-9
} {rising at .* falling}
expect_error follow_lines {
    supplysum::follow {sae {0 {{20e-9 1}}}} {lat {0 {{20e-9 1}}}} 2e-9
} {lines differ}
expect_error follow_none {
    supplysum::follow {sae {0 {}} csel {1 {}}} {sae {0 {}} csel {1 {}}} 2e-9
} {no edge on any line}
# A line held high throughout in both runs (CSEL) is compared by its level.
lassign [supplysum::follow {sae {0 {{20e-9 1}}} csel {1 {}}} {sae {0 {{20.3e-9 1}}} csel {1 {}}} 2e-9 spread] cnt worst line
report [expr {$cnt == 1 && $line eq "sae" && [lindex [dict get $spread csel] 0] == 0}] follow_constant \
    "$cnt edges, worst $worst s on $line, spread $spread"
expect_error follow_level {
    supplysum::follow {sae {0 {{20e-9 1}}} csel {1 {}}} {sae {0 {{20e-9 1}}} csel {0 {}}} 2e-9
} {csel: high at the window's start in run 1, low in run 2}
expect_error follow_tol {
    supplysum::follow {sae {0 {{20e-9 1}}}} {sae {0 {{20e-9 1}}}} 0
} {not positive}

# ---- merge: a (0,0) (2n,2u) (4n,0) and b (0,1u) (1n,1u) (4n,4u) on 0, 1n, 2n, 4n ----
set out [file join $work merged.txt]
file delete -force $out
set np [supplysum::merge $cases/supply_ia.txt $cases/supply_ib.txt $out]
set rows [lmap l [split [string trim [readtext $out]] \n] {regexp -all -inline {\S+} $l}]
set want {{0 1e-6} {1e-9 2e-6} {2e-9 4e-6} {4e-9 4e-6}}
set ok [expr {$np == 4 && [llength $rows] == 4}]
foreach r $rows w $want {
    if {[llength $r] != 2 || ![near [lindex $r 0] [lindex $w 0] 1e-18] || ![near [lindex $r 1] [lindex $w 1] 1e-15]} {
        set ok 0
    }
}
report $ok merge_known "$np points: [join $rows {; }]"
# The integral of the sum: 4 fC + 8.5 fC.
set q 0.0
for {set i 1} {$i < [llength $rows]} {incr i} {
    lassign [lindex $rows [expr {$i - 1}]] t1 v1
    lassign [lindex $rows $i] t2 v2
    set q [expr {$q + 0.5 * ($v1 + $v2) * ($t2 - $t1)}]
}
report [near $q 12.5e-15 1e-21] merge_charge "[expr {$q * 1e15}] fC"
# Either order gives the same sum.
set out2 [file join $work merged2.txt]
supplysum::merge $cases/supply_ib.txt $cases/supply_ia.txt $out2
report [expr {[readtext $out] eq [readtext $out2]}] merge_order "b + a as a + b"

file delete -force $out
expect_error merge_short {supplysum::merge $cases/supply_ia.txt $cases/supply_ib_short.txt $out} {span different times}
expect_error merge_garbled {supplysum::merge $cases/supply_ia.txt $cases/supply_ib_garbled.txt $out} {line 2}
expect_error merge_missing {supplysum::merge $cases/supply_ia.txt $cases/supply_none.txt $out} {not found}
report [expr {![file exists $out]}] merge_nofile "no output after a refusal"

# ---- checklog ----
set names {ivdd ivdd_idle ivpp}
set f [supplysum::checklog macro $cases/supply_log_ok.txt 0 $names 2.3e-6]
report [expr {[near [dict get $f ivdd] -9.36e-5 1e-12] && [near [dict get $f ivdd_idle] -4.28e-5 1e-12]
              && [near [dict get $f ivpp] -2.1e-6 1e-12]}] checklog_known "$f"
report [expr {[supplysum::cost $cases/supply_log_ok.txt] eq {412.5 7037}}] cost_known \
    "[supplysum::cost $cases/supply_log_ok.txt]"
expect_error checklog_status {supplysum::checklog macro $cases/supply_log_ok.txt 1 $names 2.3e-6} {status 1}
expect_error checklog_sentinel {supplysum::checklog macro $cases/supply_log_sentinel.txt 0 $names 2.3e-6} {ivpp is the failed}
expect_error checklog_missing {supplysum::checklog macro $cases/supply_log_missing.txt 0 $names 2.3e-6} {ivpp not printed}
expect_error checklog_garbled {supplysum::checklog macro $cases/supply_log_garbled.txt 0 $names 2.3e-6} {ivdd_idle is not a finite}
expect_error checklog_short {supplysum::checklog macro $cases/supply_log_short.txt 0 $names 2.3e-6} {stopped short}
expect_error checklog_error {supplysum::checklog macro $cases/supply_log_error.txt 0 $names 2.3e-6} {no such vector}
expect_error checklog_twice {supplysum::checklog macro $cases/supply_log_twice.txt 0 $names 2.3e-6} {two values}
expect_error checklog_nolog {supplysum::checklog macro $cases/supply_none.txt 0 $names 2.3e-6} {no log}

# ---- the bench with a stand-in ngspice (tests/supply/ngspice_stub.tcl) ----
# The bench runs in a tree of its own under WORK: links to the project's sources that it reads,
# and one-line stand-ins for the built files that it checks and names in the decks (the
# stand-in ngspice reads none of them; the routed netlist is made by the flow). A tree's bench
# is a link, so that the bench takes the tree as its root.
set built {build/rtl/otp_seq.vvp build/netlist/otp_seq_routed.spice build/cases/mixed_rox.sp
           build/cases/supply_stim.sp}
proc mktree {tree} {
    global root built
    file delete -force $tree
    foreach p {benches/supply.tcl benches/supply.sp benches/supply_logic.sp benches/macro.inc
               tests/cases/mixed.pat tests/cases/supply.sched spice tools} {
        file mkdir [file dirname [file join $tree $p]]
        file link -symbolic [file join $tree $p] [file join $root $p]
    }
    foreach p $built {
        file mkdir [file dirname [file join $tree $p]]
        set f [open [file join $tree $p] w]
        puts $f "* stand-in for $p in bench supply's tests"
        close $f
    }
}
set tree [file join $work tree]
mktree $tree

set bin [file join $work bin]
file mkdir $bin
set f [open [file join $bin ngspice] w]
puts $f "#!/bin/sh\nexec tclsh [file join $here ngspice_stub.tcl] \"\$@\""
close $f
file attributes [file join $bin ngspice] -permissions 0755
set hdr [file join $work header.spice]
set f [open $hdr w]
puts $f "* stand-in header"
close $f

# Runs the bench of the tree with the stand-in in the given mode; returns {status stdout stderr}.
proc bench {mode {envs {}} {tr ""}} {
    global work bin hdr tree
    if {$tr eq ""} {
        set tr $tree
    }
    set dir [file join $work run_$mode]
    file delete -force $dir
    file mkdir $dir
    set vars [dict merge [dict create PATH "$bin:$::env(PATH)" SUPPLY_STUB $mode SIGNOFF_DIR $dir \
        SIGNOFF_HEADER $hdr SIGNOFF_NETLIST $hdr SIGNOFF_VDD 1.8] $envs]
    with_env $vars {
        set r [run_tool $work [file join $tr benches supply.tcl]]
    }
    return $r
}

# Must exit 1 with the reason on stderr and print no figure.
proc expect_bench_fails {name mode pattern {envs {}} {tr ""}} {
    lassign [bench $mode $envs $tr] status out err
    set ok [expr {$status == 1 && ![regexp -line {^[a-z_]+ = } $out] && [regexp -- $pattern $err]}]
    report $ok $name "status $status, stderr '$err'"
}

# Both runs well and every read right (mode reads). Run 1's log (tests/cases/supply_log_ok.txt):
# ivdd -93.6 uA, ivdd_idle -42.8 uA, ivpp -2.1 uA; run 2's (supply_log_logic.txt): ivdd
# -12.5 uA, ivdd_idle -7.5 uA. Printed drawn from the supply: read 93.6 + 12.5 = 106.1 uA (run 1
# alone 93.6, a sign slip in one run 81.1, twice run 1 187.2), idle 42.8 + 7.5 = 50.3 uA, VPP
# 2.1 uA. The routed lines follow 0.5 ns late: 13 lines of two edges each.
lassign [bench reads] status out err
set figs [dict create]
foreach l [split $out \n] {
    if {[regexp {^([a-z_]+) = (\S+)$} $l -> k v]} {
        dict set figs $k $v
    }
}
set want {i_read_macro_ua 93.6 i_read_logic_ua 12.5 i_read_ua 106.1 i_idle_macro_ua 42.8
          i_idle_logic_ua 7.5 i_idle_ua 50.3 i_vpp_ua 2.1 seq_edges 26 seq_edge_skew_ns 0.5
          errors 0 reads 8}
set ok [expr {$status == 0}]
set got {}
dict for {k w} $want {
    if {![dict exists $figs $k] || ![near [dict get $figs $k] $w 1e-6]} {
        set ok 0
    }
    lappend got "$k [expr {[dict exists $figs $k] ? [dict get $figs $k] : {none}}] (want $w)"
}
report [expr {$ok && [dict size $figs] == [dict size $want]}] bench_sums \
    "status $status, [dict size $figs] figures: [join $got {, }]; stderr '$err'"
# The summed I(VDD) on the union of the runs' points: run 1 -42.8 uA to 1485 ns, -93.6 uA from
# 1490 ns; run 2 -7.5 uA to 1480 ns, -12.5 uA from 1490 ns (-10 uA at 1485 ns).
set sumfile [file join $work run_reads supply_ivdd.txt]
set want {0 -50.3 1480e-9 -50.3 1485e-9 -52.8 1490e-9 -106.1 2300e-9 -106.1}
set ok [file isfile $sumfile]
set rows {}
if {$ok} {
    set rows [lmap l [split [string trim [readtext $sumfile]] \n] {regexp -all -inline {\S+} $l}]
    set ok [expr {[llength $rows] == [llength $want] / 2}]
    foreach r $rows {t w} $want {
        if {[llength $r] != 2 || ![near [lindex $r 0] $t 1e-15] || ![near [expr {[lindex $r 1] * 1e6}] $w 1e-6]} {
            set ok 0
        }
    }
}
report $ok bench_sum_wave "[llength $rows] points: [join $rows {; }]"

# Read 2 (word 15, verify) gives 0xFFF7 and read 5 (word 0, normal) 0x8000: no figure.
expect_bench_fails bench_wrong_reads wrong \
    {read wrong, 2 wrong bits in 2 of 8 reads: # read 2 word 15 range V read 0xFFF7 expected 0xFFFF ERR\(1 bits\) \| # read 5 word 0 range N read 0x8000 expected 0x0000 ERR\(1 bits\)$}
# A built file missing from the tree.
set tree2 [file join $work tree_missing]
mktree $tree2
file delete [file join $tree2 build netlist otp_seq_routed.spice]
expect_bench_fails bench_missing_built reads {file not found or not readable: .*/build/netlist/otp_seq_routed.spice} {} $tree2

expect_bench_fails bench_macro_fails macro_fails {macro: ngspice exited with status 1}
expect_bench_fails bench_logic_nofigure logic_nofigure {logic: figure ivdd_idle not printed}
expect_bench_fails bench_logic_error logic_error {logic: ngspice error}
expect_bench_fails bench_slip slip {does not follow.*sae}
expect_bench_fails bench_nopattern follows {pattern check failed}
expect_bench_fails bench_noenv noenv {SIGNOFF_HEADER} {SIGNOFF_HEADER ""}
lassign [with_env {} {run_tool $work benches/supply.tcl extra}] status out err
report [expr {$status == 2}] bench_usage "status $status, stderr '$err'"

summary
