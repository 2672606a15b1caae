# Gate: the tile's layout (issue 24), as `make test` built it before the
# tests run (zu::tile_layout_builds): the spec tile (-lut 4 -tracks 4) and
# -lut 3 -tracks 2, each routed on the kit's tracks, in
# build/tiles/<name>/layout/kit/ (summary.txt, a Tcl dict written by
# zu::tile_layout_run, and the files beside it).  A run that is missing
# fails each test that reads it, by name.
#
# From each run: Magic drc(full) and KLayout report zero on the tile and on
# both pairs, KLayout with more rule categories than spec.tcl's
# drc_min_rules; netgen LVS matches with the ports in order on the tile and
# both pairs; the router's own DRC is zero; the placement check
# (zu::tile_place_faults on the placement read back from routed.def) finds
# nothing: every edge port has its partner exactly opposite, every row is
# filled from site 0 to the last; the met4 power straps and the met1 rails
# reach the die's edges; met5 holds no wire.
#
# Damaged copies (zu/fabric/tiledamage.tcl, each a deliberate test bug
# written under build/tiles/<name>/layout/damage/, never into the run),
# each caught by its gate: a wire of the LUT select net lutin_0 cut (LVS);
# an edge port moved one track along its edge (the tile alone still
# matches its netlist, the pair sharing that edge does not); a cell moved
# one site onto its neighbour (the placement check); an inner row's tap
# taken out (LU.2/LU.3 in Magic's drc(full)).
#
# The limits on hand-made inputs: the placement check and the tap-slot
# check one site (or 5 nm) either side of each verdict; garbled or missing
# inputs (a DEF cut short, a component line that does not read, a route
# log without its totals, a missing summary or lyrdb) are errors; a tile
# kind, LUT size or track count outside spec.tcl stops with an error that
# names it, and the folder of an earlier run keeps its files.
# tests/all.tcl: long
package require tcltest 2
namespace import -force ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. zuloom.tcl]

# The runs the tests read: variant -> {t dir}.  The folder is
# zu::tile_layout_dir's, spelt out here so that reading it creates nothing.
# (A development script may set tl_runs before sourcing this file.)
if {![info exists tl_runs]} {
    set tl_runs [dict create]
    foreach {K W} {4 4 3 2} {
        set t [zu::tile_build clb -lut $K -tracks $W]
        dict set tl_runs l${K}_t$W [dict create t $t dir [file join $zu::root build tiles [dict get $t name] layout kit]]
    }
}
set tl_lef [file join $zu::root views zuloom.lef]

# The damage folder of a variant: build/tiles/<name>/layout/damage/<case>,
# made afresh (this file's own).
proc tl_damage_dir {v case} {
    set t [dict get $::tl_runs $v t]
    set d [file join $zu::root build tiles [dict get $t name] layout damage $case]
    file delete -force $d
    file mkdir $d
    return $d
}

proc tl_t {v} { return [dict get $::tl_runs $v t] }
proc tl_name {v} { return [dict get $::tl_runs $v t name] }

# A file of a run; a missing one is an error naming it.
proc tl_file {v args} {
    set f [file join [dict get $::tl_runs $v dir] {*}$args]
    if {![file exists $f]} { error "[tl_name $v]: no $f (make test builds it: zu::tile_layout_builds)" }
    return $f
}

# A run's summary.txt, read as a dict; missing, or not a dict holding every
# part, is an error.
proc tl_summary {path} {
    if {![file exists $path]} { error "no summary $path (make test builds it: zu::tile_layout_builds)" }
    set s [zu::so_slurp $path]
    if {[catch {dict size $s}]} { error "$path does not read as a Tcl dict" }
    foreach k {name route placement tile pair_h pair_v} {
        if {![dict exists $s $k]} { error "$path has no '$k'" }
    }
    return $s
}
proc tl_sum {v} { return [tl_summary [file join [dict get $::tl_runs $v dir] summary.txt]] }

# The text of a DEF's section sec (NETS, SPECIALNETS, ...) between its
# head line and its END line; missing, an error.  (Found with string
# first: a non-greedy regexp across the whole DEF takes seconds.)
proc tl_section {def sec} {
    set text [zu::so_slurp $def]
    if {![regexp -indices -line "^$sec \\d+ ;\$" $text h]} { error "$def: no $sec section" }
    set b [string first "\nEND $sec\n" $text [lindex $h 1]]
    if {$b < 0} { error "$def: $sec has no END $sec" }
    return [string range $text [expr {[lindex $h 1] + 1}] $b]
}

# A DEF's SPECIALNETS shapes: {net layer width shape x1 y1 x2 y2} for each
# two-point segment (* resolved).
proc tl_special {def} {
    set out {}
    set net ""
    foreach l [split [tl_section $def SPECIALNETS] \n] {
        if {[regexp {^\s*- (\S+)} $l -> net]} continue
        if {[regexp {(?:\+ ROUTED|NEW) (\S+) (\d+) \+ SHAPE (\S+) \( (-?\d+) (-?\d+) \) \( (\S+) (\S+) \)} $l -> layer w shape x1 y1 x2 y2]} {
            if {$x2 eq "*"} { set x2 $x1 }
            if {$y2 eq "*"} { set y2 $y1 }
            lappend out [list $net $layer $w $shape $x1 $y1 $x2 $y2]
        }
    }
    return $out
}

# The DEF's NETS section text.
proc tl_nets {def} { return [tl_section $def NETS] }

# The DEF's die in dbu, and the dbu per micron.
proc tl_die {def} {
    set text [zu::so_slurp $def]
    if {![regexp {UNITS DISTANCE MICRONS (\d+)} $text -> dbu]} { error "$def: no UNITS" }
    if {![regexp {DIEAREA \( 0 0 \) \( (\d+) (\d+) \)} $text -> w h]} { error "$def: no DIEAREA from 0 0" }
    return [list $dbu $w $h]
}

# The verdicts of one layout's gates from its summary part: faults, each
# judged here on the numbers (spec.tcl's limits through the verdict procs
# the other gates use), not on the summary's pass flags.
proc tl_gate_faults {what part} {
    set f {}
    set m [dict get $part drc_magic]
    if {[catch {zu::signoff_drc_verdict "$what magic drc(full)" [dict get $m count]} e]} { lappend f "$e: [dict get $m rules]" }
    set k [dict get $part drc_klayout]
    if {[catch {zu::signoff_klayout_verdict "$what klayout" [dict get $k count] [dict get $k categories]} e]} { lappend f "$e: [dict get $k rules]" }
    set l [dict get $part lvs]
    if {[dict get $l result] ne "match" || [dict get $l port_order] != 1} { lappend f "$what lvs: [dict get $l result], port order [dict get $l port_order]" }
    return $f
}

# ---------------------------------------------------------------- the builds

foreach v [dict keys $tl_runs] {
    test tile-layout-$v-summary "[tl_name $v]: make test's run left summary.txt (every part) and its outputs" -body {
        tl_sum $v
        lmap f [list route/routed.def route/route.log mag/[tl_name $v].gds [tl_name $v].spice \
                pair_h/[tl_name $v]_pair_h.gds pair_v/[tl_name $v]_pair_v.gds] { file exists [file join [dict get $tl_runs $v dir] $f] }
    } -result {1 1 1 1 1 1}

    test tile-layout-$v-gates "[tl_name $v]: Magic drc(full) 0, KLayout 0 over drc_min_rules categories, LVS match in port order: the tile, side by side, stacked" -body {
        set s [tl_sum $v]
        set f {}
        foreach what {tile pair_h pair_v} {
            set p [dict get $s $what]
            puts "  [tl_name $v] $what: magic [dict get $p drc_magic count], klayout [dict get $p drc_klayout count] ([dict get $p drc_klayout categories] categories), lvs [dict get $p lvs result]"
            lappend f {*}[tl_gate_faults $what $p]
        }
        set f
    } -result {}

    test tile-layout-$v-reports "[tl_name $v]: the summary's numbers are the reports' (each lyrdb read again, each netgen report's final line)" -body {
        set s [tl_sum $v]
        set n [tl_name $v]
        set out {}
        foreach what {tile pair_h pair_v} top [list $n ${n}_pair_h ${n}_pair_v] {
            set k [zu::lyrdb_read [tl_file $v $what drc $top.lyrdb]]
            set rep [zu::so_slurp [tl_file $v $what lvs $top.lvs.txt]]
            lappend out [expr {[dict get $k count] == [dict get $s $what drc_klayout count] && [dict get $k categories] == [dict get $s $what drc_klayout categories]}] \
                [regexp {Final result:\s*Circuits match uniquely\.} $rep]
        }
        set out
    } -result {1 1 1 1 1 1}

    test tile-layout-$v-route "[tl_name $v]: the router's DRC 0; met5 holds no wire (route log and DEF NETS); the figures are the log's" -body {
        set s [tl_sum $v]
        set r [zu::tile_route_figures [tl_file $v route route.log]]
        set nets [tl_nets [tl_file $v route routed.def]]
        puts "  [tl_name $v] route: wire [dict get $r wire] um, vias [dict get $r vias], router DRC [dict get $r router_drc]"
        list [dict get $r router_drc] [dict get $r wire_met5] [regexp -all {\mmet5\M|M4M5} $nets] [expr {$r eq [dict get $s route]}]
    } -result {0 0 0 1}

    test tile-layout-$v-placement "[tl_name $v]: the placement read back from routed.def passes the placement check (partners opposite, rows filled, cells on sites, no overlap); the summary says the same" -body {
        set t [tl_t $v]
        set got [zu::tile_def_place [tl_file $v route routed.def] $tl_lef]
        list [zu::tile_place_faults $got [zu::tilegen::clb_partners $t]] [dict get [tl_sum $v] placement faults]
    } -result {{} {}}

    test tile-layout-$v-partners "[tl_name $v]: every edge port of the DEF is in the partner list, on the edge it names (so that the check above misses none)" -body {
        set t [tl_t $v]
        set got [zu::tile_def_place [tl_file $v route routed.def] $tl_lef]
        set partners [zu::tilegen::clb_partners $t]
        set named [dict create]
        foreach {a ea b eb} $partners { dict set named $a 1; dict set named $b 1 }
        set missing {}
        foreach pin [dict get $got pins] {
            if {![dict exists $named [lindex $pin 0]]} { lappend missing [lindex $pin 0] }
        }
        # and every port of the netlist but the supplies has a pin
        set pins [lsort -unique [lmap p [dict get $got pins] {lindex $p 0}]]
        set ports [lsort [lmap p [zu::tile_subckt_ports $t] { expr {$p in {VPWR VGND} ? [continue] : $p} }]]
        list $missing [expr {$pins eq $ports}]
    } -result {{} 1}

    test tile-layout-$v-power "[tl_name $v]: VPWR and VGND met4 straps from y <= 0 to y >= the die's height, met1 rails (one a row boundary) from x <= 0 to x >= its width" -body {
        set def [tl_file $v route routed.def]
        lassign [tl_die $def] dbu W H
        set sp [tl_special $def]
        set out {}
        foreach net {VPWR VGND} {
            set st [lsearch -all -inline -index 0 [lsearch -all -inline -index 1 $sp met4] $net]
            set st [lsearch -all -inline -index 3 $st STRIPE]
            set short [lmap s $st { lassign $s - - - - x1 y1 x2 y2; expr {min($y1, $y2) <= 0 && max($y1, $y2) >= $H ? [continue] : $s} }]
            lappend out $net [llength $st] $short
        }
        set rails [lsearch -all -inline -index 3 [lsearch -all -inline -index 1 $sp met1] FOLLOWPIN]
        set short [lmap s $rails { lassign $s - - - - x1 y1 x2 y2; expr {min($x1, $x2) <= 0 && max($x1, $x2) >= $W ? [continue] : $s} }]
        set ys [lsort -integer -unique [lmap s $rails {lindex $s 5}]]
        set rows [dict get [tl_sum $v] rows]
        set rh [expr {round([dict get $zu::spec::row height] * $dbu)}]
        set want {}
        for {set r 0} {$r <= $rows} {incr r} { lappend want [expr {$r * $rh}] }
        lappend out rails $short [expr {$ys eq $want}]
    } -result {VPWR 2 {} VGND 2 {} rails {} 1}
}

# ---------------------------------------------------------------- damaged copies

# The gate a rebuilt damaged DEF meets: Magic builds it (zu::tile_mg_build,
# as the run does), into d.
proc tl_build_copy {v def d} {
    set t [tl_t $v]
    set cells [lsort -unique [lmap i [dict get $t insts] {lindex $i 1}]]
    zu::run_magic $d [list zu::tile_mg_build $def [tl_name $v] $d $cells [zu::tile_subckt_ports $t]]
    set gds [file join $d [tl_name $v].gds]
    if {![file exists $gds]} { error "Magic wrote no $gds" }
    return $gds
}

# A damaged copy is sound as a test bug: it says so in its first line, and
# the build output it was made from is as it was (same size and time).
proc tl_copy_sound {src before out} {
    set f [open $out]; set first [gets $f]; close $f
    expr {[string match "# DELIBERATE TEST BUG*" $first] && [list [file size $src] [file mtime $src]] eq $before}
}
proc tl_stamp {src} { list [file size $src] [file mtime $src] }

foreach v [dict keys $tl_runs] {
    test tile-layout-$v-as-placed "[tl_name $v]: the routed DEF holds exactly the placement zu::tile_place makes (every instance and pin): OpenROAD moved nothing" -body {
        set p [zu::tile_place [tl_t $v]]
        set got [zu::tile_def_place [tl_file $v route routed.def] $tl_lef]
        list [expr {[lsort [dict get $got insts]] eq [lsort [dict get $p insts]]}] [expr {[lsort [dict get $got pins]] eq [lsort [dict get $p pins]]}] \
            [dict get $got sites] [dict get $got rows] [expr {[dict get $p sites] == [dict get $got sites] && [dict get $p rows] == [dict get $got rows]}]
    } -match glob -result {1 1 * * 1}
}

test tile-layout-damage-cut "a wire of the LUT select net lutin_0 cut (spec tile): LVS fails, netgen naming lutin_0, the devices the same" -body {
    set v l4_t4
    set d [tl_damage_dir $v cut]
    set src [tl_file $v route routed.def]; set before [tl_stamp $src]
    set cut [zu::tile_damage_cut_net $src lutin_0 [file join $d damaged.def]]
    puts "  cut: [dict get $cut line] (route parts [dict get $cut parts])"
    set gds [tl_build_copy $v [dict get $cut out] $d]
    set l [zu::signoff_lvs $gds [tl_name $v] [tl_file $v [tl_name $v].spice] [file join $d lvs]]
    set rep [zu::so_slurp [dict get $l report]]
    # the top cell's summary is netgen's last (the cells' come first)
    lassign [lrange [regexp -all -inline {Number of devices: (\d+)[^|\n]*\|Number of devices: (\d+)} $rep] end-1 end] da db
    puts "  top cell devices: layout $da, reference $db"
    list [dict get $l pass] [dict get $l result] [regexp {Net: lutin_0\M} $rep] [expr {$da ne "" && $da == $db}] \
        [tl_copy_sound $src $before [dict get $cut out]]
} -result {0 {no match} 1 1 1}

test tile-layout-damage-moved-port "trk_e\[0\] moved one met3 track along the east edge of -lut 3 -tracks 2 (the smaller tile: one route of ~13 s) and routed afresh: the tile alone matches its netlist, the side-by-side pair (the east-west edge) does not" -body {
    set v l3_t2
    set t [tl_t $v]; set n [tl_name $v]
    set d [tl_damage_dir $v moved_port]
    set p [zu::tile_damage_move_pin [zu::tile_place $t] {trk_e[0]}]
    puts "  [dict get $p damage]"
    set vf [zu::so_spit [file join $d $n.v] [zu::tile_verilog $t]]
    set ref [zu::so_spit [file join $d $n.spice] [zu::tile_spice $t]]
    zu::tile_route $p $vf kit [file join $d route]
    set gds [tl_build_copy $v [file join $d route routed.def] [file join $d mag]]
    set alone [zu::signoff_lvs $gds $n $ref [file join $d tile_lvs]]
    # the placement check sees the port off its partner too
    set pf [zu::tile_place_faults [zu::tile_def_place [file join $d route routed.def] $tl_lef] [zu::tilegen::clb_partners $t]]
    set top ${n}_pair_h
    set pd [file join $d pair_h]
    file mkdir $pd
    set pair [zu::tile_pair $t $p h $top]
    zu::run_magic $pd [list zu::tile_mg_pair $gds $n h [dict get $p width] [dict get $p height] $top [dict get $pair labels]]
    set pref [zu::so_spit [file join $pd $top.ref.spice] [dict get $pair spice]]
    set l [zu::signoff_lvs [file join $pd $top.gds] $top $pref [file join $pd lvs]]
    set rep [zu::so_slurp [dict get $l report]]
    list alone [dict get $alone result] pair [dict get $l result] [regexp {Net: ab_trk_e\[0\]} $rep] \
        [llength [lsearch -all -glob $pf "port trk_w\\\[0\\\] * is not opposite trk_e\\\[0\\\]*"]]
} -result {alone match pair {no match} 1 1}

test tile-layout-damage-overlap "a cell moved one site onto its neighbour, on each tile: the placement check names the overlap" -body {
    set out {}
    foreach v [dict keys $tl_runs] {
        set d [tl_damage_dir $v overlap]
        set src [tl_file $v route routed.def]; set before [tl_stamp $src]
        set o [zu::tile_damage_overlap $src [file join $d damaged.def]]
        set f [zu::tile_place_faults [zu::tile_def_place [dict get $o out] $tl_lef] [zu::tilegen::clb_partners [tl_t $v]]]
        puts "  [tl_name $v]: [dict get $o line]: [join $f {; }]"
        lappend out [llength [lsearch -all -glob $f "* overlaps *"]] [tl_copy_sound $src $before [dict get $o out]]
    }
    set out
} -result {1 1 1 1}

test tile-layout-damage-tap "an inner row's tap taken out (spec tile), rebuilt by Magic: drc(full) reports the latch-up rules" -body {
    set v l4_t4
    set d [tl_damage_dir $v tap]
    set src [tl_file $v route routed.def]; set before [tl_stamp $src]
    set o [zu::tile_damage_drop_tap $src [file join $d damaged.def]]
    set gds [tl_build_copy $v [dict get $o out] $d]
    set m [zu::block_drc_magic $gds [tl_name $v] [file join $d drc]]
    set rules [lsort -unique [lmap rb [dict get $m rules] {lindex $rb 0}]]
    puts "  without [dict get $o inst]: [dict get $m count] errors, rules $rules"
    list [catch {zu::signoff_drc_verdict "tap taken out" [dict get $m count]}] [expr {"LU.2" in $rules || "LU.3" in $rules}] \
        [regexp {^tap_(\d+)_\d+$} [dict get $o inst] -> r] [expr {$r > 0 && $r < [dict get [tl_sum $v] rows] - 1}] \
        [tl_copy_sound $src $before [dict get $o out]]
} -result {1 1 1 1 1}

# ---------------------------------------------------------------- limits, on hand-made inputs

# A placement of two rows of ten sites, of the kit's fill cells (widths
# zu::tile_place_faults knows from zu::tile_layout), with a west-east pair
# of met3 ports (pw, pe) and a north-south pair of met2 ports (pn, ps).
proc tl_toy {} {
    set site [dict get $zu::spec::row site]; set rh [dict get $zu::spec::row height]
    set W [format %.3f [expr {10 * $site}]]; set H [format %.3f [expr {2 * $rh}]]
    dict create name toy site $site row_h $rh sites 10 rows 2 width $W height $H lef $::tl_lef \
        insts {
            {a sky130_fd_sc_hd__fill_8 0 0 R0} {b sky130_fd_sc_hd__fill_2 0 8 R0}
            {c sky130_fd_sc_hd__fill_4 1 0 MX} {d sky130_fd_sc_hd__fill_4 1 4 MX} {e sky130_fd_sc_hd__fill_2 1 8 MX}
        } \
        pins [list [list pw met3 0.000 1.190 0.500 1.490] [list pe met3 [format %.3f [expr {$W - 0.5}]] 1.190 $W 1.490] \
                   [list pn met2 2.230 [format %.3f [expr {$H - 0.5}]] 2.370 $H] [list ps met2 2.230 0.000 2.370 0.500]]
}
set tl_toy_partners {pw w pe e pn n ps s}

# The toy with one instance's (or pin's) field k set to val.
proc tl_toy_inst {p inst k val} {
    dict set p insts [lmap i [dict get $p insts] { expr {[lindex $i 0] eq $inst ? [lreplace $i $k $k $val] : $i} }]
    return $p
}
proc tl_toy_pin {p port k val} {
    dict set p pins [lmap i [dict get $p pins] { expr {[lindex $i 0] eq $port ? [lreplace $i $k $k $val] : $i} }]
    return $p
}
# The toy with a pin moved by d um along x or y.
proc tl_toy_move {p port axis d} {
    lassign [lsearch -inline -index 0 [dict get $p pins] $port] - - x1 y1 x2 y2
    if {$axis eq "x"} { return [tl_toy_pin [tl_toy_pin $p $port 2 [format %.3f [expr {$x1 + $d}]]] $port 4 [format %.3f [expr {$x2 + $d}]]] }
    return [tl_toy_pin [tl_toy_pin $p $port 3 [format %.3f [expr {$y1 + $d}]]] $port 5 [format %.3f [expr {$y2 + $d}]]]
}

test tile-layout-limit-place-sound "the hand-made placement passes: cells touching, rows full from site 0 to the last, partners exactly opposite" -body {
    zu::tile_place_faults [tl_toy] $tl_toy_partners
} -result {}

test tile-layout-limit-place-overlap "an overlap of exactly one site fails (b one site west, onto a); b one site east leaves the row" -body {
    set p [tl_toy]
    list [llength [lsearch -all -exact [zu::tile_place_faults [tl_toy_inst $p b 3 7] $tl_toy_partners] "b overlaps a at row 0 site 7"]] \
        [llength [lsearch -all -glob [zu::tile_place_faults [tl_toy_inst $p b 3 9] $tl_toy_partners] "b: sites 9..10 leave*"]]
} -result {1 1}

test tile-layout-limit-place-gap "a row with one empty site fails (its fill_2 a fill_1)" -body {
    zu::tile_place_faults [tl_toy_inst [tl_toy] b 1 sky130_fd_sc_hd__fill_1] $tl_toy_partners
} -result {{row 0: 1 sites hold no cell (the rails would break)}}

test tile-layout-limit-place-partner "a pin 5 nm off its partner along its edge fails, either way, east-west and north-south; a pin 5 nm short of its edge touches none" -body {
    set p [tl_toy]
    set out {}
    foreach {port axis} {pe y pw y ps x pn x} {
        foreach d {0.005 -0.005} {
            lappend out [llength [lsearch -all -glob [zu::tile_place_faults [tl_toy_move $p $port $axis $d] $tl_toy_partners] "port * is not opposite *"]]
        }
    }
    lappend out [llength [lsearch -all -glob [zu::tile_place_faults [tl_toy_pin $p pw 2 0.005] $tl_toy_partners] "pin pw * touches no edge"]]
} -result {1 1 1 1 1 1 1 1 1}

test tile-layout-limit-place-orient "a row's cells in the other orientation fail (R0 on an odd row)" -body {
    zu::tile_place_faults [tl_toy_inst [tl_toy] c 4 R0] $tl_toy_partners
} -result {{c: orientation R0 on row 1, which is MX}}

test tile-layout-limit-taps "tap slots: an edge slot 28 sites (12.88 um) from either edge passes, 29 (13.34 um, over tap_edge_um 13) fails; neighbours 63 sites apart (28.98 um) pass, 64 (29.44 um, over tap_step_um 29) fail (the site grid holds no slot at exactly 13 or 29 um)" -body {
    set site [dict get $zu::spec::row site]
    set edge [zu::tile_lay tap_edge_um]; set step [zu::tile_lay tap_step_um]
    # the grid's nearest slots either side of each limit, from spec.tcl
    set e_in [expr {int(floor($edge / $site))}]; set s_in [expr {int(floor($step / $site))}]
    set S 150
    list [list $e_in $s_in] \
        [llength [zu::tile_tap_faults [list $e_in [expr {$e_in + $s_in}] [expr {$S - 1 - $e_in}]] $S]] \
        [llength [zu::tile_tap_faults [list [expr {$e_in + 1}] [expr {$e_in + 1 + $s_in}] [expr {$S - 1 - $e_in}]] $S]] \
        [llength [zu::tile_tap_faults [list $e_in [expr {$e_in + $s_in}] [expr {$S - 2 - $e_in}]] $S]] \
        [llength [zu::tile_tap_faults [list $e_in [expr {$e_in + $s_in + 1}] [expr {$S - 1 - $e_in}]] $S]] \
        [zu::tile_tap_faults {} $S]
} -result {{28 63} 0 1 1 1 {{no tap slot}}}

test tile-layout-limit-verdicts "the verdicts on the spec tile's own numbers: its Magic count passes and one more fails; its KLayout categories pass and drc_min_rules fails (block-flow-limit-drc holds 0/1 and 200/201 on constants)" -body {
    set s [tl_sum l4_t4]
    set m [dict get $s tile drc_magic count]; set k [dict get $s tile drc_klayout count]; set c [dict get $s tile drc_klayout categories]
    list [catch {zu::signoff_drc_verdict tile $m}] [catch {zu::signoff_drc_verdict tile [expr {$m + 1}]}] \
        [catch {zu::signoff_klayout_verdict tile $k $c}] [catch {zu::signoff_klayout_verdict tile [expr {$k + 1}] $c}] \
        [catch {zu::signoff_klayout_verdict tile $k [zu::so_limit drc_min_rules]}]
} -result {0 1 0 1 1}

# ---------------------------------------------------------------- garbled or missing inputs

set tl_scratch [zu::build_dir tests tile_layout]

test tile-layout-garbled-def-cut "a routed DEF cut before END COMPONENTS is an error, not a placement" -body {
    set text [zu::so_slurp [tl_file l3_t2 route routed.def]]
    set f [zu::so_spit [file join $tl_scratch cut.def] [string range $text 0 [expr {[string first "\nEND COMPONENTS" $text] - 1}]]]
    list [catch {zu::tile_def_place $f $tl_lef} e] $e
} -match glob -result {1 {*no COMPONENTS section*}}

test tile-layout-garbled-def-component "a component line that does not read (its placement garbled) is an error naming it" -body {
    set text [zu::so_slurp [tl_file l3_t2 route routed.def]]
    regexp {\n    - (\S+) (\S+) \+ FIXED \( (\d+) (\d+) \) (\S+) ;} $text line n
    set bad [string map {"+ FIXED ( " "+ FIXED ( x"} $line]
    set f [zu::so_spit [file join $tl_scratch comp.def] [string map [list $line $bad] $text]]
    list [catch {zu::tile_def_place $f $tl_lef} e] [string match "*does not read as placed*$n*" $e]
} -result {1 1}

test tile-layout-garbled-def-count "a DEF whose COMPONENTS count is one more than its lines is an error" -body {
    set text [zu::so_slurp [tl_file l3_t2 route routed.def]]
    regexp {\nCOMPONENTS (\d+) ;} $text line nc
    set f [zu::so_spit [file join $tl_scratch count.def] [string map [list $line "\nCOMPONENTS [expr {$nc + 1}] ;"] $text]]
    list [catch {zu::tile_def_place $f $tl_lef} e] $e
} -match glob -result {1 {*COMPONENTS says * read}}

# The route's figures are its last iteration's and its last time line's,
# not the largest or the least: a log with two iterations on unequal counts,
# in both orders, gives the later one each time.
proc tl_route_log {viols times} {
    set t ""
    foreach v $viols s $times {
        append t "\[INFO DRT-0199\]   Number of violations = $v.\n"
        append t "\[INFO DRT-0267\] cpu time = 00:00:01, elapsed time = 00:00:[format %02d $s], memory = 1.00 (MB), peak = 1.00 (MB)\n"
    }
    append t "Total wire length = 100 um.\n"
    foreach l {li1 met1 met2 met3 met4 met5} { append t "Total wire length on LAYER $l = 20 um.\n" }
    append t "Total number of vias = 7.\n"
    return [zu::so_spit [file join $::tl_scratch order.log] $t]
}
test tile-layout-route-figures-last "router DRC and time are the last iteration's: counts 3 then 0 give 0, 0 then 3 give 3; times 5 then 40 give 40, 40 then 5 give 5" -body {
    set out {}
    foreach {v s} {{3 0} {5 40} {0 3} {40 5}} {
        set f [zu::tile_route_figures [tl_route_log $v $s]]
        lappend out [dict get $f router_drc] [dict get $f route_s] [dict get $f iterations]
    }
    set out
} -result {0 40 2 3 5 2}

test tile-layout-garbled-log "a route log without its \"Total wire length\" lines (the detailed route cut short) is an error; so is one without the router's violations" -body {
    set text [zu::so_slurp [tl_file l3_t2 route route.log]]
    set a [zu::so_spit [file join $tl_scratch nowire.log] [join [lsearch -all -inline -not [split $text \n] "Total wire length*"] \n]]
    set b [zu::so_spit [file join $tl_scratch noviol.log] [join [lsearch -all -inline -not [split $text \n] "*Number of violations*"] \n]]
    list [catch {zu::tile_route_figures $a} e] $e [catch {zu::tile_route_figures $b} e2] $e2 [catch {zu::tile_route_figures [file join $tl_scratch none.log]}]
} -match glob -result {1 {*no total wire length*} 1 {*no router iteration*} 1}

test tile-layout-missing-summary "a run without summary.txt is an error naming it; so is one that is not a dict, or lacks a part" -body {
    set a [file join $tl_scratch nosummary.txt]
    file delete -force $a
    set b [zu::so_spit [file join $tl_scratch garbled.txt] "name x route \{"]
    set c [zu::so_spit [file join $tl_scratch nopair.txt] [dict remove [tl_sum l3_t2] pair_v]]
    list [catch {tl_summary $a} e] [string match "no summary*" $e] [catch {tl_summary $b}] [catch {tl_summary $c} e3] $e3
} -match glob -result {1 1 1 1 {*no 'pair_v'}}

test tile-layout-missing-lyrdb "a missing or emptied lyrdb is an error or a report of no categories, never a clean one" -body {
    set e [zu::so_spit [file join $tl_scratch empty.lyrdb] ""]
    set k [zu::lyrdb_read $e]
    list [catch {zu::lyrdb_read [file join $tl_scratch none.lyrdb]}] \
        [catch {zu::signoff_klayout_verdict empty [dict get $k count] [dict get $k categories]}]
} -result {1 1}

# ---------------------------------------------------------------- bad input

# A folder holding a sentinel, to see that a failed call keeps it.
proc tl_sentinel {case} {
    set d [file join $::tl_scratch $case]
    file delete -force $d
    file mkdir $d
    zu::so_spit [file join $d sentinel.txt] "an earlier build\n"
    return $d
}

test tile-layout-bad-tile "zu::tile clb with -lut or -tracks outside spec.tcl, or an unknown kind, stops naming it; the spec tile's run keeps its summary" -body {
    set sum [file join [dict get $tl_runs l4_t4 dir] summary.txt]
    set before [expr {[file exists $sum] ? [file mtime $sum] : ""}]
    set out {}
    foreach {args want} {
        {clb -lut 5 -tracks 4} {*-lut must be an integer from 3 to 4*got '5'*}
        {clb -lut 2 -tracks 4} {*-lut must be an integer from 3 to 4*got '2'*}
        {clb -lut 4 -tracks 5} {*-tracks must be an integer from 2 to 4*got '5'*}
        {clb -lut 4 -tracks 1} {*-tracks must be an integer from 2 to 4*got '1'*}
        {ram -lut 4 -tracks 4} {*unknown tile kind 'ram'*}
    } {
        lappend out [catch {zu::tile {*}$args} e] [string match $want $e]
    }
    lappend out [expr {$before ne "" && [file mtime $sum] == $before}]
} -result {1 1 1 1 1 1 1 1 1 1 1}

test tile-layout-bad-place "zu::tile_place on a tile of an unknown kind, or a LUT size or track count outside spec.tcl, stops naming it" -body {
    set t [tl_t l3_t2]
    set out {}
    foreach {key val want} {
        kind ram {*'ram'*}
        {params lut} 5 {*lut*5*}
        {params tracks} 1 {*tracks*1*}
    } {
        set b $t
        dict set b {*}$key $val
        lappend out [catch {zu::tile_place $b} e] [string match $want $e]
    }
    set out
} -result {1 1 1 1 1 1}

test tile-layout-bad-run "zu::tile_layout_run on a tile of an unknown kind, a LUT size or a track count outside spec.tcl, or an unknown track set, stops naming it, and the run folder keeps what an earlier build left" -body {
    set t [tl_t l3_t2]
    set out {}
    foreach {case key val tracks want} {
        kind  kind ram kit {*'ram'*}
        lut   {params lut} 5 kit {*lut*5*}
        trk   {params tracks} 1 kit {*tracks*1*}
        set   {} {} nokit {*'nokit'*}
    } {
        set d [tl_sentinel bad_run_$case]
        set b $t
        if {$key ne ""} { dict set b {*}$key $val }
        lappend out $case [catch {zu::tile_layout_run $b $tracks [dict create dir $d pairs 0]} e] [string match $want $e] [file exists [file join $d sentinel.txt]]
    }
    set out
} -result {kind 1 1 1 lut 1 1 1 trk 1 1 1 set 1 1 1}

cleanupTests
