# A wrapper in place of ngspice for the tests of tripsearch's log checks: it runs the real
# ngspice on the deck and hands back its log with one fault put in.
#   tclsh fake_ngspice.tcl MODE -b DECK
# MODE: silent (no output, status 0), drop (no result line), garble (result not a number),
# shift (result bracket doubled), nan (a step's decision value nan); for the interpolating
# search: idrop (no result line for the last history), ishift (each history's result bracket
# doubled), inan (the third step's interpolant nan), iwide (a result line whose bracket is
# its first two steps').
lassign $argv mode flag deck
if {$mode eq "silent"} {
    exit 0
}
set status 0
if {[catch {exec ngspice $flag $deck 2>@1} out eopts]} {
    set ec [dict get $eopts -errorcode]
    if {[lindex $ec 0] ne "CHILDSTATUS"} {
        puts stderr "fake_ngspice: ngspice did not run: $out"
        exit 99
    }
    set status [lindex $ec 2]
    regsub {\nchild process exited abnormally$} $out {} out
}
set nstep 0
foreach line [split $out \n] {
    if {[regexp {^TRIP_RESULT (\S+) (\S+)$} $line -> lo hi]} {
        switch -- $mode {
            drop   { continue }
            garble { set line "TRIP_RESULT ${lo}x $hi" }
            shift  { set line "TRIP_RESULT [expr {2 * $lo}] [expr {2 * $hi}]" }
        }
    }
    if {[regexp {^TRIP_STEP (\S+) (\S+) (\S+) (.*)$} $line -> tag r v rest] && [incr nstep] == 3
            && $mode eq "nan"} {
        set line "TRIP_STEP $tag $r nan $rest"
    }
    if {[regexp {^TRIP_ISTEP (\S+) (\S+) (\S+) (\S+) (\S+) (.*)$} $line -> h tag r v fv rest]} {
        if {[incr nstep] == 3 && $mode eq "inan"} {
            set line "TRIP_ISTEP $h $tag $r $v nan $rest"
        }
        if {$tag eq "lo"} { set first $r }
        if {$tag eq "hi"} { set second $r }
    }
    if {[regexp {^TRIP_IRESULT (\S+) (\S+) (\S+)$} $line -> h lo hi]} {
        switch -- $mode {
            idrop  { set last $line; continue }
            ishift { set line "TRIP_IRESULT $h [expr {2 * $lo}] [expr {2 * $hi}]" }
            iwide  { set line "TRIP_IRESULT $h $first $second" }
        }
    }
    if {[info exists last] && $line ne $last && [regexp {^TRIP_ISTEP} $line]} {
        puts $last
        unset last
    }
    puts $line
}
exit $status
