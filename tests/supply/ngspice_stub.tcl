# A stand-in for ngspice in bench supply's tests (tests/supply/run.tcl): called as
# "ngspice -b DECK" in the run's folder, it writes what the deck would (supply_seq.txt,
# supply_ivdd.txt) and a log on stdout, as SUPPLY_STUB says:
#   follows         both runs well; the routed lines 0.5 ns after the d_cosim ones (no supply.txt)
#   macro_fails     run 1 exits 1
#   logic_nofigure  run 2 prints no ivdd_idle
#   logic_error     run 2 logs an error line
#   slip            run 2's SAE rises a clock period late

set deck [lindex $argv end]
set tag [expr {[string match *logic* $deck] ? "logic" : "macro"}]
set mode $::env(SUPPLY_STUB)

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
