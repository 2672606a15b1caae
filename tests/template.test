# The row template and the figures list.
package require tcltest 2
namespace import -force ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. zuloom.tcl]

test template-1 "template prints the met1:met2 ratio against 4:3" -body {
    zu::tpl::report
} -match regexp -result {met1:met2 track ratio 1\.353 against the 4:3 limit 1\.333}

test template-track-ratio "the met1:met2 track ratio held to the 4:3 limit (a miss passes only while listed)" -body {
    zu::figure template track-ratio [format %.3f [dict get [zu::tpl::track_ratio] ratio]] <= 1.333
} -match regexp -result {^(met|unmet \(listed\))$}

test figure-1 "a met figure passes" -body {
    zu::figure nocell sites 5 <= 6
} -result met
test figure-2 "an unlisted miss fails" -body {
    zu::figure nocell sites 7 <= 6
} -returnCodes error -match glob -result {*not in reports/unmet.txt}
test figure-3 "one over the limit fails, at the limit passes" -body {
    list [zu::figure nocell sites 6 <= 6] [catch {zu::figure nocell sites 6.01 <= 6}]
} -result {met 1}
cleanupTests
