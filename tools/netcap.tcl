# netcap: each net's wire capacitance in an extracted SPICE netlist, and the difference of
# matched pairs. Usage, formats and what it refuses: doc/tools.md, section "netcap".

package require Tcl 8.6
package provide netcap 1.0
source [file join [file dirname [file normalize [info script]]] devfind.tcl]

namespace eval netcap {
    namespace export value load total between pair
    # SPICE scale suffixes, longest first (meg and mil before m).
    variable scales {meg 1e6 mil 25.4e-6 t 1e12 g 1e9 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
}

# A SPICE number in farads: mantissa, optional exponent, optional scale letter(s), then any unit
# letters (10fF and 10f are both 1e-14; 1e-15F is 1e-30, as SPICE reads it).
proc netcap::value {tok where} {
    variable scales
    if {![regexp -nocase {^([-+]?(?:[0-9]+(?:\.[0-9]*)?|\.[0-9]+)(?:e[-+]?[0-9]+)?)([a-z]*)$} $tok -> num suf]} {
        error "netcap: $where: '$tok' is not a number"
    }
    set suf [string tolower $suf]
    if {$suf eq ""} {
        return [expr {double($num)}]
    }
    foreach {s k} $scales {
        if {[string equal -length [string length $s] $s $suf]} {
            return [expr {double($num) * $k}]
        }
    }
    error "netcap: $where: '$tok' has an unknown scale '$suf'"
}

# Reads the C elements of a netlist. With sub given, those of that .subckt only; otherwise those
# of the file, which must all lie in one subcircuit (or all outside any). Returns a dict: path,
# sub, count, names (lower-case net -> its first spelling), total (net -> F), pair (a\x1fb -> F,
# a before b in lower-case order).
proc netcap::load {path {sub ""}} {
    if {$path eq ""} {
        error "netcap: no netlist file given"
    }
    if {![file isfile $path] || ![file readable $path]} {
        error "netcap: netlist not found or not readable: $path"
    }
    set f [open $path r]
    set text [read $f]
    close $f
    set want [string tolower $sub]
    # logical lines: continuations joined, comment lines and inline comments gone (devfind's reader)
    if {[catch {devfind::logical $text $path} logical]} {
        error [regsub {^devfind:} $logical {netcap:}]
    }
    set lines [concat {*}$logical]
    set open ""
    set seen 0
    set holders {}
    set count 0
    set names [dict create]
    set total [dict create]
    set pairs [dict create]
    foreach {n line} $lines {
        set toks [regexp -all -inline {\S+} $line]
        set key [string tolower [lindex $toks 0]]
        if {$key eq ".subckt"} {
            if {$open ne ""} {
                error "netcap: $path line $n: .subckt inside .subckt $open"
            }
            if {[llength $toks] < 2} {
                error "netcap: $path line $n: .subckt with no name"
            }
            set open [string tolower [lindex $toks 1]]
            if {$open eq $want} {
                set seen 1
            }
            continue
        }
        if {$key eq ".ends"} {
            if {$open eq ""} {
                error "netcap: $path line $n: .ends with no .subckt open"
            }
            set open ""
            continue
        }
        if {[string index $key 0] ne "c"} {
            continue
        }
        if {$want ne "" && $open ne $want} {
            continue
        }
        if {[llength $toks] < 4} {
            error "netcap: $path line $n: capacitor '$line' needs two nets and a value"
        }
        lassign $toks name a b v
        set c [value $v "$path line $n"]
        foreach p [lrange $toks 4 end] {
            if {[regexp -nocase {^m=(.+)$} $p -> m]} {
                set c [expr {$c * [value $m "$path line $n"]}]
            } elseif {![regexp -nocase {^ic=} $p]} {
                error "netcap: $path line $n: capacitor '$line': parameter '$p' is not read (only m= and ic=)"
            }
        }
        incr count
        if {$open ni $holders} {
            lappend holders $open
        }
        set la [string tolower $a]
        set lb [string tolower $b]
        foreach x [list $a $b] lx [list $la $lb] {
            if {![dict exists $names $lx]} {
                dict set names $lx $x
                dict set total $lx 0.0
            }
        }
        # a capacitor with both ends on one net loads nothing
        if {$la eq $lb} {
            continue
        }
        dict set total $la [expr {[dict get $total $la] + $c}]
        dict set total $lb [expr {[dict get $total $lb] + $c}]
        set k [join [lsort [list $la $lb]] \x1f]
        dict set pairs $k [expr {([dict exists $pairs $k] ? [dict get $pairs $k] : 0.0) + $c}]
    }
    if {$open ne ""} {
        error "netcap: $path: .subckt $open has no .ends"
    }
    if {$want ne "" && !$seen} {
        error "netcap: no .subckt $sub in $path"
    }
    if {$count == 0} {
        error "netcap: no capacitor in [expr {$want eq "" ? $path : ".subckt $sub of $path"}] (extracted without capacitance?)"
    }
    if {[llength $holders] > 1} {
        set where [lmap h $holders {expr {$h eq "" ? "the top level" : ".subckt $h"}}]
        error "netcap: $path holds capacitors in [join $where {, }]: name one with -subckt"
    }
    return [dict create path $path sub [lindex $holders 0] count $count names $names total $total pair $pairs]
}

proc netcap::key {nc net} {
    set k [string tolower $net]
    if {![dict exists $nc names $k]} {
        error "netcap: no capacitor on a net $net in [dict get $nc path]"
    }
    return $k
}

# A net's name as the netlist spells it.
proc netcap::name {nc net} {
    return [dict get $nc names [key $nc $net]]
}

# A net's total capacitance, farads: every capacitor with one end on it, coupling included.
proc netcap::total {nc net} {
    return [dict get $nc total [key $nc $net]]
}

# The capacitance between two nets, farads (0 when no capacitor joins them).
proc netcap::between {nc a b} {
    set k [join [lsort [list [key $nc $a] [key $nc $b]]] \x1f]
    return [expr {[dict exists $nc pair $k] ? [dict get $nc pair $k] : 0.0}]
}

# A pair's totals and difference, fF: {ca cb diff pct}, pct the difference in percent of the
# larger total. With a limit {PCT FF}: also the allowed difference (the larger of PCT % of the
# larger total and FF) and "within" or "over".
proc netcap::pair {nc a b {limit {}}} {
    set ca [expr {[total $nc $a] * 1e15}]
    set cb [expr {[total $nc $b] * 1e15}]
    set d [expr {$ca - $cb}]
    set big [expr {max(abs($ca), abs($cb))}]
    set pct [expr {$big > 0 ? 100.0 * $d / $big : 0.0}]
    set out [list $ca $cb $d $pct]
    if {[llength $limit]} {
        lassign $limit lp lf
        set allow [expr {max($lp / 100.0 * $big, $lf)}]
        lappend out $allow [expr {abs($d) <= $allow ? "within" : "over"}]
    }
    return $out
}

# Command line.
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    proc netcap::usage {{why ""}} {
        if {$why ne ""} {
            puts stderr "netcap: $why"
        }
        puts stderr "usage: tclsh tools/netcap.tcl NETLIST \[-subckt NAME\] \[-pair A B\]... \[-to \"NET ...\"\] \[-within PCT FF\] \[NET ...\]"
        exit 2
    }
    if {[llength $argv] < 1} {
        netcap::usage
    }
    set netlist [lindex $argv 0]
    set sub ""
    set pairs {}
    set lines {}
    set limit {}
    set nets {}
    set rest [lrange $argv 1 end]
    while {[llength $rest]} {
        set rest [lassign $rest a]
        switch -- $a {
            -subckt {
                if {![llength $rest]} { netcap::usage "-subckt needs a name" }
                set rest [lassign $rest sub]
            }
            -pair {
                if {[llength $rest] < 2} { netcap::usage "-pair needs two nets" }
                set rest [lassign $rest x y]
                lappend pairs $x $y
            }
            -to {
                if {![llength $rest]} { netcap::usage "-to needs a list of nets" }
                set rest [lassign $rest t]
                lappend lines {*}$t
            }
            -within {
                if {[llength $rest] < 2} { netcap::usage "-within needs a percentage and fF" }
                set rest [lassign $rest lp lf]
                if {![string is double -strict $lp] || ![string is double -strict $lf] || $lp < 0 || $lf < 0} {
                    netcap::usage "-within needs two non-negative numbers, not '$lp $lf'"
                }
                set limit [list $lp $lf]
            }
            default {
                if {[string index $a 0] eq "-"} { netcap::usage "unknown option $a" }
                lappend nets $a
            }
        }
    }
    if {[llength $lines] && ![llength $pairs]} {
        netcap::usage "-to needs at least one -pair"
    }
    if {[llength $limit] && ![llength $pairs]} {
        netcap::usage "-within needs at least one -pair"
    }
    set over 0
    if {[catch {
        set nc [netcap::load $netlist $sub]
        if {![llength $nets] && ![llength $pairs]} {
            set nets [lsort [dict values [dict get $nc names]]]
        }
        # everything is computed before anything is printed: an error prints no figure
        set out {}
        set sum [expr {[tcl::mathop::+ {*}[dict values [dict get $nc pair]]] * 1e15}]
        set s [dict get $nc sub]
        lappend out [format "# netcap: %s, %s, %d capacitors, %.4f fF in all" $netlist \
            [expr {$s eq "" ? "top level" : "subcircuit $s"}] [dict get $nc count] $sum]
        foreach x $nets {
            lappend out [format "net %s %.4f fF" [netcap::name $nc $x] [expr {[netcap::total $nc $x] * 1e15}]]
        }
        foreach {x y} $pairs {
            set r [netcap::pair $nc $x $y $limit]
            lassign $r ca cb d pct allow verdict
            set l [format "pair %s %s %.4f %.4f fF diff %+.4f fF %+.2f %%" \
                [netcap::name $nc $x] [netcap::name $nc $y] $ca $cb $d $pct]
            if {[llength $limit]} {
                append l [format " limit %.4f fF %s" $allow $verdict]
                if {$verdict eq "over"} {
                    incr over
                }
            }
            lappend out $l
            foreach t $lines {
                set cx [expr {[netcap::between $nc $x $t] * 1e15}]
                set cy [expr {[netcap::between $nc $y $t] * 1e15}]
                lappend out [format "  to %s %.4f %.4f fF diff %+.4f fF" [netcap::name $nc $t] $cx $cy [expr {$cx - $cy}]]
            }
        }
    } msg]} {
        puts stderr $msg
        exit 1
    }
    puts [join $out \n]
    if {$over} {
        puts stderr "netcap: $over of [expr {[llength $pairs] / 2}] pairs over the limit"
        exit 3
    }
    exit 0
}
