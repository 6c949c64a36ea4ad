# modelfit: the parameters of the real-number model (rtl/otp_model.sv) from the block
# simulations of bench model, the model's figures against the transistors', and the reader of
# the parameter file. Usage and formats: doc/tools.md, section "modelfit".

package provide modelfit 1.0

namespace eval modelfit {
    variable numre {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    # The model's parameters, in the order the file lists them (rtl/otp_model.sv, pname()).
    variable names {vdd v_bl0 s_bl i_bl r_on r_ref k_n k_v f_bl c_bl c_n1 c_n0 c_v1 c_v0 dv_max_n dv_max_v
        t0_n tau_n t0_v tau_v t_out1 t_out0 t_wl t_ctl r_unset}
}

proc modelfit::finite {x} {
    variable numre
    if {![regexp $numre [string trim $x]]} {
        return 0
    }
    return [expr {abs(double($x)) < 1e300}]
}

proc modelfit::need {what args} {
    foreach x $args {
        if {![finite $x]} {
            error "modelfit: $what: '$x' is not a finite number"
        }
    }
}

# V_BL law from DC operating points: points is a list of {R I V} (cell ohms, clamp current A,
# bit-line volts), at least 3, every current positive. The clamp's source follower, in the EKV
# interpolation from weak to strong inversion (u = sqrt(I / i_bl)):
#   V = v_bl0 - 2 * s_bl * ln(exp(u) - 1)
# linear in v_bl0 and s_bl for a given i_bl: least squares for those two at each i_bl of a
# geometric grid (10 a decade, 1 nA to 1 mA, then refined tenfold around the best), the i_bl
# with the least squared error kept. The path's on-resistance is what the points leave beside
# the cell, from the points of ronmax ohms or less (default 250 kOhm): at the high resistances
# R_on is a small difference of large numbers, and the column's leakage in the clamp's current
# moves it (sf: 2 kOhm from the points up to 10 MOhm, against about 20 kOhm at 200 kOhm):
#   r_on = mean over those points of (V / I - R)
# Returns {v_bl0 s_bl i_bl r_on}.
proc modelfit::vbl_fit {points {ronmax 250e3}} {
    if {[llength $points] < 3} {
        error "modelfit: V_BL fit needs 3 points or more, got [llength $points]"
    }
    set ron 0.0
    set nron 0
    foreach pt $points {
        if {[llength $pt] != 3} {
            error "modelfit: V_BL fit: a point is {R I V}, not '$pt'"
        }
        lassign $pt r i v
        need "V_BL fit point" $r $i $v
        if {$i <= 0 || $r <= 0 || $v <= 0} {
            error "modelfit: V_BL fit: R, I and V must be positive, got R=$r I=$i V=$v"
        }
        if {$r <= $ronmax} {
            set ron [expr {$ron + $v / $i - $r}]
            incr nron
        }
    }
    if {!$nron} {
        error "modelfit: V_BL fit: no point of $ronmax ohms or less for R_on"
    }
    set ron [expr {$ron / $nron}]
    if {$ron <= 0} {
        error "modelfit: V_BL fit: on-resistance $ron ohms is not positive"
    }
    set best {}
    set grid {}
    for {set k -90} {$k <= -30} {incr k} {
        lappend grid [expr {pow(10, $k / 10.0)}]
    }
    foreach pass {1 2} {
        foreach is $grid {
            set fit [vbl_ls $points $is]
            if {$fit ne "" && ($best eq "" || [lindex $fit 2] < [lindex $best 3])} {
                set best [list [lindex $fit 0] [lindex $fit 1] $is [lindex $fit 2]]
            }
        }
        if {$best eq ""} {
            error "modelfit: V_BL fit: no current law fits the points (V_BL must fall as I rises)"
        }
        set grid {}
        set c [lindex $best 2]
        for {set k -10} {$k <= 10} {incr k} {
            lappend grid [expr {$c * pow(10, $k / 100.0)}]
        }
    }
    lassign $best v0 s is
    return [list $v0 $s $is $ron]
}

# Least squares of V = v0 - s * w, w = 2 ln(exp(u) - 1), for one i_bl: {v0 s sse}, or "" when
# s comes out not positive.
proc modelfit::vbl_ls {points is} {
    set n 0
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach pt $points {
        lassign $pt r i v
        set w [lnw $i $is]
        set sx [expr {$sx + $w}]
        set sy [expr {$sy + $v}]
        set sxx [expr {$sxx + $w * $w}]
        set sxy [expr {$sxy + $w * $v}]
        incr n
    }
    set den [expr {$n * $sxx - $sx * $sx}]
    if {abs($den) < 1e-12} {
        return ""
    }
    set slope [expr {($n * $sxy - $sx * $sy) / $den}]
    set v0 [expr {($sy - $slope * $sx) / $n}]
    if {$slope >= 0} {
        return ""
    }
    set sse 0.0
    foreach pt $points {
        lassign $pt r i v
        set e [expr {$v - ($v0 + $slope * [lnw $i $is])}]
        set sse [expr {$sse + $e * $e}]
    }
    return [list $v0 [expr {-$slope}] $sse]
}

# 2 ln(exp(u) - 1), u = sqrt(I / i_bl), in a form that holds for small and large u.
proc modelfit::lnw {i is} {
    set u [expr {sqrt($i / $is)}]
    return [expr {2.0 * ($u + log(1.0 - exp(-$u)))}]
}

# The model's V_BL at current I, and the current through a path of R ohms (V_BL(I) = I * R,
# Newton's method; the same equations as the model's).
proc modelfit::vbl {v0 s is i} {
    return [expr {$v0 - $s * [lnw $i $is]}]
}

proc modelfit::ipath {v0 s is r} {
    set i [expr {0.3 / $r}]
    for {set n 0} {$n < 100} {incr n} {
        set u [expr {sqrt($i / $is)}]
        set g [expr {$i * $r - [vbl $v0 $s $is $i]}]
        set dg [expr {$r + 2.0 * $s / (1.0 - exp(-$u)) / (2.0 * sqrt($i * $is))}]
        set next [expr {$i - $g / $dg}]
        set i [expr {$next <= 0 ? $i / 10.0 : $next}]
    }
    return $i
}

# Reference: the SA's reference currents in the two ranges, irn (rsel 0) and irv (rsel 1). k_v
# is the design's 1 (the verify mirror carries I_ref itself), so I_ref = irv, and
#   r_ref = V_BL(I_ref) / I_ref - r_on,   k_n = irn / I_ref
# Returns {r_ref k_n k_v}.
proc modelfit::ref_fit {v0 s is ron irn irv} {
    need "reference" $v0 $s $is $ron $irn $irv
    if {$irn <= 0 || $irv <= 0} {
        error "modelfit: reference currents must be positive, got $irn and $irv"
    }
    set rref [expr {[vbl $v0 $s $is $irv] / $irv - $ron}]
    if {$rref <= 0} {
        error "modelfit: reference resistance $rref ohms is not positive"
    }
    return [list $rref [expr {$irn / $irv}] 1.0]
}

# Settling of the cell current after the word line rises, from a read of a high resistance:
# the clamp's current at times ta < tb after the word line (seconds), ia and ib, and its DC
# value idc at the same resistance. The model's law,
#   I(t) = idc * (1 - f * exp(-t / tau)),  tau = c_bl * rpath
# through the two points gives tau = (tb - ta) / ln((1 - ia/idc) / (1 - ib/idc)),
# f = (1 - ia/idc) * exp(ta / tau). A current already settled at ta (within 1 %) gives f = 0.
# Returns {f_bl c_bl}.
proc modelfit::settle_fit {ta tb ia ib idc rpath} {
    need "settling" $ta $tb $ia $ib $idc $rpath
    if {!($tb > $ta && $ta > 0 && $idc > 0 && $rpath > 0)} {
        error "modelfit: settling: needs 0 < ta < tb and positive idc and path, got ta=$ta tb=$tb idc=$idc R=$rpath"
    }
    set da [expr {1 - $ia / $idc}]
    set db [expr {1 - $ib / $idc}]
    if {abs($da) < 0.01} {
        return [list 0.0 1e-15]
    }
    if {$da * $db <= 0 || abs($db) >= abs($da)} {
        error "modelfit: settling: the current does not approach its DC value (ia=$ia ib=$ib idc=$idc)"
    }
    set tau [expr {($tb - $ta) / log($da / $db)}]
    set f [expr {$da * exp($ta / $tau)}]
    return [list $f [expr {$tau / $rpath}]]
}

# Charge of the settling current over [a, b] seconds after the word line, in coulombs.
proc modelfit::qcell {idc f cbl rpath a b} {
    set tau [expr {$cbl * $rpath}]
    return [expr {$idc * (($b - $a) - $f * $tau * (exp(-$a / $tau) - exp(-$b / $tau)))}]
}

# Differential capacitance of the latch nodes from a read in the linear part: the charge
# difference the model integrates over the release, q, over the differential dv measured at
# SAE (same sign): C = q / dv.
proc modelfit::cap_fit {q dv} {
    need "capacitance" $q $dv
    if {$dv == 0 || $q / $dv <= 0} {
        error "modelfit: capacitance: charge $q C and differential $dv V have opposite signs or none"
    }
    return [expr {$q / $dv}]
}

# The latch's law t = t0 + tau * ln(vs / |dv|) through two reads: {dv1 t1}, a small
# differential, and {dv2 t2}, a large one (a saturated read), decision times from SAE in
# seconds, vs the decision level (vdd/2). Returns {t0 tau}.
proc modelfit::latch_fit {vs dv1 t1 dv2 t2} {
    need "latch" $vs $dv1 $t1 $dv2 $t2
    set a1 [expr {abs($dv1)}]
    set a2 [expr {abs($dv2)}]
    if {$a1 == 0 || $a2 == 0 || $a1 >= $a2} {
        error "modelfit: latch: needs 0 < |dv1| < |dv2|, got $dv1 and $dv2"
    }
    set tau [expr {($t1 - $t2) / log($a2 / $a1)}]
    if {$tau <= 0} {
        error "modelfit: latch: the larger differential decides later ($t2 s against $t1 s)"
    }
    set t0 [expr {$t2 - $tau * log($vs / $a2)}]
    return [list $t0 $tau]
}

# |model - transistor| / transistor, in percent.
proc modelfit::error_pct {model transistor} {
    need "error" $model $transistor
    if {$transistor == 0} {
        error "modelfit: error: the transistor figure is 0"
    }
    return [expr {abs(double($model) - $transistor) / abs(double($transistor)) * 100.0}]
}

# The worse of two figures: the lower for "low", the higher for "high". Returns {tag value}
# of the pair {tag value tag value}.
proc modelfit::worse {how pairs} {
    if {[llength $pairs] < 2 || [llength $pairs] % 2} {
        error "modelfit: worse: needs {tag value ...}, got '$pairs'"
    }
    if {$how ni {low high}} {
        error "modelfit: worse: 'low' or 'high', not '$how'"
    }
    set best ""
    foreach {tag v} $pairs {
        need "worse" $v
        if {$best eq "" || ($how eq "low" && $v < [lindex $best 1])
                || ($how eq "high" && $v > [lindex $best 1])} {
            set best [list $tag $v]
        }
    }
    return $best
}

# Writes the parameter file: params is a dict holding every name of the model, each a finite
# number; head is a list of comment lines.
proc modelfit::write_params {path params head} {
    variable names
    foreach n $names {
        if {![dict exists $params $n]} {
            error "modelfit: parameter $n missing"
        }
        need "parameter $n" [dict get $params $n]
    }
    foreach n [dict keys $params] {
        if {$n ni $names} {
            error "modelfit: unknown parameter $n"
        }
    }
    set f [open $path w]
    foreach l $head {
        puts $f "# $l"
    }
    foreach n $names {
        puts $f [format "%s = %.6g" $n [dict get $params $n]]
    }
    close $f
}

# Reads a parameter file as the model reads it: '#' comments, "name = value" lines, every name
# once, no other. Returns a dict.
proc modelfit::read_params {path} {
    variable names
    if {![file isfile $path] || ![file readable $path]} {
        error "modelfit: parameter file not found or not readable: $path"
    }
    set f [open $path r]
    set text [read $f]
    close $f
    set out [dict create]
    set n 0
    foreach line [split $text \n] {
        incr n
        regsub {#.*$} $line {} line
        set line [string trim $line]
        if {$line eq ""} continue
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)$} $line -> name value] || ![finite $value]} {
            error "modelfit: $path line $n: not 'name = number': '$line'"
        }
        if {$name ni $names} {
            error "modelfit: $path line $n: unknown parameter '$name'"
        }
        if {[dict exists $out $name]} {
            error "modelfit: $path line $n: parameter '$name' given twice"
        }
        dict set out $name $value
    }
    foreach name $names {
        if {![dict exists $out $name]} {
            error "modelfit: $path: parameter '$name' missing"
        }
    }
    return $out
}

# The "name = value" lines of a log: every name of names at least once (more than once only
# alike, within 1e-5), each a finite number not equal to the sentinel. Returns a dict.
proc modelfit::figures {log names {sentinel -1.5e30}} {
    set seen [dict create]
    foreach line [split $log \n] {
        if {[regexp {^([a-z_][a-z0-9_]*)\s*=\s*(\S+)\s*$} [string trim $line] -> name value]
                && $name in $names} {
            dict lappend seen $name $value
        }
    }
    set out [dict create]
    foreach name $names {
        if {![dict exists $seen $name]} {
            error "modelfit: figure $name not printed"
        }
        # ngspice prints a measure itself (7 digits) and an echo again (6): alike within 1e-5.
        set values [dict get $seen $name]
        set v [lindex $values 0]
        foreach x $values {
            if {![finite $x]} {
                error "modelfit: figure $name is not a finite number: '$x'"
            }
            if {abs($x - $v) > 1e-5 * max(abs($x), abs($v))} {
                error "modelfit: figure $name printed with two values ([join [lsort -unique $values] {, }])"
            }
        }
        if {$v == $sentinel} {
            error "modelfit: figure $name is the failed measure's sentinel"
        }
        dict set out $name $v
    }
    return $out
}
