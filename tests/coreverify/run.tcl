# Tests of tools/coreshift.tcl, the measurement of bench core_verify: the crossing of a
# differential between two reads, the shift from the column's trip, and the read of a DOUT.
# Answers are worked by hand here.
#
#   tclsh tests/coreverify/run.tcl
#
# Prints one line a case and "N passed, N failed" last; exits 1 on any failure.

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
cd $root
source [file join $root tests harness.tcl]
source [file join $root tools coreshift.tcl]

proc near {a b tol} { expr {abs($a - $b) <= $tol * abs($b)} }
proc expect_value {name script want tol} {
    if {[catch {uplevel 1 $script} got]} {
        report 0 $name "error: $got"
    } else {
        report [near $got $want $tol] $name "got $got, want $want"
    }
}
proc expect_error {name script pattern} {
    if {[catch {uplevel 1 $script} got]} {
        report [string match $pattern $got] $name "error '$got'"
    } else {
        report 0 $name "no error (returned $got)"
    }
}

# Known answer: +3 mV at 90 kOhm, -1 mV at 110 kOhm. On ln(R) the crossing lies three quarters
# of the way from ln(90k): 90k * (110/90)^0.75 = 104.72 kOhm (a straight line in R gives 105 kOhm,
# a swapped sign 95.3 kOhm).
set want [expr {90e3 * pow(110.0 / 90.0, 0.75)}]
expect_value "crossing, known answer" {coreshift::crossing 90e3 3e-3 110e3 -1e-3} $want 1e-9
expect_value "crossing, points in the other order" {coreshift::crossing 110e3 -1e-3 90e3 3e-3} $want 1e-9
# equal magnitudes: the geometric mean
expect_value "crossing, symmetric" {coreshift::crossing 98e3 2e-3 102e3 -2e-3} [expr {sqrt(98e3 * 102e3)}] 1e-12
# both reads on one side: the line is extended beyond the higher resistance
set ext [expr {exp(log(98e3) + (log(102e3) - log(98e3)) * 6e-3 / (6e-3 - 2e-3))}]
expect_value "crossing, extended beyond the points" {coreshift::crossing 98e3 6e-3 102e3 2e-3} $ext 1e-12
report [expr {$ext > 102e3}] "crossing, extended lies above both" "got $ext"
# shift: 102 kOhm against 100 kOhm is +2 %, and the other way round -1.96 %
expect_value "shift up" {coreshift::shift 102e3 100e3} 2.0 1e-9
expect_value "shift down" {coreshift::shift 100e3 102e3} [expr {100.0 * (100.0 / 102.0 - 1)}] 1e-9
# reads
expect_value "reads 1 above half vdd" {coreshift::reads 1.62 1.62} 1 0
expect_value "reads 0 below half vdd" {coreshift::reads 0.79 1.62} 0 0
# refused
expect_error "crossing, same resistance" {coreshift::crossing 1e5 1e-3 1e5 -1e-3} "*same resistance*"
expect_error "crossing, no slope" {coreshift::crossing 9e4 1e-3 1.1e5 1e-3} "*no crossing*"
expect_error "crossing, negative resistance" {coreshift::crossing -9e4 1e-3 1.1e5 -1e-3} "*positive*"
expect_error "crossing, garbled" {coreshift::crossing 9e4 abc 1.1e5 -1e-3} "*not a finite number*"
expect_error "crossing, nan" {coreshift::crossing 9e4 nan 1.1e5 -1e-3} "*not a finite number*"
expect_error "crossing, missing" {coreshift::crossing 9e4 "" 1.1e5 -1e-3} "*not a finite number*"
expect_error "shift, zero column trip" {coreshift::shift 1e5 0} "*positive*"
expect_error "reads, garbled DOUT" {coreshift::reads 1.2.3 1.8} "*not a finite number*"
expect_error "reads, no vdd" {coreshift::reads 1.2 0} "*positive*"

summary
