# A stand-in for ngspice in the tests of bench decision (tests/decision/run.tcl).
#   tclsh fake_ngspice.tcl -b DECK
# Each slice k of the deck, its line "ROX0_k af0_k 0 R", reads on a known model:
#   reference current    idc = 100 nA
#   column current       icl = x idc, x = 0.2 + 2e5 g, g = 1/R (0 from 1 GOhm up)
#   differential         D = V(B) - V(A) = -0.06 + 0.06 x, V(A) = 1.9 V at SAE
#   latch, 3 ns later    "1" (A 0 V, B 1.8 V) where D > os_k, else "0" (A 1.8 V, B 0 V)
# printed as the deck's echo lines do: "DEC k icl idc va vb ra rb" for each slice whose echo the
# deck holds, then "DEC_TEND 1.6e-07". Exit 0.
# os_k, volts: element k mod n of FAKE_DEC_OFFSETS, default the list below: the midpoints of
# four of the brackets that the bench's six halvings of x in [0.5, 2] leave (-30 mV +
# 1.40625 mV (m + 0.5)), m 22, 20, 24, 26: mean 3.046875 mV, sigma 3.630922 mV.
# FAKE_DEC_MODE puts in one fault, in the decks whose file name matches the glob FAKE_DEC_AT
# (default all):
#   sentinel     slice 1's vb at the measure's sentinel, -1.5e30
#   missing      slice 2's line left out
#   twice        slice 0's line printed twice
#   fewer        slice 1's line with five values
#   garbled      slice 0's icl "2.0e-0.8"
#   short        DEC_TEND 1.2e-07: the transient stopped short
#   error        an "Error:" line
#   measfail     "DEC_FAILED tsae0" after DEC_TEND, and nothing more (the deck quits)
#   status       exit 1 after a whole log
#   unresolved   slice 3's latch unresolved: A and B both 0.9 V
#   nonmono      slice 1 reads "1" from 1 GOhm: a "1" below a "0"
#   noref        slice 0's reference current 0
#   flat         the column current does not follow g: x = 0.2 for every R
#   allzero      every slice reads "0": the offset above every read

lassign $argv flag deck
if {$flag ne "-b" || [llength $argv] != 2} {
    puts stderr "fake_ngspice: usage: fake_ngspice.tcl -b DECK"
    exit 99
}
set f [open $deck r]
set text [read $f]
close $f

set offsets {0.001640625 -0.001171875 0.004453125 0.007265625}
if {[info exists env(FAKE_DEC_OFFSETS)] && $env(FAKE_DEC_OFFSETS) ne ""} {
    set offsets $env(FAKE_DEC_OFFSETS)
}
set mode ""
if {[info exists env(FAKE_DEC_MODE)]} {
    set mode $env(FAKE_DEC_MODE)
}
set at *
if {[info exists env(FAKE_DEC_AT)] && $env(FAKE_DEC_AT) ne ""} {
    set at $env(FAKE_DEC_AT)
}
if {![string match $at [file tail $deck]]} {
    set mode ""
}

# slice -> R, and the slices whose echo the deck holds
set rs [dict create]
set echoed [dict create]
foreach line [split $text \n] {
    if {[regexp {^ROX0_(\d+) af0_(\d+) 0 (\S+)$} $line -> k k2 r]} {
        if {$k ne $k2 || ![string is double -strict $r] || $r <= 0} {
            puts "Error: fake_ngspice: bad line '$line'"
            exit 1
        }
        dict set rs $k $r
    }
    if {[regexp {^echo "DEC (\d+) } $line -> k]} {
        dict set echoed $k 1
    }
}
if {[dict size $rs] == 0} {
    puts "Error: fake_ngspice: no line ROX0_k in $deck"
    exit 1
}

proc num {x} { format %.15g $x }

set tend 1.6e-07
if {$mode eq "short"} { set tend 1.2e-07 }
puts "Circuit: [lindex [split $text \n] 0]"
if {$mode eq "error"} {
    puts "Error: no such vector xs0.xsa.a"
}
puts "DEC_TEND $tend"
if {$mode eq "measfail"} {
    puts "DEC_FAILED tsae0"
    exit 0
}
set idc 100e-9
set n [llength $offsets]
foreach k [lsort -integer [dict keys $rs]] {
    if {![dict exists $echoed $k]} continue
    set r [dict get $rs $k]
    set g [expr {$r >= 1e9 ? 0.0 : 1.0 / $r}]
    set x [expr {$mode eq "flat" ? 0.2 : 0.2 + 2e5 * $g}]
    set d [expr {-0.06 + 0.06 * $x}]
    set os [lindex $offsets [expr {$k % $n}]]
    set one [expr {$d > $os}]
    if {$mode eq "allzero"} { set one 0 }
    if {$mode eq "nonmono" && $k == 1 && $g == 0} { set one 1 }
    set va 1.9
    set vals [list [num [expr {$x * $idc}]] [num $idc] [num $va] [num [expr {$va + $d}]]]
    lappend vals {*}[expr {$one ? {0 1.8} : {1.8 0}}]
    switch -- $mode/$k {
        sentinel/1   { lset vals 3 -1.5e+30 }
        missing/2    { continue }
        fewer/1      { set vals [lrange $vals 0 4] }
        garbled/0    { lset vals 0 2.0e-0.8 }
        unresolved/3 { lset vals 4 0.9; lset vals 5 0.9 }
        noref/0      { lset vals 0 0; lset vals 1 0 }
    }
    puts "DEC $k [join $vals { }]"
    if {$mode eq "twice" && $k == 0} {
        puts "DEC $k [join $vals { }]"
    }
}
exit [expr {$mode eq "status" ? 1 : 0}]
