# Tests of tools/crossings.tcl: its reading of what `signoff sim` prints, its judgement of a
# figure against a limit, and its reading of the corner table, on known answers written here by
# hand; garbled inputs must fail. No simulation.
#
#   tclsh tests/crossings/run.tcl [WORKDIR]
#
# Prints one line a case and "N passed, N failed" last; exits 1 on any failure.

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
set work [file normalize [expr {[llength $argv] ? [lindex $argv 0] : [file join $root build tests crossings]}]]
cd $root
file mkdir $work
source [file join $root tests harness.tcl]
source [file join $root tools crossings.tcl]

proc expect_err {name pattern script} {
    if {![catch {uplevel 1 $script} r]} {
        report 0 $name "returned '$r', should have failed ($pattern)"
    } else {
        report [regexp -nocase -- $pattern $r] $name "failed as it must: $r"
    }
}

# --- parse: two corners of one bench, other benches' lines and prose passed over
set text "margin tt: ratio_500k=4.7767, v_bl_v=0.27277\nmargin ss: ratio_500k=3.5, v_bl_v=2.1e-1\nleak tt: ratio_leak=0.2\nNot a sign-off."
set r [crossings::parse margin $text]
report [expr {[dict size $r] == 2 && [dict get $r tt ratio_500k] == 4.7767 && [dict get $r ss v_bl_v] == 0.21}] \
    parse_two_corners "$r"
report [expr {[dict get [crossings::parse leak $text] tt ratio_leak] == 0.2}] parse_other_bench \
    "[crossings::parse leak $text]"
# A bench whose name has an underscore, and a figure name with digits.
set r [crossings::parse slice_access "slice_access x1: t_access_ns=30.48, settled_dout_v=1.8"]
report [expr {[dict get $r x1 t_access_ns] == 30.48}] parse_underscore_name "$r"
expect_err parse_value_nan {cannot read} {crossings::parse margin "margin tt: ratio_500k=nan"}
expect_err parse_value_garbled {cannot read} {crossings::parse margin "margin tt: ratio_500k=4.7x"}
expect_err parse_item_garbled {cannot read} {crossings::parse margin "margin tt: ratio_500k 4.7"}
expect_err parse_corner_twice {printed twice} {crossings::parse margin "margin tt: a=1\nmargin tt: a=2"}

# --- judge: each kind, on both sides of its bound
proc expect_judge {name kind bound value vdd want} {
    set got [lindex [crossings::judge $kind $bound $value $vdd] 0]
    report [expr {$got == $want}] $name "judge $kind $bound on $value (vdd $vdd): $got, hand $want"
}
expect_judge min_above min 2 2.1 1.8 1
expect_judge min_below min 2 1.9 1.8 0
expect_judge max_below max 0.5 0.49 1.8 1
expect_judge max_above max 0.5 0.51 1.8 0
expect_judge range_inside range {60 160} 159 1.8 1
expect_judge range_low range {60 160} 59.9 1.8 0
expect_judge range_high range {60 160} 160.1 1.8 0
# high and low follow the corner's supply: 0.85 V is a 1 at 1.62 V and a 0 at 1.98 V.
expect_judge high_at_1v62 high {} 0.85 1.62 1
expect_judge high_at_1v98 high {} 0.85 1.98 0
expect_judge low_at_1v98 low {} 0.85 1.98 1
expect_judge low_at_1v62 low {} 0.85 1.62 0
expect_err judge_unknown_kind {unknown kind} {crossings::judge above 1 2 1.8}

# --- the corner table
set c [crossings::corners tests/cases/crossings_corners.toml]
report [expr {[llength $c] == 2 && [dict get [lindex $c 0] res] eq "high"
    && [dict get [lindex $c 1] res] eq "typical" && [dict get [lindex $c 1] temp] == 125
    && [dict get [lindex $c 1] name] eq "b_hot"}] corners_known "$c"
expect_err corners_garbled {cannot read 'voltage} {crossings::corners tests/cases/crossings_garbled.toml}
expect_err corners_missing {no such file|couldn't open} {crossings::corners tests/cases/nosuch.toml}

summary
