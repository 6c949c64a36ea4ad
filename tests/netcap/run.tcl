# Tests of tools/netcap.tcl on small hand-written netlists (tests/cases/netcap_*.spice): known
# sums and pair differences worked by hand (in the cases' opening comments and here), a value
# with each SPICE scale suffix, and inputs that must fail (garbled lines, a missing file, a net
# that is not there). Plain tclsh; no kit, no signoff.
#
#   tclsh tests/netcap/run.tcl [WORKDIR]      (default build/tests/netcap)
#
# Prints one line a case and "N passed, N failed" last; exits 1 on any failure.

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
set work [file normalize [expr {[llength $argv] ? [lindex $argv 0] : [file join $root build tests netcap]}]]
cd $root
file mkdir $work

source [file join $root tests harness.tcl]
source [file join $root tools netcap.tcl]

set c tests/cases
set sums $c/netcap_sums.spice

proc tool {args} {
    global work
    return [run_tool $work tools/netcap.tcl {*}$args]
}

# The "net NAME C fF" lines of an output, as a dict.
proc nets {out} {
    set d [dict create]
    foreach line [split $out \n] {
        if {[regexp {^net (\S+) (\S+) fF$} $line -> n v]} {
            dict set d $n $v
        }
    }
    return $d
}

# The tool must exit with status st and print each listed net with its hand-worked value (fF,
# within 1e-4), named as the netlist spells it.
proc expect_nets {name args_ want {st 0}} {
    lassign [tool {*}$args_] status out err
    set got [nets $out]
    set ok [expr {$status == $st}]
    set detail "status $status"
    dict for {n v} $want {
        if {![dict exists $got $n]} {
            set ok 0
            append detail ", $n missing"
            continue
        }
        set g [dict get $got $n]
        if {![string is double -strict $g] || abs($g - $v) > 1e-4} {
            set ok 0
        }
        append detail ", $n $g (hand $v)"
    }
    if {!$ok} {
        append detail "; stdout '$out', stderr '$err'"
    }
    report $ok $name $detail
}

# A pair line: "pair A B CA CB fF diff D fF PCT %" and, with a limit, "limit L fF within|over".
proc expect_pair {name args_ st want} {
    lassign [tool {*}$args_] status out err
    set lines [lsearch -all -inline -regexp [split $out \n] {^pair }]
    set line [lindex $lines 0]
    set ok [expr {$status == $st && [llength $lines] == 1}]
    set re {^pair (\S+) (\S+) (\S+) (\S+) fF diff (\S+) fF (\S+) %(?: limit (\S+) fF (within|over))?$}
    if {![regexp $re $line -> a b ca cb d pct lim verdict]} {
        report 0 $name "status $status, line '$line', stderr '$err'"
        return
    }
    lassign $want wa wb wca wcb wd wpct wlim wverdict
    foreach {g w} [list $ca $wca $cb $wcb $d $wd] {
        if {abs($g - $w) > 1e-4} { set ok 0 }
    }
    if {abs($pct - $wpct) > 0.01 || $a ne $wa || $b ne $wb} { set ok 0 }
    if {$wlim ne ""} {
        if {$lim eq "" || abs($lim - $wlim) > 1e-4 || $verdict ne $wverdict} { set ok 0 }
    } elseif {$lim ne ""} {
        set ok 0
    }
    report $ok $name "status $status, '$line' (hand: $want)"
}

# Must fail with status st, print nothing on stdout and say why on stderr.
proc expect_fail {name args_ pattern {st 1}} {
    lassign [tool {*}$args_] status out err
    report [expr {$status == $st && $out eq "" && [regexp -nocase -- $pattern $err]}] $name \
        "status $status, stdout '$out', stderr '$err'"
}

# --- known sums: every capacitor with an end on the net, coupling included, counted once
expect_nets sums_each_net [list $sums A B P Q R S T VSS] \
    {A 2.25 B 2.75 P 2.25 Q 10 R 10 S 10.305 T 2.4 VSS 38.455}
# names are matched as SPICE does, without case, and printed as the netlist spells them
expect_nets sums_lower_case [list $sums a vss] {A 2.25 VSS 38.455}
# no net named: every net, in order
lassign [tool $sums] st out err
set names [dict keys [nets $out]]
report [expr {$st == 0 && $names eq {A B P Q R S T VSS}}] sums_all_nets "status $st, nets '$names'"
# the heading: capacitors read (C8 too) and the sum of those that join two nets (all but C8):
# 1 + 0.5 + 2 + 0.25 + 0.75 + 2 + 2 + 10 + 10.305 + 8 + 2.4 = 39.205
report [string match "# netcap: $sums, subcircuit top, 12 capacitors, 39.2050 fF in all" [lindex [split $out \n] 0]] \
    sums_heading "'[lindex [split $out \n] 0]'"

# --- pairs: the difference in both orders, in percent of the larger; the limit is the larger of
# PCT % of the larger total and FF
expect_pair pair_a_b [list $sums -pair A B] 0 {A B 2.25 2.75 -0.5 -18.18}
expect_pair pair_b_a [list $sums -pair B A] 0 {B A 2.75 2.25 0.5 18.18}
expect_pair pair_over [list $sums -pair A B -within 3 0.2] 3 {A B 2.25 2.75 -0.5 -18.18 0.2 over}
expect_pair pair_over_swapped [list $sums -pair B A -within 3 0.2] 3 {B A 2.75 2.25 0.5 18.18 0.2 over}
# 0.305 apart at 10 fF: within 3 % of the larger (0.30915), over 3 % of the smaller (0.3)
expect_pair pair_within_by_percent [list $sums -pair Q S -within 3 0.2] 0 {Q S 10 10.305 -0.305 -2.96 0.30915 within}
expect_pair pair_within_by_percent_swapped [list $sums -pair S Q -within 3 0.2] 0 {S Q 10.305 10 0.305 2.96 0.30915 within}
# 0.15 apart at 2.4 fF: over 3 % (0.072), within the 0.2 fF floor
expect_pair pair_within_by_floor [list $sums -pair P T -within 3 0.2] 0 {P T 2.25 2.4 -0.15 -6.25 0.2 within}
expect_pair pair_within_by_floor_swapped [list $sums -pair T P -within 3 0.2] 0 {T P 2.4 2.25 0.15 6.25 0.2 within}
# the coupling of each side to a listed net: A-P none, B-P 0.25
lassign [tool $sums -pair A B -to P] st out err
set to [lsearch -inline -regexp [split $out \n] {^  to }]
report [expr {$st == 0 && $to eq "  to P 0.0000 0.2500 fF diff -0.2500 fF"}] pair_to "status $st, '$to'"
# the procedures as sourced: farads and the pair's list
report [expr {abs([netcap::between [netcap::load $sums] b a] - 0.5e-15) < 1e-21}] proc_between "A-B [netcap::between [netcap::load $sums] b a]"
set r [netcap::pair [netcap::load $sums] A B {3 0.2}]
report [expr {abs([lindex $r 2] + 0.5) < 1e-9 && [lindex $r end] eq "over"}] proc_pair "'$r'"

# --- one value with each scale suffix
expect_nets units [list $c/netcap_units.spice NT NG NMEG NK NMIL NM NU NN NP NF NA NPLAIN NFF NBIGF NDOT] \
    {NT 2 NG 3 NMEG 4 NK 5 NMIL 2.54 NM 7 NU 8 NN 9 NP 10 NF 11 NA 12 NPLAIN 13 NFF 14 NBIGF 15 NDOT 16}

# --- which subcircuit
expect_fail two_subcircuits_unnamed [list $c/netcap_twosub.spice A] {in .subckt one, .subckt two: name one with -subckt}
expect_nets two_subcircuits_named [list $c/netcap_twosub.spice -subckt two A] {A 3}
expect_fail subcircuit_absent [list $sums -subckt nosuch A] {no .subckt nosuch}

# --- missing or garbled input: status 1, no figure
expect_fail garbled_value [list $c/netcap_garbled.spice A] {line 4: '1.2.3f' is not a number}
expect_fail garbled_no_value [list $c/netcap_novalue.spice A] {line 4: capacitor 'C2 A VSS' needs two nets and a value}
expect_fail garbled_unknown_scale [list $c/netcap_scale.spice A] {line 3: '1q' has an unknown scale 'q'}
expect_fail garbled_parameter [list $c/netcap_param.spice A] {line 3: .*parameter 'tc1=0.01' is not read}
expect_fail no_capacitor [list $c/netcap_nocap.spice A] {no capacitor}
expect_fail netlist_missing [list $c/nosuch.spice A] {not found or not readable}
expect_fail netlist_a_folder [list $c A] {not found or not readable}
expect_fail net_absent [list $sums A NOSUCH] {no capacitor on a net NOSUCH}
expect_fail pair_net_absent [list $sums -pair A NOSUCH] {no capacitor on a net NOSUCH}
expect_fail to_net_absent [list $sums -pair A B -to NOSUCH] {no capacitor on a net NOSUCH}
# a wrong command line: status 2
expect_fail usage_no_netlist {} {usage} 2
expect_fail usage_within_not_numbers [list $sums -pair A B -within x 0.2] {two non-negative numbers} 2
expect_fail usage_within_without_pair [list $sums -within 3 0.2] {needs at least one -pair} 2
expect_fail usage_unknown_option [list $sums -x] {unknown option -x} 2

summary
