# supply: command bench of the VDD current in back-to-back reads, macro and routed logic apart
# Usage, formats and what it refuses: doc/tools.md, section "supply".

set root [file dirname [file dirname [file normalize [info script]]]]
set ::env(ROOT) $root
source [file join $root tools supplysum.tcl]

proc fail {msg} {
    puts stderr "supply: $msg"
    exit 1
}

if {[llength $argv]} {
    puts stderr "usage: tclsh benches/supply.tcl   (from the project's root, as signoff runs it)"
    exit 2
}

# The stimulus's timing (mk/pattern.mk), the transient's end (the decks'), the
# edges compared (from reset's release and the supplies settled to the reads' end) and their
# tolerance: a fifth of a clock period.
set tfirst 1490e-9
set tck 10e-9
set tstop 2.3e-6
set edge_from 300e-9
set edge_to 2290e-9
set edge_tol 2e-9
set lines {a_q0 a_q1 a_q2 a_q3 wlen park csel pre_n sae lat rsel busy valid}

set missing {}
foreach v {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD} {
    if {![info exists ::env($v)] || $::env($v) eq ""} {
        lappend missing $v
    }
}
if {[llength $missing]} {
    fail "environment variable(s) not set: [join $missing {, }] (signoff sets them for a command bench)"
}
set vdd $::env(SIGNOFF_VDD)
if {![string is double -strict $vdd] || $vdd <= 0} {
    fail "SIGNOFF_VDD is not a positive number: '$vdd'"
}
set dir [file normalize $::env(SIGNOFF_DIR)]
set header [file normalize $::env(SIGNOFF_HEADER)]
set netlist [file normalize $::env(SIGNOFF_NETLIST)]
if {![file isdirectory $dir]} {
    fail "SIGNOFF_DIR is not a folder: $dir"
}
set need [list $header $netlist]
foreach p {benches/supply.sp benches/supply_logic.sp benches/macro.inc spice/otptrim.spice
           spice/otp_seq_cosim.spice spice/otp_core.spice build/rtl/otp_seq.vvp
           build/netlist/otp_seq_routed.spice build/cases/mixed_rox.sp build/cases/supply_stim.sp
           tests/cases/mixed.pat tests/cases/supply.sched tools/pattern.tcl} {
    lappend need [file join $root $p]
}
foreach p $need {
    if {![file isfile $p] || ![file readable $p]} {
        fail "file not found or not readable: $p"
    }
}

proc readfile {path} {
    set f [open $path r]
    set t [read $f]
    close $f
    return $t
}

proc writefile {path text} {
    set f [open $path w]
    puts -nonewline $f $text
    close $f
}

# Each replacement made in exactly one line outside comments.
proc replace {what text reps} {
    set lines [split $text \n]
    foreach {old new} $reps {
        set hits {}
        set i 0
        foreach line $lines {
            if {![regexp {^\s*\*} $line] && [string first $old $line] >= 0} {
                lappend hits $i
            }
            incr i
        }
        if {[llength $hits] != 1} {
            fail "$what: '$old' must occur in one line outside comments, not [llength $hits]"
        }
        set i [lindex $hits 0]
        lset lines $i [string map [list $old $new] [lindex $lines $i]]
    }
    return [join $lines \n]
}

# A copy of a project file with each of the replacements made exactly once, then $ROOT written
# in; no $ROOT may be left outside comments.
proc copyfile {from to reps} {
    global root
    set text [readfile [file join $root $from]]
    set text [replace $from $text $reps]
    set text [string map [list {$ROOT} $root] $text]
    writefile $to $text
}

# Run folders: the d_cosim macro (1) and the routed logic (2), each with signoff's .spiceinit
# lines (design note N39). The macro's sequencer reads the .vvp through a link in its folder:
# ngspice neither expands $ROOT in sim_args nor keeps that path's case.
set runs {macro logic}
foreach tag $runs {
    file delete -force [file join $dir $tag]
    file mkdir [file join $dir $tag]
    tripsearch::spiceinit [file join $dir $tag]
}
set mdir [file join $dir macro]
set ldir [file join $dir logic]
file link -symbolic [file join $mdir otp_seq.vvp] [file join $root build rtl otp_seq.vvp]
copyfile spice/otp_seq_cosim.spice [file join $mdir otp_seq_cosim.spice] \
    [list {"$ROOT/build/rtl/otp_seq.vvp"} {"./otp_seq.vvp"}]
copyfile spice/otptrim.spice [file join $mdir otptrim.spice] \
    [list {.include $ROOT/spice/otp_seq_cosim.spice} ".include \"[file join $mdir otp_seq_cosim.spice]\""]
copyfile benches/macro.inc [file join $mdir macro.inc] \
    [list {.include $ROOT/spice/otptrim.spice} ".include \"[file join $mdir otptrim.spice]\""]

# A run's deck: the title, the corner's header and cells, the body.
proc deck {from to reps} {
    global root header netlist
    set lines [split [readfile [file join $root $from]] \n]
    set body [join [lrange $lines 1 end] \n]
    set body [replace $from $body $reps]
    set body [string map [list {$ROOT} $root] $body]
    writefile $to "[lindex $lines 0]\n.include \"$header\"\n.include \"$netlist\"\n$body"
}
deck benches/supply.sp [file join $mdir supply.cir] \
    [list {.include $ROOT/benches/macro.inc} ".include \"[file join $mdir macro.inc]\""]
deck benches/supply_logic.sp [file join $ldir supply_logic.cir] {}
set written [lmap f {supply.cir macro.inc otptrim.spice otp_seq_cosim.spice} {file join $mdir $f}]
foreach f [linsert $written end [file join $ldir supply_logic.cir]] {
    set n 0
    foreach line [split [readfile $f] \n] {
        incr n
        if {![regexp {^\s*\*} $line] && [string first {$ROOT} $line] >= 0} {
            fail "$f line $n: \$ROOT left in"
        }
    }
}

# Both runs side by side, one thread each; ngspice's output to each folder's log.
array set status {}
array set seconds {}
proc reader {tag ch t0} {
    global status seconds logs
    if {[catch {read $ch} data]} {
        set data ""
    }
    puts -nonewline $logs($tag) $data
    if {![eof $ch]} {
        return
    }
    set seconds($tag) [expr {([clock milliseconds] - $t0) / 1000.0}]
    fconfigure $ch -blocking 1
    set st 0
    if {[catch {close $ch} msg opts]} {
        set ec [dict get $opts -errorcode]
        switch -- [lindex $ec 0] {
            CHILDSTATUS { set st [lindex $ec 2] }
            CHILDKILLED { set st "killed by [lindex $ec 2]" }
            default     { set st "could not run: $msg" }
        }
    }
    close $logs($tag)
    set status($tag) $st
}
set cirs [dict create macro supply.cir logic supply_logic.cir]
foreach tag $runs {
    set work [file join $dir $tag]
    set logs($tag) [open [file join $work ngspice.log] w]
    set here [pwd]
    cd $work
    if {[catch {open [list | ngspice -b [dict get $cirs $tag] 2>@1] r} ch]} {
        cd $here
        fail "$tag: ngspice could not start: $ch"
    }
    cd $here
    fconfigure $ch -blocking 0
    fileevent $ch readable [list reader $tag $ch [clock milliseconds]]
}
while {[array size status] < [llength $runs]} {
    vwait status
}

# The runs' logs and figures, the sequencer's edges, the words read, the sum.
set figs [dict create]
foreach {tag names} {macro {ivdd ivdd_idle ivpp} logic {ivdd ivdd_idle}} {
    set log [file join $dir $tag ngspice.log]
    if {![string is integer -strict $status($tag)]} {
        fail "$tag: ngspice $status($tag); log $log"
    }
    if {[catch {supplysum::checklog $tag $log $status($tag) $names $tstop} f]} {
        fail $f
    }
    dict set figs $tag $f
}
set vth [expr {$vdd / 2.0}]
if {[catch {
    set e1 [supplysum::edges [file join $mdir supply_seq.txt] $lines $vth $edge_from $edge_to]
    set e2 [supplysum::edges [file join $ldir supply_seq.txt] $lines $vth $edge_from $edge_to]
    supplysum::follow $e1 $e2 $edge_tol spread
} res]} {
    fail "the routed logic does not follow the d_cosim sequencer: $res"
}
lassign $res nedges worst wline
if {[catch {exec tclsh [file join $root tools pattern.tcl] check [file join $root tests cases mixed.pat] \
        [file join $root tests cases supply.sched] [file join $mdir supply.txt] \
        -tfirst $tfirst -tck $tck -vdd $vdd 2>@1} check]} {
    fail "the pattern check failed: $check"
}
if {![regexp -line {^errors = (\d+)$} $check -> nerr] || ![regexp -line {^reads = 8$} $check]} {
    fail "the pattern check printed no error count or not 8 reads: $check"
}
set bad [regexp -all -inline -line {^# read .* ERR.*$} $check]
if {$nerr != 0 || [llength $bad]} {
    fail "the macro read wrong, $nerr wrong bits in [llength $bad] of 8 reads: [join $bad { | }]"
}
if {[catch {supplysum::merge [file join $mdir supply_ivdd.txt] [file join $ldir supply_ivdd.txt] \
        [file join $dir supply_ivdd.txt]} npts]} {
    fail "the summed I(VDD): $npts"
}

set m [dict get $figs macro]
set l [dict get $figs logic]
set out {}
foreach tag $runs what {{1, the macro with the d_cosim sequencer} {2, the routed logic alone}} {
    lassign [supplysum::cost [file join $dir $tag ngspice.log]] s p
    lappend out [format "# run %s (%s): %.1f s wall, %s s of analysis, %s time points" \
        $what $tag $seconds($tag) $s $p]
}
dict for {name sp} $spread {
    lassign $sp k lo hi
    if {$k} {
        lappend out [format "# %s: %d edges, the routed logic's later by %.3f to %.3f ns" $name $k \
            [expr {$lo * 1e9}] [expr {$hi * 1e9}]]
    } else {
        lappend out "# $name: no edge, [expr {[lindex [dict get $e1 $name] 0] ? {high} : {low}}] in both runs"
    }
}
lappend out "seq_edges = $nedges" [format "seq_edge_skew_ns = %.4f" [expr {$worst * 1e9}]]
foreach {name a b} [list i_read [dict get $m ivdd] [dict get $l ivdd] \
                         i_idle [dict get $m ivdd_idle] [dict get $l ivdd_idle]] {
    lappend out [format "%s_macro_ua = %.6g" $name [expr {-$a * 1e6}]] \
        [format "%s_logic_ua = %.6g" $name [expr {-$b * 1e6}]] \
        [format "%s_ua = %.6g" $name [expr {-($a + $b) * 1e6}]]
}
lappend out [format "i_vpp_ua = %.6g" [expr {-[dict get $m ivpp] * 1e6}]]
puts [join $out \n]
puts [string trimright $check]
exit 0
