# probecompare: the figures of benches margin and leak as benches/probed.tcl takes them (devices
# Usage, formats and what it refuses: doc/tools.md, section "probecompare".

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

proc fail {msg} {
    puts stderr "probecompare: $msg"
    exit 1
}

proc readfile {path} {
    set f [open $path r]
    set t [read $f]
    close $f
    return $t
}

proc writefile {path text} {
    set f [open $path w]
    puts -nonewline $f $text
    close $f
}

# "name = number" lines, first value of each name.
proc figures {text} {
    set out [dict create]
    foreach line [split $text \n] {
        if {[regexp {^([a-z_][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$} $line -> k v] && ![dict exists $out $k]} {
            dict set out $k $v
        }
    }
    return $out
}

if {[llength $argv] != 2} {
    fail "usage: tclsh tools/probecompare.tcl REV OUTDIR"
}
lassign $argv rev outdir
if {[catch {exec git rev-parse --verify $rev^{commit}} full]} {
    fail "no revision $rev in this repository"
}
file mkdir [file join $outdir old]
set outdir [file normalize $outdir]

set benches {margin leak}
# Runs: bench and signoff sim's --at (none: the corner's own supply and temperature).
set runs {margin {} leak {} leak temp=125}
set corners {tt ss ff sf fs}
# The figures in the table: the ratios and the currents read by @m probes.
set shown {
    margin {ratio_500k ratio_500k_idle i_cell_ua i_ref_n_ua bt_overdrive_v}
    leak {ratio_leak i_col_na i_ref_n_ua}
}

# The old decks and their fixture, as at REV.
foreach f [concat [lmap b $benches {string cat benches/ $b .sp}] benches/column.inc] {
    if {[catch {exec git show $full:$f} text]} {
        fail "git show $rev:$f: $text"
    }
    writefile [file join $outdir old [file tail $f]] "$text\n"
}
# column.inc's own include, beside it, where REV has one.
if {![catch {exec git show $full:benches/column_slice.inc} text]} {
    writefile [file join $outdir old column_slice.inc] "$text\n"
}

set rows {}
set summary {}
set bad {}
foreach {b at} $runs {
    foreach c $corners {
        # The command bench, run by signoff, which empties its folder first: the one run
        # folder below spec/BENCH is this run's.
        set atopt [expr {$at eq "" ? {} : [list --at $at]}]
        set cname [expr {$at eq "" ? $c : "$c $at"}]
        if {[catch {exec signoff sim signoff/otptrim.toml $b --corner $c --samples 0 {*}$atopt 2>@1} msg]} {
            fail "signoff sim $b --corner $c $atopt failed: $msg"
        }
        set simdir [file join $root build signoff otptrim.sim.$b]
        set rundirs [glob -nocomplain -type d [file join $simdir spec $b *]]
        if {[llength $rundirs] != 1} {
            fail "signoff sim $b --corner $c $atopt: [llength $rundirs] run folders in [file join $simdir spec $b]"
        }
        set rundir [lindex $rundirs 0]
        set cmdlog [file join $rundir command.log]
        if {![file isfile $cmdlog]} {
            fail "signoff sim $b --corner $c $atopt left no $cmdlog: $msg"
        }
        set cmdtext [readfile $cmdlog]
        set new [figures $cmdtext]
        if {![regexp -line {^# view: .* is (.*)$} $cmdtext -> view]} {
            fail "$cmdlog names no view"
        }

        # The old deck on the same header and netlist.
        set dir [file join $outdir $b [file tail $rundir]]
        file mkdir $dir
        file copy -force [file join $rundir header.spice] [file join $rundir cells.spice] $dir
        set lines [split [readfile [file join $outdir old $b.sp]] \n]
        set body [string map [list {$ROOT/benches/column.inc} [file join $outdir old column.inc]] \
            [join [lrange $lines 1 end] \n]]
        set deck [file join $dir old_$b.sp]
        writefile $deck "[lindex $lines 0]\n.include \"[file join $dir header.spice]\"\n.include \"[file join $dir cells.spice]\"\n$body"
        set ::env(SPICE_USERINIT_DIR) [file join $simdir spice]
        set here [pwd]
        cd $dir
        set failed [catch {exec ngspice -b $deck >& [file join $dir old_$b.log]} msg]
        cd $here
        set oldlog [readfile [file join $dir old_$b.log]]
        if {$failed || [regexp -line -nocase {^\s*error|failed!|non-existent node} $oldlog]} {
            fail "the old deck of $b at $cname failed; log [file join $dir old_$b.log]"
        }
        set old [figures $oldlog]

        set worst 0.0
        set worstname ""
        foreach k [dict keys $old] {
            if {![dict exists $new $k]} {
                lappend bad "$b $cname: $k printed by the old deck only"
                continue
            }
            set o [dict get $old $k]
            set n [dict get $new $k]
            if {$o == 0 && $n == 0} {
                set d 0.0
            } elseif {$o == 0} {
                set d inf
            } else {
                set d [expr {abs($n / $o - 1) * 100}]
            }
            if {$d eq "inf" || $d > 1} {
                lappend bad "$b $cname: $k old $o new $n"
            }
            if {$d eq "inf" || $d > $worst} {
                set worst $d
                set worstname $k
            }
        }
        foreach k [dict keys $new] {
            if {![dict exists $old $k]} {
                lappend bad "$b $cname: $k printed by the new bench only"
            }
        }
        foreach k [dict get $shown $b] {
            if {![dict exists $old $k] || ![dict exists $new $k]} continue
            set o [dict get $old $k]
            set n [dict get $new $k]
            lappend rows [format "| %s | %s | %s | %s | %s | %+.4f |" $b $cname $k $o $n \
                [expr {$o == 0 ? 0 : ($n / $o - 1) * 100}]]
        }
        lappend summary [format "%s %s: %s; %d figures compared, largest difference %s %% (%s)" \
            $b $cname $view [dict size $old] $worst [expr {$worstname eq "" ? "none" : $worstname}]]
    }
}

set table [list \
    "Old: @m probes of revision [string range $full 0 11] (the deck run by ngspice on signoff's header and netlist);" \
    "new: benches/probed.tcl run by signoff sim --samples 0. Schematic, nominal." \
    "" \
    "| bench | corner | figure | old (@m) | new (found) | difference % |" \
    "|---|---|---|---|---|---|" \
    {*}$rows "" {*}$summary]
set text [join $table \n]
writefile [file join $outdir compare.md] "$text\n"
puts $text
if {[llength $bad]} {
    puts stderr "probecompare: over 1 % or missing:\n  [join $bad "\n  "]"
    exit 1
}
puts "every figure within 1 %"
exit 0
