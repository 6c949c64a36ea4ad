# core_verify: bench of the verify trip held in the core, one corner, nominal.
# Usage, formats and what it refuses: doc/tools.md, section "core_verify".
#
# 1. The column's verify trip T: bench trip's search on benches/core_verify_column.sp, a column
#    whose cells are those of the core's victim columns.
# 2. The whole core (16 extracted slices, decoder, reference, divider; controls through the kit
#    buffers, as in bench access) reads victim cells of 0.98 T (column 7, must read 1) and 1.02 T
#    (column 8, must read 0) in the verify range, in three histories:
#      idle     the first read after 1 us of idle, the other 15 cells of the word at 1 GOhm;
#      aggr     the same after 1 us of idle, the other 15 cells at 5 kOhm;
#      after5k  right after a read of a word of 16 cells at 5 kOhm, the others at 1 GOhm.
# Printed: r_trip_column_kohm, wrong_reads (of the six), and for each history the shift of the
# core's trip from T, where the latch differential 0.5 ns after SAE (at half vdd) crosses zero
# between the two reads (tools/coreshift.tcl, an estimate: the reads are the verdict), with the
# dips of VREFN and VCLAMP from E0 to SAE.

set root [file dirname [file dirname [file normalize [info script]]]]
set ::env(ROOT) $root
source [file join $root tools tripsearch.tcl]
source [file join $root tools devfind.tcl]
source [file join $root tools coreshift.tcl]

proc fail {msg} {
    puts stderr "core_verify: $msg"
    exit 1
}
proc readfile {path} {
    set f [open $path r]; set t [read $f]; close $f
    return $t
}

foreach v {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_TEMP} {
    if {![info exists ::env($v)] || $::env($v) eq ""} {
        fail "environment variable $v is not set (signoff sets it for a command bench)"
    }
}
set vdd $::env(SIGNOFF_VDD)
if {![tripsearch::finite $vdd] || $vdd <= 0} {
    fail "SIGNOFF_VDD is not a positive number: '$vdd'"
}
if {[info exists ::env(SIGNOFF_SEED)] && $::env(SIGNOFF_SEED) ne ""} {
    fail "a nominal bench: no mismatch sample (SIGNOFF_SEED $::env(SIGNOFF_SEED))"
}
file mkdir $::env(SIGNOFF_DIR)
set workdir [file normalize $::env(SIGNOFF_DIR)]
if {[auto_execok ngspice] eq ""} {
    fail "ngspice not found on PATH"
}

# ---- 1. the column's trip ----
set coldir [file join $workdir column]
file mkdir $coldir
set saved $::env(SIGNOFF_DIR)
set ::env(SIGNOFF_DIR) $coldir
set status [catch {exec tclsh [file join $root benches trip.tcl] \
    [file join $root benches core_verify_column.sp] 2>@1} out]
set ::env(SIGNOFF_DIR) $saved
set f [open [file join $coldir trip.out] w]; puts $f $out; close $f
if {$status} {
    fail "the column's trip search failed: [lindex [split $out \n] end]"
}
if {![regexp -line {^r_trip_kohm = (\S+)$} $out -> tcol] || ![tripsearch::finite $tcol] || $tcol <= 0} {
    fail "the column's trip search printed no r_trip_kohm; see [file join $coldir trip.out]"
}
set T [expr {$tcol * 1e3}]
set rlo [expr {0.98 * $T}]
set rhi [expr {1.02 * $T}]

# ---- 2. the core ----
if {[catch {
    set nl [devfind::load $::env(SIGNOFF_NETLIST)]
    set na [devfind::net $nl otp_slice XSA/A]
    set nb [devfind::net $nl otp_slice XSA/B]
} msg]} {
    fail $msg
}
set clo 7
set chi 8
set tck 10e-9
set tr 0.2e-9
# reads: tag word E0 (s); the victims' reads are v*, the others set the history
set reads {
    r0  5 20e-9
    v1  1 1090e-9
    v2  2 2160e-9
    v3  3 3230e-9
    v4  4 4300e-9
    h0  0 4400e-9
    v5  1 4500e-9
    h1  0 4600e-9
    v6  2 4700e-9
}
set tstop 4800e-9
# victims: tag column expected history
set victims {
    v1 7 1 idle
    v2 8 0 idle
    v3 7 1 aggr
    v4 8 0 aggr
    v5 7 1 after5k
    v6 8 0 after5k
}
# oxides: word 0 all 5 kOhm; word 1 column 7 at 0.98 T; word 2 column 8 at 1.02 T; word 3 column
# 7 at 0.98 T and the rest at 5 kOhm; word 4 column 8 at 1.02 T and the rest at 5 kOhm; the
# other words unprogrammed
proc rox {w c} {
    global rlo rhi
    switch -- $w {
        0 { return 5e3 }
        1 { return [expr {$c == 7 ? $rlo : 1e9}] }
        2 { return [expr {$c == 8 ? $rhi : 1e9}] }
        3 { return [expr {$c == 7 ? $rlo : 5e3}] }
        4 { return [expr {$c == 8 ? $rhi : 5e3}] }
        default { return 1e9 }
    }
}
proc t {x} { format %.7gn [expr {$x * 1e9}] }
# a PWL high from E(a) to E(b) of every read
proc pulse {a b} {
    global reads tck tr
    set p [list 0 0]
    foreach {tag w e} $reads {
        set t1 [expr {$e + $a * $tck}]; set t2 [expr {$e + $b * $tck}]
        lappend p [t $t1] 0 [t [expr {$t1 + $tr}]] {{vdd}} [t $t2] {{vdd}} [t [expr {$t2 + $tr}]] 0
    }
    return "PWL([join $p { }])"
}
proc inverse {a b} {
    global reads tck tr
    set p [list 0 {{vdd}}]
    foreach {tag w e} $reads {
        set t1 [expr {$e + $a * $tck}]; set t2 [expr {$e + $b * $tck}]
        lappend p [t $t1] {{vdd}} [t [expr {$t1 + $tr}]] 0 [t $t2] 0 [t [expr {$t2 + $tr}]] {{vdd}}
    }
    return "PWL([join $p { }])"
}
# address bit i: set half a cycle before each read's E0
proc address {i} {
    global reads tck tr
    set p [list 0 0]
    set last 0
    foreach {tag w e} $reads {
        set v [expr {($w >> $i) & 1}]
        if {$v != $last} {
            set t1 [expr {$e - $tck / 2}]
            lappend p [t $t1] [expr {$last ? "{vdd}" : 0}] [t [expr {$t1 + $tr}]] [expr {$v ? "{vdd}" : 0}]
            set last $v
        }
    }
    return "PWL([join $p { }])"
}

set d {}
lappend d "* core_verify: the victim columns' reads in the core, corner $::env(SIGNOFF_CORNER)"
lappend d ".include \"$::env(SIGNOFF_HEADER)\"" ".include \"$::env(SIGNOFF_NETLIST)\""
lappend d ".include \"$root/spice/otp_core.spice\""
lappend d ".option klu"
lappend d "VDD vddm_s 0 {vdd}" "RVDD vddm_s vddm 1" "VPP vppm_s 0 {vpp}" "RVPP vppm_s vppm 100"
for {set i 0} {$i < 4} {incr i} {
    lappend d "VA$i a${i}_s 0 [address $i]" "RA$i a${i}_s a${i}_i 100" \
        "XBA$i a${i}_i 0 0 vddm vddm a_q$i sky130_fd_sc_hd__buf_2"
}
foreach {n src} [list we [pulse 1 7] pk [inverse 1 7] pr [pulse 2 7] sa [pulse 3 7] la [pulse 4 6]] \
        net {wlen park pre_n sae lat} {
    lappend d "V$n ${n}_s 0 $src" "R$n ${n}_s ${n}_i 100" "XB$n ${n}_i 0 0 vddm vddm $net sky130_fd_sc_hd__buf_8"
}
# verify range throughout; column select on
lappend d "Vrs rs_s 0 {vdd}" "Rrs rs_s rs_i 100" "XBrs rs_i 0 0 vddm vddm rsel sky130_fd_sc_hd__buf_8"
lappend d "Vcs cs_s 0 {vdd}" "Rcs cs_s cs_i 100" "XBcs cs_i 0 0 vddm vddm csel sky130_fd_sc_hd__buf_8"
set douts {}; set afs {}
for {set c 0} {$c < 16} {incr c} { lappend douts dout$c }
for {set k 0} {$k < 256} {incr k} { lappend afs af$k }
lappend d "XCORE a_q0 a_q1 a_q2 a_q3 wlen csel park pre_n sae lat rsel"
lappend d "+ [join $douts { }]"
for {set k 0} {$k < 256} {incr k 16} { lappend d "+ [join [lrange $afs $k [expr {$k + 15}]] { }]" }
lappend d "+ vppm vddm 0 otp_core"
for {set c 0} {$c < 16} {incr c} { lappend d "CD$c dout$c 0 20f" }
for {set w 0} {$w < 16} {incr w} {
    for {set c 0} {$c < 16} {incr c} {
        set k [expr {16 * $w + $c}]
        lappend d "ROX$k af$k 0 [format %.6g [rox $w $c]]"
    }
}
lappend d ".control" "set num_threads=1"
set sv [list v(dout$clo) v(dout$chi) v(xcore.vrefn) v(xcore.vclamp) v(sae)]
foreach c [list $clo $chi] { lappend sv v(xcore.xs$c.$na) v(xcore.xs$c.$nb) }
lappend d "save [join $sv { }]"
lappend d "tran 0.5n [t $tstop] 0 2n"
lappend d "let cv_tend = time\[length(time)-1\]" "echo CV_TEND = \$&cv_tend"
lappend d "wrdata core_verify_waves.txt [join $sv { }]"
# preset into each measure's vector: ngspice keeps it when the measure fails
set sentinel -1.5e30
set names {}
set e0 [dict create]
foreach {tag w e} $reads { dict set e0 $tag $e }
foreach {tag c exp hist} $victims {
    set e [dict get $e0 $tag]
    foreach m {tsae diff dout vr0 vr3 vc0 vcmin} { lappend d "let cv_${m}_$tag = $sentinel" }
    lappend d "let cv_d_$tag = v(xcore.xs$c.$nb) - v(xcore.xs$c.$na)"
    lappend d "meas tran cv_tsae_$tag WHEN v(sae)=[expr {$vdd / 2.0}] RISE=1 FROM=[t [expr {$e + 2.5 * $tck}]] TO=[t [expr {$e + 3.5 * $tck}]]"
    lappend d "let cv_ta_$tag = cv_tsae_$tag + 0.5e-9"
    lappend d "meas tran cv_diff_$tag FIND cv_d_$tag AT=\$&cv_ta_$tag"
    lappend d "meas tran cv_dout_$tag FIND v(dout$c) AT=[t [expr {$e + 6 * $tck + 5e-9}]]"
    lappend d "meas tran cv_vr0_$tag FIND v(xcore.vrefn) AT=[t $e]"
    lappend d "meas tran cv_vr3_$tag FIND v(xcore.vrefn) AT=[t [expr {$e + 3 * $tck}]]"
    lappend d "meas tran cv_vc0_$tag FIND v(xcore.vclamp) AT=[t $e]"
    lappend d "meas tran cv_vcmin_$tag MIN v(xcore.vclamp) FROM=[t $e] TO=[t [expr {$e + 3 * $tck}]]"
    foreach m {tsae diff dout vr0 vr3 vc0 vcmin} {
        lappend d "echo CV_${m}_$tag = \$&cv_${m}_$tag"
        lappend names CV_${m}_$tag
    }
}
lappend d "rusage time tranpoints" ".endc" ".end"
set deck [file join $workdir core_verify.cir]
set ngslog [file join $workdir core_verify.ngspice.log]
set f [open $deck w]; puts $f [join $d \n]; close $f

tripsearch::spiceinit $workdir
cd $workdir
set status 0
if {[catch {exec ngspice -b $deck >& $ngslog} msg eopts]} {
    set ec [dict get $eopts -errorcode]
    switch -- [lindex $ec 0] {
        CHILDSTATUS { set status [lindex $ec 2] }
        default     { fail "ngspice did not run to its end: $msg; log $ngslog" }
    }
}
cd $root
set log [readfile $ngslog]
set errs {}
set got [dict create]
foreach line [split $log \n] {
    foreach p $tripsearch::errpatterns {
        if {[regexp -nocase -- $p $line]} { lappend errs [string trim $line]; break }
    }
    if {[regexp {^(CV_\w+) = (\S+)} $line -> k v]} { dict set got $k $v }
}
if {[llength $errs]} {
    fail "ngspice error: [join [lrange $errs 0 4] { | }]; log $ngslog"
}
if {$status != 0} {
    fail "ngspice exited with status $status; log $ngslog"
}
if {![dict exists $got CV_TEND] || ![tripsearch::finite [dict get $got CV_TEND]]
        || [dict get $got CV_TEND] < $tstop * (1 - 1e-6)} {
    fail "the transient did not reach [t $tstop]; log $ngslog"
}
foreach k $names {
    if {![dict exists $got $k] || ![tripsearch::finite [dict get $got $k]]} {
        fail "no figure $k; log $ngslog"
    }
    if {[dict get $got $k] == $sentinel} {
        fail "measure [string tolower $k] failed; log $ngslog"
    }
}

# ---- 3. the figures ----
set wrong 0
set lines {}
foreach {tag c exp hist} $victims {
    if {[catch {coreshift::reads [dict get $got CV_dout_$tag] $vdd} r]} { fail $r }
    if {$r != $exp} { incr wrong }
    set dvr [expr {1e3 * ([dict get $got CV_vr0_$tag] - [dict get $got CV_vr3_$tag])}]
    set dvc [expr {1e3 * ([dict get $got CV_vc0_$tag] - [dict get $got CV_vcmin_$tag])}]
    lappend lines [format "# %s: column %d, %s, R %.2f kOhm, DOUT %.4g V (reads %d, must read %d), differential %.4g V, VREFN dip to SAE %.3f mV, VCLAMP dip %.3f mV" \
        $tag $c $hist [expr {($exp ? $rlo : $rhi) / 1e3}] [dict get $got CV_dout_$tag] $r $exp \
        [dict get $got CV_diff_$tag] $dvr $dvc]
    dict set dip $hist,$exp [list $dvr $dvc]
}
puts [join $lines \n]
puts [format "r_trip_column_kohm = %.3f" $tcol]
puts "wrong_reads = $wrong"
set shifts {}
foreach {hist lo hi} {idle v1 v2 aggr v3 v4 after5k v5 v6} {
    if {[catch {
        set rc [coreshift::crossing $rlo [dict get $got CV_diff_$lo] $rhi [dict get $got CV_diff_$hi]]
        set s [coreshift::shift $rc $T]
    } msg]} {
        fail $msg
    }
    puts [format "shift_%s_pct = %.3f" $hist $s]
    lappend shifts $s
}
if {[catch {coreshift::worst $shifts} worst]} {
    fail $worst
}
puts [format "shift_worst_pct = %.3f" $worst]
foreach hist {idle aggr after5k} {
    lassign [dict get $dip $hist,1] dvr dvc
    puts [format "vrefn_dip_%s_mv = %.3f" $hist $dvr]
    puts [format "vclamp_dip_%s_mv = %.3f" $hist $dvc]
}
exit 0
