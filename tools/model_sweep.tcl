# model_sweep: the record of the real-number model's access and decision times against the
# cell's resistance (make model-sweep, mk/model.mk). Usage: doc/tools.md, section "model_sweep".
#
#   tclsh tools/model_sweep.tcl DIR CSV RUN
#
# DIR holds what bench model wrote with MODEL_SWEEP_DIR set: model_sweep_CORNER.txt for each of
# the five corners (lines "sweep RANGE R ACCESS_NS DECIDE_NS", nan where DOUT is unknown) and
# points_tt.txt (lines "point RANGE R ACCESS_NS DECIDE_NS", the transistors). CSV gets one row a
# read, "source,corner,range,r_ohm,t_access_ns,t_decide_ns", after comment lines naming RUN
# (the run that made it). Any missing file, garbled line or missing corner is an error: a
# message on stderr, exit 1, and no CSV.

proc fail {msg} {
    puts stderr "model_sweep: $msg"
    exit 1
}

if {[llength $argv] != 3} {
    puts stderr "usage: tclsh tools/model_sweep.tcl DIR CSV RUN"
    exit 2
}
lassign $argv dir csv run
set num {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}

# Rows {source corner range r acc dec} of one file whose lines start with tag; n lines expected.
proc rows {path tag source corner n} {
    global num
    if {![file isfile $path]} {
        fail "$path not found"
    }
    set f [open $path r]
    set text [read $f]
    close $f
    set out {}
    set k 0
    foreach line [split $text \n] {
        incr k
        if {[string trim $line] eq ""} continue
        set w [regexp -all -inline {\S+} $line]
        if {[llength $w] != 5 || [lindex $w 0] ne $tag || [lindex $w 1] ni {normal verify}
                || ![regexp $num [lindex $w 2]] || !([regexp $num [lindex $w 3]] || [lindex $w 3] eq "nan")
                || ![regexp $num [lindex $w 4]]} {
            fail "$path line $k: not '$tag RANGE R ACCESS_NS DECIDE_NS': '$line'"
        }
        lappend out [list $source $corner {*}[lrange $w 1 end]]
    }
    if {[llength $out] != $n} {
        fail "$path: [llength $out] lines, $n expected"
    }
    return $out
}

set all {}
foreach c {tt ss ff sf fs} {
    lappend all {*}[rows [file join $dir model_sweep_$c.txt] sweep model $c 28]
}
lappend all {*}[rows [file join $dir points_tt.txt] point transistors tt 7]

set f [open $csv.new w]
puts $f "# Otptrim: the real-number model's access (word line at 50 % to DOUT settled) and decision"
puts $f "# (SAE at 50 % to the latch nodes' differential at vdd/2) against the cell's resistance,"
puts $f "# each read after one of the other value; the model's parameters from bench model's block"
puts $f "# simulations at each corner (extracted slice), and the transistors' reads at tt."
puts $f "# $run"
puts $f "source,corner,range,r_ohm,t_access_ns,t_decide_ns"
foreach r $all {
    puts $f [join $r ,]
}
close $f
file rename -force $csv.new $csv
puts "model_sweep: [llength $all] rows in $csv"
