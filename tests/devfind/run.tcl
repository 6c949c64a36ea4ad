# Tests of tools/devfind.tcl and benches/probed.tcl on small hand-written netlists
# (tests/cases/devfind_*.spice): the column stand-in "col" as a schematic and as a flat
# extraction, with known answers, and inputs that must fail. Plain ngspice and tclsh; no kit
# models, no signoff.
#
#   tclsh tests/devfind/run.tcl [WORKDIR]      (default build/tests/devfind)
#
# Prints one line a case and "N passed, N failed" last; exits 1 on any failure.

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
source [file join $root tools devfind.tcl]
set work [file normalize [expr {[llength $argv] ? [lindex $argv 0] : [file join $root build tests devfind]}]]
cd $root
file mkdir $work

source [file join $root tests harness.tcl]

set c tests/cases
set nfet sky130_fd_pr__nfet_01v8
# The stand-in's devices: the clamp's nfet, the amplifier's dummy clamp and its twin XMDD
# (same gate and drain, its own source).
set cl [list -d VD -g VG -s XCL/X -model $nfet]
set dc [list -d VD -g VG -s XSA/MX -model $nfet]
set dd [list -d VD -g VG -s XSA/MD -model $nfet]

# What a call returns, against the answer.
proc expect {name want script} {
    if {[catch {uplevel 1 $script} got]} {
        report 0 $name "failed: $got"
        return
    }
    report [expr {$got eq $want}] $name "got '$got', want '$want'"
}

# Must fail, with a message that names the reason.
proc expect_fail {name pattern script} {
    if {![catch {uplevel 1 $script} got]} {
        report 0 $name "returned '$got', should have failed ($pattern)"
        return
    }
    report [regexp -nocase -- $pattern $got] $name "failed as it must: $got"
}

proc find {file args} {
    set nl [devfind::load $::c/devfind_$file.spice]
    return [devfind::device $nl col {*}$args]
}

proc netof {file net} {
    return [devfind::net [devfind::load $::c/devfind_$file.spice] col $net]
}

proc formof {file} {
    return [devfind::form [devfind::load $::c/devfind_$file.spice] col]
}

# --- the schematic: walked down through the port maps
expect hier_clamp xcl.xmcl {find hier {*}$cl}
expect hier_dummy xsa.xmdc {find hier {*}$dc}
expect hier_twin xsa.xmdd {find hier {*}$dd}
expect hier_drain_source_swapped xcl.xmcl {find hier -d XCL/X -g VG -s VD -model $nfet}
expect hier_lower_case_dotted xsa.xmdc {find hier -d vd -g vg -s xsa.mx -model SKY130_FD_PR__NFET_01V8}
expect hier_with_bulk xcl.xmcl {find hier {*}$cl -b VSS}
expect hier_net xsa.a {netof hier XSA/A}
expect hier_net_port vd {netof hier vd}
expect hier_form hierarchical {formof hier}
# A subcircuit defined twice alike is read once.
expect copies_clamp xcl.xmcl {find copies {*}$cl}

# --- the flat extraction: renumbered devices, nets named from their path
expect flat_clamp x2 {find flat {*}$cl}
expect flat_dummy x1 {find flat {*}$dc}
expect flat_twin_swapped_in_netlist x0 {find flat {*}$dd}
expect flat_net xsa_a {netof flat XSA/A}
expect flat_form flat {formof flat}
expect slash_clamp_swapped x5 {find slash {*}$cl}
expect slash_net xsa/a {netof slash XSA/A}

# --- no match, several matches
expect_fail two_matches {2 devices .*x0, x1} {find two {*}$cl}
expect_fail none_source_elsewhere {no sky130_fd_pr__nfet_01v8 with drain VD, gate VG, source XCL/X} {find none {*}$cl}
expect_fail none_other_model {no sky130_fd_pr__nfet_01v8 .* source XSA/MX} {find none {*}$dc}
expect_fail wrong_bulk {no sky130} {find hier {*}$cl -b VD}
expect_fail gate_for_drain {no sky130} {find hier -d VG -g VD -s XCL/X -model $nfet}
expect_fail net_at_a_port {no net XSA/D} {netof hier XSA/D}
expect_fail net_absent {no net XSA/Q} {netof flat XSA/Q}
expect_fail description_without_model {-model is missing} {find hier -d VD -g VG -s XCL/X}
expect_fail description_unknown_option {unknown option -x} {find hier {*}$cl -x 1}

# --- missing or garbled input
expect_fail netlist_missing {not found or not readable} {devfind::load $c/nosuch.spice}
expect_fail netlist_a_folder {not found or not readable} {devfind::load $c}
expect_fail subckt_absent {no .subckt otp_slice} {devfind::form [devfind::load $c/devfind_hier.spice] otp_slice}
expect_fail garbled_continuation {line 1: a continuation line} {devfind::load $c/devfind_garbled.spice}
expect_fail garbled_no_ends {.subckt col has no .ends} {devfind::load $c/devfind_noends.spice}
expect_fail garbled_port_count {instance xcl of clamp has 2 nets, clamp has 3 ports} {find ports {*}$cl}
expect_fail garbled_defined_twice {defined again, unlike} {devfind::load $c/devfind_twice.spice}

# --- the command line: the path on stdout, the reason on stderr and exit 1
lassign [run_tool $work tools/devfind.tcl $c/devfind_flat.spice col {*}$cl] st out err
report [expr {$st == 0 && $out eq "x2"}] cli_clamp "status $st, stdout '$out', stderr '$err'"
lassign [run_tool $work tools/devfind.tcl $c/devfind_hier.spice col -net XSA/A] st out err
report [expr {$st == 0 && $out eq "xsa.a"}] cli_net "status $st, stdout '$out', stderr '$err'"
lassign [run_tool $work tools/devfind.tcl $c/devfind_two.spice col {*}$cl] st out err
report [expr {$st == 1 && $out eq "" && [string match *devices* $err]}] cli_two_matches "status $st, stdout '$out', stderr '$err'"
lassign [run_tool $work tools/devfind.tcl $c/nosuch.spice col -form] st out err
report [expr {$st == 1 && $out eq "" && [string match *not\ found* $err]}] cli_netlist_missing "status $st, stdout '$out', stderr '$err'"

# --- benches/probed.tcl as signoff runs it: environment in, figures out
set deck tests/devfind/bench.sp
set decktext [readtext $deck]

# A variant of the test deck, written to WORK/NAME.sp: each pair in map replaced once.
proc variant {name map} {
    global work decktext
    set text $decktext
    foreach {from to} $map {
        set i [string first $from $text]
        if {$i < 0} {
            error "variant $name: '$from' is not in the test deck"
        }
        set text [string replace $text $i [expr {$i + [string length $from] - 1}] $to]
    }
    set path [file join $work $name.sp]
    set f [open $path w]
    puts -nonewline $f $text
    close $f
    return $path
}

proc runbench {name deck netlist {envset {}} {envunset {}}} {
    global work
    set dir [file join $work $name]
    file mkdir $dir
    set vars [dict merge [list SIGNOFF_DIR $dir SIGNOFF_HEADER tests/devfind/header.spice \
        SIGNOFF_NETLIST $netlist SIGNOFF_CORNER tt SIGNOFF_VDD 1.8 SIGNOFF_TEMP 27 SIGNOFF_SEED {}] $envset]
    foreach v $envunset {
        dict set vars $v {}
    }
    return [with_env $vars {run_tool $dir benches/probed.tcl t $deck}]
}

# The figures ("name = number" lines) of a run's stdout.
proc figures {out} {
    set f [dict create]
    foreach line [split $out \n] {
        if {[regexp {^([a-z_0-9]+) = (\S+)$} $line -> k v]} {
            dict set f $k $v
        }
    }
    return $f
}

# Known answers within 1 %: 100 uA, 50 uA, their ratio 2 (a swapped pair gives 0.5), 0.9 V.
proc expect_bench {name netlist view} {
    global deck
    lassign [runbench $name $deck $netlist] st out err
    set f [figures $out]
    set ok [expr {$st == 0 && [string match "*is $view*" $out]}]
    set detail "status $st"
    foreach {k want} {icl 100e-6 idc 50e-6 ratio 2 va 0.9} {
        if {![dict exists $f $k]} {
            set ok 0
            append detail ", $k missing"
            continue
        }
        set v [dict get $f $k]
        if {abs($v / $want - 1) > 0.01} {
            set ok 0
        }
        append detail ", $k = $v (hand $want)"
    }
    if {!$ok} {
        append detail "; stderr '$err'"
    }
    report $ok $name $detail
}

# Must exit non-zero, print no figure, and say why on stderr.
proc expect_bench_fail {name deck netlist pattern {envset {}} {envunset {}}} {
    lassign [runbench $name $deck $netlist $envset $envunset] st out err
    set ok [expr {$st != 0 && [dict size [figures $out]] == 0 && [regexp -nocase -- $pattern $err]}]
    report $ok $name "status $st, stderr '$err'"
}

expect_bench bench_schematic $c/devfind_hier.spice "hierarchical (schematic)"
expect_bench bench_extraction $c/devfind_flat.spice "flat (extracted)"

set hier $c/devfind_hier.spice
expect_bench_fail bench_two_matches $deck $c/devfind_two.spice {2 devices}
expect_bench_fail bench_no_match $deck $c/devfind_none.spice {no sky130_fd_pr__nfet_01v8}
expect_bench_fail bench_garbled_netlist $deck $c/devfind_garbled.spice {continuation line}
expect_bench_fail bench_netlist_missing $deck $c/nosuch.spice {netlist file not found}
expect_bench_fail bench_subckt_absent [variant subckt_absent {{instance XS col} {instance XS otp_slice}}] \
    $hier {no .subckt otp_slice}
expect_bench_fail bench_no_dir_var $deck $hier {not set: SIGNOFF_DIR} {} {SIGNOFF_DIR}
expect_bench_fail bench_no_netlist_var $deck $hier {not set: SIGNOFF_NETLIST} {} {SIGNOFF_NETLIST}
expect_bench_fail bench_header_missing $deck $hier {header file not found} \
    {SIGNOFF_HEADER tests/devfind/nosuch.spice}
# A failed measure keeps no figure alive, not even those built from others.
expect_bench_fail bench_measure_failed [variant late {{idc FIND {@dc}[id] AT=5n} {idc FIND {@dc}[id] AT=50n}}] \
    $hier {measure\(s\) failed: idc}
expect_bench_fail bench_placeholder_undeclared [variant undeclared {{v({@a}) AT} {v({@q}) AT}}] \
    $hier {placeholder \{@q\} is not declared}
expect_bench_fail bench_placeholder_unused [variant unused {{*@ net a XSA/A} "*@ net a XSA/A\n*@ net vd VD"}] \
    $hier {declares \{@vd\} but never uses it}
expect_bench_fail bench_declaration_garbled [variant garbled {{s=XSA/MX} {src=XSA/MX}}] \
    $hier {'src=XSA/MX' is not one of}
expect_bench_fail bench_own_subckt [variant own_subckt {{XS vd vg 0 col} ".subckt col vd vg vss\n.ends\nXS vd vg 0 col"}] \
    $hier {.subckt in the deck}
expect_bench_fail bench_ic_on_no_node [variant ic {{XS vd vg 0 col} "XS vd vg 0 col\n.ic v(xs.xsa.nosuch)=0"}] \
    $hier {non-existent node}
expect_bench_fail bench_no_transient [variant notran {{tran 0.1n 10n} {op}}] $hier {no transient}

summary
