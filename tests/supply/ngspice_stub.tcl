# A stand-in for ngspice in bench supply's tests (tests/supply/run.tcl): called as
# "ngspice -b DECK" in the run's folder, it writes what the deck would (supply_seq.txt,
# supply_ivdd.txt) and a log on stdout, as SUPPLY_STUB says:
#   follows         both runs well; the routed lines 0.5 ns after the d_cosim ones (no supply.txt)
#   macro_fails     run 1 exits 1
#   logic_nofigure  run 2 prints no ivdd_idle
#   logic_error     run 2 logs an error line
#   slip            run 2's SAE rises a clock period late
#   reads           both runs well, with the 8 reads of supply.sched right in run 1's supply.txt;
#                   the logs are tests/cases/supply_log_ok.txt (run 1) and supply_log_logic.txt
#                   (run 2), I(VDD) tests/cases/supply_ivdd_macro.txt and supply_ivdd_logic.txt
#   wrong           as reads, but read 2 (word 15) gives bit 3 low and read 5 (word 0) bit 15 high

set deck [lindex $argv end]
set tag [expr {[string match *logic* $deck] ? "logic" : "macro"}]
set mode $::env(SUPPLY_STUB)
set cases [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] tests cases]

proc readfile {path} {
    set f [open $path r]
    set t [read $f]
    close $f
    return $t
}

# A wave given by its corners {t v ...} (ns), linear between them, held beyond them, at t (ns).
proc pwl {pts t} {
    set t0 [lindex $pts 0]
    set v0 [lindex $pts 1]
    if {$t <= $t0} {
        return $v0
    }
    foreach {t1 v1} [lrange $pts 2 end] {
        if {$t <= $t1} {
            return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
        }
        set t0 $t1
        set v0 $v1
    }
    return $v0
}

# Run 1's VALID and DOUT0..15 (supply.txt): read k's E0 at (1490 + 100 k) ns, DOUT from E0 + 50 ns,
# VALID high from E0 + 60 to E0 + 80 ns; words 15 (0xFFFF) and 0 (0x0000) by turns.
proc readwaves {mode path} {
    set words {}
    for {set k 0} {$k < 8} {incr k} {
        lappend words [expr {$k % 2 ? 0x0000 : 0xFFFF}]
    }
    if {$mode eq "wrong"} {
        lset words 2 0xFFF7
        lset words 5 0x8000
    }
    set valid {0 0}
    for {set c 0} {$c < 16} {incr c} {
        set dout($c) {0 0}
    }
    set ts {0 2300}
    set k 0
    foreach w $words {
        set e0 [expr {1490 + 100 * $k}]
        set a [expr {$e0 + 60}]
        set b [expr {$e0 + 80}]
        lappend valid [expr {$a - 0.1}] 0 [expr {$a + 0.1}] 1.8 [expr {$b - 0.1}] 1.8 [expr {$b + 0.1}] 0
        lappend ts [expr {$a - 0.1}] [expr {$a + 0.1}] [expr {$b - 0.1}] [expr {$b + 0.1}]
        set tc [expr {$e0 + 50}]
        lappend ts [expr {$tc - 0.1}] [expr {$tc + 0.1}]
        for {set c 0} {$c < 16} {incr c} {
            lappend dout($c) [expr {$tc - 0.1}] [lindex $dout($c) end] [expr {$tc + 0.1}] [expr {($w >> $c) & 1 ? 1.8 : 0}]
        }
        incr k
    }
    set out [open $path w]
    foreach t [lsort -real -unique $ts] {
        set row [format "% .8e % .8e " [expr {$t * 1e-9}] [pwl $valid $t]]
        for {set c 0} {$c < 16} {incr c} {
            append row [format "% .8e % .8e " [expr {$t * 1e-9}] [pwl $dout($c) $t]]
        }
        puts $out $row
    }
    close $out
}

# 13 lines, line i high from (400 + 10 i) ns to (1600 + 10 i) ns; 0.2 ns edges.
set lines {a_q0 a_q1 a_q2 a_q3 wlen park csel pre_n sae lat rsel busy valid}
set shift [expr {$tag eq "logic" ? 0.5 : 0.0}]
set ts {0 2300}
set i 0
foreach l $lines {
    set r($l) [expr {400 + 10 * $i + $shift}]
    set f($l) [expr {1600 + 10 * $i + $shift}]
    if {$mode eq "slip" && $tag eq "logic" && $l eq "sae"} {
        set r($l) [expr {$r($l) + 10}]
    }
    lappend ts [expr {$r($l) - 0.1}] [expr {$r($l) + 0.1}] [expr {$f($l) - 0.1}] [expr {$f($l) + 0.1}]
    incr i
}
set ts [lsort -real -unique $ts]
set out [open supply_seq.txt w]
foreach t $ts {
    set row {}
    foreach l $lines {
        set v [expr {$t <= $r($l) - 0.1 || $t >= $f($l) + 0.1 ? 0.0 :
                     $t >= $r($l) + 0.1 && $t <= $f($l) - 0.1 ? 1.8 :
                     $t < $f($l) - 0.1 ? 1.8 * ($t - $r($l) + 0.1) / 0.2 : 1.8 * ($f($l) + 0.1 - $t) / 0.2}]
        append row [format "% .8e % .8e " [expr {$t * 1e-9}] $v]
    }
    puts $out $row
}
close $out
if {$mode in {reads wrong}} {
    file copy -force [file join $cases supply_ivdd_$tag.txt] supply_ivdd.txt
    if {$tag eq "macro"} {
        readwaves $mode supply.txt
    }
    puts -nonewline [readfile [file join $cases [expr {$tag eq "macro" ? "supply_log_ok.txt" : "supply_log_logic.txt"}]]]
    exit 0
}
set out [open supply_ivdd.txt w]
puts $out [format "% .8e % .8e \n% .8e % .8e " 0 -1e-5 2.3e-6 -1e-5]
close $out

puts "Circuit: stand-in for $deck"
if {$mode eq "logic_error" && $tag eq "logic"} {
    puts "Error: unknown subckt: xseq.x1 sky130_fd_sc_hd__dfrtp_1"
}
puts "SUPPLY_TEND 2.300000e-06"
puts "Total analysis time (seconds) = 1.5"
puts "Transient timepoints = 100"
puts "ivdd = -1.000000e-05"
if {!($mode eq "logic_nofigure" && $tag eq "logic")} {
    puts "ivdd_idle = -1.000000e-05"
}
if {$tag eq "macro"} {
    puts "ivpp = -1.000000e-06"
}
if {$mode eq "macro_fails" && $tag eq "macro"} {
    exit 1
}
exit 0
