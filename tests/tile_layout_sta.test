# Gate: the routed tile's timing with its extracted parasitics (issue 24:
# "OpenSTA's longest track-to-track path through the LUT with the tile's
# extracted parasitics at tt and ss"), and an independent simulation of it
# (every reported figure is compared with an independent simulation).
# zu/fabric/tilewires.tcl on the coordinator's build of the spec's tile
# (clb 4/4, kit tracks) in build/tiles/zuloom_clb_l4_t4/layout/kit/
# (route/routed.odb, mag/zuloom_clb_l4_t4.gds; zu::tile_layout_run writes
# them, and every test that needs one fails naming it when it is missing);
# this file's own outputs go to timing/ there:
#   - OpenRCX on routed.odb with each corner's deck (spec.tcl corners' rc):
#     one SPEF a corner, read back whole, its nets the tile's, its total C
#     positive and in the decks' order (min < nom < max);
#   - OpenSTA on the tile in the LUT configuration (zu::tile_sta_configs
#     ff0) with the SPEF at tt and ss: the tile's whole verdict
#     (zu::tile_sta_faults) empty, the longest path from a track a LUT
#     input reads to the output track through the LUT, the bypass and the
#     output driver, every driver annotated but the ones cut from their
#     tracks, and ss slower than tt;
#   - Magic's extraction of the GDS (mode c), nets named by the tile and
#     devices given sa/sb/sd, in ngspice at tt through the bench of
#     zu/fabric/tilespice.tcl against OpenSTA with the tt SPEF at every net
#     of the path, each edge, within spec.tcl's tile_spice_rel.
# Must fail, each on data the test changes (never a switch in the product):
#   - total C by corner out of the decks' order (two corners' totals
#     exchanged, in both orders; two equal), a total of zero or below;
#   - the LUT path at ss not slower than at tt (the two runs exchanged,
#     their delays exchanged, equal delays);
#   - ngspice's time at the output track moved 1 % of the tolerance past
#     it, over and under (1 % inside passes); every OpenSTA time doubled or
#     halved; OpenSTA's rise path against ngspice's fall and the other way;
#     OpenSTA's min path as its max and the max as its min;
#   - a SPEF cut in half, with a total garbled, a net twice, a net missing
#     or renamed; OpenSTA with a SPEF missing a net on the path (a driver
#     without parasitics); a routed database, a SPEF, a GDS or an extracted
#     netlist missing (errors, never a pass or a zero);
#   - an OpenSTA log without its path or annotation section, or with the
#     arrival garbled; an extracted netlist with two ports in the other
#     order, an instance missing, or two of the tile's nets on one node.
# Seen on the coordinator's build (4/4, kit tracks): SPEF total C 1.0161
# (ff, min deck), 1.1434 (tt, nom), 1.2642 pF (ss, max); the LUT path
# trk_w[0] -> trk_e[0] 2.3491 ns at tt (2.0696 without the SPEF), 5.2054
# ns at ss; ngspice 5 to 10.8 % slower than OpenSTA at every net of it
# but the first falling one: the figure tile layout_spice_rel is listed
# in reports/unmet.txt (zu/fabric/tilewires.tcl's header says what was
# measured of the cause).  The comparison's own cases (limit, factor 2,
# swapped edge, min for max) run on the measured times or on ngspice's
# set to OpenSTA's own.  About 90 s on one core, 72 of them ngspice.
# tests/all.tcl: long
package require tcltest 2
namespace import -force ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. zuloom.tcl]

set tls_t [zu::tile_build clb -lut 4 -tracks 4]
set tls_name [dict get $tls_t name]
set tls_kit [file join $zu::root build tiles $tls_name layout kit]
set tls_odb [file join $tls_kit route routed.odb]
set tls_gds [file join $tls_kit mag $tls_name.gds]
set tls_dir [file join $tls_kit timing]
set tls_tol [dict get $zu::spec::limits tile_spice_rel]
set tls_bug "DELIBERATE TEST BUG (tests/tile_layout_sta.test)"
set tls_cfg [dict get [zu::tile_sta_configs $tls_t] ff0]
set tls_t0 [clock milliseconds]

# An input of the coordinator's build, or an error naming it.
proc tls_need {path} {
    if {![file exists $path]} { error "missing $path: the tile's layout is not built (zu::tile_layout_run \[zu::tile_build clb -lut 4 -tracks 4\] kit)" }
    return $path
}

# Each base run once; one that failed fails every test that needs it, with
# its error, and is not run again.
proc tls_once {key script} {
    global tls_cache
    if {[info exists tls_cache($key)]} {
        lassign $tls_cache($key) rc v
        if {$rc} { error $v }
        return $v
    }
    set t0 [clock milliseconds]
    set rc [catch {uplevel #0 $script} v]
    set tls_cache($key) [list $rc $v]
    if {$rc} { error $v }
    puts "tile_layout_sta: $key took [format %.1f [expr {([clock milliseconds] - $t0) / 1000.0}]] s"
    return $v
}
# The SPEF of a corner (zu::tile_layout_spef's dict).
proc tls_spef {c} {
    return [tls_once spef_$c [list zu::tile_layout_spef [tls_need $::tls_odb] $c [file join $::tls_dir $c.spef] $::tls_t]]
}
# OpenSTA with a corner's SPEF (zu::tile_layout_sta's dict).
proc tls_sta {c} {
    set s [dict get [tls_spef $c] spef]
    return [tls_once sta_$c [list zu::tile_layout_sta $::tls_t $::tls_cfg $s $c [file join $::tls_dir sta]]]
}
# Magic's extraction, made simulable (zu::tile_layout_spice_prepare's dict).
proc tls_netlist {} {
    return [tls_once netlist {
        set ext [zu::tile_layout_extract [tls_need $tls_gds] $tls_name [file join $tls_dir extract]]
        zu::tile_layout_spice_prepare $tls_t $ext [file join $tls_dir $tls_name.c.bench.spice]
    }]
}
# The independent check (zu::tile_layout_spice's dict).
proc tls_spice {} {
    set n [dict get [tls_netlist] path]
    set s [dict get [tls_spef tt] spef]
    return [tls_once spice [list zu::tile_layout_spice $::tls_t $n $s [file join $::tls_dir spice]]]
}
proc tls_cmp {sta {results {}}} {
    if {$results eq ""} { set results [dict get [tls_spice] sim results] }
    return [zu::tilespice_compare $::tls_t $sta $results $::tls_tol]
}
# A SPEF text without the net of id (*D_NET id through its *END), or with
# it twice (twice 1).
proc tls_spef_net {text id {twice 0}} {
    set a [string first "\n*D_NET $id " $text]
    if {$a < 0} { error "no *D_NET $id in the SPEF" }
    set b [string first "\n*END\n" $text $a]
    if {$b < 0} { error "no *END after *D_NET $id" }
    set block [string range $text [expr {$a + 1}] [expr {$b + 5}]]
    return [string replace $text [expr {$a + 1}] [expr {$b + 5}] [expr {$twice ? "$block$block" : ""}]]
}

# A damaged copy of a text file under timing/damage; its first line says so.
proc tls_copy {name text why {comment *}} {
    # SPEF's comments are C++'s
    if {[file extension $name] eq ".spef"} { set comment // }
    return [zu::so_spit [file join $::tls_dir damage $name] "$comment $::tls_bug: $why\n$text"]
}

# ---------------------------------------------------------------- the SPEF

test tile-layout-spef "OpenRCX on the routed tile at tt, ss and ff: every net of the tile once, total C positive, in the decks' order min < nom < max" -body {
    set caps {}
    set out {}
    set want [lsort [dict keys [zu::tile_nets $tls_t]]]
    foreach c {tt ss ff} {
        set s [tls_spef $c]
        puts [format "tile_layout_sta: SPEF %s (%s): total C %.6f pF over %d nets" $c [file tail [dict get $s deck]] [dict get $s total_c] [dict size [dict get $s nets]]]
        dict set caps $c [dict get $s total_c]
        lappend out $c [expr {[lsort [dict keys [dict get $s nets]]] eq $want}] [expr {[dict get $s total_c] > 0}] \
            [expr {[file tail [dict get $s deck]] eq [zu::spec::corner $c rc]}]
    }
    lappend out [zu::tile_layout_rc_faults $caps]
} -result {tt 1 1 1 ss 1 1 1 ff 1 1 1 {}}

test tile-layout-rc-order "total C by corner: the decks' order holds on unequal totals in both orders, and fails when two change places, are equal, or one is not positive" -body {
    set ok {ff 1.0 tt 1.1 ss 1.2}
    set out [list [llength [zu::tile_layout_rc_faults $ok]] [llength [zu::tile_layout_rc_faults {ss 1.2 tt 1.1 ff 1.0}]]]
    foreach caps {
        {ff 1.0 tt 1.2 ss 1.1}
        {ff 1.1 tt 1.0 ss 1.2}
        {ff 1.2 tt 1.1 ss 1.0}
        {ff 1.0 tt 1.1 ss 1.1}
        {ff 1.0 tt 1.0 ss 1.2}
        {ff 0.0 tt 1.1 ss 1.2}
        {ff 1.0 tt -1.1 ss 1.2}
        {ff 1.0 tt abc ss 1.2}
    } { lappend out [expr {[llength [zu::tile_layout_rc_faults $caps]] > 0}] }
    # just over equal passes
    lappend out [llength [zu::tile_layout_rc_faults {ff 1.0 tt 1.000001 ss 1.000002}]]
} -result {0 0 1 1 1 1 1 1 1 1 0}

test tile-layout-spef-damage "a SPEF cut in half, with a total garbled, a net twice, a net missing or renamed; a routed database missing: an error, never a smaller total" -body {
    set s [tls_spef tt]
    set text [zu::so_slurp [dict get $s spef]]
    set out [list intact [catch {zu::tile_layout_spef_read [dict get $s spef] $tls_t}]]
    set half [tls_copy half.spef [string range $text 0 [expr {[string length $text] / 2}]] "the SPEF cut in half"]
    lappend out half [catch {zu::tile_layout_spef_read $half} e] [string match "SPEF *: net * has no \\*END (the file is cut short)" $e]
    # cut at a net's end: whole nets, fewer of them
    set k [string first "\n*END\n" $text [expr {[string length $text] / 2}]]
    set cut [tls_copy cut.spef [string range $text 0 [expr {$k + 5}]] "the SPEF cut after a net's *END"]
    lappend out cut [catch {zu::tile_layout_spef_read $cut $tls_t} e] [string match "SPEF *: * nets, the tile * has 176; missing*" $e]
    regexp -line {^\*D_NET (\S+) (\S+)$} $text line id c
    foreach {how re sub} [list \
        garbled "(?n)^\\*D_NET \\$id \\S+$" "*D_NET $id 0.00x1" \
        zero    "(?n)^\\*D_NET \\$id \\S+$" "*D_NET $id 0" \
        renamed {(?n)^\*1 bl_in\[0\]$} {*1 bl_in_x} \
        trailing {\Z} "\n*D_NET *1 0.1\n"] {
        if {![regsub $re $text $sub d]} { error "damage $how changed nothing" }
        set f [tls_copy $how.spef $d "the SPEF $how"]
        lappend out $how [catch {zu::tile_layout_spef_read $f $tls_t}]
    }
    set f [tls_copy twice.spef [tls_spef_net $text $id 1] "the SPEF with net $id twice"]
    lappend out twice [catch {zu::tile_layout_spef_read $f $tls_t} e] [string match "SPEF *: net * twice" $e]
    lappend out odb [catch {zu::tile_layout_spef [file join $tls_dir damage none.odb] tt [file join $tls_dir damage none.spef]} e] [string match "tile timing: no routed database *none.odb*" $e]
    lappend out sta_half [catch {zu::tile_layout_sta $tls_t $tls_cfg $half tt [file join $tls_dir damage sta]}]
    lappend out sta_none [catch {zu::tile_layout_sta $tls_t $tls_cfg [file join $tls_dir damage none.spef] tt [file join $tls_dir damage sta]} e] [string match "tile timing: no SPEF *" $e]
    set out
} -result {intact 0 half 1 1 cut 1 1 garbled 1 zero 1 renamed 1 trailing 1 twice 1 1 odb 1 1 sta_half 1 sta_none 1 1}

# ---------------------------------------------------------------- OpenSTA with the SPEF

test tile-layout-sta "the LUT path with the SPEF at tt and ss: the tile's verdict empty, from a LUT input's track to the output track through the LUT, the bypass and the output driver, ss slower than tt" -body {
    set paths [zu::tile_sta_paths $tls_t $tls_cfg]
    set from [dict get $paths paths lut from]
    set to [dict get $paths paths lut to]
    set must [dict get $paths must lut]
    set out {}
    foreach c {tt ss} {
        set s [tls_sta $c]
        puts "tile_layout_sta: [zu::tile_layout_sta_line $s]"
        set p [dict get $s path]
        set pins [lmap x [dict get $p pins] {lindex $x 0}]
        lappend out $c [dict get $s faults] [expr {[dict get $p start] in $from}] [expr {[dict get $p end] in $to}] \
            [lmap m $must {expr {$m in $pins}}] [expr {[dict get $p delay_ns] > 0}]
    }
    set d [expr {[dict get [tls_sta ss] path delay_ns] / [dict get [tls_sta tt] path delay_ns]}]
    puts [format "tile_layout_sta: ss / tt %.3f" $d]
    lappend out [zu::tile_layout_slower_faults [tls_sta tt] [tls_sta ss]]
} -result {tt {} 1 1 {1 1 1} 1 ss {} 1 1 {1 1 1} 1 {}}

test tile-layout-slower "ss slower than tt: holds on the runs, fails with the runs exchanged, their delays exchanged, or equal delays; 0.0001 ns slower passes" -body {
    set tt [tls_sta tt]; set ss [tls_sta ss]
    set out [list [llength [zu::tile_layout_slower_faults $tt $ss]] [llength [zu::tile_layout_slower_faults $ss $tt]]]
    set a $tt; set b $ss
    dict set a path delay_ns [dict get $ss path delay_ns]
    dict set b path delay_ns [dict get $tt path delay_ns]
    lappend out [llength [zu::tile_layout_slower_faults $a $b]]
    dict set b path delay_ns [dict get $a path delay_ns]
    lappend out [llength [zu::tile_layout_slower_faults $a $b]]
    dict set b path delay_ns [expr {[dict get $a path delay_ns] + 0.0001}]
    lappend out [llength [zu::tile_layout_slower_faults $a $b]]
    dict set b path insts [lrange [dict get $b path insts] 1 end]
    lappend out [llength [zu::tile_layout_slower_faults $a $b]]
} -result {0 1 1 1 0 1}

test tile-layout-annotation "every driver annotated but the disabled ones cut from their tracks; OpenSTA with a SPEF missing the LUT output's net: a driver without parasitics, a fault" -body {
    set s [tls_sta tt]
    set ann [dict get $s annotation]
    set cut [zu::tile_sta_config $tls_t $tls_cfg]
    set out [list [llength [dict get $ann unannotated]] [llength [dict get $cut disabled]] [dict get $ann partial]]
    # the LUT's output net removed from a copy of the SPEF
    set text [zu::so_slurp [dict get [tls_spef tt] spef]]
    if {![regexp -line {^\*(\d+) lut_out$} $text -> id]} { error "no lut_out in the SPEF's name map" }
    set d [tls_spef_net $text *$id]
    set f [tls_copy no_lut_out.spef $d "the net lut_out removed"]
    set res [zu::tile_sta $tls_t $tls_cfg [dict create dir [file join $tls_dir damage sta] tag no_lut_out corner tt spef $f]]
    set bad [zu::tile_layout_annotation_faults [dict get $res out] $f]
    lappend out [llength $bad] [string match "*others {lut_3_0/X}*" [lindex $bad 0]] \
        [catch {zu::tile_layout_spef_read $f $tls_t} e] [string match "*missing {lut_out}*" $e]
} -result {55 55 0 1 1 1 1}

test tile-layout-sta-log-damage "an OpenSTA log without its path or annotation section, with the arrival garbled, or the annotation's count not its list's: an error" -body {
    set log [zu::so_slurp [dict get [tls_sta tt] log]]
    set out [list intact [catch {zu::tile_layout_path_read $log lut max}] [catch {zu::tile_layout_annotation $log}]]
    foreach {how re sub proc} {
        no_path   {ZU-BEGIN path lut max\n.*?ZU-END path\n} {} path
        arrival   {(?n)^(\s+)(\S+)(\s+data arrival time)$} {\1x.y\3} path
        pin_line  {(?n)^(\s+\S+\s+)(\S+)(\s+v lut_3_0/X )} {\1\2 0.1\3} path
        no_ann    {ZU-BEGIN annotation\n.*?ZU-END annotation\n} {} ann
        ann_count {(?n)^Found (\d+) unannotated} {Found 54 unannotated} ann
    } {
        if {![regsub $re $log $sub d]} { error "damage $how changed nothing" }
        set d "$tls_bug: $how\n$d"
        lappend out $how [expr {$proc eq "path" ? [catch {zu::tile_layout_path_read $d lut max}] : [catch {zu::tile_layout_annotation $d}]}]
    }
    set out
} -result {intact 0 0 no_path 1 arrival 1 pin_line 1 no_ann 1 ann_count 1}

# ---------------------------------------------------------------- the independent check

test tile-layout-netlist "Magic's extraction made simulable: the tile's ports in order, every net of the measured paths and every bit's output named, every device with sa/sb/sd, no capacitor of value 0" -body {
    set n [tls_netlist]
    puts "tile_layout_sta: extraction: [dict get $n renamed] nodes named, [dict get $n caps] capacitors ([dict get $n zero] of value 0 left out), the tile's subcircuit's sum [format %.4f [dict get $n wire_c]] pF"
    set text [zu::so_slurp [dict get $n path]]
    set lines [zu::tile_layout_joined $text]
    set sub [lsearch -inline -regexp $lines "^\\.subckt $tls_name "]
    set devs [lsearch -all -inline -regexp $lines {^[xX]\S* .*sky130_fd_pr__\S*fet\S* }]
    set stressed [lsearch -all -inline -regexp $devs {sa=\S+ sb=\S+ sd=\S+}]
    set tb [zu::tilespice_tile $tls_t]
    set named [dict keys [dict get $n nets]]
    set q [lmap x [dict values [dict get $tb q]] {expr {$x in $named ? [continue] : $x}}]
    set pathnets {}
    dict for {tag r} [dict get [tls_spice] sta] {
        foreach e {rise fall} { foreach {net -} [zu::tilespice_probes $tls_t [dict get $r paths $e max]] { lappend pathnets $net } }
    }
    set pmiss [lmap x [lsort -unique $pathnets] {expr {$x in $named || [string match {trk_*} $x] ? [continue] : $x}}]
    list [expr {[lrange $sub 2 end] eq [zu::tile_subckt_ports $tls_t]}] $q $pmiss \
        [expr {[llength $devs] > 0 && [llength $devs] == [llength $stressed]}] [regexp -all -line {^C\S* \S+ \S+ 0$} $text]
} -result {1 {} {} 1 0}

# The worst |OpenSTA - ngspice| / ngspice of the rows is a listed figure
# (zu::figure tile layout_spice_rel, reports/unmet.txt): a miss passes only
# while its row is listed, a met figure with its row listed fails.  Every
# other fault of the comparison (a net or an edge not the one ngspice
# measured) fails here, and the figure agrees with the comparison's faults.
test tile-layout-spice "ngspice on Magic's extraction against OpenSTA with the tt SPEF: every net of the LUT path, both edges, max and min, within tile_spice_rel (a listed figure while it misses)" -body {
    set r [tls_spice]
    set cmp [dict get $r cmp]
    puts "tile_layout_sta: [join [split [zu::tilespice_summary $tls_t [dict get $r sta] [dict get $r sim results] $cmp] \n] "\ntile_layout_sta: "]"
    foreach row [dict get $cmp rows] {
        puts [format "tile_layout_sta:   %s %s %s %-10s OpenSTA %.4f ngspice %.4f %+.2f %%" {*}[lrange $row 0 5] [expr {100.0 * [lindex $row 6]}]]
    }
    set ends [lsort -unique [lmap row [dict get $cmp rows] {expr {[lindex $row 3] eq {trk_e[0]} ? [lrange $row 0 2] : [continue]}}]]
    set off [lsearch -all -inline -glob [dict get $cmp faults] "*off by*"]
    set other [lsearch -all -inline -not -glob [dict get $cmp faults] "*off by*"]
    set worst [expr {abs([lindex [dict get $r worst] 6])}]
    set fig [zu::figure tile layout_spice_rel [format %.4f $worst] <= $tls_tol]
    puts "tile_layout_sta: layout_spice_rel [format %.4f $worst] (worst row [lrange [dict get $r worst] 0 3]): $fig"
    list [llength [dict get $cmp rows]] $ends $other [expr {([llength $off] > 0) == ($worst > $tls_tol)}] $fig
} -result {32 {{ff0 fall max} {ff0 fall min} {ff0 rise max} {ff0 rise min}} {} 1 {unmet (listed)}}

# ngspice's time at the output track set so that OpenSTA's max path is off
# by k times the tolerance, OpenSTA's min path made the max's (its derate
# swapped) so that both rows of the net judge one number.
test tile-layout-spice-limit "the output track's time moved 1 % of the tolerance past it fails, over and under; 1 % inside passes (each edge)" -body {
    set b [tls_spice]
    set late [dict get $zu::spec::derate late]; set early [dict get $zu::spec::derate early]
    set out {}
    foreach e {rise fall} {
        set sta [dict get $b sta]
        set p [dict get $sta ff0 paths $e max]
        set mn $p
        dict set mn pins [lmap x [dict get $p pins] {lreplace $x 2 2 [expr {[dict get $p start] + ([lindex $x 2] - [dict get $p start]) * $early / $late}]}]
        dict set sta ff0 paths $e min $mn
        # the time compared at the output track: its driver's pin's
        # (zu::tilespice_path_nets), before the wire to the port
        set sv [expr {[lindex [zu::tilespice_path_nets $tls_t $p] end 2] / $late}]
        foreach k {1.01 -1.01 0.99 -0.99} {
            set res [dict get $b sim results]
            set c [dict get $res ff0 cross $e]
            lset c end 2 [expr {$sv / (1.0 + $k * $tls_tol)}]
            dict set res ff0 cross $e $c
            set f [dict get [tls_cmp $sta $res] faults]
            lappend out [llength [lsearch -all -glob $f "ff0 $e (*) at trk_e\\\[0\\\]:*off by*"]]
        }
    }
    set out
} -result {2 2 0 0 2 2 0 0}

# ngspice's results replaced by OpenSTA's own max times (derate undone) at
# every net of each edge's path: the comparison passes on them, so what the
# cases below change is what it catches (the measured results miss the
# tolerance at most nets by themselves: tile-layout-spice).
proc tls_results_sta {b} {
    set res [dict get $b sim results]
    set late [dict get $zu::spec::derate late]
    foreach e {rise fall} {
        set p [dict get $b sta ff0 paths $e max]
        dict set res ff0 cross $e [lmap n [zu::tilespice_path_nets $::tls_t $p] {lreplace $n 2 2 [expr {[lindex $n 2] / $late}]}]
    }
    return $res
}

test tile-layout-spice-factor-2 "every OpenSTA time doubled, or halved: off the tolerance at every net (against ngspice results set to OpenSTA's own, which pass)" -body {
    set b [tls_spice]
    set own [tls_results_sta $b]
    set base [tls_cmp [dict get $b sta] $own]
    set out [list base [llength [lsearch -all -glob [dict get $base faults] "*off by*"]]]
    foreach k {2.0 0.5} {
        set sta [dict get $b sta]
        foreach e {rise fall} {
            foreach w {max min} {
                set p [dict get $sta ff0 paths $e $w]
                dict set p pins [lmap x [dict get $p pins] {lreplace $x 2 2 [expr {[lindex $x 2] * $k}]}]
                foreach key {start arrival delay} { dict set p $key [expr {[dict get $p $key] * $k}] }
                dict set sta ff0 paths $e $w $p
            }
        }
        set cmp [tls_cmp $sta $own]
        lappend out $k [expr {[llength [dict get $cmp rows]] == [llength [lsearch -all -glob [dict get $cmp faults] "*off by*"]]}]
    }
    set out
} -result {base 0 2.0 1 0.5 1}

test tile-layout-spice-swapped-edge "OpenSTA's rise path against ngspice's fall, and fall against rise: off the tolerance (against ngspice results set to OpenSTA's own, which pass)" -body {
    set b [tls_spice]
    set own [tls_results_sta $b]
    set sta [dict get $b sta]
    set pat "ff0 * at trk_e\\\[0\\\]:*off by*"
    set out [list base [llength [lsearch -all -glob [dict get [tls_cmp $sta $own] faults] $pat]]]
    set rise [dict get $sta ff0 paths rise]
    dict set sta ff0 paths rise [dict get $sta ff0 paths fall]
    dict set sta ff0 paths fall $rise
    set f [lsearch -all -inline -glob [dict get [tls_cmp $sta $own] faults] $pat]
    lappend out [lsort -unique [lmap x $f {lrange $x 0 1}]]
} -result {base 0 {{ff0 fall} {ff0 rise}}}

test tile-layout-spice-min-for-max "OpenSTA's min path given as its max and the max as its min: off the tolerance (against ngspice results set to OpenSTA's own max, which pass)" -body {
    set b [tls_spice]
    set own [tls_results_sta $b]
    set sta [dict get $b sta]
    set out {}
    foreach e {rise fall} {
        set mx [dict get $sta ff0 paths $e max]
        dict set sta ff0 paths $e max [dict get $sta ff0 paths $e min]
        dict set sta ff0 paths $e min $mx
    }
    set f [dict get [tls_cmp $sta $own] faults]
    foreach e {rise fall} { foreach w {max min} { lappend out $e $w [llength [lsearch -all -glob $f "ff0 $e ($w) at trk_e\\\[0\\\]:*off by*"]] } }
    set out
} -result {rise max 1 rise min 1 fall max 1 fall min 1}

# ---------------------------------------------------------------- inputs missing or damaged

test tile-layout-netlist-damage "an extracted netlist with two ports in the other order, an instance missing, two of the tile's nets on one node, or none at all; a GDS missing: a clear error" -body {
    tls_netlist
    set src [file join $tls_dir extract $tls_name.c.spice]
    set text [zu::so_slurp $src]
    set out {}
    foreach {how re sub pat} [list \
        ports   "(?n)^(\\.subckt $tls_name) (\\S+) (\\S+) " {\1 \3 \2 } "tile timing: *: .subckt $tls_name has the ports *" \
        missing {(?n)^Xbypass .*\n(\+.*\n)*} {} "tile timing: *: the tile's instances bypass are not in the extraction" \
        short   {(?n)^(Xbypass (\S+)) \S+ } {\1 \2 } "tile timing: *: node * is on the tile's nets * and *"] {
        if {![regsub $re $text $sub d]} { error "damage $how changed nothing" }
        set f [tls_copy $how.c.spice $d "the extracted netlist: $how"]
        lappend out $how [catch {zu::tile_layout_spice_prepare $tls_t $f [file join $tls_dir damage $how.bench.spice]} e] [string match $pat $e]
    }
    lappend out none [catch {zu::tile_layout_spice_prepare $tls_t [file join $tls_dir damage none.spice] [file join $tls_dir damage x.spice]} e] [string match "tile timing: no extracted netlist *" $e]
    lappend out gds [catch {zu::tile_layout_extract [file join $tls_dir damage none.gds] $tls_name [file join $tls_dir damage extract]} e] [string match "tile timing: no GDS *" $e]
    lappend out spice_none [catch {zu::tile_layout_spice $tls_t [file join $tls_dir damage none.spice] [dict get [tls_spef tt] spef] [file join $tls_dir damage spice]} e] [string match "tile timing: no netlist *" $e]
    set out
} -result {ports 1 1 missing 1 1 short 1 1 none 1 1 gds 1 1 spice_none 1 1}

test tile-layout-build-missing "the coordinator's build missing: an error that names the file" -body {
    set saved $tls_odb
    set tls_odb [file join $tls_dir damage nokit routed.odb]
    set rc [catch {tls_need $tls_odb} e]
    set tls_odb $saved
    list $rc [string match "missing *nokit/routed.odb: the tile's layout is not built*" $e]
} -result {1 1}

puts "tile_layout_sta: the file's tests took [format %.1f [expr {([clock milliseconds] - $tls_t0) / 1000.0}]] s"
cleanupTests
