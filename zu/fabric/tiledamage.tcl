# zu/fabric/tiledamage.tcl -- damaged copies of a tile's build outputs, for
# the gates of tests/tile_layout.test.  Every proc here writes a deliberate
# test bug into a copy (a DEF it writes anew, a placement dict it returns)
# and never touches the build output it reads: the damage lives only in
# the copy, which the test then hands to the gate that must catch it.
#   zu::tile_damage_cut_net    one wire segment of a net cut (LVS)
#   zu::tile_damage_move_pin   one edge port moved one track along its edge
#                              (the pair's LVS)
#   zu::tile_damage_overlap    a cell moved one site onto its neighbour (the
#                              placement check)
#   zu::tile_damage_drop_tap   one tap cell of an inner row taken out (the
#                              latch-up rules of Magic's drc(full))

# ---------------------------------------------------------------- DEF text

# The header a damaged DEF starts with: what was done, and that it is a
# test bug.
proc zu::tile_damage_header {src what} {
    return "# DELIBERATE TEST BUG (zu/fabric/tiledamage.tcl): a damaged copy of\n# $src\n# for tests/tile_layout.test: $what.\n# Never a build output.\n"
}

# The statements (one a net) of a NETS section: {first last} line indices
# of each, keyed by net name.
proc zu::tile_def_nets {lines range} {
    lassign $range a b
    set out [dict create]
    set cur ""
    for {set i [expr {$a + 1}]} {$i < $b} {incr i} {
        set l [lindex $lines $i]
        if {[regexp {^\s*- (\S+)} $l -> n]} { set cur [string map {\\ ""} $n]; dict set out $cur [list $i $i] }
        if {$cur ne ""} { dict set out $cur [list [lindex [dict get $out $cur] 0] $i] }
        if {[string match {*;} [string trimright $l]]} { set cur "" }
    }
    return $out
}

# The route of one net, read from its lines: wires {line layer {x y ...}}
# (the points of the path, * resolved) and vias {line layer x y via}.
# RECT patches and VIRTUAL pieces are left out of both lists: a split
# counted without them may be joined by one, which LVS of the copy (run by
# the test) would show as a match.
proc zu::tile_def_route_items {lines first last} {
    set wires {}; set vias {}
    for {set i $first} {$i <= $last} {incr i} {
        set l [lindex $lines $i]
        if {![regexp {(?:\+ ROUTED|NEW) (\S+) (.*)$} $l -> layer rest]} continue
        set pts {}
        set px ""; set py ""
        foreach {- x y} [regexp -all -inline {\( (\S+) (\S+)(?: \S+)? \)} $rest] {
            if {$x eq "*"} { set x $px }
            if {$y eq "*"} { set y $py }
            lappend pts $x $y
            set px $x; set py $y
        }
        if {[regexp {RECT|VIRTUAL} $rest]} continue
        set tail [string trim [regsub -all {\([^)]*\)} $rest ""]]
        set tail [string trimright $tail " ;"]
        if {[llength $pts] == 2 && $tail ne ""} {
            lappend vias [list $i $layer {*}$pts $tail]
        } elseif {[llength $pts] >= 4} {
            lappend wires [list $i $layer $pts]
        }
    }
    return [list $wires $vias]
}

# Whether point x y lies on the path pts (axis-parallel pieces).
proc zu::tile_on_path {x y pts} {
    foreach {x1 y1} [lrange $pts 0 end-2] {x2 y2} [lrange $pts 2 end] {
        if {$x1 == $x2 && $x == $x1 && $y >= min($y1, $y2) && $y <= max($y1, $y2)} { return 1 }
        if {$y1 == $y2 && $y == $y1 && $x >= min($x1, $x2) && $x <= max($x1, $x2)} { return 1 }
    }
    return 0
}

# The parts a net's route falls into without wire k (an index into wires;
# -1: none left out): its wires and vias grouped by what touches what.
# Wires join where an end of one lies on the other (same layer); a via
# joins the wires of both its layers that pass through its point, and
# another via at the same point sharing a layer.  A wire whose removal
# adds a part has route on both its sides: in a router's tree every
# branch ends on a cell pin, so the net is open without it (LVS is the
# judge: the test runs it on the copy).
proc zu::tile_route_parts {wires vias skip} {
    set items {}
    set k 0
    foreach w $wires {
        if {$k != $skip} { lappend items [list w [lindex $w 1] [lindex $w 2]] }
        incr k
    }
    foreach v $vias {
        lassign $v - layer x y name
        set below $layer
        set above [dict get {li1 met1 met1 met2 met2 met3 met3 met4 met4 met5} $layer]
        if {[string match L1M1* $name]} { set below li1; set above met1 }
        lappend items [list v [list $below $above] [list $x $y] $name]
    }
    set n [llength $items]
    set parent {}
    for {set i 0} {$i < $n} {incr i} { lappend parent $i }
    set find {{parent i} { while {[lindex $parent $i] != $i} { set i [lindex $parent $i] }; return $i }}
    for {set i 0} {$i < $n} {incr i} {
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            lassign [lindex $items $i] ki li pi
            lassign [lindex $items $j] kj lj pj
            set touch 0
            if {$ki eq "w" && $kj eq "w"} {
                if {$li eq $lj} {
                    foreach {x y} [list {*}[lrange $pi 0 1] {*}[lrange $pi end-1 end]] { if {[zu::tile_on_path $x $y $pj]} { set touch 1 } }
                    foreach {x y} [list {*}[lrange $pj 0 1] {*}[lrange $pj end-1 end]] { if {[zu::tile_on_path $x $y $pi]} { set touch 1 } }
                }
            } elseif {$ki eq "v" && $kj eq "v"} {
                set touch [expr {$pi eq $pj && [llength [lmap a $li { expr {$a in $lj ? 1 : [continue]} }]]}]
            } else {
                if {$ki eq "v"} { lassign [list $li $pi $lj $pj] vl vp wl wp } else { lassign [list $lj $pj $li $pi] vl vp wl wp }
                set touch [expr {$wl in $vl && [zu::tile_on_path {*}$vp $wp]}]
            }
            if {$touch} {
                set a [apply $find $parent $i]; set b [apply $find $parent $j]
                if {$a != $b} { lset parent $a $b }
            }
        }
    }
    set parts [dict create]
    for {set i 0} {$i < $n} {incr i} { dict set parts [apply $find $parent $i] 1 }
    return [dict size $parts]
}

# ---------------------------------------------------------------- the damages

# DELIBERATE TEST BUG: writes out, a copy of the routed DEF def with one
# wire segment of net taken out of its NETS section (a `NEW <layer> ( ) ( )`
# line), the first whose removal splits the net's route into more parts
# than it had (zu::tile_route_parts): the net is open in the copy.  def itself is only read.  Returns dict out, line (the
# segment taken out), parts {before after}.
proc zu::tile_damage_cut_net {def net out} {
    set lines [split [zu::so_slurp $def] \n]
    set nets [zu::tile_def_nets $lines [zu::tile_def_section $lines NETS $def]]
    if {![dict exists $nets $net]} { error "$def: no net $net in NETS" }
    lassign [dict get $nets $net] a b
    lassign [zu::tile_def_route_items $lines $a $b] wires vias
    if {![llength $wires]} { error "$def: net $net has no routed wire" }
    set before [zu::tile_route_parts $wires $vias -1]
    set k 0
    set cut -1
    foreach w $wires {
        set i [lindex $w 0]
        if {[regexp {^\s*NEW } [lindex $lines $i]] && [zu::tile_route_parts $wires $vias $k] > $before} { set cut $i; set after [zu::tile_route_parts $wires $vias $k]; break }
        incr k
    }
    if {$cut < 0} { error "$def: no single wire of net $net splits its route (every one has a detour)" }
    set line [string trim [lindex $lines $cut]]
    set lines [lreplace $lines $cut $cut]
    zu::so_spit $out [zu::tile_damage_header $def "net $net's wire `$line` taken out"][join $lines \n]
    return [dict create out $out line $line parts [list $before $after]]
}

# DELIBERATE TEST BUG: returns a copy of the placement p (zu::tile_place)
# with port's pin moved one routing track along its edge (met3 pitch on
# the east and west edges, met2 pitch on north and south: the pitches
# zu::tile_layout names), towards the die's middle, so that it stays on
# the edge and on a track.  p itself is not changed (a Tcl value); nothing
# is written.  Returns the damaged placement, with key damage saying what
# moved.
proc zu::tile_damage_move_pin {p port} {
    set W [dict get $p width]; set H [dict get $p height]
    set pins {}
    set moved ""
    foreach pin [dict get $p pins] {
        lassign $pin n layer x1 y1 x2 y2
        if {$n eq $port && $moved eq ""} {
            if {abs($x1) < 1e-6 || abs($x2 - $W) < 1e-6} {
                set d [lindex [zu::tile_track met3] 1]
                if {($y1 + $y2) / 2.0 > $H / 2.0} { set d -$d }
                set y1 [zu::tile_snap [expr {$y1 + $d}]]; set y2 [zu::tile_snap [expr {$y2 + $d}]]
                set moved "$port moved $d um along y"
            } elseif {abs($y1) < 1e-6 || abs($y2 - $H) < 1e-6} {
                set d [lindex [zu::tile_track met2] 1]
                if {($x1 + $x2) / 2.0 > $W / 2.0} { set d -$d }
                set x1 [zu::tile_snap [expr {$x1 + $d}]]; set x2 [zu::tile_snap [expr {$x2 + $d}]]
                set moved "$port moved $d um along x"
            } else { error "placement of [dict get $p name]: pin $port touches no edge" }
            if {$layer eq "met4"} { error "placement of [dict get $p name]: $port is a full-height stripe, not an edge port" }
        }
        lappend pins [list $n $layer $x1 $y1 $x2 $y2]
    }
    if {$moved eq ""} { error "placement of [dict get $p name] has no pin $port" }
    # the moved pin must not meet another port's pin
    set me [lsearch -inline -index 0 $pins $port]
    lassign $me - ml mx1 my1 mx2 my2
    foreach pin $pins {
        lassign $pin n l x1 y1 x2 y2
        if {$n eq $port || $l ne $ml} continue
        if {$x1 < $mx2 && $mx1 < $x2 && $y1 < $my2 && $my1 < $y2} { error "placement of [dict get $p name]: $port moved onto $n" }
    }
    dict set p pins $pins
    dict set p damage $moved
    return $p
}

# DELIBERATE TEST BUG: writes out, a copy of the routed DEF def with one of
# the tile's own cells (not a tap or fill) moved one site west, onto the
# cell that ends where it begins: two cells overlapping by one site.  def
# itself is only read.  The neighbour is one of the tile's own cells where
# one ends where another begins, else a tap or fill.  Returns dict out,
# inst, line (the new COMPONENTS line), neighbour.
proc zu::tile_damage_overlap {def out} {
    set lines [split [zu::so_slurp $def] \n]
    lassign [zu::tile_def_section $lines COMPONENTS $def] a b
    if {![regexp {UNITS DISTANCE MICRONS (\d+)} [join $lines \n] -> dbu]} { error "$def: no UNITS DISTANCE MICRONS" }
    set site [expr {round([dict get $zu::spec::row site] * $dbu)}]
    set lef [zu::lef_macros [file join $zu::root views zuloom.lef]]
    set kit [zu::lef_macros [zu::kit hdlef]]
    # each component's row y, x, width (dbu)
    set comps {}
    for {set i [expr {$a + 1}]} {$i < $b} {incr i} {
        if {![regexp {^\s*- (\S+) (\S+) \+ (?:FIXED|PLACED) \( (-?\d+) (-?\d+) \)} [lindex $lines $i] -> n cell x y]} continue
        if {[dict exists $lef $cell]} { set w [lindex [dict get $lef $cell size] 0] } elseif {[dict exists $kit $cell]} {
            set w [lindex [dict get $kit $cell size] 0]
        } else { error "$def: component $n is $cell, in neither LEF" }
        lappend comps [list $i $n $cell $x $y [expr {round($w * $dbu)}]]
    }
    set tap [zu::tile_lay tap_cell]
    set fills [dict keys [zu::tile_lay fill]]
    # a neighbour of the tile's own first, else a tap or fill
    foreach own {1 0} {
    foreach c $comps {
        lassign $c i n cell x y w
        if {$cell eq $tap || $cell in $fills} continue
        foreach o $comps {
            lassign $o - on ocell ox oy ow
            if {$own && ($ocell eq $tap || $ocell in $fills)} continue
            if {$oy == $y && $ox + $ow == $x} {
                set l [lindex $lines $i]
                regsub {\( (-?\d+) (-?\d+) \)} $l "( [expr {$x - $site}] $y )" l
                lset lines $i $l
                zu::so_spit $out [zu::tile_damage_header $def "$n moved one site west, onto $on"][join $lines \n]
                return [dict create out $out inst $n line [string trim $l] neighbour $on]
            }
        }
    }
    }
    error "$def: no cell of the tile has a neighbour ending where it begins"
}

# DELIBERATE TEST BUG: writes out, a copy of the routed DEF def without the
# tap cell tap_<row>_<k> (zu::tile_place's name: row, slot) of an inner
# row (neither the bottom nor the top one): the first such tap in the
# DEF, or the one named by inst.  COMPONENTS' count goes down by one.  def
# itself is only read.  Returns dict out, inst.
proc zu::tile_damage_drop_tap {def out {inst {}}} {
    set lines [split [zu::so_slurp $def] \n]
    lassign [zu::tile_def_section $lines COMPONENTS $def] a b
    if {![regexp {DIEAREA \( 0 0 \) \( -?\d+ (\d+) \)} [join $lines \n] -> top]} { error "$def: no DIEAREA from 0 0" }
    if {![regexp {UNITS DISTANCE MICRONS (\d+)} [join $lines \n] -> dbu]} { error "$def: no UNITS DISTANCE MICRONS" }
    set N [expr {round(double($top) / $dbu / [dict get $zu::spec::row height])}]
    set tap [zu::tile_lay tap_cell]
    set at -1
    for {set i [expr {$a + 1}]} {$i < $b} {incr i} {
        if {![regexp {^\s*- (tap_(\d+)_\d+) (\S+) } [lindex $lines $i] -> n r cell] || $cell ne $tap} continue
        if {$inst ne "" ? $n eq $inst : ($r > 0 && $r < $N - 1)} { set at $i; break }
    }
    if {$at < 0} { error "$def: no tap [expr {$inst eq "" ? "of an inner row" : $inst}]" }
    set inst $n
    set lines [lreplace $lines $at $at]
    if {![regexp {^COMPONENTS (\d+) ;$} [lindex $lines $a] -> nc]} { error "$def: COMPONENTS line does not read" }
    lset lines $a "COMPONENTS [expr {$nc - 1}] ;"
    zu::so_spit $out [zu::tile_damage_header $def "tap $inst taken out"][join $lines \n]
    return [dict create out $out inst $inst]
}
