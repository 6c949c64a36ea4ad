# modeldeck: the transient measures of bench model (benches/model.tcl) and the run of one deck,
# so that they are tested on decks of plain sources (tests/model/run.tcl). Usage and formats:
# doc/tools.md, section "modeldeck".

package provide modeldeck 1.0
source [file join [file dirname [file normalize [info script]]] tripsearch.tcl]
source [file join [file dirname [file normalize [info script]]] modelfit.tcl]

namespace eval modeldeck {
    variable sentinel -1.5e30
    # Log lines that void a run, beyond tripsearch's.
    variable errpatterns {
        {non-existent node}
        {no such vector}
        {failed!}
        {no convergence}
        {^\s*warning.*ignored}
        {MODEL_MEAS_FAILED}
    }
}

# A guarded measure: the sentinel first, the check after (ngspice keeps a failed measure's old
# value).
proc modeldeck::meas {name spec} {
    variable sentinel
    return "let $name = $sentinel\nmeas tran $name $spec\nif $name = $sentinel\n  echo \"MODEL_MEAS_FAILED $name\"\nend\n"
}

proc modeldeck::echo {names} {
    set out ""
    foreach n $names {
        append out "echo \"$n = \$&$n\"\n"
    }
    return $out
}

# Measures of read k (1 or 2) whose E0 is e (ns), word line wl: its lines' 50 % edges
# (t_wlK, t_preK, t_saeK, t_latK), the latch differential dlat = B - A at SAE's 50 % point (dvK),
# and the decision t_decK: SAE at 50 % to dlat = +vdd/2 (sign +1, a "1") or -vdd/2 (sign -1);
# sign 0: no decision; sign +-2: the decision, or 0 when |dvK| is past vdd/2 at SAE already.
# The control block defines vhalf, mvhalf and dlat first (trancontrol).
proc modeldeck::readmeas {k e wl sign} {
    set out ""
    append out [meas t_wl$k "WHEN v($wl)=\$&vhalf RISE=1 FROM=${e}n"]
    append out [meas t_pre$k "WHEN v(pre_n)=\$&vhalf RISE=1 FROM=${e}n"]
    append out [meas t_sae$k "WHEN v(sae)=\$&vhalf RISE=1 FROM=${e}n"]
    append out [meas t_lat$k "WHEN v(lat)=\$&vhalf RISE=1 FROM=${e}n"]
    append out [meas dv$k "FIND dlat AT=\$&t_sae$k"]
    if {$sign == 0} {
        return $out
    }
    set lvl [expr {$sign > 0 ? "\$&vhalf" : "\$&mvhalf"}]
    if {abs($sign) == 1} {
        append out [meas t_x$k "WHEN dlat=$lvl CROSS=1 FROM=\$&t_sae$k"]
        append out "let t_dec$k = t_x$k - t_sae$k\n"
        return $out
    }
    append out "if abs(dv$k) < vhalf\n[meas t_x$k "WHEN dlat=$lvl CROSS=1 FROM=\$&t_sae$k"]"
    append out "let t_dec$k = t_x$k - t_sae$k\nelse\nlet t_dec$k = 0\nend\n"
    return $out
}

# Time points every 20 ps from 0.2 ns before to 1.6 ns after each edge of edges (ns; bench model:
# SAE and LAT of reads at 20 and 120 ns), forced by the corners of a PWL source on a node of its
# own: the decision and DOUT's edge are measured on them. (On the 1 GOhm/500 kOhm pair at tt
# the decision times come within 0.3 % of a run with a 20 ps step ceiling throughout, at a fifth
# of its cost; a 50 ps ceiling alone was 1 % off, 0.2 ns 7 %.)
proc modeldeck::breakpoints {{edges {50.1 60.1 150.1 160.1}}} {
    set pts {0 0}
    foreach e $edges {
        for {set k -10} {$k <= 80} {incr k} {
            lappend pts [format %.3fn [expr {$e + 0.02 * $k}]] [expr {$k % 2 ? 1e-3 : 0}]
        }
    }
    return "* Time points for the measures (a source on its own node).\nVBRK brk 0 PWL([join $pts { }])\nRBRK brk 0 1k\n"
}

# The deck's tail: the time points at edges (breakpoints), the transient (tmax 0.5 ns), its
# end echoed, vdd from the supply node vddm at 10 ns, the levels and dlat = v(b) - v(a), the
# measures, the echoes.
proc modeldeck::trancontrol {saves meas names tstop a b {edges {50.1 60.1 150.1 160.1}}} {
    return "[breakpoints $edges].control
save $saves
tran 0.1n [expr {$tstop * 1e9}]n 0 0.5n
let model_tend = time\[length(time)-1\]
echo \"MODEL_TEND \$&model_tend\"
meas tran vdd_f FIND v(vddm) AT=10n
let vhalf = vdd_f / 2
let mvhalf = -vdd_f / 2
let v90 = vdd_f * 0.9
let v10 = vdd_f * 0.1
let dlat = v($b) - v($a)
$meas[echo $names].endc
.end
"
}

# Runs deck text as work/tag.cir (log work/tag.ngspice.log) with ngspice (command ngs, run in
# work); returns the figures (dict) named in names, after every check: no error line, exit 0,
# no failed measure, the transient to tstop (when given), every figure once and finite. Any
# doubt is an error whose message names the deck and the log.
proc modeldeck::run {work tag text names {tstop ""} {ngs ngspice}} {
    variable errpatterns
    set deck [file join $work $tag.cir]
    set log [file join $work $tag.ngspice.log]
    set f [open $deck w]
    puts -nonewline $f $text
    close $f
    tripsearch::spiceinit $work
    set status 0
    set here [pwd]
    cd $work
    set failed [catch {exec {*}$ngs -b $deck >& $log} msg eopts]
    cd $here
    if {$failed} {
        set ec [dict get $eopts -errorcode]
        switch -- [lindex $ec 0] {
            CHILDSTATUS { set status [lindex $ec 2] }
            CHILDKILLED { error "$tag: ngspice killed by [lindex $ec 2]; log $log" }
            default     { error "$tag: ngspice could not run: $msg" }
        }
    }
    set f [open $log r]
    set text [read $f]
    close $f
    set errs {}
    foreach line [split $text \n] {
        foreach p [concat $tripsearch::errpatterns $errpatterns] {
            if {[regexp -nocase -- $p $line]} {
                lappend errs [string trim $line]
                break
            }
        }
    }
    if {[llength $errs]} {
        error "$tag: ngspice error or failed measure: [join [lrange $errs 0 4] { | }]; log $log"
    }
    if {$status != 0} {
        error "$tag: ngspice exited with status $status; log $log"
    }
    if {$tstop ne ""} {
        if {![regexp {MODEL_TEND (\S+)} $text -> tend] || ![modelfit::finite $tend]
                || $tend < $tstop * (1 - 1e-6)} {
            error "$tag: the transient stopped short of $tstop s; log $log"
        }
    }
    if {[catch {modelfit::figures $text $names} figs]} {
        error "$tag: $figs; log $log"
    }
    return $figs
}
