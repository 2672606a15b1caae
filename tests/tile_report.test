# The tile's layout report: reports/tile_clb.txt, written by `make tile`,
# held to the one `make test` rebuilt (build/tiles/zuloom_clb_l4_t4/layout/
# report.txt, zu::tile_layout_builds) line by line, the measured route
# times aside (a time is a measurement, never compared); the report's
# figures read back against the runs' own summaries; the gates' failures
# (zu::tile_layout_failed) on altered copies of a summary; the track-ratio
# row of reports/unmet.txt naming both track sets' results.
package require tcltest 2
namespace import -force ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. zuloom.tcl]

set tr_t [zu::tile_build clb]
set tr_n [dict get $tr_t name]
set tr_dir [file join $zu::root build tiles $tr_n layout]
set tr_built [file join $tr_dir report.txt]
set tr_committed [file join $zu::root reports tile_clb.txt]

# A report with every measured time replaced by a mark.
proc tr_untimed {text} {
    regsub -all {detailed route \d+ s on \d+ cores} $text {detailed route <s> s on <n> cores} text
    regsub -all {in \d+ s of detailed route against \d+ s} $text {in <s> s of detailed route against <s> s} text
    return $text
}

test tile-report-built "make test rebuilt the tile's layout report" -body {
    file exists $tr_built
} -result 1

test tile-report-committed "reports/tile_clb.txt is what the sources make today, times aside (run `make tile` when it differs)" -body {
    set a [split [tr_untimed [zu::so_slurp $tr_committed]] \n]
    set b [split [tr_untimed [zu::so_slurp $tr_built]] \n]
    set out {}
    foreach x $a y $b { if {$x ne $y} { lappend out "committed: $x" "rebuilt:   $y" } }
    set out
} -result {}

test tile-report-untimed-catches "the comparison still sees a figure change next to a time" -body {
    set t [zu::so_slurp $tr_built]
    set changed [regsub {wire (\d+) um} $t {wire 1\1 um} t2]
    list $changed [expr {[tr_untimed $t] eq [tr_untimed $t2]}]
} -result {1 0}

test tile-report-figures "the report's figures are the runs' own: size, wire, vias, DRC and LVS per track set" -body {
    set text [zu::so_slurp $tr_built]
    set out {}
    foreach set {kit 1to1} {
        set f [file join $tr_dir $set summary.txt]
        if {![file exists $f]} { lappend out "no $f"; continue }
        set s [zu::so_slurp $f]
        set r [dict get $s route]
        if {![regexp -line "^  $set .*: wire (\\d+) um .*, (\\d+) vias, router DRC (\\d+) .*; magic drc\\(full\\) (\\d+), klayout (\\d+)\[ ;\]" $text -> w v rd m k]} {
            lappend out "$set: no track-set line"; continue
        }
        foreach {name got want} [list wire $w [dict get $r wire] vias $v [dict get $r vias] router $rd [dict get $r router_drc] \
                magic $m [dict get $s tile drc_magic count] klayout $k [dict get $s tile drc_klayout count]] {
            if {$got != $want} { lappend out "$set $name: report $got, run $want" }
        }
    }
    set s [zu::so_slurp [file join $tr_dir kit summary.txt]]
    if {![regexp -line {^size ([\d.]+) x ([\d.]+) um} $text -> w h]} { lappend out "no size line" } else {
        if {$w != [dict get $s width] || $h != [dict get $s height]} { lappend out "size $w x $h, run [dict get $s width] x [dict get $s height]" }
    }
    set out
} -result {}

test tile-report-gates "the rebuilt report says every gate passed on the tile and both pairs" -body {
    set text [zu::so_slurp $tr_built]
    set out {}
    foreach what {"the tile:" "two tiles side by side:" "two tiles stacked:"} {
        if {![regexp -line "^  [string map {( \\( ) \\)} $what] +magic drc\\(full\\) 0 errors \\(pass\\); klayout 0 errors in (\\d+) categories \\(pass\\); LVS match \\(pass\\)$" $text]} {
            lappend out "$what not clean"
        }
    }
    if {![regexp -line {^  placement check .*: pass$} $text]} { lappend out "placement check not passed" }
    set out
} -result {}

# zu::tile_layout_failed on copies of a run's summary, each altered in one
# gate: the gate is named, the others are not; the compared track set's DRC
# is a figure, not a gate.
set tr_sum [expr {[file exists [file join $tr_dir kit summary.txt]] ? [zu::so_slurp [file join $tr_dir kit summary.txt]] : {}}]
test tile-report-failed-none "a clean run fails no gate" -body {
    zu::tile_layout_failed [dict create runs [dict create kit $tr_sum]]
} -result {}
foreach {name path value want} {
    magic-1     {pair_h drc_magic}   {count 1 rules m1.2 faults {{magic drc(full): 1 DRC errors, at most 0 allowed}} pass 0}  {kit pair_h drc_magic*}
    klayout-1   {tile drc_klayout}   {count 1 categories 236 rules m2.2 faults {{1 errors}} pass 0}                           {kit tile drc_klayout*}
    lvs         {pair_v lvs}         {result {no match} port_order 1 faults {{netgen: no match}} pass 0}                         {kit pair_v lvs*}
    placement   {placement}          {faults {{a overlaps b}} pass 0}                                                           {kit placement*}
    router-1    {route router_drc}   1                                                                                         {kit route: 1 router violations}
} {
    test tile-report-failed-$name "one gate altered in a copy of the summary ($path): only it is named" -body {
        set s $tr_sum
        dict set s {*}$path $value
        set f [zu::tile_layout_failed [dict create runs [dict create kit $s]]]
        list [llength $f] [string match $want [lindex $f 0]]
    } -result {1 1}
}

test tile-report-failed-compared "DRC errors in the compared track set's route fail no gate; in the set the tile uses they do" -body {
    set s $tr_sum
    dict set s tile drc_magic {count 15 rules met3.6 faults {{15 errors}} pass 0}
    list [zu::tile_layout_failed [dict create runs [dict create kit $tr_sum 1to1 $s]]] \
         [llength [zu::tile_layout_failed [dict create runs [dict create kit $s 1to1 $tr_sum]]]]
} -result {{} 1}

test tile-report-failed-garbled "a summary without a gate's verdict is an error, never a pass" -body {
    set s $tr_sum
    dict unset s tile lvs
    catch {zu::tile_layout_failed [dict create runs [dict create kit $s]]}
} -result 1

test tile-report-kit-tracks "the tile's kit track set is the platform's make_tracks, layer by layer, and the row template's pitches" -body {
    set f [file join $::env(FLOW_HOME) platforms sky130hd make_tracks.tcl]
    set plat [dict create]
    foreach {- l xo xp yo yp} [regexp -all -inline -line {^make_tracks (\S+) -x_offset (\S+) -x_pitch (\S+) -y_offset (\S+) -y_pitch (\S+)} [zu::so_slurp $f]] {
        dict set plat $l [list $xo $xp $yo $yp]
    }
    set kit [zu::tile_tracks kit]
    set out {}
    if {[lsort [dict keys $plat]] ne [lsort [dict keys $kit]]} { lappend out "layers: platform [dict keys $plat], kit [dict keys $kit]" }
    dict for {l v} $kit {
        if {![dict exists $plat $l]} continue
        foreach a $v b [dict get $plat $l] { if {abs($a - $b) > 1e-9} { lappend out "$l: kit {$v}, platform {[dict get $plat $l]}" } }
    }
    if {abs([lindex [dict get $kit met1] 3] - $zu::tpl::met1_pitch) > 1e-9 || abs([lindex [dict get $kit met2] 1] - $zu::tpl::met2_pitch) > 1e-9} {
        lappend out "met1/met2 pitches differ from the row template's"
    }
    if {abs([zu::tile_track_ratio kit] - [dict get [zu::tpl::track_ratio] ratio]) > 1e-9} { lappend out "ratio differs from zu::tpl::track_ratio" }
    set out
} -result {}

test tile-report-track-ratio-row "reports/unmet.txt's track-ratio row names what both track sets gave in the tile" -body {
    set row [lsearch -inline -glob [split [zu::so_slurp [file join $zu::root reports unmet.txt]] \n] {template track-ratio *}]
    list [regexp {tile} $row] [regexp {1to1|1:1} $row] [regexp {reports/tile_clb.txt} $row]
} -result {1 1 1}

cleanupTests
