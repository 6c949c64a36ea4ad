# A stand-in for ngspice in the tests of bench model (tests/model/run.tcl): the block
# simulations' figures from a case file, and the trip searches' steps on a known trip.
#   tclsh fake_ngspice.tcl -b DECK
# A deck model_*.cir prints the lines "TAG name = value" of FAKE_FIGURES whose TAG is its name
# (model_dc, model_fitn, ...), and for a transient the end of its tran line. A deck trip.cir
# (in the folder trip_normal or trip_verify) answers as the search's deck does for a cell that
# reads 1 below FAKE_TRIP_NORMAL or FAKE_TRIP_VERIFY ohms: the bracket's ends, then bisection
# on log(R) to the deck's resolution; an end that reads the wrong way stops it as the deck does
# (TRIP_BRACKET, exit 4). FAKE_TRIP_NOCONV=verify or normal: that search stops after its ends
# (TRIP_NOCONV, exit 5).
source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] tools tripsearch.tcl]

proc die {msg} {
    puts stderr "fake_ngspice: $msg"
    exit 99
}

lassign $argv flag deck
if {$flag ne "-b" || [llength $argv] != 2} {
    die "usage: fake_ngspice.tcl -b DECK"
}
set f [open $deck r]
set text [read $f]
close $f
set tag [file rootname [file tail $deck]]

if {[string match model_* $tag]} {
    set f [open $::env(FAKE_FIGURES) r]
    set n 0
    foreach line [split [read $f] \n] {
        if {[regexp {^(\S+) (\S+ = \S+)$} $line -> t fig] && $t eq $tag} {
            puts $fig
            incr n
        }
    }
    close $f
    if {!$n} {
        die "no figures of $tag in $::env(FAKE_FIGURES)"
    }
    if {[regexp -line {^tran \S+ (\S+)} $text -> tstop]} {
        puts "MODEL_TEND [tripsearch::spicenum $tstop]"
    }
    exit 0
}

if {$tag ne "trip"} {
    die "unknown deck $deck"
}
set which [string map {trip_ ""} [file tail [file dirname [file normalize $deck]]]]
if {$which ni {normal verify}} {
    die "a trip deck outside trip_normal or trip_verify: $deck"
}
set rtrip $::env(FAKE_TRIP_[string toupper $which])
set hists [regexp -all -inline -line {^\* history (\S+)$} $text]
if {[llength $hists] != 2} {
    die "one history expected in $deck"
}
set hist [lindex $hists 1]
# The bracket's ends: the first history's (the vectors are set to 0 before it).
set lo ""
set hi ""
set after [string range $text [string first "* history" $text] end]
regexp -line {^let trip_lo = (\S+)$} $after -> lo
regexp -line {^let trip_hi = (\S+)$} $after -> hi
if {![tripsearch::finite $lo] || ![tripsearch::finite $hi] || !($lo > 0 && $hi > $lo)
        || ![regexp -line {^let trip_d = ln\(1 \+ (\S+)\)$} $text -> res]
        || ![regexp -line {^\s*if trip_n >= (\S+)$} $text -> steps]
        || ![regexp -line {^\s*if ((?!trip_)[a-z_][a-z0-9_]*) ([<>]) (\S+)$} $text -> - cmp threshold]
        || ![regexp -line {^\s*tran \S+ (\S+)} $text -> tstop]} {
    die "cannot read the search's deck $deck"
}
set tend [tripsearch::spicenum $tstop]
set plot 0
# One step: the decision on the side of the threshold that the read names, the interpolant
# ln(rtrip / R); returns the read.
proc step {t r} {
    global hist rtrip cmp threshold tend plot
    set one [expr {$r < $rtrip}]
    set hiv [expr {2.0 * $threshold}]
    set v [expr {($one == ($cmp eq ">")) ? $hiv : 0.0}]
    puts [format "TRIP_ISTEP %s %s %.10e %.10e %.10e %.10e tran%d" $hist $t $r $v [expr {log($rtrip / $r)}] $tend [incr plot]]
    return $one
}
if {![step lo $lo]} {
    puts "TRIP_BRACKET lo $hist"
    exit 4
}
if {[step hi $hi]} {
    puts "TRIP_BRACKET hi $hist"
    exit 4
}
if {[info exists ::env(FAKE_TRIP_NOCONV)] && $::env(FAKE_TRIP_NOCONV) eq $which} {
    puts "TRIP_NOCONV $hist"
    exit 5
}
set n 0
while {$hi / $lo - 1 > $res} {
    if {[incr n] > $steps} {
        puts "TRIP_NOCONV $hist"
        exit 5
    }
    set r [expr {sqrt($lo * $hi)}]
    if {[step mid $r]} {
        set lo $r
    } else {
        set hi $r
    }
}
puts [format "TRIP_IRESULT %s %.10e %.10e" $hist $lo $hi]
exit 0
