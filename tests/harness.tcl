# Shared harness of the project's Tcl test drivers (tests/*/run.tcl): the pass/fail tally, a
# runner for a command-line tool that keeps its exit status, stdout and stderr apart, and the
# closing summary line "N passed, N failed".

set passed 0
set failed 0

# Records one case; newlines in the detail are folded so that each case stays on one line.
proc report {ok name detail} {
    global passed failed
    set detail [string map {"\n" " | "} $detail]
    if {$ok} {
        incr passed
        puts "PASS $name: $detail"
    } else {
        incr failed
        puts "FAIL $name: $detail"
    }
}

# Runs `tclsh TOOL ARGS...` from the project's root; returns {status stdout stderr}, with status
# the tool's exit code (-1 when it did not exit normally). stderr goes through WORK/stderr.txt.
proc run_tool {work tool args} {
    set errfile [file join $work stderr.txt]
    set status 0
    if {[catch {exec tclsh $tool {*}$args 2> $errfile} out eopts]} {
        set ec [dict get $eopts -errorcode]
        set status [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : -1}]
        regsub {(^|\n)child process exited abnormally$} $out {} out
    }
    set f [open $errfile r]
    set err [string trim [read $f]]
    close $f
    return [list $status $out $err]
}

proc readtext {path} {
    set f [open $path r]
    set t [read $f]
    close $f
    return $t
}

# A value case and an error case, for the drivers that define near {got want tol}: the script
# runs in the caller's frame.
proc expect_value {name script want tol} {
    if {[catch {uplevel 1 $script} got]} {
        report 0 $name "error: $got"
    } else {
        report [near $got $want $tol] $name "got $got, want $want"
    }
}
proc expect_error {name script pattern} {
    if {[catch {uplevel 1 $script} got]} {
        report [string match $pattern $got] $name "error '$got'"
    } else {
        report 0 $name "no error (returned $got)"
    }
}

# The last line of every driver; the exit status is 1 on any failure.
proc summary {} {
    global passed failed
    puts "$passed passed, $failed failed"
    exit [expr {$failed ? 1 : 0}]
}

# Runs script in the caller's frame with the environment variables of the dict vars set (an
# empty value unsets one), and puts every one back as it was afterwards. Element by element:
# unsetting the whole env array would cut it from the process's environment.
proc with_env {vars script} {
    set saved {}
    dict for {k v} $vars {
        if {[info exists ::env($k)]} {
            dict set saved $k $::env($k)
        }
        if {$v eq ""} {
            unset -nocomplain ::env($k)
        } else {
            set ::env($k) $v
        }
    }
    set code [catch {uplevel 1 $script} result opts]
    dict for {k v} $vars {
        if {[dict exists $saved $k]} {
            set ::env($k) [dict get $saved $k]
        } else {
            unset -nocomplain ::env($k)
        }
    }
    return -options $opts $result
}

