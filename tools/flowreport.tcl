# flowreport: the figures of the sequencer's flow (bench seq_flow) out of its reports.
# Usage, formats and what it refuses: doc/tools.md, section "flowreport".

namespace eval flowreport {

    # {max SLACK min SLACK}: the worst setup and hold slack of one corner's report (ns).
    proc worst_slacks {text} {
        set blocks [regexp -all -inline -indices -line {^Startpoint: } $text]
        if {![llength $blocks]} { error "flowreport: no timing path in the report" }
        set starts {}
        foreach b $blocks { lappend starts [lindex $b 0] }
        lappend starts [string length $text]
        set worst {}
        for {set i 0} {$i < [llength $starts] - 1} {incr i} {
            set block [string range $text [lindex $starts $i] [expr {[lindex $starts [expr {$i + 1}]] - 1}]]
            set kinds [regexp -all -inline -line {^Path Type: (\S+)\s*$} $block]
            if {[llength $kinds] != 2 || [lindex $kinds 1] ni {max min}} {
                error "flowreport: path [expr {$i + 1}] has no single path type max or min"
            }
            set kind [lindex $kinds 1]
            set slacks [regexp -all -inline -line {^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$} $block]
            if {[llength $slacks] != 3} {
                error "flowreport: path [expr {$i + 1}] ($kind) has no single slack line"
            }
            lassign $slacks -> value state
            if {![string is double -strict $value] || [string match -nocase *n* $value]} {
                error "flowreport: path [expr {$i + 1}] has the slack '$value', no number"
            }
            if {($state eq "MET") != ($value >= 0)} {
                error "flowreport: path [expr {$i + 1}] has the slack $value marked $state"
            }
            if {![dict exists $worst $kind] || $value < [dict get $worst $kind]} {
                dict set worst $kind $value
            }
        }
        foreach kind {max min} {
            if {![dict exists $worst $kind]} { error "flowreport: no $kind path in the report" }
        }
        return [dict create max [dict get $worst max] min [dict get $worst min]]
    }

    # The detailed router's final violation count.
    proc route_violations {text} {
        set counts [regexp -all -inline -indices -line {^\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?\s*$} $text]
        if {![llength $counts]} { error "flowreport: the route log has no violation count" }
        set whole [lindex $counts end-1]
        set count [string range $text {*}[lindex $counts end]]
        if {![string is digit -strict $count]} { error "flowreport: the violation count '$count' is no number" }
        set done [regexp -all -inline -indices -line {^\[INFO DRT-0198\] Complete detail routing\.} $text]
        if {![llength $done] || [lindex $done end 0] < [lindex $whole 0]} {
            error "flowreport: the route log does not end its detail routing after its last count"
        }
        return [scan $count %d]
    }

    proc readfile {path} {
        if {![file isfile $path]} { error "flowreport: no file $path" }
        set f [open $path r]
        set text [read $f]
        close $f
        return $text
    }

    # The figures as a list of {name value}.
    proc figures {slow fast route} {
        set out {}
        foreach {corner path} [list slow $slow fast $fast] {
            if {[catch {worst_slacks [readfile $path]} w]} { error "$w ($path)" }
            lappend out [list setup_slack_${corner}_ns [dict get $w max]]
            lappend out [list hold_slack_${corner}_ns [dict get $w min]]
        }
        if {[catch {route_violations [readfile $route]} n]} { error "$n ($route)" }
        lappend out [list route_violations $n]
        return $out
    }

    proc main {argv} {
        if {[llength $argv] != 6} {
            error "usage: tclsh tools/flowreport.tcl -slow SLOW.rpt -fast FAST.rpt -route ROUTE.log"
        }
        foreach {k v} $argv {
            if {$k ni {-slow -fast -route}} { error "flowreport: unknown option $k" }
            set opt($k) $v
        }
        foreach k {-slow -fast -route} {
            if {![info exists opt($k)]} { error "flowreport: $k is needed" }
        }
        foreach pair [figures $opt(-slow) $opt(-fast) $opt(-route)] {
            puts "[lindex $pair 0] = [lindex $pair 1]"
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {flowreport::main $argv} msg]} {
        puts stderr $msg
        exit 1
    }
}
