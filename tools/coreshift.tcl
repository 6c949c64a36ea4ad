# coreshift: where a read's latch differential crosses zero between two reads at known resistances.
# Usage, formats and what it refuses: doc/tools.md, section "coreshift".

namespace eval coreshift {}

proc coreshift::number {what s} {
    if {![string is double -strict $s] || [string match -nocase *nan* $s] || [string match -nocase *inf* $s]} {
        error "coreshift: $what is not a finite number: '$s'"
    }
    return [expr {double($s)}]
}

# The resistance at which the differential d (positive towards a "1") crosses zero, on a straight
# line in ln(R) through (r1, d1) and (r2, d2); the two points may come in either order. Outside
# the two points the line is extended.
proc coreshift::crossing {r1 d1 r2 d2} {
    foreach v {r1 d1 r2 d2} {
        set $v [number $v [set $v]]
    }
    if {$r1 <= 0 || $r2 <= 0} {
        error "coreshift: resistances must be positive: $r1, $r2"
    }
    if {$r1 == $r2} {
        error "coreshift: the two reads are at the same resistance ($r1)"
    }
    if {$d1 == $d2} {
        error "coreshift: the differential is the same at both resistances ($d1): no crossing"
    }
    set l1 [expr {log($r1)}]
    set l2 [expr {log($r2)}]
    return [expr {exp($l1 + ($l2 - $l1) * $d1 / ($d1 - $d2))}]
}

# The shift in per cent of the core's crossing from the column's trip.
proc coreshift::shift {rcore rcol} {
    set rcore [number "core trip" $rcore]
    set rcol [number "column trip" $rcol]
    if {$rcol <= 0} {
        error "coreshift: the column trip must be positive: $rcol"
    }
    return [expr {100.0 * ($rcore / $rcol - 1.0)}]
}

# The worst of a list of shifts: the one of largest magnitude, with its sign; of equal
# magnitudes, the first.
proc coreshift::worst {shifts} {
    if {![llength $shifts]} {
        error "coreshift: no shift to pick the worst of"
    }
    set w ""
    foreach s $shifts {
        set s [number shift $s]
        if {$w eq "" || abs($s) > abs($w)} {
            set w $s
        }
    }
    return $w
}

# The read a DOUT voltage gives against half of vdd: 1 or 0.
proc coreshift::reads {v vdd} {
    set v [number DOUT $v]
    set vdd [number vdd $vdd]
    if {$vdd <= 0} {
        error "coreshift: vdd must be positive: $vdd"
    }
    return [expr {$v > 0.5 * $vdd ? 1 : 0}]
}
