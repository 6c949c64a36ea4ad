# tripsearch: the cell resistance at which a read flips, found by bisection on log(R) inside
# one ngspice run.
#
# One run a sample: the deck includes the header (models, .temp, .option seed, .params) and the
# netlist (leaf subcircuits), then the circuit body, whose resistor {rcell} stands for the cell.
# Its .control block evaluates the bracket's ends, then bisects: alterparam rcell = R; reset;
# tran; meas; if/else on the decision. ngspice draws mismatch once a run and keeps it across
# alterparam and reset, so every step sees the same sample.
#
# The read "1" is the low-resistance read. -one says on which side of the threshold the
# decision value lies for a "1": above (default) or below. The bracket must hold: "1" at lo,
# "0" at hi. The answer is the geometric middle of the last bracket, in ohms.
#
# Any doubt is a Tcl error, never an answer: a missing file or tool, an ngspice error line, a
# failed measure (ngspice keeps a failed measure's old value, so the deck presets a sentinel
# and stops when it survives), a transient that stopped short, a decision value that is not a
# finite number, a bracket that does not hold, a missing or unparsable result line, or a step
# log that disagrees with the deck's own bisection.
#
#   package require tripsearch   (or source this file)
#   set r [tripsearch::run -header H -netlist N -body B \
#            -measure {meas tran dec FIND v(dout) AT=40n} -threshold 0.9 -one above \
#            -tran {tran 20p 50n} -save {v(dout)} -lo 20e3 -hi 1e6 -steps 10 -workdir DIR]
#
# -lo and -hi are plain numbers of ohms; -steps bisections follow the two bracket checks, so the
# run holds steps + 2 transients. -ngspice is the command (default ngspice; the tests put a
# wrapper there), -log extra lines for the step log. The work folder gets trip.cir (the deck),
# trip.ngspice.log and trip.log (one line a step: R, decision value, read). ngspice runs in the
# work folder, so a relative .include in the body resolves from the body's own folder.

package require Tcl 8.6
package provide tripsearch 1.0

namespace eval tripsearch {
    namespace export run
    # Preset into the measure's vector before each measure; a measure that fails leaves it.
    variable sentinel -1.5e30
    # A plain finite number as ngspice prints it (no nan, no inf).
    variable numre {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    # Log lines that void a run. A measure failure has its own marker and message.
    variable errpatterns {
        {^\s*error}
        {fatal}
        {simulation interrupted}
        {simulation\(s\) aborted}
        {timestep too small}
        {transient op started}
        {singular}
        {not a valid .* ignored}
        {can't find model}
        {unknown subckt}
        {undefined parameter}
        {could not find}
    }
}

# A number in SPICE notation (20p, 1.5meg, 3e-9) to a double; an error otherwise.
proc tripsearch::spicenum {s} {
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|mil|[fpnumkgt])?[a-z]*$} \
            $s -> mant suffix]} {
        error "tripsearch: not a SPICE number: '$s'"
    }
    set scale [dict create "" 1.0 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12 mil 25.4e-6]
    return [expr {double($mant) * [dict get $scale [string tolower $suffix]]}]
}

proc tripsearch::finite {s} {
    variable numre
    return [regexp $numre $s]
}

# The read that a decision value gives: 1 or 0.
proc tripsearch::reads {value threshold one} {
    if {$one eq "above"} {
        return [expr {$value > $threshold ? 1 : 0}]
    }
    return [expr {$value < $threshold ? 1 : 0}]
}

proc tripsearch::checkfile {what path} {
    if {$path eq ""} {
        error "tripsearch: no $what file given"
    }
    if {![file isfile $path] || ![file readable $path]} {
        error "tripsearch: $what file not found or not readable: $path"
    }
    return [file normalize $path]
}

proc tripsearch::readfile {path} {
    set f [open $path r]
    set text [read $f]
    close $f
    return $text
}

# The .param names that a file defines, lower case.
proc tripsearch::paramnames {path} {
    set names {}
    foreach line [split [readfile $path] \n] {
        if {[regexp -nocase {^\s*\.param\s+(.*)$} $line -> rest]} {
            foreach {- name} [regexp -all -inline {([A-Za-z_][A-Za-z0-9_]*)\s*=} $rest] {
                lappend names [string tolower $name]
            }
        }
    }
    return $names
}

# The body must hold the {rcell} resistor and leave the deck's and the header's parts to them.
proc tripsearch::checkbody {path header} {
    set theirs [paramnames $header]
    foreach name [paramnames $path] {
        if {$name in $theirs} {
            error "tripsearch: body $path sets .param $name, which the header sets"
        }
    }
    set hasrcell 0
    set n 0
    foreach line [split [readfile $path] \n] {
        incr n
        set l [string trim $line]
        if {$l eq "" || [string index $l 0] eq "*"} continue
        if {[regexp -nocase {^r\S*\s+\S+\s+\S+\s+\{\s*rcell\s*\}} $l]} {
            set hasrcell 1
        }
        if {[regexp -nocase {^\.(control|endc|end|temp)\M} $l -> dot]} {
            error "tripsearch: body $path line $n: .$dot belongs to the deck or the header, not the body"
        }
        if {[regexp -nocase {^\.param\s.*\mrcell\s*=} $l]} {
            error "tripsearch: body $path line $n: rcell is the search's parameter; the deck sets it"
        }
        if {[regexp -nocase {^\.opt\S*\s.*\mseed\s*=} $l]} {
            error "tripsearch: body $path line $n: the seed is the header's"
        }
    }
    if {!$hasrcell} {
        error "tripsearch: body $path has no resistor whose value is {rcell}"
    }
}

# The deck's lines that evaluate one resistance, held in vector trip_r. tag names the step.
proc tripsearch::stepblock {indent tag measure name save tran threshold one} {
    variable sentinel
    set cmp [expr {$one eq "above" ? ">" : "<"}]
    set lines [list \
        "alterparam rcell = \$&trip_r" \
        "reset" \
        "save $save" \
        $tran \
        "let $name = $sentinel" \
        $measure \
        "if $name = $sentinel" \
        "  echo \"TRIP_MEAS_FAILED $tag \$&trip_r\"" \
        "  quit 3" \
        "end" \
        "let trip_tend = time\[length(time)-1\]" \
        "echo \"TRIP_STEP $tag \$&trip_r \$&$name \$&trip_tend \$curplot\"" \
        "if $name $cmp $threshold" \
        "  let trip_one = 1" \
        "else" \
        "  let trip_one = 0" \
        "end"]
    return $indent[join $lines "\n$indent"]
}

proc tripsearch::deck {header netlist body measure name save tran threshold one lo hi steps} {
    set ev [list $measure $name $save $tran $threshold $one]
    set lines [list \
        "* trip search: bisection on log(rcell) in one run" \
        ".include \"$header\"" \
        ".include \"$netlist\"" \
        ".param rcell=$lo" \
        ".include \"$body\"" \
        "" \
        ".control" \
        "set num_threads=1" \
        "set noaskquit" \
        "setplot const" \
        "let trip_lo = $lo" \
        "let trip_hi = $hi" \
        "let trip_r = trip_lo" \
        [stepblock "" lo {*}$ev] \
        "if trip_one = 0" \
        "  echo \"TRIP_BRACKET lo\"" \
        "  quit 4" \
        "end" \
        "let trip_r = trip_hi" \
        [stepblock "" hi {*}$ev] \
        "if trip_one = 1" \
        "  echo \"TRIP_BRACKET hi\"" \
        "  quit 4" \
        "end" \
        "repeat $steps" \
        "  let trip_r = sqrt(trip_lo*trip_hi)" \
        [stepblock "  " mid {*}$ev] \
        "  if trip_one = 1" \
        "    let trip_lo = trip_r" \
        "  else" \
        "    let trip_hi = trip_r" \
        "  end" \
        "end" \
        "echo \"TRIP_RESULT \$&trip_lo \$&trip_hi\"" \
        "quit 0" \
        ".endc" \
        ".end"]
    return "[join $lines \n]\n"
}

proc tripsearch::run {args} {
    variable errpatterns
    set opt [dict create -header "" -netlist "" -body "" -measure "" -threshold "" \
        -one above -tran "" -save "" -lo "" -hi "" -steps "" -workdir "" -ngspice ngspice \
        -log {}]
    if {[llength $args] % 2} {
        error "tripsearch: options come in pairs: $args"
    }
    foreach {k v} $args {
        if {![dict exists $opt $k]} {
            error "tripsearch: unknown option $k (known: [join [dict keys $opt] {, }])"
        }
        dict set opt $k $v
    }
    dict with opt {}

    set header [checkfile header ${-header}]
    set netlist [checkfile netlist ${-netlist}]
    set body [checkfile body ${-body}]
    checkbody $body $header

    set measure [string trim ${-measure}]
    if {![regexp -nocase {^meas(?:ure)?\s+tran\s+([a-z_][a-z0-9_]*)\s+\S} $measure -> name]} {
        error "tripsearch: the decision must be a transient measure 'meas tran NAME ...', not '$measure'"
    }
    set name [string tolower $name]
    if {[string match trip_* $name]} {
        error "tripsearch: measure name $name clashes with the deck's trip_* vectors"
    }
    if {![finite ${-threshold}]} {
        error "tripsearch: threshold is not a number: '${-threshold}'"
    }
    set threshold [expr {double(${-threshold})}]
    if {${-one} ni {above below}} {
        error "tripsearch: -one is above or below, not '${-one}'"
    }
    set tran [string trim ${-tran}]
    set targs [regexp -all -inline {\S+} $tran]
    if {[string tolower [lindex $targs 0]] ne "tran" || [llength $targs] < 3} {
        error "tripsearch: the transient must read 'tran TSTEP TSTOP ...', not '$tran'"
    }
    set tstop [spicenum [lindex $targs 2]]
    if {$tstop <= 0} {
        error "tripsearch: transient stop time must be positive: '$tran'"
    }
    if {[string trim ${-save}] eq ""} {
        error "tripsearch: name the nodes the measure needs in -save"
    }
    foreach k {-lo -hi} {
        if {![finite [set $k]] || [set $k] <= 0} {
            error "tripsearch: bracket end $k must be a positive number of ohms, not '[set $k]'"
        }
    }
    set lo [expr {double(${-lo})}]
    set hi [expr {double(${-hi})}]
    if {$lo >= $hi} {
        error "tripsearch: bracket lo ($lo) must be below hi ($hi)"
    }
    if {![string is integer -strict ${-steps}] || ${-steps} < 1 || ${-steps} > 40} {
        error "tripsearch: steps must be an integer from 1 to 40, not '${-steps}'"
    }
    set steps ${-steps}
    if {${-workdir} eq ""} {
        error "tripsearch: no work folder given"
    }
    file mkdir ${-workdir}
    set workdir [file normalize ${-workdir}]
    if {[llength ${-ngspice}] < 1} {
        error "tripsearch: no ngspice command"
    }
    set ngexe [auto_execok [lindex ${-ngspice} 0]]
    if {$ngexe eq ""} {
        error "tripsearch: ngspice not found: '[lindex ${-ngspice} 0]' is not on PATH"
    }
    if {[llength $ngexe] == 1 && [file exists [lindex $ngexe 0]]} {
        set ngexe [list [file normalize [lindex $ngexe 0]]]
    }
    set ngcmd [concat $ngexe [lrange ${-ngspice} 1 end]]

    set deckfile [file join $workdir trip.cir]
    set ngslog [file join $workdir trip.ngspice.log]
    set steplog [file join $workdir trip.log]
    set f [open $deckfile w]
    puts -nonewline $f [deck $header $netlist $body $measure $name ${-save} $tran $threshold \
        ${-one} $lo $hi $steps]
    close $f

    set lf [open $steplog w]
    puts $lf "trip search: bracket $lo .. $hi ohm, $steps steps on log(R)"
    puts $lf "decision: $measure; reads 1 when ${-one} $threshold"
    puts $lf "deck $deckfile, ngspice log $ngslog"
    foreach l ${-log} {
        puts $lf $l
    }
    try {
        # ngspice runs in the work folder, so that what it leaves (bsim4v5.out on a model
        # warning) stays there; the deck names its files by absolute path.
        set status 0
        set here [pwd]
        cd $workdir
        set failed [catch {exec {*}$ngcmd -b $deckfile >& $ngslog} msg eopts]
        cd $here
        if {$failed} {
            set ec [dict get $eopts -errorcode]
            switch -- [lindex $ec 0] {
                CHILDSTATUS { set status [lindex $ec 2] }
                CHILDKILLED { error "tripsearch: ngspice killed by [lindex $ec 2]; log $ngslog" }
                default     { error "tripsearch: ngspice could not run: $msg" }
            }
        }
        set log [readfile $ngslog]
        return [parse $log $status $threshold ${-one} $lo $hi $steps $tstop $ngslog $lf]
    } on error {msg eopts} {
        puts $lf "FAILED: $msg"
        return -options $eopts $msg
    } finally {
        close $lf
    }
}

# Reads ngspice's log; checks it line by line against the deck's own bisection.
proc tripsearch::parse {log status threshold one lo hi steps tstop ngslog lf} {
    variable errpatterns
    set marks {}
    set errs {}
    foreach line [split $log \n] {
        if {[regexp {^TRIP_} $line]} {
            lappend marks $line
            continue
        }
        foreach p $errpatterns {
            if {[regexp -nocase -- $p $line]} {
                lappend errs [string trim $line]
                break
            }
        }
    }
    foreach m $marks {
        if {[regexp {^TRIP_MEAS_FAILED (\S+) (\S+)} $m -> tag r]} {
            error "tripsearch: the decision measure failed at the $tag step, R = $r ohm; log $ngslog"
        }
    }
    if {[llength $errs]} {
        error "tripsearch: ngspice error: [join [lrange $errs 0 4] { | }]; log $ngslog"
    }
    # The steps that ran, each checked before the bracket verdict is read.
    set tlo $lo
    set thi $hi
    set plots {}
    set nmid 0
    set result {}
    foreach m $marks {
        if {[regexp {^TRIP_STEP (\S+) (\S+) (\S+) (\S+) (\S+)$} $m -> tag r v tend plot]} {
            foreach {what x} [list resistance $r "decision value" $v "end time" $tend] {
                if {![finite $x]} {
                    error "tripsearch: $tag step: $what is not a finite number: '$x'; log $ngslog"
                }
            }
            if {$tend < $tstop * (1 - 1e-6)} {
                error "tripsearch: $tag step at R = $r ohm: the transient stopped at $tend s, short of $tstop s; log $ngslog"
            }
            if {$plot in $plots} {
                error "tripsearch: $tag step at R = $r ohm: no new transient plot ($plot again); log $ngslog"
            }
            lappend plots $plot
            set read [reads $v $threshold $one]
            puts $lf [format "%-3s R = %12.6g ohm  decision %12.6g  reads %d" $tag $r $v $read]
            switch -- $tag {
                lo  { set want $lo }
                hi  { set want $hi }
                mid { set want [expr {sqrt($tlo * $thi)}] ; incr nmid }
                default { error "tripsearch: unknown step tag in '$m'; log $ngslog" }
            }
            if {abs($r - $want) > 1e-5 * $want} {
                error "tripsearch: $tag step ran at R = $r ohm, the bisection expects $want ohm; log $ngslog"
            }
            if {$tag eq "lo" && $read != 1} {
                error "tripsearch: bracket does not hold: at lo = $r ohm the read is 0 (decision $v, threshold $threshold, 1 is $one); log $ngslog"
            }
            if {$tag eq "hi" && $read != 0} {
                error "tripsearch: bracket does not hold: at hi = $r ohm the read is 1 (decision $v, threshold $threshold, 1 is $one); log $ngslog"
            }
            if {$tag eq "mid"} {
                if {$read} { set tlo $want } else { set thi $want }
            }
        } elseif {[regexp {^TRIP_RESULT (\S+) (\S+)$} $m -> rlo rhi]} {
            set result [list $rlo $rhi]
        } elseif {[regexp {^TRIP_BRACKET (lo|hi)$} $m -> side]} {
            error "tripsearch: bracket does not hold at $side; log $ngslog"
        } else {
            error "tripsearch: unparsable line from the deck: '$m'; log $ngslog"
        }
    }
    if {$status != 0} {
        error "tripsearch: ngspice exited with status $status; log $ngslog"
    }
    if {[llength $plots] != $steps + 2 || $nmid != $steps} {
        error "tripsearch: [llength $plots] steps ran, [expr {$steps + 2}] expected; log $ngslog"
    }
    if {$result eq ""} {
        error "tripsearch: no result line from ngspice; log $ngslog"
    }
    lassign $result rlo rhi
    if {![finite $rlo] || ![finite $rhi]} {
        error "tripsearch: unparsable result line 'TRIP_RESULT $rlo $rhi'; log $ngslog"
    }
    if {abs($rlo - $tlo) > 1e-5 * $tlo || abs($rhi - $thi) > 1e-5 * $thi} {
        error "tripsearch: the deck's bracket $rlo .. $rhi differs from its steps' $tlo .. $thi; log $ngslog"
    }
    set r [expr {sqrt($tlo * $thi)}]
    puts $lf [format "bracket %.6g .. %.6g ohm, trip %.6g ohm" $tlo $thi $r]
    return $r
}
