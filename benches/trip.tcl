# trip: bench of the verify range's trip resistance, one sample at one corner.
# Usage, formats and what it refuses: doc/tools.md, section "trip".

set root [file dirname [file dirname [file normalize [info script]]]]
# The benches' shared fixtures include the project's files as $ROOT/..., which signoff expands in
# its own decks; ngspice expands it from the environment here.
set ::env(ROOT) $root
source [file join $root tools tripsearch.tcl]

proc fail {msg} {
    puts stderr "trip: $msg"
    exit 1
}

# Search bracket and resolution (last bracket hi/lo - 1).
set lo 20e3
set hi 1e6
set resolution 0.005
set steps [expr {int(ceil(log(log($hi / $lo) / log(1 + $resolution)) / log(2)))}]

if {[llength $argv] > 1} {
    fail "usage: tclsh benches/trip.tcl \[BODY\]"
}
set body [file join $root benches trip_circuit.sp]
if {[info exists ::env(TRIP_BODY)] && $::env(TRIP_BODY) ne ""} {
    set body $::env(TRIP_BODY)
}
if {[llength $argv]} {
    set body [lindex $argv 0]
}

# SIGNOFF_SEED comes with each mismatch sample, which every trip row takes; signoff's nominal
# run (--samples 0) sets none and its header switches mismatch off, so a missing seed is logged
# as a nominal run.
set env_needed {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_TEMP}
set missing {}
foreach v $env_needed {
    if {![info exists ::env($v)] || $::env($v) eq ""} {
        lappend missing $v
    }
}
if {[llength $missing]} {
    fail "environment variable(s) not set: [join $missing {, }] (signoff sets them for a command bench)"
}
set vdd $::env(SIGNOFF_VDD)
if {![tripsearch::finite $vdd] || $vdd <= 0} {
    fail "SIGNOFF_VDD is not a positive number: '$vdd'"
}

# The body's declarations.
if {![file isfile $body] || ![file readable $body]} {
    fail "circuit body not found or not readable: $body"
}
set f [open $body r]
set text [read $f]
close $f
set decl [dict create]
set histories {}
set nets [dict create]
set n 0
foreach line [split $text \n] {
    incr n
    if {![regexp {^\*@} $line]} continue
    if {![regexp {^\*@\s+([a-z]+)\s*(.*?)\s*$} $line -> key value]} {
        fail "$body line $n: a declaration reads '*@ KEY VALUE', not '$line'"
    }
    if {$key ni {measure threshold one tran save placeholder interp ithreshold history bracket instance net}} {
        fail "$body line $n: unknown declaration '$key'"
    }
    if {$key eq "net"} {
        if {![regexp {^([a-z][a-z0-9_]*)\s+(\S+)$} $value -> nn net]} {
            fail "$body line $n: a net reads '*@ net NAME NET', not '$line'"
        }
        dict set nets $nn $net
        continue
    }
    if {$key eq "history"} {
        set words [regexp -all -inline {\S+} $value]
        set params {}
        foreach w [lrange $words 1 end] {
            if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=(\S+)$} $w -> p v]} {
                fail "$body line $n: a history reads '*@ history TAG PARAM=VALUE ...', not '$line'"
            }
            lappend params $p $v
        }
        if {![llength $params]} {
            fail "$body line $n: history [lindex $words 0] sets no parameter"
        }
        lappend histories [lindex $words 0] $params
        continue
    }
    if {[dict exists $decl $key]} {
        fail "$body line $n: '$key' declared twice"
    }
    if {$value eq ""} {
        fail "$body line $n: '$key' has no value"
    }
    dict set decl $key $value
}
foreach key {measure threshold tran save} {
    if {![dict exists $decl $key]} {
        fail "$body declares no '*@ $key'"
    }
}
if {![dict exists $decl one]} {
    dict set decl one above
}
if {[dict exists $decl placeholder]} {
    set why [dict get $decl placeholder]
    if {![info exists ::env(TRIP_ALLOW_PLACEHOLDER)] || $::env(TRIP_ALLOW_PLACEHOLDER) ne "1"} {
        fail "$body is a placeholder ($why): its trip is not the product's; TRIP_ALLOW_PLACEHOLDER=1 runs it only to exercise the bench"
    }
    puts stderr "trip: warning: $body is a placeholder ($why); its figure is not the product's"
}

if {[dict exists $decl bracket]} {
    set b [regexp -all -inline {\S+} [dict get $decl bracket]]
    if {[llength $b] != 2 || [catch {
            set lo [tripsearch::spicenum [lindex $b 0]]
            set hi [tripsearch::spicenum [lindex $b 1]]}]} {
        fail "$body: a bracket reads '*@ bracket LO HI' in ohms, not '[dict get $decl bracket]'"
    }
    set steps [expr {int(ceil(log(log($hi / $lo) / log(1 + $resolution)) / log(2)))}]
}

# Threshold: a number, or arithmetic in vdd.
set thexpr [dict get $decl threshold]
set thnum [regsub -all {\mvdd\M} $thexpr "($vdd)"]
if {![regexp {^[-+*/(). 0-9eE]+$} $thnum] || [catch {expr "double($thnum)"} threshold]
        || ![tripsearch::finite $threshold]} {
    fail "$body: threshold '$thexpr' is not a number or an expression in vdd"
}

# Inner nets: the body's {@NAME} placeholders become the nets' names in the netlist simulated,
# in a copy of the body in the work folder (its includes name $ROOT, so they resolve anywhere).
if {[dict size $nets]} {
    if {![dict exists $decl instance]
            || ![regexp {^(\S+)\s+(\S+)$} [dict get $decl instance] -> iname sub]} {
        fail "$body: nets need '*@ instance XNAME SUBCKT'"
    }
    source [file join $root tools devfind.tcl]
    if {[catch {
        set nl [devfind::load $::env(SIGNOFF_NETLIST)]
        set form [devfind::form $nl $sub]
        set map {}
        dict for {nn net} $nets {
            lappend map "{@$nn}" "[string tolower $iname].[devfind::net $nl $sub $net]"
        }
    } msg]} {
        fail "$body: $msg"
    }
    set resolved [string map $map $text]
    if {[regexp {\{@[a-z0-9_]*\}} $resolved left]} {
        fail "$body: placeholder $left is not declared"
    }
    foreach key {measure interp save} {
        if {[dict exists $decl $key]} {
            dict set decl $key [string map $map [dict get $decl $key]]
        }
    }
    file mkdir $::env(SIGNOFF_DIR)
    set body [file join [file normalize $::env(SIGNOFF_DIR)] [file tail $body]]
    set f [open $body w]
    puts -nonewline $f $resolved
    close $f
    set viewline "slice view: $form; nets [join $map { }]"
}

if {[info exists ::env(SIGNOFF_SEED)] && $::env(SIGNOFF_SEED) ne ""} {
    set sample "mismatch sample, seed $::env(SIGNOFF_SEED)"
} else {
    set sample "nominal run, no SIGNOFF_SEED"
}
set loglines [list \
    "bench trip: corner $::env(SIGNOFF_CORNER), vdd $vdd V, temp $::env(SIGNOFF_TEMP) C, $sample" \
    "body [file normalize $body]; threshold $thexpr = $threshold V"]
if {[info exists viewline]} {
    lappend loglines $viewline
}
set search [list \
    -header $::env(SIGNOFF_HEADER) -netlist $::env(SIGNOFF_NETLIST) -body $body \
    -measure [dict get $decl measure] -threshold $threshold -one [dict get $decl one] \
    -tran [dict get $decl tran] -save [dict get $decl save] \
    -lo $lo -hi $hi -workdir $::env(SIGNOFF_DIR) -log $loglines]
if {[dict exists $decl interp]} {
    # False position: at most 16 middle steps a history, to the same resolution.
    set ith 0
    if {[dict exists $decl ithreshold]} {
        set ithexpr [dict get $decl ithreshold]
        set ithnum [regsub -all {\mvdd\M} $ithexpr "($vdd)"]
        if {![regexp {^[-+*/(). 0-9eE]+$} $ithnum] || [catch {expr "double($ithnum)"} ith]
                || ![tripsearch::finite $ith]} {
            fail "$body: ithreshold '$ithexpr' is not a number or an expression in vdd"
        }
    }
    lappend search -interp [dict get $decl interp] -ithreshold $ith -resolution $resolution \
        -steps 16 -histories $histories
} elseif {[llength $histories]} {
    fail "$body: histories need an interpolant ('*@ interp')"
} else {
    lappend search -steps $steps
}
if {[catch {tripsearch::run {*}$search} r]} {
    fail $r
}
if {![llength $histories]} {
    puts [format "r_trip_kohm = %.3f" [expr {$r / 1e3}]]
} else {
    set first 1
    foreach {tag -} $histories {
        set k [expr {[dict get $r $tag] / 1e3}]
        if {$first} {
            puts [format "r_trip_kohm = %.3f" $k]
            set first 0
        } else {
            puts [format "r_trip_%s_kohm = %.3f" $tag $k]
        }
    }
}
exit 0
