# zu/views/linmodel.tcl -- the linear delay model written beside every delay table:
#     delay = intrinsic + R * Cload + slope * input_transition
# fitted by least squares over the table's points, with its fit error.
# Units follow the Liberty: times in ns, capacitance in pF, so R is in kOhm
# (ns/pF = kOhm; equally ps/fF) and slope is dimensionless.
namespace eval zu::lin {}

# Evaluate a model {intrinsic R slope ...} at an input transition and load.
proc zu::lin::eval {model transition load} {
    return [expr {[dict get $model intrinsic] + [dict get $model R] * $load + [dict get $model slope] * $transition}]
}

# Fit {{transition load delay} ...} (at least 3 points spanning both axes).
# Returns {intrinsic R slope rms max n}: rms and max are the residuals.
proc zu::lin::fit {points} {
    set n [llength $points]
    if {$n < 3} { error "zu::lin::fit: $n points; a 3-term model needs at least 3" }
    # normal equations  A^T A x = A^T y  with rows (1, load, transition)
    set M {{0 0 0} {0 0 0} {0 0 0}}
    set b {0 0 0}
    foreach p $points {
        lassign $p t c y
        set row [list 1.0 $c $t]
        for {set i 0} {$i < 3} {incr i} {
            for {set j 0} {$j < 3} {incr j} {
                lset M $i $j [expr {[lindex $M $i $j] + [lindex $row $i] * [lindex $row $j]}]
            }
            lset b $i [expr {[lindex $b $i] + [lindex $row $i] * $y}]
        }
    }
    set x [zu::lin::solve3 $M $b]
    set model [dict create intrinsic [lindex $x 0] R [lindex $x 1] slope [lindex $x 2]]
    set ss 0.0; set mx 0.0
    foreach p $points {
        lassign $p t c y
        set e [expr {[zu::lin::eval $model $t $c] - $y}]
        set ss [expr {$ss + $e * $e}]
        set mx [expr {max($mx, abs($e))}]
    }
    dict set model rms [expr {sqrt($ss / $n)}]
    dict set model max $mx
    dict set model n $n
    return $model
}

# Points of a Liberty-style table dict {index_1 slews index_2 loads values rows}.
proc zu::lin::fit_table {tbl} {
    set pts {}
    foreach t [dict get $tbl index_1] row [dict get $tbl values] {
        foreach c [dict get $tbl index_2] y $row { lappend pts [list $t $c $y] }
    }
    return [zu::lin::fit $pts]
}

# Gaussian elimination with partial pivoting, 3x3.
proc zu::lin::solve3 {M b} {
    # a pivot that elimination has shrunk to rounding noise of its column's
    # original size means dependent columns (e.g. every point at one load)
    set scale {}
    for {set k 0} {$k < 3} {incr k} { lappend scale [expr {abs([lindex $M $k $k])}] }
    for {set k 0} {$k < 3} {incr k} {
        set p $k
        for {set i [expr {$k + 1}]} {$i < 3} {incr i} {
            if {abs([lindex $M $i $k]) > abs([lindex $M $p $k])} { set p $i }
        }
        if {abs([lindex $M $p $k]) <= 1e-9 * [lindex $scale $k]} { error "zu::lin::fit: the points do not determine the model (singular)" }
        if {$p != $k} {
            set tmp [lindex $M $k]; lset M $k [lindex $M $p]; lset M $p $tmp
            set tmp [lindex $b $k]; lset b $k [lindex $b $p]; lset b $p $tmp
        }
        for {set i [expr {$k + 1}]} {$i < 3} {incr i} {
            set f [expr {[lindex $M $i $k] / double([lindex $M $k $k])}]
            for {set j $k} {$j < 3} {incr j} {
                lset M $i $j [expr {[lindex $M $i $j] - $f * [lindex $M $k $j]}]
            }
            lset b $i [expr {[lindex $b $i] - $f * [lindex $b $k]}]
        }
    }
    set x {0 0 0}
    for {set i 2} {$i >= 0} {incr i -1} {
        set s [lindex $b $i]
        for {set j [expr {$i + 1}]} {$j < 3} {incr j} { set s [expr {$s - [lindex $M $i $j] * [lindex $x $j]}] }
        lset x $i [expr {$s / double([lindex $M $i $i])}]
    }
    return $x
}

# One line for the Liberty and the report.
proc zu::lin::text {model} {
    return [format "linear model: delay = %.4f ns + %.3f kOhm * Cload + %.3f * input_transition; fit error rms %.1f ps, max %.1f ps over %d points" \
        [dict get $model intrinsic] [dict get $model R] [dict get $model slope] \
        [expr {[dict get $model rms] * 1000}] [expr {[dict get $model max] * 1000}] [dict get $model n]]
}
