# supplysum: the measurements of bench supply (benches/supply.tcl)
# Usage, formats and what it refuses: doc/tools.md, section "supplysum".

package require Tcl 8.6
package provide supplysum 1.0
source [file join [file dirname [file normalize [info script]]] wrdata.tcl]
source [file join [file dirname [file normalize [info script]]] modeldeck.tcl]

namespace eval supplysum {
    variable sentinel -1.5e30
}

proc supplysum::fail {msg} {
    return -code error -errorcode {SUPPLYSUM FAIL} "supplysum: $msg"
}

proc supplysum::number {what x} {
    if {![string is double -strict $x] || ![modelfit::finite $x]} {
        fail "$what is not a finite number: '$x'"
    }
}

# Each vector's level at t0 (1 at vth or above, else 0) and its crossings of vth in [t0, t1],
# linear between points: a dict, name -> {level {{t dir} ..}}, dir 1 rising, -1 falling. The waves
# must cover [t0, t1].
proc supplysum::edges {path names vth t0 t1} {
    foreach {what x} [list vth $vth t0 $t0 t1 $t1] {
        number $what $x
    }
    if {$t1 <= $t0} {
        fail "the window's end $t1 s is not after its start $t0 s"
    }
    set out [dict create]
    foreach name $names {
        dict set out $name {}
    }
    set level [dict create]
    set first ""
    set prev ""
    set w [wrdata::openwaves $path $names]
    try {
        while {[wrdata::nextrow $w row]} {
            set t [lindex $row 0]
            if {$first eq ""} {
                set first $t
                if {$t == $t0} {
                    foreach name $names v [lrange $row 1 end] {
                        dict set level $name [expr {$v >= $vth}]
                    }
                }
            }
            if {$prev ne ""} {
                set tp [lindex $prev 0]
                foreach name $names vp [lrange $prev 1 end] v [lrange $row 1 end] {
                    if {$tp < $t0 && $t >= $t0} {
                        set v0 [expr {$t == $tp ? $v : $vp + ($v - $vp) * ($t0 - $tp) / ($t - $tp)}]
                        dict set level $name [expr {$v0 >= $vth}]
                    }
                    set up0 [expr {$vp >= $vth}]
                    set up1 [expr {$v >= $vth}]
                    if {$up0 == $up1} continue
                    set tc [expr {$tp + ($vth - $vp) * ($t - $tp) / ($v - $vp)}]
                    if {$tc < $t0 || $tc > $t1} continue
                    dict lappend out $name [list $tc [expr {$up1 ? 1 : -1}]]
                }
            }
            set prev $row
        }
    } finally {
        wrdata::closewaves $w
    }
    if {$first eq ""} {
        fail "$path: no time point"
    }
    if {$first > $t0 || [lindex $prev 0] < $t1} {
        fail "$path: the waves run from $first s to [lindex $prev 0] s, not over $t0 to $t1 s"
    }
    set res [dict create]
    foreach name $names {
        dict set res $name [list [dict get $level $name] [dict get $out $name]]
    }
    return $res
}

# Run 2's lines against run 1's (each {level edges}, as edges returns them): the same level at
# the window's start, the same number of edges, each the same way and within tol seconds; a line
# may hold its level throughout in both, but some line must have an edge. Returns {edges worst
# line}: the edges compared, the largest |t2 - t1| and its line; and, in spreadVar (when given), a
# dict line -> {count min max} of t2 - t1 (min and max empty for a line with no edge).
proc supplysum::follow {e1 e2 tol {spreadVar ""}} {
    if {$spreadVar ne ""} {
        upvar 1 $spreadVar spread
    }
    set spread [dict create]
    number tol $tol
    if {$tol <= 0} {
        fail "the tolerance $tol s is not positive"
    }
    if {[lsort [dict keys $e1]] ne [lsort [dict keys $e2]]} {
        fail "the runs' lines differ: [lsort [dict keys $e1]] against [lsort [dict keys $e2]]"
    }
    set count 0
    set worst -1
    set wline ""
    dict for {name x1} $e1 {
        lassign $x1 lv1 l1
        lassign [dict get $e2 $name] lv2 l2
        if {$lv1 ne $lv2} {
            fail "$name: [expr {$lv1 ? {high} : {low}}] at the window's start in run 1, [expr {$lv2 ? {high} : {low}}] in run 2"
        }
        if {[llength $l1] != [llength $l2]} {
            fail "$name: [llength $l1] edges in run 1, [llength $l2] in run 2"
        }
        set lo ""
        set hi ""
        set k 0
        foreach a $l1 b $l2 {
            lassign $a ta da
            lassign $b tb db
            if {$da != $db} {
                fail "$name edge $k: [expr {$da > 0 ? {rising} : {falling}}] at $ta s in run 1, [expr {$db > 0 ? {rising} : {falling}}] at $tb s in run 2"
            }
            set d [expr {$tb - $ta}]
            if {abs($d) > $tol} {
                fail "$name edge $k: at $ta s in run 1 and $tb s in run 2, [expr {abs($d)}] s apart (tolerance $tol s)"
            }
            if {$lo eq "" || $d < $lo} { set lo $d }
            if {$hi eq "" || $d > $hi} { set hi $d }
            if {abs($d) > $worst} {
                set worst [expr {abs($d)}]
                set wline $name
            }
            incr k
            incr count
        }
        dict set spread $name [list $k $lo $hi]
    }
    if {!$count} {
        fail "no edge on any line"
    }
    return [list $count $worst $wline]
}

# One vector's wave (time, value), as lists.
proc supplysum::wave {path name} {
    set ts {}
    set vs {}
    set w [wrdata::openwaves $path [list $name]]
    try {
        while {[wrdata::nextrow $w row]} {
            lappend ts [lindex $row 0]
            lappend vs [lindex $row 1]
        }
    } finally {
        wrdata::closewaves $w
    }
    if {[llength $ts] < 2} {
        fail "$path: fewer than two time points"
    }
    return [list $ts $vs]
}

# The sum of two runs' waves of one vector on the union of their time points, each linear
# between its own points; both must span the same time. Writes OUT (lines "time value", printf's
# "% .10e") and returns the number of points written.
proc supplysum::merge {a b out {name i(vdd)}} {
    lassign [wave $a $name] ta va
    lassign [wave $b $name] tb vb
    foreach {p q} [list [lindex $ta 0] [lindex $tb 0] [lindex $ta end] [lindex $tb end]] {
        if {abs($p - $q) > 1e-6 * max(abs($p), abs($q), 1e-12)} {
            fail "$a and $b span different times: [lindex $ta 0] to [lindex $ta end] s, [lindex $tb 0] to [lindex $tb end] s"
        }
    }
    set ts [lsort -real -unique [concat $ta $tb]]
    set lines {}
    set i 0
    set j 0
    foreach t $ts {
        set x [interp $ta $va i $t]
        set y [interp $tb $vb j $t]
        lappend lines [format "% .10e % .10e" $t [expr {$x + $y}]]
    }
    set f [open $out w]
    puts $f [join $lines \n]
    close $f
    return [llength $lines]
}

# The wave (ts, vs) at t, linear between points; kVar is a cursor that only moves forward.
# Ends clamp (the union's ends lie within 1e-6 of both waves' ends).
proc supplysum::interp {ts vs kVar t} {
    upvar 1 $kVar k
    set n [llength $ts]
    while {$k < $n - 2 && [lindex $ts [expr {$k + 1}]] <= $t} {
        incr k
    }
    set t1 [lindex $ts $k]
    set t2 [lindex $ts [expr {$k + 1}]]
    set v1 [lindex $vs $k]
    set v2 [lindex $vs [expr {$k + 1}]]
    if {$t <= $t1 || $t2 == $t1} {
        return $v1
    }
    if {$t >= $t2} {
        return $v2
    }
    return [expr {$v1 + ($v2 - $v1) * ($t - $t1) / ($t2 - $t1)}]
}

# A run's log, after ngspice's exit status: no error line, exit 0, the transient to tstop
# (SUPPLY_TEND), every figure of names printed, finite and not the sentinel. Returns the figures
# (dict). tag names the run in messages.
proc supplysum::checklog {tag logpath status names tstop} {
    variable sentinel
    if {![file isfile $logpath]} {
        fail "$tag: no log $logpath"
    }
    set f [open $logpath r]
    set text [read $f]
    close $f
    set errs {}
    foreach line [split $text \n] {
        foreach p [concat $tripsearch::errpatterns $modeldeck::errpatterns] {
            if {[regexp -nocase -- $p $line]} {
                lappend errs [string trim $line]
                break
            }
        }
    }
    if {[llength $errs]} {
        fail "$tag: ngspice error or failed measure: [join [lrange $errs 0 4] { | }]; log $logpath"
    }
    if {$status != 0} {
        fail "$tag: ngspice exited with status $status; log $logpath"
    }
    if {![regexp {SUPPLY_TEND (\S+)} $text -> tend] || ![modelfit::finite $tend]
            || $tend < $tstop * (1 - 1e-6)} {
        fail "$tag: the transient stopped short of $tstop s; log $logpath"
    }
    if {[catch {modelfit::figures $text $names $sentinel} figs]} {
        fail "$tag: [string map {{modelfit: } {}} $figs]; log $logpath"
    }
    return $figs
}

# ngspice's rusage lines of a log: {seconds points}, "?" where missing.
proc supplysum::cost {logpath} {
    set f [open $logpath r]
    set text [read $f]
    close $f
    set s ?
    set p ?
    regexp -line {^Total analysis time \(seconds\) = (\S+)} $text -> s
    regexp -line {^Transient timepoints = (\S+)} $text -> p
    return [list $s $p]
}
