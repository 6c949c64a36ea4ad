# tripsearch: the cell resistance at which a read flips, searched inside one ngspice run.
# Usage, formats and what it refuses: doc/tools.md, section "tripsearch".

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
        {non-existent node}
        {no such vector}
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

# The work folder's .spiceinit, which ngspice reads from the folder it runs in: one thread, and
# the settings under which signoff runs its own decks (the kit's models expand about 3 times
# faster with ngbehavior=hsa and no model check: 2.4 s against 8.6 s for the column, measured
# on one transient of bench trip's deck).
proc tripsearch::spiceinit {dir} {
    set f [open [file join $dir .spiceinit] w]
    puts $f "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa"
    close $f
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
    set rnames {}
    set n 0
    foreach line [split [readfile $path] \n] {
        incr n
        set l [string trim $line]
        if {$l eq "" || [string index $l 0] eq "*"} continue
        if {[regexp -nocase {^(r\S*)\s+\S+\s+\S+\s+\{\s*rcell\s*\}} $l -> rname]} {
            lappend rnames [string tolower $rname]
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
    if {![llength $rnames]} {
        error "tripsearch: body $path has no resistor whose value is {rcell}"
    }
    if {[llength $rnames] > 1} {
        error "tripsearch: body $path has more than one resistor whose value is {rcell}: $rnames"
    }
    return [lindex $rnames 0]
}

# The deck's lines that evaluate one resistance, held in vector trip_r. tag names the step.
proc tripsearch::stepblock {indent tag rname measure name save tran threshold one} {
    variable sentinel
    set cmp [expr {$one eq "above" ? ">" : "<"}]
    set lines [list \
        "alter $rname = \$&trip_r" \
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

# The lines every search deck opens with: header, netlist, body, and the .control block's start.
proc tripsearch::deckhead {what header netlist body lo} {
    return [list "* trip search: $what, in one run" ".include \"$header\"" ".include \"$netlist\"" \
        ".param rcell=$lo" ".include \"$body\"" "" ".control" "set num_threads=1" "set noaskquit" \
        "setplot const"]
}

proc tripsearch::deck {header netlist body rname measure name save tran threshold one lo hi steps} {
    set ev [list $measure $name $save $tran $threshold $one]
    set lines [list \
        {*}[deckhead "bisection on log(rcell)" $header $netlist $body $lo] \
        "let trip_lo = $lo" \
        "let trip_hi = $hi" \
        "let trip_r = trip_lo" \
        [stepblock "" lo $rname {*}$ev] \
        "if trip_one = 0" \
        "  echo \"TRIP_BRACKET lo\"" \
        "  quit 4" \
        "end" \
        "let trip_r = trip_hi" \
        [stepblock "" hi $rname {*}$ev] \
        "if trip_one = 1" \
        "  echo \"TRIP_BRACKET hi\"" \
        "  quit 4" \
        "end" \
        "repeat $steps" \
        "  let trip_r = sqrt(trip_lo*trip_hi)" \
        [stepblock "  " mid $rname {*}$ev] \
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
        -log {} -interp "" -ithreshold 0 -resolution 0.005 -histories {}]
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
    set rname [checkbody $body $header]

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
    # The interpolant: a transient measure, after any number of "let NAME = EXPR" lines that
    # define the vector it reads, separated by ';'.
    set interp {}
    foreach c [split ${-interp} ";"] {
        if {[string trim $c] ne ""} {
            lappend interp [string trim $c]
        }
    }
    set iname ""
    if {[llength $interp]} {
        foreach c [lrange $interp 0 end-1] {
            if {![regexp -nocase {^let\s+([a-z_][a-z0-9_]*)\s*=\s*\S} $c -> v] || [string match trip_* [string tolower $v]]} {
                error "tripsearch: before its measure the interpolant takes only 'let NAME = EXPR' lines, not '$c'"
            }
        }
        if {![regexp -nocase {^meas(?:ure)?\s+tran\s+([a-z_][a-z0-9_]*)\s+\S} [lindex $interp end] -> iname]} {
            error "tripsearch: the interpolant must end in a transient measure 'meas tran NAME ...', not '${-interp}'"
        }
        set iname [string tolower $iname]
        if {[string match trip_* $iname] || $iname eq $name} {
            error "tripsearch: interpolant name $iname clashes with the decision or the deck's trip_* vectors"
        }
        if {![finite ${-ithreshold}]} {
            error "tripsearch: interpolant threshold is not a number: '${-ithreshold}'"
        }
        if {![finite ${-resolution}] || ${-resolution} <= 0 || ${-resolution} >= 1} {
            error "tripsearch: resolution must be a number between 0 and 1, not '${-resolution}'"
        }
    }
    set histories [histspecs ${-histories} [llength $interp]]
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
    if {![llength $interp]} {
        puts -nonewline $f [deck $header $netlist $body $rname $measure $name ${-save} $tran $threshold \
            ${-one} $lo $hi $steps]
    } else {
        puts -nonewline $f [ideck $header $netlist $body $rname $measure $name ${-save} $tran $threshold \
            ${-one} $lo $hi $steps $interp $iname ${-ithreshold} ${-resolution} $histories]
    }
    close $f

    set lf [open $steplog w]
    if {![llength $interp]} {
        puts $lf "trip search: bracket $lo .. $hi ohm, $steps steps on log(R)"
    } else {
        puts $lf "trip search: bracket $lo .. $hi ohm, false position on log(R) with the interpolant, to ${-resolution}, at most $steps steps a history"
        puts $lf "interpolant: [join $interp {; }]; towards 1 when ${-one} ${-ithreshold}"
    }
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
        spiceinit $workdir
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
        if {![llength $interp]} {
            return [parse $log $status $threshold ${-one} $lo $hi $steps $tstop $ngslog $lf]
        }
        return [iparse $log $status $threshold ${-one} $lo $hi $steps $tstop $ngslog $lf \
            ${-resolution} $histories]
    } on error {msg eopts} {
        puts $lf "FAILED: $msg"
        return -options $eopts $msg
    } finally {
        close $lf
    }
}

# ngspice's log split into the deck's own TRIP_ lines and the lines that void a run.
proc tripsearch::scanlog {log} {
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
    return [list $marks $errs]
}

# One step's line: every value finite, the transient run to its end, a new plot (appended to
# the caller's list plotsVar).
proc tripsearch::checkstep {label values r tend plot tstop plotsVar ngslog} {
    upvar 1 $plotsVar plots
    foreach {what x} $values {
        if {![finite $x]} {
            error "tripsearch: $label step: $what is not a finite number: '$x'; log $ngslog"
        }
    }
    if {$tend < $tstop * (1 - 1e-6)} {
        error "tripsearch: $label step at R = $r ohm: the transient stopped at $tend s, short of $tstop s; log $ngslog"
    }
    if {$plot in $plots} {
        error "tripsearch: $label step at R = $r ohm: no new transient plot ($plot again); log $ngslog"
    }
    lappend plots $plot
}

# Reads ngspice's log; checks it line by line against the deck's own bisection.
proc tripsearch::parse {log status threshold one lo hi steps tstop ngslog lf} {
    lassign [scanlog $log] marks errs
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
            checkstep $tag [list resistance $r "decision value" $v "end time" $tend] $r $tend $plot \
                $tstop plots $ngslog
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

# ---- false position with an interpolant, one or more histories in one run ----
#
# -interp names a second transient measure, a continuous value (for example the latch's
# differential just after it is enabled) that crosses -ithreshold near the trip and lies on the
# same side as -one for a "1". The decision (-measure) still decides every read; the interpolant
# only places the next resistance. Each step places R by false position on log(R) between the
# bracket's ends (Illinois rule: an end kept twice has its value halved), moved by half the
# resolution towards the end that did not move last, so that the step after a good estimate
# straddles the trip; where the interpolant does not agree in sign with the ends' reads it
# bisects. The search ends when hi/lo - 1 <= -resolution, or fails after -steps middle steps.
# -histories {TAG {PARAM VALUE ...} ...} repeats the search in the same run after alterparam of
# each PARAM (what the column read before, for example); the result is then a dict TAG -> ohms.
# With no -histories the one search is tagged "main" and its result is a number.

# Checks and normalises the histories: a list of {tag {param value ...}}.
proc tripsearch::histspecs {spec interp} {
    if {![llength $spec]} {
        return {main {}}
    }
    if {!$interp} {
        error "tripsearch: -histories needs -interp"
    }
    if {[llength $spec] % 2} {
        error "tripsearch: -histories is a list of TAG {PARAM VALUE ...} pairs, not '$spec'"
    }
    set out {}
    foreach {tag params} $spec {
        if {![regexp {^[a-z][a-z0-9_]*$} $tag]} {
            error "tripsearch: history tag '$tag' is not a lower-case name"
        }
        if {[dict exists $out $tag]} {
            error "tripsearch: history '$tag' given twice"
        }
        if {![llength $params] || [llength $params] % 2} {
            error "tripsearch: history '$tag' needs PARAM VALUE pairs, not '$params'"
        }
        foreach {p v} $params {
            if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $p] || [string tolower $p] eq "rcell"} {
                error "tripsearch: history '$tag': '$p' is not a parameter it may set"
            }
            if {[catch {spicenum $v}]} {
                error "tripsearch: history '$tag': $p = '$v' is not a SPICE number"
            }
        }
        dict set out $tag $params
    }
    return $out
}

# One read at trip_r: the decision (trip_one) and the interpolant's distance towards a "1"
# (trip_f).
proc tripsearch::istepblock {indent hist tag rname measure name interp iname ithreshold save tran threshold one} {
    variable sentinel
    set cmp [expr {$one eq "above" ? ">" : "<"}]
    set sign [expr {$one eq "above" ? "" : "-"}]
    set lines [list \
        "alter $rname = \$&trip_r" \
        "save $save" \
        $tran \
        "let $name = $sentinel" \
        "let $iname = $sentinel" \
        $measure \
        {*}$interp \
        "if $name = $sentinel" \
        "  echo \"TRIP_MEAS_FAILED $hist.$tag \$&trip_r\"" \
        "  quit 3" \
        "end" \
        "if $iname = $sentinel" \
        "  echo \"TRIP_MEAS_FAILED $hist.$tag \$&trip_r\"" \
        "  quit 3" \
        "end" \
        "let trip_f = ${sign}($iname - ($ithreshold))" \
        "let trip_tend = time\[length(time)-1\]" \
        "echo \"TRIP_ISTEP $hist $tag \$&trip_r \$&$name \$&trip_f \$&trip_tend \$curplot\"" \
        "if $name $cmp $threshold" \
        "  let trip_one = 1" \
        "else" \
        "  let trip_one = 0" \
        "end"]
    return $indent[join $lines "\n$indent"]
}

proc tripsearch::ideck {header netlist body rname measure name save tran threshold one lo hi steps interp iname ithreshold res histories} {
    set ev [list $measure $name $interp $iname $ithreshold $save $tran $threshold $one]
    set lines [deckhead "false position on log(rcell) with an interpolant" $header $netlist $body $lo]
    foreach v {trip_lo trip_hi trip_r trip_one trip_f trip_fa trip_fb trip_n trip_last trip_xa
               trip_xb trip_w trip_x trip_m trip_tend trip_g trip_havelo trip_havehi trip_k} {
        lappend lines "let $v = 0"
    }
    lappend lines "let trip_d = ln(1 + $res)"
    set first 1
    dict for {hist params} $histories {
        lappend lines "* history $hist"
        foreach {p v} $params {
            lappend lines "alterparam $p = $v"
        }
        if {[llength $params]} {
            lappend lines "reset"
        }
        if {$first} {
            # The first history: the bracket's ends as given.
            lappend lines \
                "let trip_lo = $lo" \
                "let trip_hi = $hi" \
                "let trip_r = trip_lo" \
                [istepblock "" $hist lo $rname {*}$ev] \
                "if trip_one = 0" \
                "  echo \"TRIP_BRACKET lo $hist\"" \
                "  quit 4" \
                "end" \
                "let trip_fa = trip_f" \
                "let trip_r = trip_hi" \
                [istepblock "" $hist hi $rname {*}$ev] \
                "if trip_one = 1" \
                "  echo \"TRIP_BRACKET hi $hist\"" \
                "  quit 4" \
                "end" \
                "let trip_fb = trip_f"
        } else {
            # A later history starts from the one before: ends 0.9 of the resolution apart
            # around its trip, each moved out (4, 16, 64 ... times the ratio, no further than
            # the given bracket) until it reads as an end must; a step that reads the other way
            # becomes the other end. An end of the given bracket that reads the wrong way: the
            # bracket does not hold.
            lappend lines \
                "let trip_g = sqrt(1 + 0.9 * $res)" \
                "let trip_lo = sqrt(trip_lo * trip_hi) / trip_g" \
                "let trip_hi = trip_lo * trip_g * trip_g" \
                "let trip_havelo = 0" \
                "let trip_havehi = 0" \
                "let trip_k = 4" \
                "while trip_havelo + trip_havehi < 2" \
                "  if trip_havelo = 0" \
                "    if trip_lo < $lo" \
                "      let trip_lo = $lo" \
                "    end" \
                "    let trip_r = trip_lo" \
                [istepblock "    " $hist lo $rname {*}$ev] \
                "    if trip_one = 1" \
                "      let trip_havelo = 1" \
                "      let trip_fa = trip_f" \
                "    else" \
                "      if trip_lo <= $lo * (1 + 1e-9)" \
                "        echo \"TRIP_BRACKET lo $hist\"" \
                "        quit 4" \
                "      end" \
                "      let trip_hi = trip_lo" \
                "      let trip_fb = trip_f" \
                "      let trip_havehi = 1" \
                "      let trip_lo = trip_lo / (trip_g ^ (2 * trip_k))" \
                "      let trip_k = trip_k * 4" \
                "    end" \
                "  else" \
                "    if trip_hi > $hi" \
                "      let trip_hi = $hi" \
                "    end" \
                "    let trip_r = trip_hi" \
                [istepblock "    " $hist hi $rname {*}$ev] \
                "    if trip_one = 0" \
                "      let trip_havehi = 1" \
                "      let trip_fb = trip_f" \
                "    else" \
                "      if trip_hi >= $hi * (1 - 1e-9)" \
                "        echo \"TRIP_BRACKET hi $hist\"" \
                "        quit 4" \
                "      end" \
                "      let trip_lo = trip_hi" \
                "      let trip_fa = trip_f" \
                "      let trip_hi = trip_hi * (trip_g ^ (2 * trip_k))" \
                "      let trip_k = trip_k * 4" \
                "    end" \
                "  end" \
                "end"
        }
        set first 0
        lappend lines \
            "let trip_n = 0" \
            "let trip_last = 0" \
            "while trip_hi / trip_lo - 1 > $res" \
            "  if trip_n >= $steps" \
            "    echo \"TRIP_NOCONV $hist\"" \
            "    quit 5" \
            "  end" \
            "  let trip_n = trip_n + 1" \
            "  let trip_xa = ln(trip_lo)" \
            "  let trip_xb = ln(trip_hi)" \
            "  let trip_w = trip_xb - trip_xa" \
            "  let trip_x = (trip_xa + trip_xb) / 2" \
            "  if trip_fa > 0" \
            "    if trip_fb < 0" \
            "      let trip_x = trip_xb - trip_fb * trip_w / (trip_fb - trip_fa)" \
            "    end" \
            "  end" \
            "  let trip_x = trip_x + trip_last * 0.4 * trip_d" \
            "  let trip_m = trip_w / 50" \
            "  if trip_x < trip_xa + trip_m" \
            "    let trip_x = trip_xa + trip_m" \
            "  end" \
            "  if trip_x > trip_xb - trip_m" \
            "    let trip_x = trip_xb - trip_m" \
            "  end" \
            "  let trip_r = exp(trip_x)" \
            [istepblock "  " $hist mid $rname {*}$ev] \
            "  if trip_one = 1" \
            "    let trip_lo = trip_r" \
            "    let trip_fa = trip_f" \
            "    if trip_last = 1" \
            "      let trip_fb = trip_fb / 2" \
            "    end" \
            "    let trip_last = 1" \
            "  else" \
            "    let trip_hi = trip_r" \
            "    let trip_fb = trip_f" \
            "    if trip_last = -1" \
            "      let trip_fa = trip_fa / 2" \
            "    end" \
            "    let trip_last = -1" \
            "  end" \
            "end" \
            "echo \"TRIP_IRESULT $hist \$&trip_lo \$&trip_hi\""
    }
    lappend lines "quit 0" ".endc" ".end"
    return "[join $lines \n]\n"
}

# Reads the interpolating search's log. The bracket of each history is followed step by step:
# its ends are the first two steps, read 1 at lo and 0 at hi; every middle step lies strictly
# inside the bracket and moves the end its read names; the deck's result is that bracket, no
# wider than the resolution. What the false position chose is not replayed: any placement
# inside the bracket gives a true bracket.
proc tripsearch::iparse {log status threshold one lo hi steps tstop ngslog lf res histories} {
    lassign [scanlog $log] marks errs
    foreach m $marks {
        if {[regexp {^TRIP_MEAS_FAILED (\S+) (\S+)} $m -> tag r]} {
            error "tripsearch: a measure failed at the $tag step, R = $r ohm; log $ngslog"
        }
    }
    if {[llength $errs]} {
        error "tripsearch: ngspice error: [join [lrange $errs 0 4] { | }]; log $ngslog"
    }
    set plots {}
    set state {}
    set results {}
    set order [dict keys $histories]
    foreach m $marks {
        if {[regexp {^TRIP_ISTEP (\S+) (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)$} $m -> hist tag r v fv tend plot]} {
            if {![dict exists $histories $hist]} {
                error "tripsearch: step of an unknown history '$hist'; log $ngslog"
            }
            if {[dict exists $results $hist]} {
                error "tripsearch: history $hist has a step after its result; log $ngslog"
            }
            checkstep "$hist $tag" [list resistance $r "decision value" $v "interpolant" $fv \
                "end time" $tend] $r $tend $plot $tstop plots $ngslog
            set read [reads $v $threshold $one]
            puts $lf [format "%-8s %-3s R = %12.6g ohm  decision %12.6g  interpolant %+12.6g  reads %d" \
                $hist $tag $r $v $fv $read]
            # The state of a history: {known lo, known hi, middle steps, first step seen}.
            if {![dict exists $state $hist]} {
                if {$tag ne "lo"} {
                    error "tripsearch: $hist: its first step is not a lo step; log $ngslog"
                }
                if {$hist eq [lindex $order 0] && abs($r - $lo) > 1e-5 * $lo} {
                    error "tripsearch: $hist: lo step ran at R = $r ohm, not $lo ohm; log $ngslog"
                }
                set st [list {} {} 0]
            } else {
                set st [dict get $state $hist]
            }
            lassign $st tlo thi k
            if {$r < $lo * (1 - 1e-9) || $r > $hi * (1 + 1e-9)} {
                error "tripsearch: $hist: a step at R = $r ohm lies outside the bracket $lo .. $hi ohm; log $ngslog"
            }
            switch -- $tag {
                lo - hi {
                    if {$k > 0} {
                        error "tripsearch: $hist: a $tag step after a middle step; log $ngslog"
                    }
                    if {$hist eq [lindex $order 0]} {
                        if {$tag eq "lo" && $read != 1} {
                            error "tripsearch: bracket does not hold: at lo = $r ohm the read is 0 (history $hist, decision $v, threshold $threshold, 1 is $one); log $ngslog"
                        }
                        if {$tag eq "hi" && $read != 0} {
                            error "tripsearch: bracket does not hold: at hi = $r ohm the read is 1 (history $hist, decision $v, threshold $threshold, 1 is $one); log $ngslog"
                        }
                        if {$tag eq "hi" && abs($r - $hi) > 1e-5 * $hi} {
                            error "tripsearch: $hist: hi step ran at R = $r ohm, not $hi ohm; log $ngslog"
                        }
                    }
                }
                mid {
                    if {$tlo eq "" || $thi eq ""} {
                        error "tripsearch: $hist: middle step before the bracket's ends; log $ngslog"
                    }
                    if {!($r > $tlo * (1 + 1e-9) && $r < $thi * (1 - 1e-9))} {
                        error "tripsearch: $hist: a middle step at R = $r ohm lies outside the bracket $tlo .. $thi ohm; log $ngslog"
                    }
                    incr k
                    if {$k > $steps} {
                        error "tripsearch: $hist: more than $steps middle steps; log $ngslog"
                    }
                }
                default { error "tripsearch: unknown step tag in '$m'; log $ngslog" }
            }
            # Every read 1 lies below every read 0: the known ends close in.
            if {$read} {
                if {$thi ne "" && $r >= $thi} {
                    error "tripsearch: $hist: R = $r ohm reads 1 above $thi ohm, which read 0; log $ngslog"
                }
                if {$tlo eq "" || $r > $tlo} { set tlo $r }
            } else {
                if {$tlo ne "" && $r <= $tlo} {
                    error "tripsearch: $hist: R = $r ohm reads 0 below $tlo ohm, which read 1; log $ngslog"
                }
                if {$thi eq "" || $r < $thi} { set thi $r }
            }
            set st [list $tlo $thi $k]
            dict set state $hist $st
        } elseif {[regexp {^TRIP_IRESULT (\S+) (\S+) (\S+)$} $m -> hist rlo rhi]} {
            if {![dict exists $state $hist] || [lindex [dict get $state $hist] 0] eq ""
                    || [lindex [dict get $state $hist] 1] eq ""} {
                error "tripsearch: result of history '$hist' without its steps; log $ngslog"
            }
            if {![finite $rlo] || ![finite $rhi]} {
                error "tripsearch: unparsable result line '$m'; log $ngslog"
            }
            lassign [dict get $state $hist] tlo thi
            if {abs($rlo - $tlo) > 1e-5 * $tlo || abs($rhi - $thi) > 1e-5 * $thi} {
                error "tripsearch: $hist: the deck's bracket $rlo .. $rhi differs from its steps' $tlo .. $thi; log $ngslog"
            }
            if {$thi / $tlo - 1 > $res * (1 + 1e-6)} {
                error "tripsearch: $hist: the bracket $tlo .. $thi ohm is wider than the resolution $res; log $ngslog"
            }
            set r [expr {sqrt($tlo * $thi)}]
            puts $lf [format "%-8s bracket %.6g .. %.6g ohm, trip %.6g ohm, %d middle steps" $hist $tlo $thi $r \
                [lindex [dict get $state $hist] 2]]
            dict set results $hist $r
        } elseif {[regexp {^TRIP_BRACKET (lo|hi) (\S+)$} $m -> side hist]} {
            error "tripsearch: bracket does not hold at $side (history $hist); log $ngslog"
        } elseif {[regexp {^TRIP_NOCONV (\S+)$} $m -> hist]} {
            error "tripsearch: history $hist: no bracket within the resolution after $steps middle steps; log $ngslog"
        } else {
            error "tripsearch: unparsable line from the deck: '$m'; log $ngslog"
        }
    }
    if {$status != 0} {
        error "tripsearch: ngspice exited with status $status; log $ngslog"
    }
    foreach hist $order {
        if {![dict exists $results $hist]} {
            error "tripsearch: no result line for history $hist ([llength $plots] steps ran); log $ngslog"
        }
    }
    if {$order eq {main}} {
        return [dict get $results main]
    }
    return $results
}
