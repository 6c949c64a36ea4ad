#!/usr/bin/env tclsh
# pattern: the read benches' patterns, stimuli and read check.
# Usage, formats and what it refuses: doc/tools.md, section "pattern".

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] wrdata.tcl]

namespace eval pattern {
    # The specification's expected reads, in ohms: 1 at or below one1, 0 at or above zero0.
    variable ranges {N {one1 500e3 zero0 1e9 name normal} V {one1 50e3 zero0 200e3 name verify}}
    variable words 16
    variable cols 16
    # Input edges of the stimulus, seconds.
    variable edge 0.2e-9
    # DOUT is sampled this long after VALID's edge, seconds.
    variable sampledelay 0.5e-9
    # A read is 10 clock cycles.
    variable cycles 10
    # The vectors of the waves file, in order.
    variable vectors [list valid dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 \
        dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15]
}

proc pattern::fail {msg} {
    return -code error -errorcode {PATTERN FAIL} $msg
}

proc pattern::readfile {what path} {
    if {$path eq ""} {
        fail "no $what file given"
    }
    if {![file isfile $path] || ![file readable $path]} {
        fail "$what file not found or not readable: $path"
    }
    set f [open $path r]
    set text [read $f]
    close $f
    return $text
}

# A time or a voltage in SPICE notation (10n, 2e-6, 1.8) to a double; an error otherwise.
proc pattern::spicenum {what s} {
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?s?$} \
            $s -> mant suffix]} {
        fail "$what is not a number: '$s'"
    }
    set scale [dict create "" 1.0 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9]
    return [expr {double($mant) * [dict get $scale [string tolower $suffix]]}]
}

# A resistance of a pattern file: its ohms in res (returns 1), or why it is refused (returns 0).
proc pattern::resistance {s resVar} {
    upvar 1 $resVar res
    if {[regexp -nocase {^[0-9.e+-]+m$} $s]} {
        set res "'$s' is refused: SPICE reads M as milli; write meg for 1e6"
        return 0
    }
    if {![regexp -nocase {^((?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(k|meg|g)?$} $s -> mant suffix]} {
        set res "'$s' is not a resistance (a number of ohms with an optional k, meg or g)"
        return 0
    }
    set scale [dict create "" 1.0 k 1e3 meg 1e6 g 1e9]
    set res [expr {double($mant) * [dict get $scale [string tolower $suffix]]}]
    if {$res <= 0 || $res > 1e15} {
        set res "'$s' is not a positive resistance of at most 1e15 ohms"
        return 0
    }
    return 1
}

# The read of resistance r in range N or V: 1, 0, or "" inside the range's window.
proc pattern::readof {r range} {
    variable ranges
    set one1 [dict get $ranges $range one1]
    set zero0 [dict get $ranges $range zero0]
    # A part in 1e9 of slack for a value written as 0.5meg or 2e5.
    if {$r <= $one1 * (1 + 1e-9)} {
        return 1
    }
    if {$r >= $zero0 * (1 - 1e-9)} {
        return 0
    }
    return ""
}

proc pattern::ohms {r} {
    foreach {scale suffix} {1e9 G 1e6 meg 1e3 k} {
        if {$r >= $scale} {
            return "[format %.6g [expr {$r / $scale}]]$suffix"
        }
    }
    return [format %.6g $r]
}

# A pattern file: a list of 16 rows, each a list of 16 resistances in ohms.
proc pattern::readpattern {path} {
    variable ranges
    variable words
    variable cols
    set text [readfile pattern $path]
    set rows {}
    set n 0
    foreach line [split $text \n] {
        incr n
        set data [string trim [lindex [split $line #] 0]]
        if {$data eq ""} {
            continue
        }
        set r [llength $rows]
        if {$r >= $words} {
            fail "$path line $n: a row beyond word [expr {$words - 1}]; a pattern has $words rows"
        }
        set fields [regexp -all -inline {\S+} $data]
        if {[llength $fields] != $cols} {
            fail "$path line $n (word $r): [llength $fields] values; a word has $cols columns"
        }
        set row {}
        for {set c 0} {$c < $cols} {incr c} {
            set s [lindex $fields $c]
            if {![resistance $s v]} {
                fail "$path line $n (word $r, column $c): $v"
            }
            foreach range {N V} {
                if {[readof $v $range] eq ""} {
                    set lo [ohms [dict get $ranges $range one1]]
                    set hi [ohms [dict get $ranges $range zero0]]
                    fail "$path line $n (word $r, column $c): $s lies in the\
                        [dict get $ranges $range name] range's window ($lo < R < $hi) and has no defined read"
                }
            }
            lappend row $v
        }
        lappend rows $row
    }
    if {[llength $rows] != $words} {
        fail "$path: [llength $rows] rows of values up to its last line ($n); a pattern has $words rows"
    }
    return $rows
}

# The word that row r of a pattern reads in a range: bit c is column c.
proc pattern::expected {rows r range} {
    set w 0
    set c 0
    foreach v [lindex $rows $r] {
        set w [expr {$w | ([readof $v $range] << $c)}]
        incr c
    }
    return $w
}

# A schedule file: a list of reads, each {word range line}.
proc pattern::readschedule {path} {
    variable words
    set text [readfile schedule $path]
    set reads {}
    set n 0
    foreach line [split $text \n] {
        incr n
        set data [string trim [lindex [split $line #] 0]]
        if {$data eq ""} {
            continue
        }
        if {![regexp {^([0-9]+)\s+(N|V)$} $data -> w range] || [scan $w %d w] != 1 || $w >= $words} {
            fail "$path line $n: '$data' is not a read 'WORD RANGE' (WORD 0..[expr {$words - 1}], RANGE N or V)"
        }
        lappend reads [list $w $range $n]
    }
    if {![llength $reads]} {
        fail "$path holds no read"
    }
    return $reads
}

# A time in seconds as the stimulus writes it: nanoseconds, up to 1 fs.
proc pattern::ns {t} {
    set s [format %.6f [expr {$t * 1e9}]]
    set s [string trimright [string trimright $s 0] .]
    if {$s eq "-0"} {
        set s 0
    }
    return ${s}n
}

# The three timing options; -vdd too when asked.
proc pattern::options {argv allowed} {
    set got [dict create]
    if {[llength $argv] % 2} {
        usage "options come in pairs: $argv"
    }
    foreach {k v} $argv {
        if {$k ni $allowed} {
            usage "unknown option '$k' (known: [join $allowed {, }])"
        }
        dict set got $k [spicenum "$k" $v]
    }
    return $got
}

proc pattern::need {opts names} {
    foreach k $names {
        if {![dict exists $opts $k]} {
            usage "missing option $k"
        }
    }
}

proc pattern::header {cmdline sources} {
    set lines [list \
        "* Generated by tools/pattern.tcl: do not edit; it is rebuilt from its source." \
        "* Command: $cmdline"]
    foreach s $sources {
        lappend lines "* From: $s"
    }
    return $lines
}

# Writes lines to a file by way of a temporary one, so that an error leaves no output.
proc pattern::writelines {out lines} {
    file mkdir [file dirname $out]
    set tmp $out.tmp
    set f [open $tmp w]
    puts $f [join $lines \n]
    close $f
    file rename -force $tmp $out
}

proc pattern::oxide {patpath out cmdline} {
    variable words
    variable cols
    set rows [readpattern $patpath]
    set lines [header $cmdline [list $patpath]]
    lappend lines "* The bench's oxide resistors: ROX<i> between antifuse node af<i> and ground," \
        "* i = 16*word + column; values in ohms."
    for {set r 0} {$r < $words} {incr r} {
        lappend lines "* word $r"
        for {set c 0} {$c < $cols} {incr c} {
            set i [expr {$cols * $r + $c}]
            lappend lines [format "ROX%d af%d 0 %.12g" $i $i [lindex $rows $r $c]]
        }
    }
    writelines $out $lines
}

# The cell file of the real-number model (otp_model's load_cells) and of the sequencer bench's
# scoreboard: '#' comment lines, then 256 resistances in ohms, one a line, line i (from 0) the
# cell of word i / 16, column i % 16.
proc pattern::cells {patpath out cmdline} {
    variable words
    variable cols
    set rows [readpattern $patpath]
    set lines {}
    foreach l [header $cmdline [list $patpath]] {
        lappend lines "#[string range $l 1 end]"
    }
    lappend lines "# $words words x $cols columns, ohms; value i (from 0) is word i / $cols, column i % $cols."
    for {set r 0} {$r < $words} {incr r} {
        for {set c 0} {$c < $cols} {incr c} {
            lappend lines [format %.12g [lindex $rows $r $c]]
        }
    }
    writelines $out $lines
}

# A random pattern, fixed by its seed: each cell takes one of the three bands that lie outside
# both read windows (at or below 50k: reads 1 in both ranges; 200k to 500k: 1 in normal, 0 in
# verify; 1G and up: 0 in both), with equal odds, then a value log-uniform in the band, or one
# of the band's edges (the specification's thresholds) one time in four.
variable pattern::bands {{2e3 50e3} {200e3 500e3} {1e9 10e9}}

proc pattern::random {seed out cmdline} {
    variable bands
    variable words
    variable cols
    if {![regexp {^[0-9]{1,9}$} $seed]} {
        fail "the seed must be a whole number of at most 9 digits, not '$seed'"
    }
    expr {srand([scan $seed %d])}
    set lines {}
    foreach l [header $cmdline {}] {
        lappend lines "#[string range $l 1 end]"
    }
    lappend lines "# A random pattern, seed $seed: every value outside both read windows" \
        "# (<= 50k, 200k..500k, >= 1G); format as in tests/cases/checker.pat." \
        "#"
    for {set r 0} {$r < $words} {incr r} {
        set row {}
        for {set c 0} {$c < $cols} {incr c} {
            lassign [lindex $bands [expr {int(rand() * 3)}]] lo hi
            if {rand() < 0.25} {
                set v [expr {rand() < 0.5 ? $lo : $hi}]
                # 2k is no threshold: the band's low edge of programmed cells.
                if {$v == 2e3} {
                    set v $hi
                }
            } else {
                set v [expr {$lo * pow($hi / $lo, rand())}]
            }
            lappend row [format %10s [ohms $v]]
        }
        lappend lines "[join $row { }]   # word $r"
    }
    writelines $out $lines
}

# A PWL source for a 0 / {vdd} signal that starts low, from its edges {time level} (level 0
# or 1) in time order; each edge is centred on its time, except one at time 0, which starts
# there. The last level holds to tstop.
proc pattern::pwl {name node edges tstop} {
    variable edge
    set lv [list 0 "{vdd}"]
    set pts [list [list 0 0]]
    set level 0
    set last 0.0
    foreach e $edges {
        lassign $e t to
        if {$t == 0 && [llength $pts] == 1} {
            # An edge at time 0 starts from the first point.
            set t0 0.0
        } else {
            set t0 [expr {$t - $edge / 2.0}]
            if {$t0 <= $last} {
                fail "internal: edges of $name overlap at [ns $t]"
            }
            lappend pts [list [ns $t0] [lindex $lv $level]]
        }
        set last [expr {$t0 + $edge}]
        lappend pts [list [ns $last] [lindex $lv $to]]
        set level $to
    }
    if {$tstop <= $last} {
        fail "internal: $name has an edge after tstop [ns $tstop]"
    }
    lappend pts [list [ns $tstop] [lindex $lv $level]]
    set lines [list "$name $node 0 PWL("]
    for {set i 0} {$i < [llength $pts]} {incr i 4} {
        set chunk {}
        foreach p [lrange $pts $i [expr {$i + 3}]] {
            lappend chunk [join $p " "]
        }
        lappend lines "+ [join $chunk {   }]"
    }
    lappend lines "+ )"
    return $lines
}

proc pattern::stim {schedpath out tfirst tck trd0 cmdline} {
    variable cycles
    variable edge
    set reads [readschedule $schedpath]
    if {$tck <= 2 * $edge} {
        fail "-tck [ns $tck] is too short for 0.2 ns edges: RD's pulse of tck is two edges and a level"
    }
    if {$trd0 < 0} {
        fail "-trd0 [ns $trd0] is negative"
    }
    set e00 $tfirst
    if {$trd0 + $edge > $e00 - $tck / 2.0 + 1e-15} {
        fail "-trd0 [ns $trd0]: RD must be up (0.2 ns edge) by E0_0 - tck/2 = [ns [expr {$e00 - $tck / 2.0}]], as for every later read"
    }
    set period [expr {$cycles * $tck}]
    set n [llength $reads]
    set tstop [expr {$tfirst + ($n - 1) * $period + $period}]

    # A[3:0] and VERIFY: read k's values from E0_k - tck/2.
    foreach sig {a0 a1 a2 a3 verify} {
        set ed($sig) {}
        set lvl($sig) 0
    }
    set k 0
    set comments {}
    foreach rd $reads {
        lassign $rd w range
        set e0 [expr {$tfirst + $k * $period}]
        set t [expr {$e0 - $tck / 2.0}]
        set want [dict create a0 [expr {$w & 1}] a1 [expr {($w >> 1) & 1}] a2 [expr {($w >> 2) & 1}] \
            a3 [expr {($w >> 3) & 1}] verify [expr {$range eq "V"}]]
        dict for {sig v} $want {
            if {$v != $lvl($sig)} {
                lappend ed($sig) [list $t $v]
                set lvl($sig) $v
            }
        }
        lappend comments [format "* read %d: word %d range %s, E0 = %s" $k $w $range [ns $e0]]
        incr k
    }
    # RD: from trd0 to E0_0 + tck/2, then tck around each later E0.
    set ed(rd) [list [list $trd0 1] [list [expr {$e00 + $tck / 2.0}] 0]]
    for {set k 1} {$k < $n} {incr k} {
        set e0 [expr {$tfirst + $k * $period}]
        lappend ed(rd) [list [expr {$e0 - $tck / 2.0}] 1] [list [expr {$e0 + $tck / 2.0}] 0]
    }

    set lines [header $cmdline [list $schedpath]]
    lappend lines \
        "* The sequencer's inputs for [llength $reads] reads: tfirst [ns $tfirst], tck [ns $tck], RD from [ns $trd0]." \
        "* Levels 0 and {vdd} (the bench's .param), 0.2 ns edges centred on the times below." \
        "* Read k samples at E0_k = tfirst + 10*k*tck; A and VERIFY change at E0_k - tck/2." \
        [format "* tstop %.12g" $tstop]
    lappend lines {*}$comments
    foreach {name node sig} {VRD rd_s rd VA0 a0_s a0 VA1 a1_s a1 VA2 a2_s a2 VA3 a3_s a3 VVERIFY verify_s verify} {
        lappend lines {*}[pwl $name $node $ed($sig) $tstop]
    }
    writelines $out $lines
}

# Reads the waves line by line (tools/wrdata.tcl); finds VALID's rising edges after E0_0 and
# samples DOUT after each. Returns {edges samples}: edges a dict read -> time; samples a dict
# read -> 16 volts.
proc pattern::scanwaves {path tfirst tck vdd nreads} {
    variable cycles
    variable sampledelay
    variable vectors
    set period [expr {$cycles * $tck}]
    set tend [expr {$tfirst + $nreads * $period}]
    set th [expr {$vdd / 2.0}]
    set prev {}
    set pending {}
    set edges [dict create]
    set samples [dict create]
    set w [wrdata::openwaves $path $vectors]
    try {
        # vals: {t valid dout0 .. dout15}
        while {[wrdata::nextrow $w vals]} {
            set n [wrdata::lineno $w]
            set t [lindex $vals 0]
            set v [lindex $vals 1]
            if {[llength $prev]} {
                lassign $prev tp vp
                if {$vp < $th && $v >= $th} {
                    set te [expr {$t > $tp ? $tp + ($th - $vp) * ($t - $tp) / ($v - $vp) : $t}]
                    if {$te > $tfirst} {
                        set k [expr {int(ceil(($te - $tfirst) / $period)) - 1}]
                        if {$k < 0} {
                            set k 0
                        }
                        if {$k >= $nreads} {
                            fail "$path line $n: an extra VALID rising edge at [ns $te], after the last read's window (ends [ns $tend])"
                        }
                        if {[dict exists $edges $k]} {
                            fail "$path line $n: read $k has two VALID rising edges, at [ns [dict get $edges $k]] and [ns $te]; one a read"
                        }
                        dict set edges $k $te
                        lappend pending [list $k [expr {$te + $sampledelay}]]
                    }
                }
                # Samples due by this point, linear between the previous point and this one.
                set still {}
                foreach p $pending {
                    lassign $p k ts
                    if {$ts > $t} {
                        lappend still $p
                        continue
                    }
                    set a [expr {$t > $tp ? ($ts - $tp) / ($t - $tp) : 1.0}]
                    set pl [lindex $prev 2]
                    set volts {}
                    for {set c 0} {$c < 16} {incr c} {
                        set i [expr {2 + $c}]
                        set y0 [lindex $pl $i]
                        set y1 [lindex $vals $i]
                        lappend volts [expr {$y0 + $a * ($y1 - $y0)}]
                    }
                    dict set samples $k $volts
                }
                set pending $still
            } elseif {$t > $tfirst} {
                fail "$path line $n: the waves start at [ns $t], after the first read's edge E0_0 = [ns $tfirst]"
            }
            set prev [list $t $v $vals]
        }
        set n [wrdata::lineno $w]
    } finally {
        wrdata::closewaves $w
    }
    set tlast [lindex $prev 0]
    if {$tlast < $tend - 1e-12} {
        fail "$path: the waves stop at [ns $tlast], before the last read's window ends at [ns $tend] (line $n is the last)"
    }
    foreach p $pending {
        lassign $p k ts
        fail "$path: the waves stop at [ns $tlast], before read $k's DOUT sample at [ns $ts]"
    }
    return [list $edges $samples]
}

proc pattern::check {patpath schedpath wavespath tfirst tck vdd} {
    variable cycles
    if {$vdd <= 0} {
        fail "-vdd must be positive, not $vdd"
    }
    if {$tck <= 0 || $tfirst <= 0} {
        fail "-tfirst and -tck must be positive"
    }
    set rows [readpattern $patpath]
    set reads [readschedule $schedpath]
    set nreads [llength $reads]
    lassign [scanwaves $wavespath $tfirst $tck $vdd $nreads] edges samples
    set period [expr {$cycles * $tck}]
    set missing {}
    for {set k 0} {$k < $nreads} {incr k} {
        if {![dict exists $edges $k]} {
            lappend missing $k
        }
    }
    if {[llength $missing]} {
        set k [lindex $missing 0]
        lassign [lindex $reads $k] w range line
        set e0 [expr {$tfirst + $k * $period}]
        set more [expr {[llength $missing] > 1 ? " ([llength $missing] reads gave none: [join $missing {, }])" : ""}]
        fail "$wavespath: read $k gave no VALID (word $w range $range, $schedpath line $line): no rising edge through vdd/2 in ([ns $e0], [ns [expr {$e0 + $period}]]]$more"
    }
    set out {}
    set errors 0
    set lo [expr {0.3 * $vdd}]
    set hi [expr {0.7 * $vdd}]
    set th [expr {0.5 * $vdd}]
    for {set k 0} {$k < $nreads} {incr k} {
        lassign [lindex $reads $k] w range
        set exp [expected $rows $w $range]
        set got 0
        set undecided 0
        set c 0
        foreach y [dict get $samples $k] {
            if {$y > $th} {
                set got [expr {$got | (1 << $c)}]
            }
            if {$y > $lo && $y < $hi} {
                set undecided [expr {$undecided | (1 << $c)}]
            }
            incr c
        }
        set wrong [expr {($got ^ $exp) | $undecided}]
        set nwrong 0
        for {set c 0} {$c < 16} {incr c} {
            incr nwrong [expr {($wrong >> $c) & 1}]
        }
        incr errors $nwrong
        set verdict [expr {$nwrong ? "ERR($nwrong bits)" : "ok"}]
        if {$undecided} {
            append verdict [format " undecided 0x%04X" $undecided]
        }
        lappend out [format "# read %d word %d range %s read 0x%04X expected 0x%04X %s" \
            $k $w $range $got $exp $verdict]
    }
    lappend out "errors = $errors" "reads = $nreads"
    puts [join $out \n]
}

proc pattern::usage {{why ""}} {
    set text "usage:
  tclsh tools/pattern.tcl oxide PATTERN OUT
  tclsh tools/pattern.tcl cells PATTERN OUT
  tclsh tools/pattern.tcl random SEED OUT
  tclsh tools/pattern.tcl stim SCHEDULE OUT -tfirst T -tck T \[-trd0 T\]
  tclsh tools/pattern.tcl check PATTERN SCHEDULE WAVES -tfirst T -tck T -vdd V"
    if {$why ne ""} {
        set text "pattern: $why\n$text"
    }
    return -code error -errorcode {PATTERN USAGE} $text
}

proc pattern::main {argv} {
    set cmdline [join [concat tclsh [list [info script]] $argv]]
    set sub [lindex $argv 0]
    set rest [lrange $argv 1 end]
    switch -- $sub {
        oxide {
            if {[llength $rest] != 2} {
                usage "oxide takes PATTERN OUT"
            }
            oxide {*}$rest $cmdline
        }
        cells {
            if {[llength $rest] != 2} {
                usage "cells takes PATTERN OUT"
            }
            cells {*}$rest $cmdline
        }
        random {
            if {[llength $rest] != 2} {
                usage "random takes SEED OUT"
            }
            random {*}$rest $cmdline
        }
        stim {
            if {[llength $rest] < 2} {
                usage "stim takes SCHEDULE OUT and options"
            }
            set o [options [lrange $rest 2 end] {-tfirst -tck -trd0}]
            need $o {-tfirst -tck}
            if {![dict exists $o -trd0]} {
                dict set o -trd0 0.0
            }
            if {[dict get $o -tck] <= 0 || [dict get $o -tfirst] <= 0} {
                fail "-tfirst and -tck must be positive"
            }
            stim [lindex $rest 0] [lindex $rest 1] [dict get $o -tfirst] [dict get $o -tck] \
                [dict get $o -trd0] $cmdline
        }
        check {
            if {[llength $rest] < 3} {
                usage "check takes PATTERN SCHEDULE WAVES and options"
            }
            set o [options [lrange $rest 3 end] {-tfirst -tck -vdd}]
            need $o {-tfirst -tck -vdd}
            check {*}[lrange $rest 0 2] [dict get $o -tfirst] [dict get $o -tck] [dict get $o -vdd]
        }
        default {
            usage [expr {$sub eq "" ? "" : "unknown subcommand '$sub'"}]
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {pattern::main $argv} msg eopts]} {
        set ec [dict get $eopts -errorcode]
        if {[lindex $ec 0] eq "PATTERN" && [lindex $ec 1] eq "USAGE"} {
            puts stderr $msg
            exit 2
        }
        if {[lindex $ec 0] in {PATTERN WRDATA}} {
            puts stderr "pattern: $msg"
        } else {
            puts stderr "pattern: internal error: $msg"
        }
        exit 1
    }
    exit 0
}
