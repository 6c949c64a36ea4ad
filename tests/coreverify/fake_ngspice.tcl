# A stand-in for ngspice in the tests of bench core_verify (tests/coreverify/run.tcl).
#   tclsh fake_ngspice.tcl -b DECK
# A deck trip.cir (the column's search) is answered by tests/model/fake_ngspice.tcl as a search
# on a known trip, FAKE_COLUMN_TRIP ohms, from a copy in a folder trip_verify. A deck
# core_verify.cir prints the lines of the file FAKE_CORE as its log and exits 0.
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lassign $argv flag deck
if {$flag ne "-b" || [llength $argv] != 2} {
    puts stderr "fake_ngspice: usage: fake_ngspice.tcl -b DECK"
    exit 99
}
switch -- [file tail $deck] {
    trip.cir {
        set dir [file join [file dirname [file normalize $deck]] trip_verify]
        file mkdir $dir
        file copy -force $deck [file join $dir trip.cir]
        set ::env(FAKE_TRIP_VERIFY) $::env(FAKE_COLUMN_TRIP)
        set status 0
        if {[catch {exec tclsh [file join $root tests model fake_ngspice.tcl] -b [file join $dir trip.cir] 2>@1} out eopts]} {
            set status [lindex [dict get $eopts -errorcode] 2]
            regsub {\nchild process exited abnormally$} $out {} out
        }
        puts $out
        exit $status
    }
    core_verify.cir {
        set f [open $::env(FAKE_CORE) r]
        puts -nonewline [read $f]
        close $f
        exit 0
    }
    default {
        puts stderr "fake_ngspice: unknown deck $deck"
        exit 99
    }
}
