# The characterizer's bisection (zu::char::bisect) on tests that need no
# simulator: each cell passes at and beyond a threshold of its own.  A
# hint changes only which steps run: every answer equals the one without a
# hint, the one the fixed schedule of bisect_steps halvings gives, whether
# the hint is right, off by more than the window on either side (the
# window widens), missing for one cell, or at the bracket's ends; the
# bracket's ends are still refused when the easy end fails or the hard end
# passes; a good hint runs fewer tests.  The table hints (zu::char::grid_hint)
# and the cost accounting (zu::char::charge, cost_add, cost_lines) on
# known inputs.
package require tcltest 2
namespace import -force ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. zuloom.tcl]

# A test of thresholds th (one a cell): a cell passes at v when v is on the
# passing side of its threshold (sgn 1: v >= th; -1: v <= th).  Counts its
# calls in ::ub_calls.
proc ub_test {th sgn vals} {
    incr ::ub_calls
    return [lmap v $vals t $th { expr {$sgn * ($v - $t) >= 0} }]
}
set ub_duts [list [dict create cell a] [dict create cell b]]
proc ub_run {th pass fail {hint {}}} {
    set ::ub_calls 0
    set sgn [expr {$pass > $fail ? 1 : -1}]
    set r [zu::char::bisect $::ub_duts [list ub_test $th $sgn] $pass $fail "test" $hint]
    return [list $r $::ub_calls]
}
set ub_w [zu::char::opt hint_window]

test unit-bisect-cold "without a hint: the bracket's two checks and every step" -body {
    lassign [ub_run {0.3e-9 -0.1e-9} 1e-9 -1e-9] r n
    list $n [expr {abs([lindex $r 0] - 0.3e-9) <= 2e-9 / (1 << [zu::char::opt bisect_steps])}]
} -result [list [expr {2 + [zu::char::opt bisect_steps]}] 1]

foreach {name th pass fail hint} [list \
    exact        {0.3e-9 -0.1e-9}   1e-9 -1e-9  {0.3e-9 -0.1e-9} \
    near         {0.3e-9 -0.1e-9}   1e-9 -1e-9  [list [expr {0.3e-9 + 0.4 * $ub_w}] [expr {-0.1e-9 - 0.7 * $ub_w}]] \
    far-pass     {0.3e-9 -0.1e-9}   1e-9 -1e-9  [list [expr {0.3e-9 - 9 * $ub_w}] [expr {-0.1e-9 + 1.01 * $ub_w}]] \
    far-fail     {0.3e-9 -0.1e-9}   1e-9 -1e-9  [list [expr {0.3e-9 + 9 * $ub_w}] [expr {-0.1e-9 - 1.01 * $ub_w}]] \
    one-missing  {0.3e-9 -0.1e-9}   1e-9 -1e-9  [list {} -0.1e-9] \
    at-ends      {0.999e-9 -0.999e-9} 1e-9 -1e-9  {1e-9 -1e-9} \
    reversed     {0.3e-9 -0.1e-9}   -1e-9 1e-9  {0.3e-9 -0.1e-9} \
    reversed-far {0.3e-9 -0.1e-9}   -1e-9 1e-9  [list [expr {0.3e-9 - 5 * $ub_w}] [expr {-0.1e-9 + 5 * $ub_w}]] \
] {
    test unit-bisect-hint-$name "a hint ($name) gives the answer the run without a hint gives" -body {
        lassign [ub_run $th $pass $fail] cold
        lassign [ub_run $th $pass $fail $hint] warm
        expr {$cold eq $warm ? "same" : "cold {$cold} warm {$warm}"}
    } -result same
}

test unit-bisect-hint-cheaper "a hint within the window runs fewer tests than none; one far off still finds the answer" -body {
    lassign [ub_run {0.3e-9 -0.1e-9} 1e-9 -1e-9] - cold
    lassign [ub_run {0.3e-9 -0.1e-9} 1e-9 -1e-9 {0.3e-9 -0.1e-9}] - warm
    lassign [ub_run {0.3e-9 -0.1e-9} 1e-9 -1e-9 {0.9e-9 -0.9e-9}] far farn
    list [expr {$warm < $cold}] [expr {abs([lindex $far 0] - 0.3e-9) < 1e-12}]
} -result {1 1}

test unit-bisect-easy-end "the easy end failing is an error, with a hint and without" -body {
    list [catch {ub_run {2e-9 0} 1e-9 -1e-9} e1] [string match "*a test: fails even at the easy end*" $e1] \
         [catch {ub_run {2e-9 0} 1e-9 -1e-9 {0.5e-9 0}} e2] [string match "*a test: fails even at the easy end*" $e2]
} -result {1 1 1 1}

test unit-bisect-hard-end "the hard end passing is an error, with a hint and without" -body {
    list [catch {ub_run {-2e-9 0} 1e-9 -1e-9} e1] [string match "*a test: passes even at the hard end*" $e1] \
         [catch {ub_run {-2e-9 0} 1e-9 -1e-9 {-0.5e-9 0}} e2] [string match "*a test: passes even at the hard end*" $e2]
} -result {1 1 1 1}

test unit-bisect-wrong-length "a hint that is not one value a cell is ignored: the answer without one" -body {
    lassign [ub_run {0.3e-9 -0.1e-9} 1e-9 -1e-9] cold n
    lassign [ub_run {0.3e-9 -0.1e-9} 1e-9 -1e-9 {0.3e-9}] warm m
    list [expr {$cold eq $warm}] [expr {$n == $m}]
} -result {1 1}

# A test that is not monotone (it passes again inside a window on the
# failing side): a hinted run's skipped steps stand on monotony, so with a
# hint inside that window it finds that window's boundary, where the run
# without a hint finds the other; each answer is a boundary of the test (it
# passes there and fails one step of the bisection's resolution beyond).
# The characterizer's tests are monotone wherever the tables were compared
# with and without hints (tests/cell_rebuild_lib.test holds every figure).
proc ub_bumpy {vals} {
    incr ::ub_calls
    return [lmap v $vals { expr {($v >= 0.3e-9) || ($v > -0.2e-9 && $v < -0.15e-9)} }]
}
test unit-bisect-not-monotone "a test that is not monotone: with and without a hint, the answer is a pass/fail boundary of the test" -body {
    set res [expr {2e-9 / (1 << [zu::char::opt bisect_steps])}]
    set out {}
    foreach hint {{} -0.17e-9} {
        set a [lindex [zu::char::bisect [lrange $ub_duts 0 0] ub_bumpy 1e-9 -1e-9 "test" [list $hint]] 0]
        lappend out [lindex [ub_bumpy $a] 0] [lindex [ub_bumpy [expr {$a - $res}]] 0]
    }
    set out
} -result {1 0 1 0}

test unit-bisect-contradiction "window checks that contradict each other (a pass on the failing side of a fail) send the run back to the bracket's own checks and every step" -body {
    # passes only inside the window's failing half: wp fails, wf passes
    proc ub_flip {vals} { incr ::ub_calls; return [lmap v $vals { expr {($v >= 0.3e-9) || ($v > -0.19e-9 && $v < -0.175e-9)} }] }
    set ::ub_calls 0
    set cold [zu::char::bisect [lrange $ub_duts 0 0] ub_flip 1e-9 -1e-9 "test"]
    set n0 $::ub_calls
    set ::ub_calls 0
    set warm [zu::char::bisect [lrange $ub_duts 0 0] ub_flip 1e-9 -1e-9 "test" [list -0.17e-9]]
    list [expr {$cold eq $warm}] [expr {$::ub_calls == $n0 + 2}]
} -result {1 1}

# ---- grid_hint: where a table point's answer is expected
test unit-grid-hint-first "the table's first point has no hint" -body {
    zu::char::grid_hint {} {}
} -result {}
test unit-grid-hint-row "along the first row: the neighbour, then a line through the last two" -body {
    list [zu::char::grid_hint {} {{1 10}}] [zu::char::grid_hint {} {{1 10} {3 14}}]
} -result {{1 10} {5 18}}
test unit-grid-hint-column "down the first column: the point above, then a line through the last two" -body {
    list [zu::char::grid_hint {{{1 10} {2 20} {3 30}}} {}] [zu::char::grid_hint {{{1 10}} {{4 12}}} {}]
} -result {{1 10} {7 14}}
test unit-grid-hint-plane "inside: the left neighbour plus the step above (a plane through three points)" -body {
    zu::char::grid_hint {{{1 10} {3 13}}} {{2 20}}
} -result {4 23}

# ---- the cost accounting
test unit-char-cost "charge adds a phase's transients and seconds; cost_add sums two jobs; cost_lines prints them" -body {
    set zu::char::cost {}
    zu::char::charge constraints 0.5
    zu::char::charge constraints 0.25
    zu::char::charge "delay grid" 1.0
    set a [dict create cost $zu::char::cost model_loads {loads 1 seconds 0.5}]
    set b [zu::char::cost_add [dict create cost {} model_loads {loads 0 seconds 0.0}] $a]
    set b [zu::char::cost_add $b $a]
    list [dict get $a cost constraints] [dict get $b cost constraints] [dict get $b model_loads] [llength [zu::char::cost_lines $b "  "]]
} -result {{transients 2 seconds 0.75} {transients 4 seconds 1.5} {loads 2 seconds 1.0} 3}

cleanupTests
