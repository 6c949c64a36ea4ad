# cdlspice: a routed netlist that OpenROAD's write_cdl made as a subcircuit for ngspice.
# Usage, formats and what it refuses: doc/tools.md, section "cdlspice".

namespace eval cdlspice {
    variable supplies {VDD VDDM VSS VSS}

    # A CDL net or port name as an ngspice node.
    proc node {name} {
        variable supplies
        if {[dict exists $supplies $name]} { return [dict get $supplies $name] }
        set name [string map {\\ ""} $name]
        regsub -all {\[([0-9]+)\]} $name {_\1} name
        if {![regexp {^[A-Za-z_][A-Za-z0-9_.]*$} $name]} {
            error "cdlspice: the name '$name' is no plain ngspice node"
        }
        return $name
    }

    # A CDL instance name as an ngspice one: the same rules, and "$" (Yosys' register names)
    # becomes "_".
    proc instance {name} {
        set name [string map {\\ "" $ _} $name]
        regsub -all {\[([0-9]+)\]} $name {_\1} name
        if {![regexp {^[Xx][A-Za-z0-9_.]*$} $name]} {
            error "cdlspice: the instance name '$name' is no plain ngspice name"
        }
        return $name
    }

    # Logical lines (continuations joined), with the comments and blank lines left out.
    proc lines {text} {
        set out {}
        foreach raw [split [string map {"\r" ""} $text] "\n"] {
            set line [string trim $raw]
            if {$line eq "" || [string index $line 0] eq "*"} continue
            if {[string index $line 0] eq "+"} {
                if {![llength $out]} { error "cdlspice: a continuation line opens the file" }
                lset out end "[lindex $out end] [string trim [string range $line 1 end]]"
            } else {
                lappend out $line
            }
        }
        return $out
    }

    # The converted text. ports: the wanted port order, as converted names.
    proc convert {text ports {name ""}} {
        set subckt ""
        set body {}
        set seen {}
        set names {}
        set ended 0
        foreach line [lines $text] {
            set words [regexp -all -inline {\S+} $line]
            set key [string toupper [lindex $words 0]]
            if {$key eq ".SUBCKT"} {
                if {$subckt ne ""} { error "cdlspice: more than one .SUBCKT" }
                if {[llength $words] < 3} { error "cdlspice: a .SUBCKT with no ports" }
                set subckt [lindex $words 1]
                set have {}
                foreach p [lrange $words 2 end] { lappend have [node $p] }
                if {[lsort $have] ne [lsort $ports] || [llength [lsort -unique $have]] != [llength $have]} {
                    error "cdlspice: the CDL's ports {$have} are not the ports wanted {$ports}"
                }
            } elseif {$key eq ".ENDS"} {
                if {$subckt eq ""} { error "cdlspice: .ENDS before .SUBCKT" }
                set ended 1
            } elseif {[string match X* $key]} {
                if {$subckt eq "" || $ended} { error "cdlspice: an instance outside the .SUBCKT: $line" }
                if {[llength $words] < 3} { error "cdlspice: an instance with no nets: $line" }
                set nets {}
                foreach n [lrange $words 1 end-1] {
                    set m [node $n]
                    if {[dict exists $seen $m] && [dict get $seen $m] ne $n} {
                        error "cdlspice: the nets '[dict get $seen $m]' and '$n' both become '$m'"
                    }
                    dict set seen $m $n
                    lappend nets $m
                }
                set iname [instance [lindex $words 0]]
                if {[dict exists $names $iname]} {
                    error "cdlspice: two instances become '$iname'"
                }
                dict set names $iname 1
                lappend body [list $iname $nets [lindex $words end]]
            } elseif {[string index $key 0] ne "."} {
                error "cdlspice: a line that is no kit-cell instance: $line"
            }
        }
        if {$subckt eq "" || !$ended} { error "cdlspice: no complete .SUBCKT" }
        if {![llength $body]} { error "cdlspice: the .SUBCKT has no instances" }
        if {$name eq ""} { set name $subckt }
        set out [list [wrap ".subckt $name [join $ports]"]]
        foreach inst $body {
            lassign $inst iname nets cell
            lappend out [wrap "$iname [join $nets] $cell"]
        }
        lappend out ".ends $name"
        return [join $out "\n"]
    }

    # One instance line, folded at about 100 characters.
    proc wrap {line} {
        set out {}
        set cur ""
        foreach w [split $line " "] {
            if {$cur ne "" && [string length "$cur $w"] > 100} {
                lappend out $cur
                set cur "+ $w"
            } else {
                set cur [expr {$cur eq "" ? $w : "$cur $w"}]
            }
        }
        lappend out $cur
        return [join $out "\n"]
    }

    proc main {argv} {
        if {[llength $argv] < 4 || [llength $argv] % 2} {
            error "usage: tclsh tools/cdlspice.tcl IN.cdl OUT.spice -ports \"P1 P2 ...\" \[-name NAME\]"
        }
        lassign $argv in out
        set opts [dict create -name ""]
        foreach {k v} [lrange $argv 2 end] {
            if {$k ni {-ports -name}} { error "cdlspice: unknown option $k" }
            dict set opts $k $v
        }
        if {![dict exists $opts -ports]} { error "cdlspice: -ports is needed" }
        set f [open $in r]
        set text [read $f]
        close $f
        set spice [convert $text [dict get $opts -ports] [dict get $opts -name]]
        set head "* [file tail $out]: made by tools/cdlspice.tcl from [file tail $in] (OpenROAD write_cdl\n* of the routed design); the kit cells come from the kit's SPICE. Supplies VDDM, VSS."
        set f [open $out w]
        puts $f "$head\n$spice"
        close $f
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {cdlspice::main $argv} msg]} {
        puts stderr $msg
        exit 1
    }
}
