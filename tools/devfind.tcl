# devfind: a device or a net of a subcircuit, found by its terminal nets, named for a probe.
# Usage, formats and what it refuses: doc/tools.md, section "devfind".

package require Tcl 8.6
package provide devfind 1.0

namespace eval devfind {
    namespace export load form device net
    # Deepest hierarchy walked; a deeper one is taken for a subcircuit that contains itself.
    variable maxdepth 32
}

proc devfind::readfile {path} {
    if {$path eq ""} {
        error "devfind: no netlist file given"
    }
    if {![file isfile $path] || ![file readable $path]} {
        error "devfind: netlist not found or not readable: $path"
    }
    set f [open $path r]
    set text [read $f]
    close $f
    return $text
}

# The logical lines of a SPICE text: {lineno text} pairs, continuations joined, comments gone.
proc devfind::logical {text path} {
    set out {}
    set cur ""
    set curno 0
    set n 0
    foreach line [split [string map {"\r" ""} $text] \n] {
        incr n
        # Inline comments: $ or ; after a blank (a blank line or a comment line is skipped
        # below, without ending a continued line).
        regsub {[ \t][$;].*$} $line "" line
        set t [string trim $line]
        if {$t eq "" || [string index $t 0] eq "*"} {
            continue
        }
        if {[string index $t 0] eq "+"} {
            if {$cur eq ""} {
                error "devfind: $path line $n: a continuation line (+) with no line to continue"
            }
            append cur " " [string range $t 1 end]
            continue
        }
        if {$cur ne ""} {
            lappend out [list $curno $cur]
        }
        set cur $t
        set curno $n
    }
    if {$cur ne ""} {
        lappend out [list $curno $cur]
    }
    return $out
}

# The names of a line before its parameters: tokens up to the first one that holds = or {,
# starts a quoted value, or is params:. "w = 1" (blanks around =) drops w too.
proc devfind::names {line} {
    set toks [regexp -all -inline {\S+} $line]
    set out {}
    foreach t $toks {
        if {[string first = $t] >= 0} {
            if {[string index $t 0] eq "=" && [llength $out]} {
                set out [lrange $out 0 end-1]
            }
            break
        }
        if {[string match -nocase params:* $t] || [string index $t 0] in {' \{ \"}} {
            break
        }
        lappend out [string tolower $t]
    }
    return $out
}

# Reads a netlist: a dict with path and subckts (name -> {ports {...} inst {{name nets sub lineno} ...}}).
proc devfind::load {path} {
    set text [readfile $path]
    set subs [dict create]
    set open ""
    foreach pair [logical $text $path] {
        lassign $pair n line
        set nm [names $line]
        set key [lindex $nm 0]
        if {$key eq ".subckt"} {
            if {$open ne ""} {
                error "devfind: $path line $n: .subckt inside .subckt $open (nested subcircuits are not read)"
            }
            if {[llength $nm] < 2} {
                error "devfind: $path line $n: .subckt with no name"
            }
            set open [lindex $nm 1]
            if {[dict exists $subs $open]} {
                # A second definition: ngspice takes the first. Read into a spare entry and
                # compared at .ends: an equal copy is dropped, a different one is an error.
                set twin $open
                set open " $open"
            }
            dict set subs $open [dict create ports [lrange $nm 2 end] inst {} other {} line $n]
            continue
        }
        if {$key eq ".ends"} {
            if {$open eq ""} {
                error "devfind: $path line $n: .ends with no .subckt open"
            }
            if {[string index $open 0] eq " "} {
                set a [dict get $subs $twin]
                set b [dict get $subs $open]
                if {[dict get $a ports] ne [dict get $b ports]
                        || [lmap i [dict get $a inst] {lrange $i 0 2}] ne [lmap i [dict get $b inst] {lrange $i 0 2}]} {
                    error "devfind: $path line [dict get $b line]: .subckt $twin defined again, unlike its definition at line [dict get $a line] (ngspice takes the first)"
                }
                dict unset subs $open
            }
            set open ""
            continue
        }
        if {[string index $key 0] eq "." || $open eq ""} {
            # Other control lines, and elements outside any subcircuit, take no part.
            continue
        }
        # Nets of other elements, for net names only: two-terminal elements, M, Q, J, E, G.
        set kind [string index $key 0]
        set counts {r 2 c 2 l 2 v 2 i 2 b 2 d 2 m 4 q 3 j 3 e 4 g 4}
        if {[dict exists $counts $kind]} {
            set nn [dict get $counts $kind]
            if {[llength $nm] < $nn + 1} {
                error "devfind: $path line $n: element '$line' has fewer than $nn nets"
            }
            set def [dict get $subs $open]
            dict lappend def other {*}[lrange $nm 1 $nn]
            dict set subs $open $def
            continue
        }
        if {[string index $key 0] eq "x"} {
            if {[llength $nm] < 3} {
                error "devfind: $path line $n: instance '$line' has no nets or no subcircuit name"
            }
            set def [dict get $subs $open]
            dict lappend def inst [list [lindex $nm 0] [lrange $nm 1 end-1] [lindex $nm end] $n]
            dict set subs $open $def
        }
    }
    if {$open ne ""} {
        error "devfind: $path: .subckt $open has no .ends"
    }
    return [dict create path $path subckts $subs]
}

proc devfind::checktop {nl top} {
    set top [string tolower $top]
    if {![dict exists $nl subckts $top]} {
        error "devfind: no .subckt $top in [dict get $nl path]"
    }
    return $top
}

# The leaf devices below top: {path model nets} each, nets named from top: "sn", and "xcl" \x1f "x"
# for an inner net of XCL (a separator that no SPICE name holds, so that a flat netlist's own
# "xcl/x" stays a name of its own).
# Collects every net met in nets (canonical name -> 1).
proc devfind::walk {nl sub map prefix pathprefix depth leavesVar netsVar} {
    variable maxdepth
    upvar 1 $leavesVar leaves $netsVar nets
    if {$depth > $maxdepth} {
        error "devfind: [dict get $nl path]: hierarchy deeper than $maxdepth levels at $pathprefix (a subcircuit that contains itself?)"
    }
    set def [dict get $nl subckts $sub]
    foreach x [dict get $def other] {
        if {[dict exists $map $x]} {
            dict set nets [dict get $map $x] 1
        } elseif {$x ni {0 gnd}} {
            dict set nets $prefix$x 1
        }
    }
    foreach inst [dict get $def inst] {
        lassign $inst name inets isub n
        set mapped {}
        foreach x $inets {
            if {[dict exists $map $x]} {
                set m [dict get $map $x]
            } elseif {$x in {0 gnd}} {
                set m 0
            } else {
                set m $prefix$x
            }
            lappend mapped $m
            dict set nets $m 1
        }
        if {[dict exists $nl subckts $isub]} {
            set ports [dict get $nl subckts $isub ports]
            if {[llength $ports] != [llength $mapped]} {
                error "devfind: [dict get $nl path] line $n: instance $name of $isub has [llength $mapped] nets, $isub has [llength $ports] ports"
            }
            set cmap [dict create]
            foreach p $ports m $mapped {
                dict set cmap $p $m
            }
            walk $nl $isub $cmap "$prefix$name\x1f" "$pathprefix$name." [expr {$depth + 1}] leaves nets
        } else {
            lappend leaves [list $pathprefix$name $isub $mapped]
        }
    }
}

proc devfind::leaves {nl top netsVar} {
    upvar 1 $netsVar nets
    set top [checktop $nl $top]
    set map [dict create]
    set nets [dict create]
    foreach p [dict get $nl subckts $top ports] {
        dict set map $p $p
        dict set nets $p 1
    }
    set leaves {}
    walk $nl $top $map "" "" 0 leaves nets
    return $leaves
}

# A net name for comparison: lower case, hierarchy separators / and . as _.
proc devfind::norm {name} {
    return [string map {/ _ . _ \x1f _} [string tolower $name]]
}

# hierarchical: top instantiates a subcircuit that the netlist defines; flat: it holds only
# leaf devices, as an extraction does.
proc devfind::form {nl top} {
    set top [checktop $nl $top]
    foreach inst [dict get $nl subckts $top inst] {
        if {[dict exists $nl subckts [lindex $inst 2]]} {
            return hierarchical
        }
    }
    return flat
}

proc devfind::device {nl top args} {
    set opt [dict create -d "" -g "" -s "" -b "" -model ""]
    if {[llength $args] % 2} {
        error "devfind: options come in pairs: $args"
    }
    foreach {k v} $args {
        if {![dict exists $opt $k]} {
            error "devfind: unknown option $k (known: [join [dict keys $opt] {, }])"
        }
        dict set opt $k $v
    }
    foreach k {-d -g -s -model} {
        if {[string trim [dict get $opt $k]] eq ""} {
            error "devfind: a device is described by -d, -g, -s and -model; $k is missing"
        }
    }
    set model [string tolower [dict get $opt -model]]
    set d [norm [dict get $opt -d]]
    set g [norm [dict get $opt -g]]
    set s [norm [dict get $opt -s]]
    set b [norm [dict get $opt -b]]
    set all [leaves $nl $top nets]
    set hits {}
    foreach leaf $all {
        lassign $leaf path lmodel lnets
        if {$lmodel ne $model || [llength $lnets] < 3} continue
        lassign [lmap x $lnets {norm $x}] ld lg ls lb
        if {$lg ne $g} continue
        if {!(($ld eq $d && $ls eq $s) || ($ld eq $s && $ls eq $d))} continue
        if {$b ne "" && $lb ne $b} continue
        lappend hits $path
    }
    set what "$model with drain [dict get $opt -d], gate [dict get $opt -g], source [dict get $opt -s]"
    if {$b ne ""} {
        append what ", bulk [dict get $opt -b]"
    }
    if {[llength $hits] == 0} {
        set near {}
        foreach leaf $all {
            lassign $leaf path lmodel lnets
            if {$lmodel eq $model && [norm [lindex $lnets 1]] eq $g} {
                lappend near "$path ([string map {\x1f /} [join [lrange $lnets 0 3] { }]])"
            }
        }
        set hint [expr {[llength $near] ? "; with that gate: [join [lrange $near 0 5] {, }]" : ""}]
        error "devfind: no $what in $top of [dict get $nl path]$hint"
    }
    if {[llength $hits] > 1} {
        error "devfind: [llength $hits] devices $what in $top of [dict get $nl path]: [join $hits {, }]"
    }
    return [lindex $hits 0]
}

# The probe name of a net below top: xsa.a in the schematic, as ngspice names an inner net of an
# instance; the extraction's own name (xsa_a) in a flat netlist.
proc devfind::net {nl top name} {
    if {[string trim $name] eq ""} {
        error "devfind: no net name given"
    }
    leaves $nl $top nets
    set want [norm $name]
    set hits {}
    foreach n [dict keys $nets] {
        if {[norm $n] eq $want} {
            lappend hits $n
        }
    }
    if {[llength $hits] == 0} {
        error "devfind: no net $name in $top of [dict get $nl path] (a net that leaves an instance through a port takes the name of the level above)"
    }
    if {[llength $hits] > 1} {
        error "devfind: [llength $hits] nets named $name in $top of [dict get $nl path]: [string map {\x1f /} [join $hits {, }]]"
    }
    return [string map {\x1f .} [lindex $hits 0]]
}

# Command line.
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    proc devfind::usage {} {
        puts stderr "usage: tclsh tools/devfind.tcl NETLIST SUBCKT (-d D -g G -s S -model M \[-b B\] | -net NET | -form)"
        exit 2
    }
    if {[llength $argv] < 3} {
        devfind::usage
    }
    lassign $argv netlist top
    set rest [lrange $argv 2 end]
    if {[catch {
        set nl [devfind::load $netlist]
        switch -- [lindex $rest 0] {
            -form {
                if {[llength $rest] != 1} { devfind::usage }
                puts [devfind::form $nl $top]
            }
            -net {
                if {[llength $rest] != 2} { devfind::usage }
                puts [devfind::net $nl $top [lindex $rest 1]]
            }
            default {
                puts [devfind::device $nl $top {*}$rest]
            }
        }
    } msg]} {
        puts stderr $msg
        exit 1
    }
    exit 0
}
