# decision: the read decision against the latch's offset, with mismatch (normal range, or verify
# with -range verify).
# Usage, formats and what it refuses: doc/tools.md, section "decision".
#
# N slices (otp_slice, as the netlist gives it: extracted or schematic) in one deck, each its own
# mismatch draw, in groups of 8 that share a reference (otp_refgen), a divider (otp_btdiv) and
# kit buffers for their control lines, as 16 columns share them in the core. Each slice reads a
# 5 kOhm cell in the verify range, then its row-0 cell in the range judged (the leak bench's
# history: a strong "1", and in the normal range a range change, before the read judged); its 14 other cells are
# 5 kOhm (leaky at 125 C). Row 0's resistance is set per slice:
#   1G, 1M (verify: 62.5k)  x = I_col / (k I_ref) against the cell's conductance
#   x = 0.5, x = 2   the specification's limits, each slice at its own x from the line above
#   6 halvings       of the bracket between the highest x that read "0" and the lowest that read 1
# At read 2's SAE each slice gives x (its clamp's current over its dummy clamp's, 0.1 ns before
# SAE), D = V(B) - V(A) (the latch nodes' differential at SAE, positive towards a "1") and,
# 8 ns later (before LAT), the latch's answer. tools/decision.tcl interpolates D in x, takes the offset at the
# flip and the margins in sigma of the offset.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools devfind.tcl]
source [file join $root tools tripsearch.tcl]
source [file join $root tools decision.tcl]

namespace eval dbench {
    # the range of the read judged: 0 normal, 1 verify; the calibration read's resistance
    variable vrs 0
    variable rcal 1e6
    variable group 8
    variable halvings 6
    variable sentinel -1.5e30
    variable ngspice ngspice
}

proc dbench::fail {msg} {
    puts stderr "decision: $msg"
    exit 1
}

proc dbench::fmt {x} {
    return [format %.6g $x]
}

# The deck of one step: rvals holds row 0's resistance of each slice.
proc dbench::deck {header netlist rvals probes vdd} {
    variable group
    variable sentinel
    set n [llength $rvals]
    set ng [expr {($n + $group - 1) / $group}]
    set L {}
    lappend L "decision: $n slices, read 2 judged against each latch's offset"
    lappend L ".include \"$header\"" ".include \"$netlist\""
    lappend L ".param tck=10n e0=20n tr=0.2n e1={e0+10*tck}"
    lappend L "* supplies through a pin's impedance (vddm, vppm: design note N4)"
    lappend L "VDD vddm_s 0 {vdd}" "RVDD vddm_s vddm 1" "VPP vppm_s 0 {vpp}" "RVPP vppm_s vppm 100"
    lappend L "* controls in the read sequencer's order (benches/column.inc)"
    lappend L "VWL1 wl1_s 0 PWL(0 0 {e0+tck} 0 {e0+tck+tr} {vdd} {e0+7*tck} {vdd} {e0+7*tck+tr} 0)"
    lappend L "VWL0 wl0_s 0 PWL(0 0 {e1+tck} 0 {e1+tck+tr} {vdd} {e1+7*tck} {vdd} {e1+7*tck+tr} 0)"
    lappend L "VPK park_s 0 PWL(0 {vdd} {e0+tck} {vdd} {e0+tck+tr} 0 {e0+7*tck} 0 {e0+7*tck+tr} {vdd}"
    lappend L "+ {e1+tck} {vdd} {e1+tck+tr} 0 {e1+7*tck} 0 {e1+7*tck+tr} {vdd})"
    lappend L "VPR pre_s 0 PWL(0 0 {e0+2*tck} 0 {e0+2*tck+tr} {vdd} {e0+7*tck} {vdd} {e0+7*tck+tr} 0"
    lappend L "+ {e1+2*tck} 0 {e1+2*tck+tr} {vdd} {e1+7*tck} {vdd} {e1+7*tck+tr} 0)"
    lappend L "VSA sae_s 0 PWL(0 0 {e0+3*tck} 0 {e0+3*tck+tr} {vdd} {e0+7*tck} {vdd} {e0+7*tck+tr} 0"
    lappend L "+ {e1+3*tck} 0 {e1+3*tck+tr} {vdd} {e1+7*tck} {vdd} {e1+7*tck+tr} 0)"
    lappend L "VLA lat_s 0 PWL(0 0 {e0+4*tck} 0 {e0+4*tck+tr} {vdd} {e0+6*tck} {vdd} {e0+6*tck+tr} 0"
    lappend L "+ {e1+4*tck} 0 {e1+4*tck+tr} {vdd} {e1+6*tck} {vdd} {e1+6*tck+tr} 0)"
    variable vrs
    lappend L "VRS rsel_s 0 PWL(0 {vdd} {e1} {vdd} {e1+tr} [expr {$vrs ? "{vdd}" : 0}])"
    lappend L "VCS csel_s 0 {vdd}"
    for {set g 0} {$g < $ng} {incr g} {
        lappend L "* group $g: reference, divider, kit buffers (the sequencer's drivers)"
        lappend L "XBT$g vppm vbt$g 0 otp_btdiv" "XRG$g vddm 0 vbt$g vclamp$g vrefn$g vbld$g otp_refgen"
        foreach s {wl1 wl0 park pre sae lat rsel csel} {
            set src [dict get {wl1 wl1_s wl0 wl0_s park park_s pre pre_s sae sae_s lat lat_s rsel rsel_s csel csel_s} $s]
            lappend L "R${s}$g $src ${s}_i$g 100" "XB${s}$g ${s}_i$g 0 0 vddm vddm ${s}$g sky130_fd_sc_hd__buf_8"
        }
        lappend L "* word-line wire and the row's other access gates (estimate)" \
            "CWWL0$g wl0$g 0 40f" "CWWL1$g wl1$g 0 40f"
    }
    for {set k 0} {$k < $n} {incr k} {
        set g [expr {$k / $group}]
        set af [join [lmap r {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {set _ "af${r}_$k"}] " "]
        lappend L "XS$k wl0$g wl1$g 0 0 0 0 0 0 0 0 0 0 0 0 0 0 $af"
        lappend L "+ 0 vbt$g csel$g park$g vclamp$g vrefn$g vbld$g rsel$g pre$g sae$g lat$g dout$k vddm 0 otp_slice"
        lappend L "CDOUT$k dout$k 0 20f"
        lappend L "ROX0_$k af0_$k 0 [fmt [lindex $rvals $k]]"
        for {set r 1} {$r < 16} {incr r} {
            lappend L "ROX${r}_$k af${r}_$k 0 5k"
        }
    }
    set ics {}
    for {set k 0} {$k < $n} {incr k} {
        lappend ics "v(xs$k.[dict get $probes y1])={vdd}" "v(xs$k.[dict get $probes y2])=0"
    }
    lappend L "* output latches start holding a \"0\", as after a reset"
    foreach {a b} $ics { lappend L ".ic $a $b" }
    lappend L ".control" "set num_threads=1"
    set save {}
    for {set g 0} {$g < $ng} {incr g} { lappend save "v(sae$g)" }
    for {set k 0} {$k < $n} {incr k} {
        lappend save "v(xs$k.[dict get $probes a])" "v(xs$k.[dict get $probes b])" \
            "@m.xs$k.[dict get $probes cl].m[dict get $probes model]\[id\]" \
            "@m.xs$k.[dict get $probes dc].m[dict get $probes model]\[id\]"
    }
    lappend L "save [join $save { }]"
    lappend L "tran 0.5n 160n 0 1n"
    lappend L "let dec_tend = time\[length(time)-1\]" "echo \"DEC_TEND \$&dec_tend\""
    for {set g 0} {$g < $ng} {incr g} {
        lappend L "let tsae$g = $sentinel" "meas tran tsae$g WHEN v(sae$g)=[fmt [expr {0.5 * $vdd}]] RISE=2"
        lappend L "if tsae$g = $sentinel" "  echo \"DEC_FAILED tsae$g\"" "  quit" "end"
        lappend L "let tpre$g = tsae$g - 0.1n" "let tres$g = tsae$g + 8n"
    }
    for {set k 0} {$k < $n} {incr k} {
        set g [expr {$k / $group}]
        set a "v(xs$k.[dict get $probes a])"
        set b "v(xs$k.[dict get $probes b])"
        set cl "@m.xs$k.[dict get $probes cl].m[dict get $probes model]\[id\]"
        set dc "@m.xs$k.[dict get $probes dc].m[dict get $probes model]\[id\]"
        foreach {m what at} [list icl$k $cl tpre$g idc$k $dc tpre$g va$k $a tsae$g vb$k $b tsae$g \
                ra$k $a tres$g rb$k $b tres$g] {
            lappend L "let $m = $sentinel" "meas tran $m FIND $what AT=\$&$at"
        }
        lappend L "echo \"DEC $k \$&icl$k \$&idc$k \$&va$k \$&vb$k \$&ra$k \$&rb$k\""
    }
    lappend L ".endc" ".end"
    return "[join $L \n]\n"
}

# One step: run the deck, read each slice's {x d out}. Fails on any error, failed measure, short
# transient or unresolved latch.
proc dbench::step {workdir name header netlist rvals probes vdd} {
    variable ngspice
    variable sentinel
    set n [llength $rvals]
    set deckfile [file join $workdir $name.cir]
    set log [file join $workdir $name.log]
    set f [open $deckfile w]
    puts -nonewline $f [deck $header $netlist $rvals $probes $vdd]
    close $f
    set status 0
    if {[catch {exec {*}$ngspice -b $deckfile >& $log} msg eopts]} {
        set ec [dict get $eopts -errorcode]
        switch -- [lindex $ec 0] {
            CHILDSTATUS { set status [lindex $ec 2] }
            default     { fail "ngspice could not run or was killed: $msg; log $log" }
        }
    }
    set text [tripsearch::readfile $log]
    set tend ""
    set rows [dict create]
    foreach line [split $text \n] {
        foreach p $tripsearch::errpatterns {
            if {[regexp -nocase -- $p $line]} {
                fail "ngspice error in step $name: [string trim $line]; log $log"
            }
        }
        if {[regexp {^DEC_FAILED (\S+)} $line -> m]} {
            fail "measure $m failed in step $name; log $log"
        }
        regexp {^DEC_TEND (\S+)} $line -> tend
        if {[regexp {^DEC (\d+) (.*)$} $line -> k vals]} {
            if {[dict exists $rows $k]} {
                fail "slice $k printed twice in step $name; log $log"
            }
            dict set rows $k [regexp -all -inline {\S+} $vals]
        }
    }
    if {$status != 0} {
        fail "ngspice exited with status $status in step $name; log $log"
    }
    if {$tend eq "" || ![tripsearch::finite $tend] || $tend < 160e-9 * (1 - 1e-6)} {
        fail "the transient of step $name stopped short ('$tend' s); log $log"
    }
    set out {}
    for {set k 0} {$k < $n} {incr k} {
        if {![dict exists $rows $k]} {
            fail "slice $k printed nothing in step $name; log $log"
        }
        set v [dict get $rows $k]
        if {[llength $v] != 6} {
            fail "slice $k printed [llength $v] values, not 6, in step $name; log $log"
        }
        foreach x $v w {icl idc va vb ra rb} {
            if {![tripsearch::finite $x] || $x == $sentinel} {
                fail "slice $k: measure $w failed or not a number ('$x') in step $name; log $log"
            }
        }
        lassign $v icl idc va vb ra rb
        if {$idc <= 0} {
            fail "slice $k: the reference current is not positive ($idc A) in step $name; log $log"
        }
        if {abs($ra - $rb) < 0.5 * $vdd} {
            fail "slice $k: the latch has not resolved 8 ns after SAE (A $ra V, B $rb V) in step $name; log $log"
        }
        lappend out [list [expr {$icl / $idc}] [expr {$vb - $va}] [expr {$ra < $rb ? 1 : 0}]]
    }
    return $out
}

proc dbench::main {argv} {
    variable group
    variable halvings
    variable ngspice
    variable vrs
    variable rcal
    set n 32
    foreach {k v} $argv {
        switch -- $k {
            -slices {
                if {![string is integer -strict $v] || $v < 2 || $v > 64} {
                    fail "-slices takes 2 to 64, not '$v'"
                }
                set n $v
            }
            -ngspice { set ngspice $v }
            -range {
                switch -- $v {
                    normal { set vrs 0; set rcal 1e6 }
                    verify { set vrs 1; set rcal 62.5e3 }
                    default { fail "-range takes normal or verify, not '$v'" }
                }
            }
            default { fail "usage: tclsh benches/decision.tcl \[-slices N\] \[-range normal|verify\] \[-ngspice CMD\]" }
        }
    }
    set missing {}
    foreach v {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_TEMP} {
        if {![info exists ::env($v)] || $::env($v) eq ""} {
            lappend missing $v
        }
    }
    if {[llength $missing]} {
        fail "environment variable(s) not set: [join $missing {, }] (signoff sets them for a command bench)"
    }
    foreach {what path} [list header $::env(SIGNOFF_HEADER) netlist $::env(SIGNOFF_NETLIST)] {
        if {![file isfile $path] || ![file readable $path]} {
            fail "$what file not found or not readable: $path"
        }
    }
    set header [file normalize $::env(SIGNOFF_HEADER)]
    set netlist [file normalize $::env(SIGNOFF_NETLIST)]
    set vdd $::env(SIGNOFF_VDD)
    if {![tripsearch::finite $vdd] || $vdd <= 0} {
        fail "SIGNOFF_VDD is not a positive number: '$vdd'"
    }
    if {[auto_execok [lindex $ngspice 0]] eq ""} {
        fail "[lindex $ngspice 0] not found on PATH"
    }
    if {[catch {
        set nl [devfind::load $netlist]
        set form [devfind::form $nl otp_slice]
        set model sky130_fd_pr__nfet_01v8
        set probes [dict create model $model \
            cl [devfind::device $nl otp_slice -d SN -g VCLAMP -s XCL/X -model $model] \
            dc [devfind::device $nl otp_slice -d XSA/SR -g VCLAMP -s XSA/MX -model $model]]
        foreach {key net} {a XSA/A b XSA/B y1 XSA/Y1 y2 XSA/Y2} {
            dict set probes $key [devfind::net $nl otp_slice $net]
        }
    } msg]} {
        fail $msg
    }
    file mkdir $::env(SIGNOFF_DIR)
    set workdir [file normalize $::env(SIGNOFF_DIR)]
    tripsearch::spiceinit $workdir
    set view [expr {$form eq "flat" ? "flat (extracted)" : "hierarchical (schematic)"}]
    set seed [expr {[info exists ::env(SIGNOFF_SEED)] && $::env(SIGNOFF_SEED) ne "" ? "seed $::env(SIGNOFF_SEED)" : "no SIGNOFF_SEED (every slice nominal)"}]
    puts "# bench decision: corner $::env(SIGNOFF_CORNER), vdd $vdd V, temp $::env(SIGNOFF_TEMP) C, $n slices, $seed, [expr {$vrs ? "verify" : "normal"}] range"
    puts "# view: otp_slice in $netlist is $view"

    # Each slice's reads: {g x d out}, g the cell's conductance (0 for 1 GOhm).
    set reads [lrepeat $n {}]
    set run {}
    set stepno 0
    # Calibration: 1 GOhm and 1 MOhm.
    foreach {label r} [list g0 1e9 cal $rcal] {
        set res [step $workdir [format s%02d_%s $stepno $label] $header $netlist [lrepeat $n $r] $probes $vdd]
        incr stepno
        set g [expr {$r >= 1e9 ? 0.0 : 1.0 / $r}]
        for {set k 0} {$k < $n} {incr k} {
            lset reads $k end+1 [list $g {*}[lindex $res $k]]
        }
    }
    # x against g, per slice, through the two reads; the limits' conductances.
    set glim {}
    for {set k 0} {$k < $n} {incr k} {
        lassign [lindex $reads $k 0] - x0
        lassign [lindex $reads $k 1] gc xc
        if {$xc <= $x0} {
            fail "slice $k: the column current does not rise with the cell's conductance (x $x0 at 1 GOhm, $xc at [fmt $rcal] Ohm)"
        }
        set slope [expr {($xc - $x0) / $gc}]
        set glo [expr {max(0.0, (0.5 - $x0) / $slope)}]
        set ghi [expr {(2.0 - $x0) / $slope}]
        lappend glim [list $glo $ghi]
    }
    foreach {label idx} {hi 1 lo 0} {
        set rvals [lmap l $glim {expr {[lindex $l $idx] > 0 ? 1.0 / [lindex $l $idx] : 1e9}}]
        set res [step $workdir [format s%02d_%s $stepno $label] $header $netlist $rvals $probes $vdd]
        incr stepno
        for {set k 0} {$k < $n} {incr k} {
            set g [expr {[lindex $rvals $k] >= 1e9 ? 0.0 : 1.0 / [lindex $rvals $k]}]
            lset reads $k end+1 [list $g {*}[lindex $res $k]]
        }
    }
    # Halvings of each slice's bracket in conductance.
    for {set h 0} {$h < $halvings} {incr h} {
        set rvals {}
        for {set k 0} {$k < $n} {incr k} {
            set g0 ""; set g1 ""
            foreach rd [lindex $reads $k] {
                lassign $rd g x d out
                if {$out == 0 && ($g0 eq "" || $g > $g0)} { set g0 $g }
                if {$out == 1 && ($g1 eq "" || $g < $g1)} { set g1 $g }
            }
            if {$g0 eq "" || $g1 eq "" || $g1 <= $g0} {
                # The offset lies outside the reads (or they disagree): decision::offset refuses it below.
                set gm [expr {$g1 eq "" ? 2.0 / $rcal : ($g0 eq "" ? 0.0 : $g0)}]
            } else {
                set gm [expr {0.5 * ($g0 + $g1)}]
            }
            lappend rvals [expr {$gm > 0 ? 1.0 / $gm : 1e9}]
        }
        set res [step $workdir [format s%02d_half%d $stepno $h] $header $netlist $rvals $probes $vdd]
        incr stepno
        for {set k 0} {$k < $n} {incr k} {
            set g [expr {[lindex $rvals $k] >= 1e9 ? 0.0 : 1.0 / [lindex $rvals $k]}]
            lset reads $k end+1 [list $g {*}[lindex $res $k]]
        }
    }
    # Each draw: the offset at the flip, and D at x = 0.5 and x = 2 from the line D(x).
    set draws {}
    set f [open [file join $workdir decision_draws.txt] w]
    puts $f "# slice offset_v d_half_v d_2x_v x_flip_lo x_flip_hi line_slope_v line_residual_v"
    for {set k 0} {$k < $n} {incr k} {
        set pts [lmap rd [lindex $reads $k] {lrange $rd 1 3}]
        if {[catch {
            lassign [decision::offset $pts] os xlo xhi
            set dh [decision::at $pts 0.5]
            set d2 [decision::at $pts 2.0]
            lassign [decision::fit [lmap p $pts {lrange $p 0 1}]] a b
        } msg]} {
            close $f
            fail "slice $k: $msg (reads {x D out}: $pts)"
        }
        set resid 0.0
        foreach p $pts {
            set resid [expr {max($resid, abs([lindex $p 1] - $a - $b * [lindex $p 0]))}]
        }
        lappend draws [list $os $dh $d2]
        puts $f [format "%d %.6g %.6g %.6g %.4f %.4f %.6g %.3g" $k $os $dh $d2 $xlo $xhi $b $resid]
    }
    close $f
    if {[catch {decision::margins $draws} m]} {
        fail $m
    }
    set mv [dict create]
    foreach key {os_mean os_sigma dlo_mean dlo_sigma dhi_mean dhi_sigma worst0 worst1} {
        dict set mv $key [expr {1e3 * [dict get $m $key]}]
    }
    puts "offset_mean_mv = [fmt [dict get $mv os_mean]]"
    puts "offset_sigma_mv = [fmt [dict get $mv os_sigma]]"
    puts "d_half_mv = [fmt [dict get $mv dlo_mean]]"
    puts "d_half_sigma_mv = [fmt [dict get $mv dlo_sigma]]"
    puts "d_2x_mv = [fmt [dict get $mv dhi_mean]]"
    puts "d_2x_sigma_mv = [fmt [dict get $mv dhi_sigma]]"
    puts "margin0_sigma = [fmt [dict get $m margin0]]"
    puts "margin1_sigma = [fmt [dict get $m margin1]]"
    puts "margin_sigma = [fmt [dict get $m margin]]"
    puts "worst_draw0_mv = [fmt [dict get $mv worst0]]"
    puts "worst_draw1_mv = [fmt [dict get $mv worst1]]"
    puts "draws = $n"
    exit 0
}

dbench::main $argv
