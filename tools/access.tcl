#!/usr/bin/env tclsh
# access: the macro's access times, from the waves of bench access (benches/access.sp).
# Usage, formats and what it refuses: doc/tools.md, section "access".

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] wrdata.tcl]

namespace eval access {
    # The vectors of the waves file, in order: the selected word line, then DOUT0..DOUT15.
    variable vectors [list xcore.wl5 dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 \
        dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15]
    variable cols 16
    # The word line's edge, as a fraction of vdd.
    variable wlfrac 0.5
    # A settled DOUT is within this fraction of vdd of its final level.
    variable band 0.1
}

proc access::fail {msg} {
    return -code error -errorcode {ACCESS FAIL} $msg
}

proc access::usage {{why ""}} {
    set text "usage: tclsh tools/access.tcl WAVES -vdd V -after T -ones \"0 2 4 ...\" -zeros \"1 3 5 ...\""
    if {$why ne ""} {
        set text "access: $why\n$text"
    }
    return -code error -errorcode {ACCESS USAGE} $text
}

# A time or a voltage in SPICE notation (100n, 1e-7, 1.8) to a double; an error otherwise.
proc access::spicenum {what s} {
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?s?$} \
            $s -> mant suffix]} {
        fail "$what is not a number: '$s'"
    }
    set scale [dict create "" 1.0 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9]
    return [expr {double($mant) * [dict get $scale [string tolower $suffix]]}]
}

# A list of columns: decimal 0..15, separated by spaces or commas, none twice, not empty.
proc access::columns {what s} {
    variable cols
    set list {}
    foreach x [split [string map {, " "} $s]] {
        if {$x eq ""} {
            continue
        }
        if {![regexp {^[0-9]+$} $x] || [scan $x %d c] != 1 || $c >= $cols} {
            fail "$what: '$x' is not a column (0..[expr {$cols - 1}])"
        }
        if {$c in $list} {
            fail "$what: column $c is listed twice"
        }
        lappend list $c
    }
    if {![llength $list]} {
        fail "$what lists no column"
    }
    return $list
}

# Seconds to nanoseconds, 7 significant digits: trailing zeros kept in the figures (41.40000),
# left out in messages (41.4).
proc access::ns {t} {
    return [format %#.7g [expr {$t * 1e9}]]
}

proc access::nsmsg {t} {
    return [format %.7g [expr {$t * 1e9}]]
}

# In the band of a column that reads bit (1: v >= hi, 0: v <= lo)?
proc access::inband {bit v lo hi} {
    return [expr {$bit ? $v >= $hi : $v <= $lo}]
}

# Reads the waves once: finds the word line's edge after tafter, then follows each listed column
# from there. read: dict column -> 1 or 0. Returns {twl settle} with settle a dict column -> the
# time of its last entry into its band, in seconds.
proc access::measure {path vdd tafter read} {
    variable vectors
    variable wlfrac
    variable band
    set th [expr {$wlfrac * $vdd}]
    set hi [expr {(1.0 - $band) * $vdd}]
    set lo [expr {$band * $vdd}]
    set twl ""
    set prev {}
    # Per column from the word line's edge on: in (inside its band at the last point), out
    # (outside at least once), entry (time of the last entry, or "").
    set w [wrdata::openwaves $path $vectors]
    try {
        # row: {t wl dout0 .. dout15}
        while {[wrdata::nextrow $w row]} {
            set t [lindex $row 0]
            if {$twl eq ""} {
                if {[llength $prev]} {
                    set tp [lindex $prev 0]
                    set vp [lindex $prev 1]
                    set v [lindex $row 1]
                    if {$vp < $th && $v >= $th} {
                        set a [expr {$t > $tp ? ($th - $vp) / ($v - $vp) : 1.0}]
                        set te [expr {$tp + $a * ($t - $tp)}]
                        if {$te > $tafter} {
                            set twl $te
                            # Each column's level at the edge, linear between the two points;
                            # from there on the column is followed from point to point.
                            dict for {c bit} $read {
                                set y0 [lindex $prev [expr {2 + $c}]]
                                set y1 [lindex $row [expr {2 + $c}]]
                                set y [expr {$y0 + $a * ($y1 - $y0)}]
                                set in [inband $bit $y $lo $hi]
                                set st($c) [dict create in $in out [expr {!$in}] entry "" t $te v $y]
                            }
                        }
                    }
                }
            }
            if {$twl ne "" && $t > $twl} {
                dict for {c bit} $read {
                    set y [lindex $row [expr {2 + $c}]]
                    set in [inband $bit $y $lo $hi]
                    set s $st($c)
                    if {$in && ![dict get $s in]} {
                        # An entry between the last point and this one, linear.
                        set t0 [dict get $s t]
                        set y0 [dict get $s v]
                        set lim [expr {$bit ? $hi : $lo}]
                        set tx [expr {$t > $t0 && $y != $y0 ? $t0 + ($lim - $y0) * ($t - $t0) / ($y - $y0) : $t}]
                        dict set s entry $tx
                    }
                    if {!$in} {
                        dict set s out 1
                    }
                    dict set s in $in
                    dict set s t $t
                    dict set s v $y
                    set st($c) $s
                }
            }
            set prev $row
        }
    } finally {
        wrdata::closewaves $w
    }
    if {$twl eq ""} {
        fail "$path: the word line v([lindex $vectors 0]) never rises through vdd/2 = [format %.4g $th] V after [nsmsg $tafter] ns (the waves end at [nsmsg [lindex $prev 0]] ns)"
    }
    set why {}
    set settle [dict create]
    foreach c [lsort -integer [dict keys $read]] {
        set bit [dict get $read $c]
        set s $st($c)
        set bandtext [expr {$bit ? ">= [format %.4g $hi] V" : "<= [format %.4g $lo] V"}]
        if {![dict get $s in]} {
            lappend why "column $c (reads $bit) ends at [format %.4g [dict get $s v]] V, outside its band ($bandtext)"
        } elseif {![dict get $s out]} {
            lappend why "column $c (reads $bit) never left its band ($bandtext) after the word line's edge at [nsmsg $twl] ns: it did not toggle"
        } else {
            dict set settle $c [dict get $s entry]
        }
    }
    if {[llength $why]} {
        fail "$path: [join $why {; }]"
    }
    return [list $twl $settle]
}

proc access::main {argv} {
    set path [lindex $argv 0]
    if {$path eq "" || [string index $path 0] eq "-"} {
        usage "no WAVES file given"
    }
    set opts [lrange $argv 1 end]
    if {[llength $opts] % 2} {
        usage "options come in pairs: $opts"
    }
    set known {-vdd -after -ones -zeros}
    set o [dict create]
    foreach {k v} $opts {
        if {$k ni $known} {
            usage "unknown option '$k' (known: [join $known {, }])"
        }
        if {[dict exists $o $k]} {
            usage "option $k given twice"
        }
        dict set o $k $v
    }
    foreach k $known {
        if {![dict exists $o $k]} {
            usage "missing option $k"
        }
    }
    # A refused option names the file too, as every failure does.
    try {
        set vdd [spicenum -vdd [dict get $o -vdd]]
        if {$vdd <= 0} {
            fail "-vdd must be positive, not [dict get $o -vdd]"
        }
        set tafter [spicenum -after [dict get $o -after]]
        set ones [columns -ones [dict get $o -ones]]
        set zeros [columns -zeros [dict get $o -zeros]]
        set read [dict create]
        foreach c $ones {
            dict set read $c 1
        }
        foreach c $zeros {
            if {[dict exists $read $c]} {
                fail "column $c is listed in both -ones and -zeros"
            }
            dict set read $c 0
        }
    } trap {ACCESS FAIL} {msg} {
        fail "$path: $msg"
    }

    lassign [measure $path $vdd $tafter $read] twl settle
    set out [list "# word line v([lindex $access::vectors 0]) rises through [format %.4g [expr {$access::wlfrac * $vdd}]] V at [ns $twl] ns"]
    set worst [dict create 1 "" 0 ""]
    foreach c [lsort -integer [dict keys $read]] {
        set bit [dict get $read $c]
        set d [expr {[dict get $settle $c] - $twl}]
        lappend out "# col $c reads $bit settled at [ns $d] ns after WL"
        if {[dict get $worst $bit] eq "" || $d > [dict get $worst $bit]} {
            dict set worst $bit $d
        }
    }
    lappend out "t_access_ns = [ns [dict get $worst 1]]" "t_access0_ns = [ns [dict get $worst 0]]"
    puts [join $out \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {access::main $argv} msg eopts]} {
        set ec [dict get $eopts -errorcode]
        if {[lindex $ec 0] eq "ACCESS" && [lindex $ec 1] eq "USAGE"} {
            puts stderr $msg
            exit 2
        }
        if {[lindex $ec 0] in {ACCESS WRDATA}} {
            puts stderr "access: $msg"
        } else {
            puts stderr "access: internal error: $msg"
        }
        exit 1
    }
    exit 0
}
