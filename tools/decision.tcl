# decision: the read decision against the latch's offset, from reads of many slices.
# Usage, formats and what it refuses: doc/tools.md, section "decision".

package require Tcl 8.6
package provide decision 1.0

namespace eval decision {}

proc decision::fail {msg} {
    return -code error -errorcode {DECISION FAIL} "decision: $msg"
}

proc decision::number {what x} {
    if {![string is double -strict $x] || [string match -nocase *nan* $x]
            || [string match -nocase *inf* $x]} {
        fail "$what is not a finite number: '$x'"
    }
    return [expr {double($x)}]
}

# D = a + b x by least squares over the points {x d ...}: {a b}. D is the latch nodes'
# differential B - A at SAE, x the column current over the reference current.
proc decision::fit {points} {
    set n 0
    set sx 0.0; set sd 0.0; set sxx 0.0; set sxd 0.0
    foreach p $points {
        if {[llength $p] < 2} {
            fail "a point is {x d ...}, not '$p'"
        }
        set x [number x [lindex $p 0]]
        set d [number D [lindex $p 1]]
        incr n
        set sx [expr {$sx + $x}]
        set sd [expr {$sd + $d}]
        set sxx [expr {$sxx + $x * $x}]
        set sxd [expr {$sxd + $x * $d}]
    }
    if {$n < 2} {
        fail "a line needs two points, not $n"
    }
    set den [expr {$n * $sxx - $sx * $sx}]
    if {abs($den) <= 1e-12 * max(1.0, $n * $sxx)} {
        fail "the points share one column current: no line"
    }
    set b [expr {($n * $sxd - $sx * $sd) / $den}]
    set a [expr {($sd - $b * $sx) / $n}]
    return [list $a $b]
}

# D at column current x, straight between the two reads around x (sorted by x); beyond the reads,
# the line through the two nearest. points: {x d ...}, at least two distinct x.
proc decision::at {points x} {
    set x [number x $x]
    set pts {}
    foreach p $points {
        if {[llength $p] < 2} {
            fail "a point is {x d ...}, not '$p'"
        }
        lappend pts [list [number x [lindex $p 0]] [number D [lindex $p 1]]]
    }
    set pts [lsort -real -index 0 $pts]
    if {[llength $pts] < 2 || [lindex $pts 0 0] == [lindex $pts end 0]} {
        fail "interpolation needs reads at two column currents"
    }
    set i 0
    while {$i < [llength $pts] - 2 && [lindex $pts [expr {$i + 1}] 0] < $x} {
        incr i
    }
    lassign [lindex $pts $i] x1 d1
    lassign [lindex $pts [expr {$i + 1}]] x2 d2
    if {$x2 == $x1} {
        fail "two reads at one column current ($x1) give no line"
    }
    return [expr {$d1 + ($d2 - $d1) * ($x - $x1) / ($x2 - $x1)}]
}

# The flip: from reads {x d out}, out 1 for a "1" and 0 for a "0", the highest x that read 0 and
# the lowest x that read 1; the offset is D at their midpoint, straight between the two. A "1"
# below a "0" is refused (the decision is not monotonic). Returns {offset xlo xhi}; where every
# read gave one answer, the offset lies outside the reads and is refused.
proc decision::offset {points} {
    set x0 ""
    set x1 ""
    foreach p $points {
        if {[llength $p] != 3} {
            fail "a read is {x d out}, not '$p'"
        }
        lassign $p x d out
        set x [number x $x]
        number D $d
        if {$out ni {0 1}} {
            fail "a read's answer is 0 or 1, not '$out'"
        }
        if {$out == 0 && ($x0 eq "" || $x > $x0)} { set x0 $x }
        if {$out == 1 && ($x1 eq "" || $x < $x1)} { set x1 $x }
    }
    if {$x0 eq ""} {
        fail "no read gave a \"0\": the offset lies below every read"
    }
    if {$x1 eq ""} {
        fail "no read gave a \"1\": the offset lies above every read"
    }
    if {$x1 <= $x0} {
        fail "a read at x = $x1 gave a \"1\" and one at x = $x0 a \"0\": not monotonic"
    }
    return [list [at $points [expr {0.5 * ($x0 + $x1)}]] $x0 $x1]
}

# Mean and sample standard deviation (n - 1) of a list.
proc decision::stats {values} {
    set n [llength $values]
    if {$n < 2} {
        fail "statistics need two values, not $n"
    }
    set s 0.0
    foreach v $values {
        set s [expr {$s + [number value $v]}]
    }
    set m [expr {$s / $n}]
    set q 0.0
    foreach v $values {
        set q [expr {$q + ($v - $m) ** 2}]
    }
    return [list $m [expr {sqrt($q / ($n - 1))}]]
}

# The decision's margins in sigma of the latch's offset, from one record a draw {os dlo dhi}: the
# offset, and the differential for a column at the low limit (must read "0", D below the offset)
# and at the high limit (must read "1", D above it). margin0 = (mean os - mean dlo) / sigma os,
# margin1 = (mean dhi - mean os) / sigma os; the least of the two is the decision's margin.
# Returns a dict: os_mean os_sigma dlo_mean dlo_sigma dhi_mean dhi_sigma margin0 margin1 margin
# worst0 worst1 (the least single-draw os - dlo and dhi - os).
proc decision::margins {draws} {
    if {[llength $draws] < 2} {
        fail "margins need two draws, not [llength $draws]"
    }
    set os {}; set lo {}; set hi {}
    set w0 ""; set w1 ""
    foreach r $draws {
        if {[llength $r] != 3} {
            fail "a draw is {os dlo dhi}, not '$r'"
        }
        lassign $r o l h
        set o [number offset $o]
        set l [number "low-limit D" $l]
        set h [number "high-limit D" $h]
        lappend os $o; lappend lo $l; lappend hi $h
        set e0 [expr {$o - $l}]
        set e1 [expr {$h - $o}]
        if {$w0 eq "" || $e0 < $w0} { set w0 $e0 }
        if {$w1 eq "" || $e1 < $w1} { set w1 $e1 }
    }
    lassign [stats $os] om os_s
    lassign [stats $lo] lm ls
    lassign [stats $hi] hm hs
    if {$os_s <= 0} {
        fail "the offsets do not vary: no sigma"
    }
    set m0 [expr {($om - $lm) / $os_s}]
    set m1 [expr {($hm - $om) / $os_s}]
    return [dict create os_mean $om os_sigma $os_s dlo_mean $lm dlo_sigma $ls dhi_mean $hm \
        dhi_sigma $hs margin0 $m0 margin1 $m1 margin [expr {min($m0, $m1)}] worst0 $w0 worst1 $w1]
}
