# probed: command bench for the decks that probe inside the column slice (margin, leak).
# Usage, formats and what it refuses: doc/tools.md, section "probed".

set root [file dirname [file dirname [file normalize [info script]]]]
set ::env(ROOT) $root
source [file join $root tools devfind.tcl]
source [file join $root tools tripsearch.tcl]

namespace eval probed {
    variable sentinel -1.5e30
    # Log lines that void a run, beyond tripsearch's: a probe or .ic that named nothing.
    variable errpatterns {
        {non-existent node}
        {no such vector}
        {failed!}
        {^\s*warning.*ignored}
    }
}

proc probed::fail {msg} {
    puts stderr "probed: $msg"
    exit 1
}

proc probed::readfile {path} {
    set f [open $path r]
    set text [read $f]
    close $f
    return $text
}

# The deck's declarations: instance {name sub}, devices {NAME {-d .. -g .. -s .. -model ..}},
# nets {NAME NET}.
proc probed::declarations {deck text} {
    set inst {}
    set devices [dict create]
    set nets [dict create]
    set n 0
    foreach line [split $text \n] {
        incr n
        if {![regexp {^\*@} $line]} continue
        if {![regexp {^\*@\s+(instance|device|net)\s+(.*?)\s*$} $line -> key rest]} {
            error "$deck line $n: a declaration reads '*@ instance|device|net ...', not '$line'"
        }
        set words [regexp -all -inline {\S+} $rest]
        switch -- $key {
            instance {
                if {[llength $words] != 2 || $inst ne ""} {
                    error "$deck line $n: one '*@ instance NAME SUBCKT', not '$line'"
                }
                set inst [list [string tolower [lindex $words 0]] [lindex $words 1]]
            }
            device {
                set name [lindex $words 0]
                if {![regexp {^[a-z][a-z0-9_]*$} $name] || [dict exists $devices $name] || [dict exists $nets $name]} {
                    error "$deck line $n: device name '$name' is not a lower-case word or is declared twice"
                }
                set opts [dict create]
                foreach w [lrange $words 1 end] {
                    if {![regexp {^(d|g|s|b|model)=(\S+)$} $w -> k v] || [dict exists $opts -$k]} {
                        error "$deck line $n: '$w' is not one of d=, g=, s=, b=, model= (each once)"
                    }
                    dict set opts -$k $v
                }
                foreach k {-d -g -s -model} {
                    if {![dict exists $opts $k]} {
                        error "$deck line $n: device $name has no [string range $k 1 end]="
                    }
                }
                dict set devices $name $opts
            }
            net {
                set name [lindex $words 0]
                if {[llength $words] != 2 || ![regexp {^[a-z][a-z0-9_]*$} $name]
                        || [dict exists $devices $name] || [dict exists $nets $name]} {
                    error "$deck line $n: one '*@ net NAME NET' with a new lower-case NAME, not '$line'"
                }
                dict set nets $name [lindex $words 1]
            }
        }
    }
    if {$inst eq ""} {
        error "$deck declares no '*@ instance NAME SUBCKT'"
    }
    return [list $inst $devices $nets]
}

# The files a deck includes (one level and below), with $ROOT resolved; none may define a cell.
proc probed::checkcells {path text depth} {
    if {$depth > 8} {
        error "$path: includes nested deeper than 8"
    }
    set n 0
    foreach line [split $text \n] {
        incr n
        set l [string trim $line]
        if {[regexp -nocase {^\.(subckt|lib)\M} $l -> kw]} {
            error "$path line $n: .$kw in the deck; cells and models come from SIGNOFF_NETLIST and SIGNOFF_HEADER alone"
        }
        if {[regexp -nocase {^\.inc(?:lude)?\s+"?([^"\s]+)"?} $l -> inc]} {
            set inc [string map [list {$ROOT} $::root {${ROOT}} $::root] $inc]
            if {[file pathtype $inc] eq "relative"} {
                set inc [file join [file dirname $path] $inc]
            }
            if {![file isfile $inc] || ![file readable $inc]} {
                error "$path line $n: included file not found or not readable: $inc"
            }
            checkcells $inc [readfile $inc] [expr {$depth + 1}]
        }
    }
}

# The deck to run: title, the two includes, the body with probes named and measures guarded.
# Returns {text measures echoes tstop}.
proc probed::deck {deck text header netlist subst} {
    variable sentinel
    set lines [split $text \n]
    set out [list [lindex $lines 0] ".include \"$header\"" ".include \"$netlist\""]
    set measures {}
    set echoes {}
    set tstop ""
    set incontrol 0
    set n 1
    foreach line [lrange $lines 1 end] {
        incr n
        set line [string map $subst $line]
        if {![regexp {^\s*\*} $line] && [regexp {\{@[^\}]*\}} $line ph]} {
            error "$deck line $n: placeholder $ph is not declared"
        }
        set line [string map [list {$ROOT} $::root] $line]
        set l [string trim $line]
        if {[regexp -nocase {^\.control\M} $l]} { set incontrol 1 }
        if {[regexp -nocase {^\.endc\M} $l]} { set incontrol 0 }
        if {$incontrol && [regexp -nocase {^meas(?:ure)?\s+\S+\s+([a-z_][a-z0-9_]*)\s} $l -> m]} {
            set m [string tolower $m]
            if {[string match probed_* $m] || $m in $measures} {
                error "$deck line $n: measure name $m is taken"
            }
            lappend measures $m
            lappend out "let $m = $sentinel" $line "if $m = $sentinel" \
                "  echo \"PROBED_MEAS_FAILED $m\"" "end"
            continue
        }
        if {$incontrol && [regexp -nocase {^tran\s+(\S+)\s+(\S+)} $l -> tstep ts]} {
            if {$tstop ne ""} {
                error "$deck line $n: a second transient; the bench checks one"
            }
            set tstop [tripsearch::spicenum $ts]
            lappend out $line "let probed_tend = time\[length(time)-1\]" \
                "echo \"PROBED_TEND \$&probed_tend\""
            continue
        }
        if {$incontrol && [regexp -nocase {^echo\s+"([a-z_][a-z0-9_]*) = \$&[a-z_][a-z0-9_]*"\s*$} $l -> e]} {
            lappend echoes [string tolower $e]
        }
        lappend out $line
    }
    if {$tstop eq ""} {
        error "$deck has no transient (tran) in its .control block"
    }
    if {![llength $measures] && ![llength $echoes]} {
        error "$deck prints no figure (no meas, no echo \"name = \$&vector\")"
    }
    return [list "[join $out \n]\n" $measures $echoes $tstop]
}

# The figures from ngspice's log, in the deck's order, after every check.
proc probed::figures {log status names tstop ngslog} {
    variable errpatterns
    set errs {}
    set failedm {}
    set tend ""
    set seen [dict create]
    foreach line [split $log \n] {
        if {[regexp {^PROBED_MEAS_FAILED (\S+)} $line -> m]} {
            lappend failedm $m
            continue
        }
        if {[regexp {^PROBED_TEND (\S+)} $line -> tend]} {
            continue
        }
        foreach p [concat $tripsearch::errpatterns $errpatterns] {
            if {[regexp -nocase -- $p $line]} {
                lappend errs [string trim $line]
                break
            }
        }
        if {[regexp {^([a-z_][a-z0-9_]*)\s*=\s*(\S+)} $line -> name value] && $name in $names} {
            dict lappend seen $name $value
        }
    }
    if {[llength $failedm]} {
        error "measure(s) failed: [join $failedm {, }]; log $ngslog"
    }
    if {[llength $errs]} {
        error "ngspice error: [join [lrange $errs 0 4] { | }]; log $ngslog"
    }
    if {$status != 0} {
        error "ngspice exited with status $status; log $ngslog"
    }
    if {$tend eq "" || ![tripsearch::finite $tend]} {
        error "no end time from the transient; log $ngslog"
    }
    if {$tend < $tstop * (1 - 1e-6)} {
        error "the transient stopped at $tend s, short of $tstop s; log $ngslog"
    }
    set out {}
    foreach name $names {
        if {![dict exists $seen $name]} {
            error "figure $name not printed; log $ngslog"
        }
        set values [lsort -unique [dict get $seen $name]]
        set v [lindex $values 0]
        foreach x $values {
            if {![tripsearch::finite $x]} {
                error "figure $name is not a finite number: '$x'; log $ngslog"
            }
            if {$x != $v} {
                error "figure $name printed with two values ([join $values {, }]); log $ngslog"
            }
        }
        lappend out $name $v
    }
    return $out
}

proc probed::main {argv} {
    global root
    if {[llength $argv] < 1 || [llength $argv] > 2 || ![regexp {^[a-z][a-z0-9_]*$} [lindex $argv 0]]} {
        fail "usage: tclsh benches/probed.tcl BENCH \[DECK\]"
    }
    set bench [lindex $argv 0]
    set deck [expr {[llength $argv] == 2 ? [lindex $argv 1] : [file join $root benches $bench.sp]}]
    set missing {}
    foreach v {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_TEMP} {
        if {![info exists ::env($v)] || $::env($v) eq ""} {
            lappend missing $v
        }
    }
    if {[llength $missing]} {
        fail "environment variable(s) not set: [join $missing {, }] (signoff sets them for a command bench)"
    }
    foreach {what path} [list deck $deck header $::env(SIGNOFF_HEADER) netlist $::env(SIGNOFF_NETLIST)] {
        if {![file isfile $path] || ![file readable $path]} {
            fail "$what file not found or not readable: $path"
        }
    }
    set deck [file normalize $deck]
    set header [file normalize $::env(SIGNOFF_HEADER)]
    set netlist [file normalize $::env(SIGNOFF_NETLIST)]
    set text [readfile $deck]

    if {[catch {
        checkcells $deck $text 0
        lassign [declarations $deck $text] inst devices nets
        lassign $inst iname sub
        set nl [devfind::load $netlist]
        set form [devfind::form $nl $sub]
        set subst {}
        set notes {}
        dict for {name opts} $devices {
            set path [devfind::device $nl $sub {*}$opts]
            set model [string tolower [dict get $opts -model]]
            set probe "@m.$iname.$path.m$model"
            lappend subst "{@$name}" $probe
            lappend notes "# probe $name = $probe ([dict get $opts -d] [dict get $opts -g] [dict get $opts -s])"
        }
        dict for {name net} $nets {
            set probe "$iname.[devfind::net $nl $sub $net]"
            lappend subst "{@$name}" $probe
            lappend notes "# probe $name = $probe ($net)"
        }
        foreach {ph -} $subst {
            if {[string first $ph $text] < 0} {
                error "$deck declares $ph but never uses it"
            }
        }
        lassign [deck $deck $text $header $netlist $subst] run measures echoes tstop
    } msg]} {
        fail $msg
    }
    set view [expr {$form eq "flat" ? "flat (extracted)" : "hierarchical (schematic)"}]
    if {[info exists ::env(SIGNOFF_SEED)] && $::env(SIGNOFF_SEED) ne ""} {
        set sample "mismatch sample, seed $::env(SIGNOFF_SEED)"
    } else {
        set sample "nominal run, no SIGNOFF_SEED"
    }

    file mkdir $::env(SIGNOFF_DIR)
    set workdir [file normalize $::env(SIGNOFF_DIR)]
    set deckfile [file join $workdir $bench.cir]
    set ngslog [file join $workdir $bench.ngspice.log]
    set f [open $deckfile w]
    puts -nonewline $f $run
    close $f
    set head [list \
        "# bench $bench: corner $::env(SIGNOFF_CORNER), vdd $::env(SIGNOFF_VDD) V, temp $::env(SIGNOFF_TEMP) C, $sample" \
        "# view: $sub in $netlist is $view" {*}$notes "# deck $deckfile, ngspice log $ngslog"]
    set f [open [file join $workdir $bench.probes] w]
    puts $f [join $head \n]
    close $f
    puts [join $head \n]

    if {[auto_execok ngspice] eq ""} {
        fail "ngspice not found on PATH"
    }
    set status 0
    tripsearch::spiceinit $workdir
    cd $workdir
    if {[catch {exec ngspice -b $deckfile >& $ngslog} msg eopts]} {
        set ec [dict get $eopts -errorcode]
        switch -- [lindex $ec 0] {
            CHILDSTATUS { set status [lindex $ec 2] }
            CHILDKILLED { fail "ngspice killed by [lindex $ec 2]; log $ngslog" }
            default     { fail "ngspice could not run: $msg" }
        }
    }
    cd $root
    if {[catch {figures [readfile $ngslog] $status [concat $measures $echoes] $tstop $ngslog} figs]} {
        fail $figs
    }
    foreach {name value} $figs {
        puts "$name = $value"
    }
    exit 0
}

probed::main $argv
