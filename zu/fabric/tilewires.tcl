# zu/fabric/tilewires.tcl -- the routed tile's timing with its wires:
# OpenSTA on the configured tile with the parasitics OpenRCX extracts from
# the routed database, at tt and ss, and an independent check of it,
# ngspice on Magic's capacitance extraction of the tile's GDS.
#
#   zu::tile_layout_spef odb corner out ?t?   OpenRCX: the SPEF of a corner
#   zu::tile_layout_spef_read path ?t?        a SPEF as numbers (or an error)
#   zu::tile_layout_rc_faults caps            total C in the decks' order
#   zu::tile_layout_sta t cfg spef corner dir OpenSTA with the SPEF: the
#                                             longest track-to-track path
#                                             through the LUT as numbers
#   zu::tile_layout_slower_faults fast slow   ss slower than tt
#   zu::tile_layout_extract gds top dir       Magic, mode c: the tile's netlist
#   zu::tile_layout_spice_prepare t src dst   that netlist made simulable
#   zu::tile_layout_spice t netlist spef dir  ngspice against OpenSTA
#
# The SPEF.  OpenROAD reads the routed database (zu::tile_route's
# routed.odb), `define_process_corner -ext_model_index 0 X` and
# `extract_parasitics -ext_model_file` with the corner's OpenRCX deck
# (spec.tcl corners' rc, in the kit: zu::block_rcx_rules; KIT-NOTES,
# "OpenROAD-flow-scripts (sky130hd)": the openrcx .calibre decks, the
# .spef_extractor ones gave about half the capacitance), as the routed
# block's sign-off does (zu/block/signoff.tcl).  A SPEF is read back
# whole: every *D_NET closed by its *END, its total a number, its nets
# the tile's nets (each of them once), the file ended after its last net;
# one cut short, or naming other nets, is an error, never a smaller total.
#
# The timing.  zu::tile_sta (zu/fabric/tilesta.tcl) with o's corner and
# spef: the kit's Liberty and ours at the corner (spec.tcl corners' lib
# and kitlib), the configuration's SDC, read_spef after link_design, and
# OpenSTA's report of which drivers the SPEF left unannotated: exactly the
# disabled drivers' outputs the script cuts from their tracks (they have no
# net left), nothing else.  The configuration is the LUT's (zu::tile_sta_configs
# ff0: the LUT's AND of its inputs, each on its first track, the bypass
# around the register, the CLB output on its first track), and the path
# is the verdict's `lut` max path: from every track a LUT input reads to
# the output track, the longest OpenSTA finds.  Its delay is its arrival
# less the start's (the SDC's input delay), as OpenSTA reports it, with
# spec.tcl's late derate in it.
#
# The independent check.  Magic extracts the routed tile's GDS in mode c
# (zu::extract_cell: devices and every coupling and ground capacitance,
# KIT-NOTES "Magic, batch Tcl": capacitance only is the sound base), the
# tile's wires beside the cells' own parasitics, hierarchically: a
# subcircuit a cell, the tile's subcircuit of instances and wire
# capacitances.  zu::tile_layout_spice_prepare makes it what the tile's
# ngspice bench (zu/fabric/tilespice.tcl) reads: the tile's nets by their
# names, the cells' devices with the kit CDL's sa/sb/sd (as the cells'
# netlists the Liberty was characterized from, zu::char::prepare_netlist).
# zu::tile_layout_spice runs the bench of zu/fabric/tilespice.tcl on it at
# the tile's corner (tt) in the LUT configuration, measuring every net of
# OpenSTA's path with the same SPEF for each edge, and compares them within
# spec.tcl's tile_spice_rel (zu::tilespice_compare: OpenSTA's max path less
# its late derate, its min path less its early one).
#
# OpenSTA reads a SPEF copy (zu::tile_layout_spef_cut) in which the
# disabled drivers' pins, which its script cuts from their tracks, are wire
# nodes, and the cut pins' capacitance sits on the tracks' ports
# (zu::tile_sta_setup_text): without both, trk_e[0] was timed with 11.3 fF
# of cut pins in place of its 14.4 fF of wire plus those pins.
#
# Seen on the 4/4 tile, kit tracks, at tt (tests/tile_layout_sta.test):
# ngspice is 5 to 10.8 % slower than OpenSTA at every net of the LUT path
# but the first falling one (the output track: rise 1.932 ns against
# 1.728, fall 2.448 against 2.236), past tile_spice_rel; without wires
# (tests/tile_spice.test) the two agree within 3.1 %.  The gap is the two
# extractions' (measured on scratch decks, reports/unmet.txt's row
# `tile layout_spice_rel`): Magic holds 1.1 to 1.7 times OpenRCX's
# capacitance on the path's nets; its tile-level capacitors to nodes
# inside the cells (routing over the cells' li1, met1 and poly, which
# OpenRCX's LEF abstracts do not show) make 5.4 to 5.9 % of ngspice's
# time at the output track; with OpenRCX's totals on the path's nets
# ngspice comes within 4 % of OpenSTA there.  The figure is listed;
# nothing here is loosened to pass.

namespace eval zu::tilewires {
    # The bench's phase and fine-step window for the routed tile (they
    # stand for zu/fabric/tilespice.tcl's during its run): on the 4/4 tile
    # at tt the LUT path's output crossed 50 % 2.46 ns after its start
    # (falling), past the 2.4 ns window of the tile without wires, and 1.93
    # ns rising; the window keeps 0.7 ns over the slowest crossing, the
    # phase 0.8 ns over the window.
    variable bench {vector_ns 4.0 window_ns {lut 3.2 reg 1.5}}
}

# ---------------------------------------------------------------- the SPEF

# OpenRCX on the routed database odb with corner's deck, the SPEF to out
# (read back against tile t's nets when t is given),
# the log beside it (<out without .spef>.log).  Returns dict spef, log,
# deck, and zu::tile_layout_spef_read's total_c (pF) and nets.  A missing
# database or deck, a run that fails, a log that does not name the deck,
# or a SPEF that does not read: an error.
proc zu::tile_layout_spef {odb corner out {t {}}} {
    if {![file exists $odb]} { error "tile timing: no routed database $odb (zu::tile_layout_run)" }
    set deck [zu::block_rcx_rules $corner]
    if {![file exists $deck]} { error "tile timing: corner $corner: no OpenRCX deck $deck in the kit" }
    set out [file normalize $out]
    file mkdir [file dirname $out]
    file delete -force $out
    set log [file rootname $out].log
    set txt [zu::block_tool openroad [join [list \
        "read_db [list [file normalize $odb]]" \
        "define_process_corner -ext_model_index 0 X" \
        "extract_parasitics -ext_model_file [list $deck]" \
        "write_spef [list $out]"] \n] $log]
    set read [lsort -unique [lmap {- f} [regexp -all -inline {Reading extraction model file (\S+?)\s*\.\.\.} $txt] {set f}]]
    if {$read ne [list $deck]} { error "tile timing: corner $corner: the extraction read {$read}, spec.tcl's deck is $deck (see $log)" }
    if {![file exists $out]} { error "tile timing: corner $corner: OpenROAD wrote no SPEF $out (see $log)" }
    set r [zu::tile_layout_spef_read $out $t]
    return [dict create spef $out log $log deck $deck corner $corner total_c [dict get $r total_c] nets [dict get $r nets]]
}

# A SPEF as numbers: dict total_c (pF, the sum of the *D_NET totals, as
# zu::block_spef_total_c adds them) and nets (net -> its total, pF).
# Errors: no *C_UNIT, no net, a *D_NET without its *END or a total that is
# not a positive number, a net twice, text after the last *END that is
# not whitespace, and, with a tile t, nets that are not the tile's nets
# (zu::tile_nets) one for one.
proc zu::tile_layout_spef_read {path {t {}}} {
    if {![file exists $path]} { error "SPEF $path: no such file" }
    set text [zu::so_slurp $path]
    if {![regexp -line {^\*C_UNIT\s+(\S+)\s+(\S+)\s*$} $text -> n unit] || ![string is double -strict $n]
        || ![dict exists {PF 1.0 FF 1e-3 NF 1e3} [string toupper $unit]]} {
        error "SPEF $path: no *C_UNIT line that reads"
    }
    set scale [expr {$n * [dict get {PF 1.0 FF 1e-3 NF 1e3} [string toupper $unit]]}]
    set map [dict create]
    foreach {- k name} [regexp -all -inline -line {^\*(\d+)\s+(\S+)\s*$} $text] { dict set map *$k $name }
    set nets [dict create]
    set cur ""
    set ended 0
    set lines [split $text \n]
    set k 0
    foreach l $lines {
        incr k
        if {[regexp {^\*D_NET\s+(\S+)\s+(\S+)\s*$} $l -> id c]} {
            if {$cur ne ""} { error "SPEF $path: line $k: *D_NET $id before the *END of $cur" }
            set name [expr {[dict exists $map $id] ? [dict get $map $id] : $id}]
            set name [string map {\\ {}} $name]
            if {![zu::block_finite $c] || !($c > 0)} { error "SPEF $path: line $k: net $name's total '$c' is not a positive number" }
            if {[dict exists $nets $name]} { error "SPEF $path: line $k: net $name twice" }
            dict set nets $name [expr {$c * $scale}]
            set cur $name
            continue
        }
        if {[regexp {^\*D_NET} $l]} { error "SPEF $path: line $k: a *D_NET line that does not read: $l" }
        if {[regexp {^\*END\s*$} $l]} {
            if {$cur eq ""} { error "SPEF $path: line $k: *END outside a net" }
            set cur ""
            set ended $k
        }
    }
    if {$cur ne ""} { error "SPEF $path: net $cur has no *END (the file is cut short)" }
    if {![dict size $nets]} { error "SPEF $path: no *D_NET" }
    if {[string trim [join [lrange $lines $ended end] \n]] ne ""} { error "SPEF $path: text after the last net's *END" }
    if {$t ne ""} {
        set want [lsort [dict keys [zu::tile_nets $t]]]
        set got [lsort [dict keys $nets]]
        if {$got ne $want} {
            set miss [lmap x $want {expr {$x in $got ? [continue] : $x}}]
            set extra [lmap x $got {expr {$x in $want ? [continue] : $x}}]
            error "SPEF $path: [llength $got] nets, the tile [dict get $t name] has [llength $want]; missing {[lrange $miss 0 9]}, not the tile's {[lrange $extra 0 9]}"
        }
    }
    set sum 0.0
    dict for {- c} $nets { set sum [expr {$sum + $c}] }
    return [dict create total_c $sum nets $nets]
}

# A copy of the SPEF spef for a configuration whose disabled drivers
# (insts, zu::tile_sta_config's disabled) OpenSTA's script cuts from their
# nets (zu::tile_sta_setup_text), written to out.  Why: OpenSTA's
# disconnect_pin deletes the cut pin's node from the net's parasitic
# network, with every capacitor on it; on the 4/4 tile in the LUT
# configuration that took 3.88 of the 14.43 fF OpenRCX gives trk_e[0]
# (report_net's wire capacitance 10.55 fF after the cut), wire that is
# still there when the driver is off.  In the copy each output pin of a
# disabled instance in a net's *CONN (*I <inst>:<pin> O or B) is instead
# an internal node of that net (<net>:<n>, n past the file's node
# numbers), the same name in every *CAP and *RES line of every net, and
# leaves the *CONN; the totals and every other line stay as written.
# Returns dict path, nodes (the pins made nodes: {inst/pin net}).  A
# disabled instance the SPEF does not name, or with no output pin in any
# net, is an error.
proc zu::tile_layout_spef_cut {spef insts out} {
    if {![file exists $spef]} { error "tile timing: no SPEF $spef" }
    set text [zu::so_slurp $spef]
    set ids [dict create]
    set names [dict create]
    foreach {- k name} [regexp -all -inline -line {^\*(\d+)\s+(\S+)\s*$} $text] {
        set name [string map {\\ {}} $name]
        dict set ids $name *$k
        dict set names *$k $name
    }
    set byid [dict create]
    foreach i $insts {
        if {![dict exists $ids $i]} { error "tile timing: SPEF $spef does not name the disabled instance $i" }
        dict set byid [dict get $ids $i] $i
    }
    set top 0
    foreach {- n} [regexp -all -inline -line {\*\d+:(\d+)(?:\s|$)} $text] { if {$n > $top} { set top $n } }
    # the pins to cut, by the net whose *CONN lists them
    set map [dict create]
    set nodes {}
    set net ""
    foreach l [split $text \n] {
        if {[regexp {^\*D_NET\s+(\S+)} $l -> net]} continue
        if {[regexp {^\*I\s+(\*\d+):(\S+)\s+([OB])\s} $l -> id pin dir] && [dict exists $byid $id]} {
            if {[dict exists $map $id:$pin]} { error "tile timing: SPEF $spef: the pin [dict get $byid $id]/$pin in two nets" }
            dict set map $id:$pin $net:[incr top]
            lappend nodes [list [dict get $byid $id]/$pin [expr {[dict exists $names $net] ? [dict get $names $net] : $net}]]
        }
    }
    set cut [lsort -unique [lmap n $nodes {lindex [split [lindex $n 0] /] 0}]]
    set none [lmap i $insts {expr {$i in $cut ? [continue] : $i}}]
    if {[llength $none]} { error "tile timing: SPEF $spef: no output pin of the disabled instances [lrange $none 0 9] on a net" }
    set lines {}
    foreach l [split $text \n] {
        if {[regexp {^\*I\s+(\S+)\s} $l -> p] && [dict exists $map $p]} continue
        if {[regexp {^\d+\s} $l]} { set l [join [lmap w [regexp -all -inline {\S+} $l] {expr {[dict exists $map $w] ? [dict get $map $w] : $w}}] { }] }
        lappend lines $l
    }
    zu::so_spit $out [join $lines \n]
    return [dict create path $out nodes $nodes]
}

# Total C by corner (caps: corner -> pF) against the decks' order: each
# total a positive number, and the corners whose decks are the kit's min,
# nom and max (spec.tcl corners' rc) in that order of total C, strictly,
# as the routed block's sign-off holds it.  Returns a list of faults,
# empty when met.
proc zu::tile_layout_rc_faults {caps} {
    set bad {}
    dict for {c v} $caps {
        if {![zu::block_finite $v] || !($v > 0)} { lappend bad "corner $c: total C '$v' is not a positive number" }
    }
    if {[llength $bad]} { return $bad }
    set want {}
    foreach k {min nom max} {
        dict for {c -} $caps { if {[string match "*.$k.*" [zu::spec::corner $c rc]]} { lappend want $c } }
    }
    if {[llength $want] < 2} { lappend bad "corners {[dict keys $caps]}: fewer than two decks of min, nom, max to order" }
    for {set i 1} {$i < [llength $want]} {incr i} {
        set a [lindex $want [expr {$i - 1}]]; set b [lindex $want $i]
        if {!([dict get $caps $a] < [dict get $caps $b])} {
            lappend bad [format "total C at %s (%s) %.6f pF is not under %s's (%s) %.6f pF" $a [zu::spec::corner $a rc] [dict get $caps $a] $b [zu::spec::corner $b rc] [dict get $caps $b]]
        }
    }
    return $bad
}

# ---------------------------------------------------------------- OpenSTA with the SPEF

# The report_parasitic_annotation section of an OpenSTA log whose script
# read a SPEF (zu::tile_sta_setup_text): dict unannotated (the drivers it
# lists), partial (its count of partially unannotated drivers).  A log
# without the section, or with a count that is not its list's length, is
# an error.
proc zu::tile_layout_annotation {out} {
    set sec [lsearch -inline -exact -index 0 [zu::block_sections $out] annotation]
    if {$sec eq ""} { error "STA log: no annotation section (the SPEF was not read)" }
    set text [lindex $sec 2]
    if {![regexp -line {^Found (\d+) unannotated drivers\.$} $text -> nu]} { error "STA log: the annotation section has no count of unannotated drivers" }
    if {![regexp -line {^Found (\d+) partially unannotated drivers\.$} $text -> np]} { error "STA log: the annotation section has no count of partially unannotated drivers" }
    set list {}
    set in 0
    foreach l [split $text \n] {
        if {[regexp {^Found \d+ unannotated drivers\.$} $l]} { set in 1; continue }
        if {[regexp {^Found \d+ partially} $l]} { set in 0; continue }
        if {$in && [regexp {^\s+(\S+)\s*$} $l -> p]} { lappend list $p }
    }
    if {[llength $list] != $nu} { error "STA log: $nu unannotated drivers counted, [llength $list] listed" }
    return [dict create unannotated $list partial $np]
}

# The annotation of a log against what the script cut (its ZU-CUT lines):
# faults unless the drivers without parasitics are exactly the disabled
# drivers' outputs cut from their tracks, and none is partly annotated.
proc zu::tile_layout_annotation_faults {out spef} {
    set ann [zu::tile_layout_annotation $out]
    set cut {}
    foreach l [split $out \n] {
        if {[string match "ZU-CUT *" $l]} { lappend cut [lindex $l 1] }
    }
    set cut [lsort -unique $cut]
    set bad {}
    if {[lsort [dict get $ann unannotated]] ne $cut} {
        set other [lmap p [dict get $ann unannotated] {expr {$p in $cut ? [continue] : $p}}]
        set lost [lmap p $cut {expr {$p in [dict get $ann unannotated] ? [continue] : $p}}]
        lappend bad "SPEF $spef: [llength [dict get $ann unannotated]] drivers without parasitics, [llength $cut] cut from their tracks; others {[lrange $other 0 9]}, cut but annotated {[lrange $lost 0 9]}"
    }
    if {[dict get $ann partial] != 0} { lappend bad "SPEF $spef: [dict get $ann partial] drivers partially unannotated" }
    return $bad
}

# The path section tag/way (zu::tile_sta's `path lut max`) of a log as
# numbers: dict start and end (the ports), start_ns (the start's time: the
# input delay), arrival_ns, delay_ns (arrival less start), slack_ns, pins
# ({pin edge ns} in order), insts (the instances it passes, in order),
# cells (inst -> cell).  A section missing, a path without a start, an
# arrival or a slack, or a line that does not read: an error.
proc zu::tile_layout_path_read {out tag way} {
    set sec {}
    foreach s [zu::block_sections $out] {
        if {[lindex $s 0] eq "path" && [lindex $s 1] eq [list $tag $way]} { set sec $s }
    }
    if {$sec eq ""} { error "STA log: no path $tag $way section" }
    set text [lindex $sec 2]
    if {[regexp -line {^No paths found\.$} $text]} { error "STA log: no $way path $tag" }
    if {![regexp -line {^Startpoint: (\S+)} $text -> start] || ![regexp -line {^Endpoint: (\S+)} $text -> end]} {
        error "STA log: the path $tag $way has no start or end point"
    }
    set arrival ""
    set pins {}; set insts {}; set cells [dict create]
    foreach l [split $text \n] {
        if {[regexp {^\s*(\S+)\s+data arrival time\s*$} $l -> a]} {
            if {![zu::block_finite $a]} { error "STA log: path $tag $way: arrival '$a' is not a number" }
            if {$arrival eq ""} { set arrival $a } elseif {abs($a + $arrival) > 1e-4} { error "STA log: path $tag $way arrives at $arrival and at $a" }
            continue
        }
        if {![regexp {\s[\^v]\s+\S+\s+\(} $l]} continue
        if {![regexp {^\s*(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+([\^v])\s+(\S+)\s+\(([^)]+)\)\s*$} $l -> incr time edge pin cell]} {
            error "STA log: path $tag $way: a line that does not read: $l"
        }
        lappend pins [list $pin [expr {$edge eq "^" ? "rise" : "fall"}] $time]
        if {[string first / $pin] >= 0} {
            set inst [lindex [split $pin /] 0]
            if {$inst ni $insts} { lappend insts $inst }
            dict set cells $inst $cell
        }
    }
    if {![llength $pins]} { error "STA log: path $tag $way lists no pin" }
    if {$arrival eq ""} { error "STA log: path $tag $way has no data arrival time" }
    if {![regexp -line {^\s*(\S+)\s+slack \((?:MET|VIOLATED)\)} $text -> slack] || ![zu::block_finite $slack]} {
        error "STA log: path $tag $way has no slack that reads"
    }
    lassign [lindex $pins 0] p0 - t0
    lassign [lindex $pins end] p1 - t1
    if {$p0 ne $start || $p1 ne $end} { error "STA log: path $tag $way lists $p0 to $p1, its start and end points are $start and $end" }
    if {abs($t1 - $arrival) > 1e-4} { error "STA log: path $tag $way arrives at $arrival, its last pin at $t1" }
    return [dict create start $start end $end start_ns $t0 arrival_ns $arrival delay_ns [format %.4f [expr {$arrival - $t0}]] \
        slack_ns $slack pins $pins insts $insts cells $cells]
}

# OpenSTA on tile t in configuration cfg at corner (tt, ss: spec.tcl) with
# the SPEF spef, in dir (zu::tile_sta with o's corner and spef; the log is
# dir/<name>.<corner>.log).  Returns dict corner, spef, log, path (the
# `lut` max path, zu::tile_layout_path_read: the longest from a track a
# LUT input reads to the output track), hold (its min path's slack),
# annotation (zu::tile_layout_annotation), faults (zu::tile_sta_faults:
# the tile's whole verdict at that corner, and a driver the SPEF left
# unannotated other than the cut ones), summary (zu::tile_sta_summary).
# The configuration must have a `lut` path (ff 0).
proc zu::tile_layout_sta {t cfg spef corner dir} {
    if {![file exists $spef]} { error "tile timing: no SPEF $spef" }
    zu::spec::corner $corner
    # the SPEF read whole first: OpenSTA would time a SPEF cut short with
    # the nets it has
    zu::tile_layout_spef_read $spef $t
    # the disabled drivers' pins as wire nodes (zu::tile_layout_spef_cut)
    set cut [zu::tile_layout_spef_cut $spef [dict get [zu::tile_sta_config $t $cfg] disabled] \
        [file join $dir [dict get $t name].$corner.cut.spef]]
    set res [zu::tile_sta $t $cfg [dict create dir $dir tag $corner corner $corner spef [file normalize [dict get $cut path]]]]
    set out [dict get $res out]
    set r [zu::tile_sta_parse $out]
    if {![dict exists [dict get $res paths] paths lut]} { error "tile timing: the configuration [list $cfg] has no LUT path (ff must be 0)" }
    set path [zu::tile_layout_path_read $out lut max]
    set hold [zu::tile_layout_path_read $out lut min]
    set ann [zu::tile_layout_annotation $out]
    set faults [zu::tile_sta_faults $r $t $cfg [dict get $res paths]]
    lappend faults {*}[zu::tile_layout_annotation_faults $out $spef]
    return [dict create corner $corner spef $spef cut_spef [dict get $cut path] log [dict get $res log] path $path hold [dict get $hold slack_ns] \
        annotation $ann faults $faults summary [zu::tile_sta_summary $r]]
}

# The same path at a fast and a slow corner (zu::tile_layout_sta's):
# faults unless the slow corner's delay is greater, and the two paths run
# through the same instances.
proc zu::tile_layout_slower_faults {fast slow} {
    set bad {}
    set a [dict get $fast path delay_ns]; set b [dict get $slow path delay_ns]
    if {!($b > $a)} { lappend bad "the LUT path at [dict get $slow corner] ($b ns) is not slower than at [dict get $fast corner] ($a ns)" }
    if {[dict get $fast path insts] ne [dict get $slow path insts]} {
        lappend bad "the LUT path runs through {[dict get $fast path insts]} at [dict get $fast corner], {[dict get $slow path insts]} at [dict get $slow corner]"
    }
    return $bad
}

# One line of a corner's figures for a report.
proc zu::tile_layout_sta_line {s} {
    set p [dict get $s path]
    return [format "%s: %s -> %s %.4f ns (arrival %.4f, input delay %.4f, slack %.4f) through %s" \
        [dict get $s corner] [dict get $p start] [dict get $p end] [dict get $p delay_ns] [dict get $p arrival_ns] \
        [dict get $p start_ns] [dict get $p slack_ns] [join [dict get $p insts] { }]]
}

# ---------------------------------------------------------------- the independent check

# Magic's extraction of the routed tile's GDS, mode c (zu::extract_cell),
# into dir: returns the netlist's path (dir/<top>.c.spice).
proc zu::tile_layout_extract {gds top dir} {
    if {![file exists $gds]} { error "tile timing: no GDS $gds (zu::tile_layout_run)" }
    set dir [file normalize $dir]
    file mkdir $dir
    set net [file join $dir $top.c.spice]
    file delete -force $net
    zu::run_magic $dir [list zu::extract_cell [file normalize $gds] $top $dir c]
    if {![file exists $net]} { error "tile timing: Magic's extraction of $gds wrote no $net" }
    return $net
}

# A netlist's lines with the continuation lines ("+ ...") joined.
proc zu::tile_layout_joined {text} {
    set out {}
    foreach l [split $text \n] {
        if {[string match +* $l] && [llength $out]} {
            lset out end "[lindex $out end] [string trim [string range $l 1 end]]"
        } else {
            lappend out $l
        }
    }
    return $out
}

# Magic's extraction of the tile (src) made into what the tile's ngspice
# bench reads, written to dst.  Why each change:
#   - Magic names a net inside the tile after one of its cell terminals
#     (inst/pin: ff/D) or after a port's label, not after the tile's net:
#     the bench probes nets by the tile's names (v(xtile.<net>): the
#     latches' outputs, the nets of OpenSTA's path).  Each node of the
#     tile's subcircuit that a cell's pin reaches takes the name of the
#     tile's net on that pin (zu::tile_build's instances, by the position
#     of the pin in the extracted cell's .subckt line).  A node that would
#     take two names, a net of the tile on two nodes, an instance of the
#     tile missing from the extraction or of another cell, a new name that
#     is already another node's: an error (LVS would not match).
#   - Magic writes no sa, sb, sd on its devices (KIT-NOTES, "Magic, batch
#     Tcl"); the cells' netlists our Liberty was characterized from carry
#     the kit CDL's (zu::char::prepare_netlist), and the bench of the
#     tile of extracted cells does too: every device in every subcircuit
#     gets them here, so the comparison is like for like.
#   - Magic writes the capacitors in another order on each run (KIT-NOTES,
#     "Magic, batch Tcl"): each subcircuit's capacitors are sorted, so one
#     extraction gives one deck.
#   - Magic writes a capacitor of value 0 for many node pairs (cthresh 0:
#     11055 of the 4/4 tile's 25775 in its own subcircuit); they change
#     nothing in the circuit and are left out, so ngspice does not carry
#     them.  Negative ones (Magic's correction of a cell's capacitance
#     where the tile's wiring covers it) are kept as written.
# The tile's .subckt ports must be zu::tile_subckt_ports, in order.  A line
# of another kind than a device, an instance or a capacitor inside a
# subcircuit is an error.  Returns dict path, renamed (nodes named), nets
# (tile net -> the node Magic named it), devices (device lines, in the
# cells' subcircuits), caps (capacitors written), zero (capacitors of
# value 0 left out), wire_c (the sum of the tile's own subcircuit's
# capacitors, pF).
proc zu::tile_layout_spice_prepare {t src dst} {
    if {![file exists $src]} { error "tile timing: no extracted netlist $src" }
    set top [dict get $t name]
    set lines [zu::tile_layout_joined [zu::so_slurp $src]]
    set stress [format "sa=%s sb=%s sd=%s" $zu::tpl::sa $zu::tpl::sb $zu::tpl::sd]
    # the subcircuits' ports
    set subs [dict create]
    foreach l $lines {
        if {[regexp -nocase {^\.subckt\s+(\S+)\s*(.*)$} $l -> name rest]} { dict set subs $name [regexp -all -inline {\S+} $rest] }
    }
    if {![dict exists $subs $top]} { error "tile timing: $src has no .subckt $top" }
    if {[dict get $subs $top] ne [zu::tile_subckt_ports $t]} {
        error "tile timing: $src: .subckt $top has the ports {[dict get $subs $top]}, the reference netlist {[zu::tile_subckt_ports $t]}"
    }
    # the tile's nets on the extracted instances' nodes
    set insts [zu::tile_sta_insts $t]
    set ren [dict create]
    set seen {}
    set in ""
    foreach l $lines {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $l -> in]} continue
        if {[regexp -nocase {^\.ends} $l]} { set in ""; continue }
        if {$in ne $top || ![regexp -nocase {^x(\S+)\s+(.*)$} $l -> inst rest]} continue
        set w [regexp -all -inline {\S+} $rest]
        set sub [lindex $w end]
        set nodes [lrange $w 0 end-1]
        if {![dict exists $insts $inst]} continue
        lassign [dict get $insts $inst] cell conns
        if {$sub ne [zu::full_name $cell]} { error "tile timing: $src: instance $inst is a $sub, the tile's is [zu::full_name $cell]" }
        if {![dict exists $subs $sub] || [llength [dict get $subs $sub]] != [llength $nodes]} { error "tile timing: $src: instance $inst's nodes are not its subcircuit's ports" }
        lappend seen $inst
        foreach port [dict get $subs $sub] node $nodes {
            if {![dict exists $conns $port]} continue
            set net [dict get $conns $port]
            if {[dict exists $ren $node] && [dict get $ren $node] ne $net} {
                error "tile timing: $src: node $node is on the tile's nets [dict get $ren $node] and $net"
            }
            dict set ren $node $net
        }
    }
    set missing [lmap i [dict keys $insts] {expr {$i in $seen ? [continue] : $i}}]
    if {[llength $missing]} { error "tile timing: $src: the tile's instances [lrange $missing 0 9] are not in the extraction" }
    set nets [dict create]
    dict for {node net} $ren {
        if {[dict exists $nets $net] && [dict get $nets $net] ne $node} { error "tile timing: $src: the tile's net $net is on the nodes [dict get $nets $net] and $node" }
        dict set nets $net $node
    }
    # a new name must not be a node the renaming leaves alone
    set kept {}
    set in ""
    foreach l $lines {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $l -> in]} continue
        if {$in ne $top} continue
        if {[regexp -nocase {^x\S+\s+(.*)$} $l -> rest]} { set ns [lrange [regexp -all -inline {\S+} $rest] 0 end-1] } elseif {
            [regexp -nocase {^c\S*\s+(\S+)\s+(\S+)\s+\S+\s*$} $l -> a b]} { set ns [list $a $b] } else continue
        foreach n $ns { if {![dict exists $ren $n]} { dict set kept $n 1 } }
    }
    foreach p [dict get $subs $top] { dict set kept $p 1 }
    dict for {node net} $ren {
        if {$node ne $net && [dict exists $kept $net]} { error "tile timing: $src: the tile's net $net would merge with the node of that name" }
    }
    # the netlist written
    set out {}
    set in ""
    set caps {}
    set ndev 0; set ncap 0; set zero 0
    set wire 0.0
    set name {{ren n} { expr {[dict exists $ren $n] ? [dict get $ren $n] : $n} }}
    foreach l $lines {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $l -> in]} { lappend out $l; set caps {}; continue }
        if {[regexp -nocase {^\.ends} $l]} {
            set k 0
            foreach c [lsort $caps] { lappend out "C$k [join $c { }]"; incr k }
            incr ncap $k
            set in ""
            lappend out $l
            continue
        }
        if {$in eq "" || [string trim $l] eq "" || [string match {\**} $l]} { lappend out $l; continue }
        if {[regexp -nocase {^[xm]\S*\s+.*\ysky130_fd_pr__(special_)?[np]fet_\S+} $l]} {
            if {[regexp -nocase {\ysa\s*=} $l]} { error "tile timing: $src: a device already states sa: $l" }
            lappend out "$l $stress"
            incr ndev
            continue
        }
        if {[regexp -nocase {^x\S+\s} $l]} {
            if {$in ne $top} { error "tile timing: $src: an instance inside $in: $l" }
            set w [regexp -all -inline {\S+} $l]
            lappend out [join [concat [lindex $w 0] [lmap n [lrange $w 1 end-1] {apply $name $ren $n}] [lindex $w end]] { }]
            continue
        }
        if {[regexp -nocase {^c\S*\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $l -> a b v]} {
            set f [zu::tile_layout_farads $v]
            if {$f eq ""} { error "tile timing: $src: a capacitance that does not read: $l" }
            if {$f == 0} { incr zero; continue }
            if {$in eq $top} {
                set a [apply $name $ren $a]; set b [apply $name $ren $b]
                set wire [expr {$wire + $f * 1e12}]
            }
            lappend caps [concat [lsort [list $a $b]] $v]
            continue
        }
        error "tile timing: $src: a line inside $in the bench does not know: $l"
    }
    zu::so_spit $dst "* $top: Magic's extraction $src, nets named by the tile's netlist, devices with sa/sb/sd, capacitors sorted (zu::tile_layout_spice_prepare, zu/fabric/tilewires.tcl)\n[join $out \n]\n"
    return [dict create path $dst renamed [llength [lmap {n m} $ren {expr {$n eq $m ? [continue] : $n}}]] nets $nets \
        devices $ndev caps $ncap zero $zero wire_c $wire]
}

# A SPICE capacitance (0, 1.5f, 2e-15, 0.3p) in farads, or "" when it
# does not read.
proc zu::tile_layout_farads {v} {
    if {![regexp -nocase {^(-?[0-9.]+(?:e[-+]?\d+)?)(f|p|n|u|m)?$} $v -> x s]} { return "" }
    if {![string is double -strict $x]} { return "" }
    return [expr {$x * [dict get {"" 1.0 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3} [string tolower $s]]}]
}

# The independent check: OpenSTA with spef (zu::tilespice_sta: the
# tile's corner, the LUT configuration of zu::tile_sta_configs) and the
# bench of zu/fabric/tilespice.tcl on netlist (zu::tile_layout_spice_prepare's),
# one ngspice run, in dir.  Returns dict cfgs, sta, sim (zu::tilespice_sim's),
# cmp (zu::tilespice_compare's with spec.tcl's tile_spice_rel), worst
# (zu::tilespice_worst of its rows).  A fault of the configured tile in
# ngspice (a bit not taken, an output not the table's) is an error.
proc zu::tile_layout_spice {t netlist spef dir} {
    if {![file exists $netlist]} { error "tile timing: no netlist $netlist" }
    if {![file exists $spef]} { error "tile timing: no SPEF $spef" }
    zu::tile_layout_spef_read $spef $t
    set cfgs [dict create ff0 [dict get [zu::tile_sta_configs $t] ff0]]
    set cut [zu::tile_layout_spef_cut $spef [dict get [zu::tile_sta_config $t [dict get $cfgs ff0]] disabled] \
        [file join $dir sta [dict get $t name].ff0.cut.spef]]
    set sta [zu::tilespice_sta $t $cfgs [dict create dir [file join $dir sta] spef [file normalize [dict get $cut path]]]]
    dict for {tag r} $sta {
        set bad [zu::tile_layout_annotation_faults [dict get $r out] $spef]
        if {[llength $bad]} { error "tile timing: $tag: [join $bad {; }]" }
    }
    set probes [dict create]
    dict for {tag r} $sta {
        foreach e {rise fall} { dict set probes $tag $e [zu::tilespice_probes $t [dict get $r paths $e max]] }
    }
    set sim [zu::tilespice_sim $t $netlist $cfgs $probes [dict merge [dict create dir [file join $dir sim]] $zu::tilewires::bench]]
    set cmp [zu::tilespice_compare $t $sta [dict get $sim results] [dict get $zu::spec::limits tile_spice_rel]]
    return [dict create cfgs $cfgs sta $sta sim $sim cmp $cmp worst [zu::tilespice_worst [dict get $cmp rows]]]
}
