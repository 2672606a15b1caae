# The linear delay model written beside every delay table (zu/views/linmodel.tcl):
# delay = intrinsic + R * Cload + slope * input_transition, least squares.
# Units as in the Liberty: ns, pF, kOhm (kOhm * fF = ps).
package require tcltest 2
namespace import -force ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. zuloom.tcl]

# The kit's 7x7 grid at tt (ns, pF): the points the characterizer fits over.
set slews {0.01 0.0230506 0.0531329 0.122474 0.282311 0.650743 1.5}
set loads {0.0005 0.0013042 0.0034019 0.0088736 0.0231459 0.0603741 0.157481}

proc synthetic {model slews loads {noise 0}} {
    set pts {}
    expr {srand(20240617)}
    foreach t $slews {
        foreach c $loads {
            set y [zu::lin::eval $model $t $c]
            if {$noise} { set y [expr {$y + $noise * (2.0 * rand() - 1.0)}] }
            lappend pts [list $t $c $y]
        }
    }
    return $pts
}

test linmodel-1 "80 ps + 0.4 * 30 ps + 2 kOhm * 15 fF = 122 ps" -body {
    set m {intrinsic 0.080 R 2.0 slope 0.4}
    format %.6f [zu::lin::eval $m 0.030 0.015]
} -result 0.122000

test linmodel-2 "a fit of points made from known coefficients gives them back, with no error" -body {
    set known {intrinsic 0.1234 R 7.5 slope 0.321}
    set m [zu::lin::fit [synthetic $known $slews $loads]]
    list [format %.9f [dict get $m intrinsic]] [format %.9f [dict get $m R]] [format %.9f [dict get $m slope]] \
        [expr {[dict get $m rms] < 1e-12}] [expr {[dict get $m max] < 1e-12}] [dict get $m n]
} -result {0.123400000 7.500000000 0.321000000 1 1 49}

test linmodel-3 "with +-1 ps of noise (fixed seed) the fit stays within 1 ps / 0.1 kOhm / 0.01 and reports an error of that size" -body {
    set known {intrinsic 0.2 R 4.0 slope 0.15}
    set m [zu::lin::fit [synthetic $known $slews $loads 0.001]]
    list [expr {abs([dict get $m intrinsic] - 0.2) < 0.001}] [expr {abs([dict get $m R] - 4.0) < 0.1}] \
        [expr {abs([dict get $m slope] - 0.15) < 0.01}] \
        [expr {[dict get $m rms] > 0.0002 && [dict get $m rms] < 0.001}] [expr {[dict get $m max] > 0.0005 && [dict get $m max] <= 0.002}]
} -result {1 1 1 1 1}

test linmodel-4 "the fit of a Liberty-style table dict equals the fit of its points" -body {
    set known {intrinsic 0.05 R 3.0 slope 0.5}
    set rows {}
    foreach t $slews {
        set r {}
        foreach c $loads { lappend r [zu::lin::eval $known $t $c] }
        lappend rows $r
    }
    set m [zu::lin::fit_table [dict create index_1 $slews index_2 $loads values $rows]]
    format "%.6f %.6f %.6f" [dict get $m intrinsic] [dict get $m R] [dict get $m slope]
} -result {0.050000 3.000000 0.500000}

test linmodel-5 "too few points are refused" -body {
    zu::lin::fit {{0.01 0.001 0.1} {0.02 0.002 0.2}}
} -returnCodes error -match glob -result {*at least 3*}

test linmodel-6 "points that cannot separate load from slew (one load) are refused" -body {
    zu::lin::fit {{0.01 0.001 0.1} {0.02 0.001 0.2} {0.03 0.001 0.3} {0.04 0.001 0.4}}
} -returnCodes error -match glob -result {*singular*}

test linmodel-7 "the text written into the Liberty names the terms and the fit error" -body {
    zu::lin::text {intrinsic 0.08 R 2.0 slope 0.4 rms 0.0012 max 0.0034 n 49}
} -result {linear model: delay = 0.0800 ns + 2.000 kOhm * Cload + 0.400 * input_transition; fit error rms 1.2 ps, max 3.4 ps over 49 points}

cleanupTests
