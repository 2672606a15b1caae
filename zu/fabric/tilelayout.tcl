# zu/fabric/tilelayout.tcl -- the routed tile as a layout, and its gates.
# Magic builds the tile's .mag and GDS (build/ only) from the routed DEF
# (zu/fabric/tileroute.tcl) and the cells' layouts: ours from our
# generators (build/cells/<cell>/*.mag), the kit's read from $PDK_ROOT at
# run time (the kit's .mag views, on Magic's search path from the kit's
# magicrc).  Then:
#   DRC  Magic drc(full) on the flattened tile, and the kit's KLayout deck
#        (feol, beol, offgrid), on the tile, on two tiles side by side and
#        on two stacked
#   LVS  netgen: Magic's extraction of the tile against the reference
#        netlist zu::tile writes from the tile's Verilog (never from the
#        layout); of each pair against two tile netlists joined at their
#        shared edge ports (zu::tile_pair)
#   placement  zu::tile_place_faults on the placement read back from the
#        routed DEF (zu::tile_def_place)
# The procs named zu::tile_mg_* run inside Magic (zu::run_magic); the rest
# run in tclsh.

# ---------------------------------------------------------------- Magic side

# Build <name>.mag and <name>.gds in dir from a routed DEF.  cells: our
# cells' short names, whose .mag files Magic reads from build/cells/;
# ports: the reference netlist's ports in its order, which the layout's
# ports take (DEF read numbers them in the DEF's order).
proc zu::tile_mg_build {def name dir cells ports} {
    magic::drc off
    zu::so_units
    magic::lef read [zu::kit techlef]
    foreach c $cells { magic::addpath [file join $zu::root build cells $c] }
    # plain `def`: Magic's one LEF/DEF command tells the two apart by the
    # name it was called by, and takes magic::def for `lef`
    def read $def
    magic::load $name
    magic::select top cell
    set k 0
    foreach p $ports {
        incr k
        if {[catch {magic::port $p index $k} err]} { error "tile $name: port $p has no pin in $def ($err)" }
    }
    # saved by name in the run folder (zu::run_magic runs there): a path
    # given to `save` becomes the cell's name, in the GDS too
    magic::save $name
    magic::gds write $name
    puts "ZU-R build [list [list mag [file join $dir $name.mag] gds [file join $dir $name.gds]]]"
}

# Two tiles joined at an edge, from the tile's GDS: `h` side by side (the
# second east of the first), `v` stacked (the second north of the first).
# labels: the pair's ports, {name layer x1 y1 x2 y2} in port order
# (zu::tile_pair), each a port label on its pin.  Written as <top>.mag and
# <top>.gds in the run folder.
proc zu::tile_mg_pair {gds name how w h top labels} {
    magic::drc off
    zu::so_read_gds $gds true
    zu::so_need_cell $name
    magic::load $top -silent
    zu::so_units
    magic::box 0 0 0 0
    magic::getcell $name child 0 0 parent 0 0
    if {$how eq "h"} { magic::getcell $name child 0 0 parent $w 0 } else { magic::getcell $name child 0 0 parent 0 $h }
    set k 0
    foreach l $labels {
        lassign $l text layer x1 y1 x2 y2
        magic::box $x1 $y1 $x2 $y2
        magic::label $text c [dict get {met1 metal1 met2 metal2 met3 metal3 met4 metal4} $layer]
        magic::select area label
        magic::port make [incr k]
    }
    magic::select top cell
    magic::save $top
    magic::gds write $top
    puts "ZU-R pair [list [list ports $k]]"
}

# ---------------------------------------------------------------- the routed DEF read back

# A DEF's lines, and the index range {first last} of the lines of section
# sec (COMPONENTS, PINS, NETS, ...), from its head line to its END line.
# An error when either is missing.
proc zu::tile_def_section {lines sec path} {
    set a [lsearch -regexp $lines "^$sec \\d+ ;"]
    set b [lsearch -exact $lines "END $sec"]
    if {$a < 0 || $b < $a} { error "$path: no $sec section" }
    return [list $a $b]
}

# The placement a routed DEF holds, in zu::tile_place's form (insts, pins,
# sites, rows, width, height), for zu::tile_place_faults: what was built,
# not what was asked for.  lef: the library LEF (cell widths).
proc zu::tile_def_place {def lef} {
    set text [zu::so_slurp $def]
    set lines [split $text \n]
    set site [dict get $zu::spec::row site]; set rh [dict get $zu::spec::row height]
    if {![regexp {UNITS DISTANCE MICRONS (\d+)} $text -> dbu]} { error "$def: no UNITS DISTANCE MICRONS" }
    if {![regexp {DIEAREA \( (-?\d+) (-?\d+) \) \( (-?\d+) (-?\d+) \)} $text -> x0 y0 x1 y1]} { error "$def: no DIEAREA rectangle" }
    if {$x0 != 0 || $y0 != 0} { error "$def: the die does not start at 0 0" }
    set W [expr {double($x1) / $dbu}]; set H [expr {double($y1) / $dbu}]
    lassign [zu::tile_def_section $lines COMPONENTS $def] a b
    regexp {^COMPONENTS (\d+) ;} [lindex $lines $a] -> ncomp
    set comps [join [lrange $lines [expr {$a + 1}] [expr {$b - 1}]] \n]
    set insts {}
    foreach st [split [string map {";" "\x01"} $comps] "\x01"] {
        set st [string trim $st]
        if {$st eq ""} continue
        if {![regexp {^- (\S+) (\S+) .*\+ (?:FIXED|PLACED|FIRM|COVER) \( (-?\d+) (-?\d+) \) (\S+)} $st -> n cell x y o]} {
            error "$def: a component that does not read as placed: [string range $st 0 120]"
        }
        set ox [expr {double($x) / $dbu / $site}]; set oy [expr {double($y) / $dbu / $rh}]
        # off-grid placements keep their fraction, so that the check sees them
        set sx [expr {abs($ox - round($ox)) < 1e-6 ? int(round($ox)) : $ox}]
        set ry [expr {abs($oy - round($oy)) < 1e-6 ? int(round($oy)) : $oy}]
        set om [dict create N R0 FS MX S R180 FN MY]
        lappend insts [list [string map {\\ ""} $n] $cell $ry $sx [expr {[dict exists $om $o] ? [dict get $om $o] : $o}]]
    }
    if {[llength $insts] != $ncomp} { error "$def: COMPONENTS says $ncomp, [llength $insts] read" }
    set pins {}
    lassign [zu::tile_def_section $lines PINS $def] a b
    set ptext [join [lrange $lines [expr {$a + 1}] [expr {$b - 1}]] \n]
    foreach st [split [string map {";" "\x01"} $ptext] "\x01"] {
        set st [string trim $st]
        if {$st eq "" || ![regexp {^- (\S+)} $st -> port]} continue
        if {[regexp {USE (POWER|GROUND)} $st]} continue
        if {![regexp {LAYER (\S+) \( (-?\d+) (-?\d+) \) \( (-?\d+) (-?\d+) \).*\+ (?:FIXED|PLACED) \( (-?\d+) (-?\d+) \) (\S+)} $st -> layer x1 y1 x2 y2 px py po]} {
            error "$def: pin $port does not read as one placed rectangle"
        }
        if {$po ne "N"} { error "$def: pin $port in orientation $po (only N is read)" }
        lappend pins [list [string map {\\ ""} $port] $layer \
            [zu::tile_snap [expr {double($px + $x1) / $dbu}]] [zu::tile_snap [expr {double($py + $y1) / $dbu}]] \
            [zu::tile_snap [expr {double($px + $x2) / $dbu}]] [zu::tile_snap [expr {double($py + $y2) / $dbu}]]]
    }
    set S [expr {round($W / $site)}]; set N [expr {round($H / $rh)}]
    return [dict create site $site row_h $rh sites $S rows $N width [zu::tile_snap $W] height [zu::tile_snap $H] \
        insts $insts pins $pins lef $lef]
}

# ---------------------------------------------------------------- pairs

# Two tiles joined at an edge, as LVS sees them: `h`, the second tile east
# of the first (the first's east ports meet the second's west ports); `v`,
# the second north of the first (north meets south).  The partners
# (zu::tilegen::<kind>_partners) say which port meets which.  Returns dict
#   spice   the reference: the tile's own reference netlist, then <top>, two
#           tiles whose shared edge ports are one net (ab_<port of the
#           first>), every other port a net of its own tile (a_<port>,
#           b_<port>), VPWR and VGND shared (the rows' rails abut)
#   labels  the same nets as port labels on the pins of the placement p
#           ({name layer x1 y1 x2 y2}), in the reference's port order: a
#           joined net's label on the first tile's pin only, so that the
#           second's pin joins it by touching or not at all
proc zu::tile_pair {t p how top} {
    set partners [zu::tilegen::[dict get $t kind]_partners $t]
    lassign [expr {$how eq "h" ? {e w} : {n s}}] ea eb
    set join [dict create]
    foreach {x sx y sy} $partners {
        if {$sx eq $ea && $sy eq $eb} { dict set join a,$x ab_$x; dict set join b,$y ab_$x }
        if {$sy eq $ea && $sx eq $eb} { dict set join a,$y ab_$y; dict set join b,$x ab_$y }
    }
    set dx [expr {$how eq "h" ? [dict get $p width] : 0}]
    set dy [expr {$how eq "v" ? [dict get $p height] : 0}]
    set pins [dict create]
    foreach pin [dict get $p pins] { dict lappend pins [lindex $pin 0] [lrange $pin 1 end] }
    set ports [zu::tile_subckt_ports $t]
    set labels {}
    set seen [dict create]
    foreach side {a b} {
        set nets {}
        foreach port $ports {
            if {$port in {VPWR VGND}} { lappend nets $port; continue }
            set net [expr {[dict exists $join $side,$port] ? [dict get $join $side,$port] : "${side}_$port"}]
            lappend nets $net
            if {[dict exists $seen $net]} continue
            dict set seen $net 1
            if {![dict exists $pins $port]} { error "placement of [dict get $p name] has no pin $port" }
            lassign [lindex [dict get $pins $port] 0] layer x1 y1 x2 y2
            if {$side eq "b"} { set x1 [expr {$x1 + $dx}]; set x2 [expr {$x2 + $dx}]; set y1 [expr {$y1 + $dy}]; set y2 [expr {$y2 + $dy}] }
            lappend labels [list $net $layer $x1 $y1 $x2 $y2]
        }
        dict set inst $side $nets
    }
    # the supplies on the first tile's straps, half way up
    foreach net {VPWR VGND} {
        set st [lsearch -inline -index 0 [dict get $p straps] $net]
        if {$st eq ""} { error "placement of [dict get $p name] has no $net strap" }
        lassign $st - x1 x2
        set ym [expr {[dict get $p height] / 2.0}]
        lappend labels [list $net met4 $x1 [expr {$ym - 0.5}] $x2 [expr {$ym + 0.5}]]
    }
    set s [zu::tile_spice $t]
    append s "\n* two tiles joined at their [expr {$how eq "h" ? "east and west" : "north and south"}] edges (zu::tile_pair)\n"
    append s ".subckt $top [join [lmap l $labels {lindex $l 0}]]\n"
    foreach side {a b} { append s "X$side [join [dict get $inst $side]] [dict get $t name]\n" }
    append s ".ends $top\n"
    return [dict create spice $s labels $labels]
}

# ---------------------------------------------------------------- the run

# Where a tile's layout run leaves its files: build/tiles/<name>/layout/<set>.
proc zu::tile_layout_dir {t set} { return [zu::build_dir tiles [dict get $t name] layout $set] }

# Figures of a route log: wire length per layer and in all (um), vias, the
# router's violations after its last iteration, the detailed route's
# elapsed seconds.  A log without one of them is an error.
proc zu::tile_route_figures {log} {
    set t [zu::so_slurp $log]
    set f [dict create]
    if {![regexp -line {^Total wire length = (\d+) um\.} $t -> total]} { error "$log: no total wire length (did the detailed route end?)" }
    dict set f wire $total
    foreach l {li1 met1 met2 met3 met4 met5} {
        if {![regexp -line "^Total wire length on LAYER $l = (\\d+) um\\." $t -> v]} { error "$log: no wire length on $l" }
        dict set f wire_$l $v
    }
    if {![regexp -line {^Total number of vias = (\d+)\.} $t -> vias]} { error "$log: no via count" }
    dict set f vias $vias
    set viol [regexp -all -inline -line {Number of violations = (\d+)\.} $t]
    if {![llength $viol]} { error "$log: no router iteration reported its violations" }
    dict set f router_drc [lindex $viol end]
    dict set f iterations [expr {[llength $viol] / 2}]
    # the detailed route's own elapsed time is the last DRT-0267 line
    set el [regexp -all -inline -line {\[INFO DRT-0267\] cpu time = [\d:]+, elapsed time = (\d+):(\d+):(\d+)} $t]
    if {![llength $el]} { error "$log: no detailed-route time" }
    lassign [lrange $el end-3 end] - h m s
    dict set f route_s [expr {$h * 3600 + [scan $m %d] * 60 + [scan $s %d]}]
    return $f
}

# Build, route and check a tile's layout.  Returns a summary dict: figures
# and, per gate, its numbers, faults and pass (zu::tile_layout_gates).
#   t      the tile (zu::tile_build)
#   set    the track set (zu::tile_track_sets)
#   o      optional: dir (the run folder), place (a placement to route
#          instead of zu::tile_place's), pairs (0: the tile alone)
proc zu::tile_layout_run {t set {o {}}} {
    zu::need_tool openroad magic netgen klayout
    set n [dict get $t name]
    zu::tile_tracks $set
    set cells [lsort -unique [lmap i [dict get $t insts] {lindex $i 1}]]
    foreach c $cells {
        if {![file exists [file join $zu::root build cells $c [zu::full_name $c].mag]]} { error "no layout of $c under build/cells: run `make leaves`" }
    }
    # placed before the run folder is cleared: a tile that cannot be placed
    # stops here, and the earlier run stays as it was
    set p [expr {[dict exists $o place] ? [dict get $o place] : [zu::tile_place $t]}]
    set dir [expr {[dict exists $o dir] ? [dict get $o dir] : [file join $zu::root build tiles $n layout $set]}]
    file delete -force $dir
    file mkdir $dir
    set v [zu::so_spit [file join $dir $n.v] [zu::tile_verilog $t]]
    set ref [zu::so_spit [file join $dir $n.spice] [zu::tile_spice $t]]
    set sum [dict create name $n tracks $set width [dict get $p width] height [dict get $p height] \
        sites [dict get $p sites] rows [dict get $p rows]]
    # route
    set rdir [zu::tile_route $p $v $set [file join $dir route]]
    dict set sum route [zu::tile_route_figures [file join $rdir route.log]]
    set def [file join $rdir routed.def]
    # what the DEF holds: the placement check
    set got [zu::tile_def_place $def [dict get $p lef]]
    set pf [zu::tile_place_faults $got [zu::tilegen::[dict get $t kind]_partners $t]]
    dict set sum placement [dict create faults $pf pass [expr {![llength $pf]}]]
    # the layout
    set mdir [file join $dir mag]
    file mkdir $mdir
    zu::run_magic $mdir [list zu::tile_mg_build $def $n $mdir $cells [zu::tile_subckt_ports $t]]
    set gds [file join $mdir $n.gds]
    dict set sum gds $gds
    dict set sum tile [zu::tile_layout_checks $gds $n $ref [file join $dir tile]]
    if {![dict exists $o pairs] || [dict get $o pairs]} {
        foreach how {h v} {
            set top ${n}_pair_$how
            set pd [file join $dir pair_$how]
            file mkdir $pd
            set pair [zu::tile_pair $t $p $how $top]
            zu::run_magic $pd [list zu::tile_mg_pair $gds $n $how [dict get $p width] [dict get $p height] $top [dict get $pair labels]]
            set pref [zu::so_spit [file join $pd $top.ref.spice] [dict get $pair spice]]
            dict set sum pair_$how [zu::tile_layout_checks [file join $pd $top.gds] $top $pref $pd]
        }
    }
    zu::so_spit [file join $dir summary.txt] $sum
    return $sum
}

# DRC (Magic drc(full), flat; the kit's KLayout deck) and LVS (netgen, port
# order too) of one layout against its reference netlist.  Returns dict
# drc_magic, drc_klayout, lvs: each with its numbers, faults and pass.
proc zu::tile_layout_checks {gds top ref dir} {
    file mkdir $dir
    set r [zu::signoff_drc_gates $gds $top [file join $dir drc]]
    set l [zu::signoff_lvs $gds $top $ref [file join $dir lvs]]
    dict set r lvs [dict create result [dict get $l result] port_order [dict get $l port_order] \
        faults [expr {[dict get $l pass] ? {} : [list "netgen: [dict get $l result]"]}] pass [dict get $l pass] report [dict get $l report]]
    return $r
}
