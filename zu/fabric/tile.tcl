# zu/fabric/tile.tcl -- a tile of the fabric as a netlist of zuloom cells.
#   zu::tile clb -lut 4 -tracks 4 ?-dir D?
# builds the tile with the generator of tiles/<kind>/<kind>.tcl and writes,
# into D (default: tiles/<kind>/ for the spec's tile, build/tiles/<name>/
# for any other): <name>.v, its structural Verilog; <name>.spice, its
# reference netlist for LVS (the cells' reference schematics and the tile's
# subcircuit, joined by the Verilog's connections; into build/ only, as it
# copies the schematics); <name>.txt, its description (ports, configuration
# bits, cells by kind, the sum of cell areas beside the same tile of kit
# cells).  For the spec's tile the README of tiles/<kind>/ gets its tables.
#
# A tile (the dict a generator returns, completed here):
#   name      zuloom_<kind>_l<K>_t<W>
#   kind, params {lut K tracks W rows R}, rows, columns
#   ports     {name dir width edges meaning} in port order
#   bits      {name meaning} in address order; address: name -> {col row}
#   insts     {inst cell {pin net ...}}; cell a zuloom cell's short name
#   routing   what the bitstream writer checks a configuration against:
#             tracks (names), candidates (LUT input -> its tracks),
#             drivers (bit -> {from to}, from `out` for the CLB output)

namespace eval zu::tilegen {}

# The tile kinds zuloom has: one folder under tiles/ each.
proc zu::tile_kinds {} {
    return [lmap d [lsort [glob -nocomplain -type d [file join $zu::root tiles *]]] {file tail $d}]
}

proc zu::tile_dir {kind} {
    if {$kind ni [zu::tile_kinds]} {
        error "unknown tile kind '$kind': zuloom has [join [zu::tile_kinds] {, }]"
    }
    return [file join $zu::root tiles $kind]
}

proc zu::tile_spec {kind key} {
    if {![dict exists $zu::spec::tile $kind $key]} { error "spec.tcl: tile $kind has no '$key'" }
    return [dict get $zu::spec::tile $kind $key]
}

# The options of `zu::tile <kind>` checked against spec.tcl: a dict lut,
# tracks (and dir when given).
proc zu::tile_options {kind argv} {
    zu::tile_dir $kind
    set o [dict merge [zu::tile_spec $kind default] {}]
    dict set o layout 1
    if {[llength $argv] % 2} { error "zu::tile $kind: options come in pairs (-lut K -tracks W ?-dir D? ?-layout 0|1?), got '$argv'" }
    foreach {k v} $argv {
        switch -- $k {
            -lut - -tracks {
                set key [string range $k 1 end]
                lassign [zu::tile_spec $kind $key] lo hi
                if {![string is integer -strict $v] || $v < $lo || $v > $hi} {
                    error "zu::tile $kind: $k must be an integer from $lo to $hi (spec.tcl tile $kind), got '$v'"
                }
                dict set o $key [expr {$v}]
            }
            -dir { dict set o dir $v }
            -layout {
                if {$v ni {0 1}} { error "zu::tile $kind: -layout must be 0 (the netlist only) or 1 (and its layout), got '$v'" }
                dict set o layout $v
            }
            default { error "zu::tile $kind: unknown option '$k' (use -lut, -tracks, -dir, -layout)" }
        }
    }
    return $o
}

proc zu::tile_name {kind K W} { return zuloom_${kind}_l${K}_t$W }

# The tile as data (see the header), from its generator.
proc zu::tile_build {kind args} {
    set o [zu::tile_options $kind $args]
    set gen [file join [zu::tile_dir $kind] $kind.tcl]
    if {[info commands ::zu::tilegen::$kind] eq ""} { uplevel #0 [list source $gen] }
    set K [dict get $o lut]; set W [dict get $o tracks]
    set t [zu::tilegen::$kind $K $W [zu::tile_spec $kind rows]]
    dict set t name [zu::tile_name $kind $K $W]
    zu::tile_check $t
    return $t
}

# The spec's tile of a kind (its default parameters)?
proc zu::tile_is_default {t} {
    set d [zu::tile_spec [dict get $t kind] default]
    return [expr {[dict get $t params lut] == [dict get $d lut] && [dict get $t params tracks] == [dict get $d tracks]}]
}

# ---------------------------------------------------------------- nets

# Every pin of a cell in the order of its reference schematic's .subckt
# line (power pins included).
proc zu::tile_cell_ports {cell} {
    set path [file join [zu::cell_dir $cell] [zu::full_name $cell].spice]
    set f [open $path]; set text [read $f]; close $f
    if {![regexp -line -- "^\\.subckt\\s+[zu::full_name $cell]\\s+(.*)$" $text -> ports]} {
        error "$path has no .subckt line for [zu::full_name $cell]"
    }
    return $ports
}

# The bits of a port: trk_n[0] .. or the port's own name for width 1.
proc zu::tile_port_bits {port} {
    lassign $port name dir width
    if {$width == 1} { return [list $name] }
    return [lmap i [zu::tile_range $width] {set _ "$name\[$i\]"}]
}
proc zu::tile_range {n} { set l {}; for {set i 0} {$i < $n} {incr i} { lappend l $i }; return $l }

# Every net: name -> dict drivers {inst.pin ...} loads {inst.pin ...} port
# dir (or "").  A cell pin drives when its definition says output; a port
# input drives its net, an output port loads it, an inout does both.
proc zu::tile_nets {t} {
    set nets [dict create]
    foreach p [dict get $t ports] {
        foreach b [zu::tile_port_bits $p] {
            dict set nets $b [dict create drivers {} loads {} port [lindex $p 1]]
        }
    }
    foreach i [dict get $t insts] {
        lassign $i inst cell conns
        foreach {pin net} $conns {
            if {![dict exists $nets $net]} { dict set nets $net [dict create drivers {} loads {} port {}] }
            set dir [zu::cell::pin $cell $pin direction]
            dict with nets $net {
                if {$dir eq "output"} { lappend drivers $inst.$pin } else { lappend loads $inst.$pin }
            }
        }
    }
    return $nets
}

# What every generated tile must be: each instance a zuloom cell with each
# of its signal pins connected once and no other; each net driven (by a
# cell or a port) and read; no net loads more pins than the SDC's
# max_fanout; a driver per net unless every driver is a three-state one;
# bit names and instance names unique, no net named as an instance; one
# latch per bit.
proc zu::tile_check {t} {
    set bad [zu::tile_faults $t]
    if {[llength $bad]} { error "tile [dict get $t name]: [join $bad {; }]" }
    return 1
}

# The faults zu::tile_check names, every one of them.
proc zu::tile_faults {t} {
    set bad {}
    set names {}
    foreach i [dict get $t insts] {
        lassign $i inst cell conns
        if {$inst in $names} { lappend bad "two instances called $inst" }
        lappend names $inst
        set want [lsort [zu::cell::pins $cell]]
        if {[lsort [dict keys $conns]] ne $want} {
            lappend bad "$inst ($cell) connects [lsort [dict keys $conns]], the cell has $want"
        }
    }
    set bnames [lmap b [dict get $t bits] {lindex $b 0}]
    if {[llength [lsort -unique $bnames]] != [llength $bnames]} { lappend bad "two bits of one name" }
    foreach b $bnames {
        if {"bit_$b" ni $names} { lappend bad "bit $b has no latch bit_$b" }
    }
    set maxfo [dict get $zu::spec::sdc max_fanout]
    set nets [zu::tile_nets $t]
    foreach net [dict keys $nets] {
        if {$net in $names} { lappend bad "$net names both a net and an instance" }
    }
    dict for {net n} $nets {
        set drv [dict get $n drivers]; set lds [dict get $n loads]; set port [dict get $n port]
        if {![llength $drv] && $port ni {input inout}} { lappend bad "net $net has no driver" }
        if {![llength $lds] && $port ni {output inout}} { lappend bad "net $net drives nothing" }
        if {[llength $lds] > $maxfo} { lappend bad "net $net loads [llength $lds] pins, over max_fanout $maxfo (spec.tcl sdc)" }
        if {[llength $drv] + ($port eq "input") > 1} {
            foreach d $drv {
                lassign [split $d .] inst pin
                set cell [lindex [lsearch -inline -index 0 [dict get $t insts] $inst] 1]
                if {[zu::cell::pin $cell $pin three_state ""] eq ""} {
                    lappend bad "net $net has several drivers and $d is not three-state"
                }
            }
        }
    }
    return $bad
}

# ---------------------------------------------------------------- writers

proc zu::tile_header {t what} {
    set p [dict get $t params]
    return "[dict get $t name] -- $what, written by\nzu::tile [dict get $t kind] -lut [dict get $p lut] -tracks [dict get $p tracks] (zu/fabric/tile.tcl, tiles/[dict get $t kind]/[dict get $t kind].tcl); do not edit."
}

# Structural Verilog: one line an instance, signal pins only (the cells'
# models tie their power pins without USE_POWER_PINS).
proc zu::tile_verilog {t} {
    set s [join [lmap l [split [zu::tile_header $t "structural Verilog of zuloom cells"] \n] {set _ "// $l"}] \n]
    append s "\n`default_nettype none\nmodule [dict get $t name] (\n"
    append s "    [join [lmap p [dict get $t ports] {lindex $p 0}] ",\n    "]\n);\n"
    foreach p [dict get $t ports] {
        lassign $p name dir width edges meaning
        set range [expr {$width > 1 ? "\[[expr {$width - 1}]:0\]" : ""}]
        append s [format "    %-6s %-6s %-14s // %s (%s)\n" $dir $range $name\; $meaning [join $edges {, }]]
    }
    set ports {}
    foreach p [dict get $t ports] { lappend ports {*}[zu::tile_port_bits $p] }
    foreach net [lsort -dictionary [dict keys [zu::tile_nets $t]]] {
        if {$net ni $ports} { append s "    wire $net;\n" }
    }
    foreach i [dict get $t insts] {
        lassign $i inst cell conns
        set c [lmap {pin net} $conns {set _ ".$pin\($net\)"}]
        append s "    [zu::full_name $cell] $inst ([join $c {, }]);\n"
    }
    append s "endmodule\n`default_nettype wire\n"
    return $s
}

# The reference netlist for LVS: the reference schematic of every cell the
# tile uses, then the tile's subcircuit (ports bit by bit in port order,
# then VGND VPWR), each instance's nets in its cell's .subckt order.  The
# tile has two supplies: its layout's tap cells tie every cell's wells to
# the rails (VPB to VPWR, VNB to VGND), so its netlist does too.
proc zu::tile_spice {t} {
    set s [join [lmap l [split [zu::tile_header $t "reference netlist for LVS"] \n] {set _ "* $l"}] \n]
    append s "\n"
    set cells [lsort -unique [lmap i [dict get $t insts] {lindex $i 1}]]
    foreach cell $cells {
        set path [file join [zu::cell_dir $cell] [zu::full_name $cell].spice]
        set f [open $path]; set text [read $f]; close $f
        append s "\n* ---- [file join cells $cell [file tail $path]]\n" [string trim $text] "\n"
    }
    append s "\n" [zu::tile_subckt $t]
    return $s
}

# The .subckt line's ports of the tile: its ports bit by bit in port
# order, then the supplies.
proc zu::tile_subckt_ports {t} {
    set ports {}
    foreach p [dict get $t ports] { lappend ports {*}[zu::tile_port_bits $p] }
    return [concat $ports {VGND VPWR}]
}

# The tile's own subcircuit, .subckt to .ends.
proc zu::tile_subckt {t} {
    set s ".subckt [dict get $t name] [join [zu::tile_subckt_ports $t]]\n"
    set power {VGND VGND VNB VGND VPB VPWR VPWR VPWR}
    foreach i [dict get $t insts] {
        lassign $i inst cell conns
        set nets [lmap pin [zu::tile_cell_ports $cell] {
            if {[dict exists $conns $pin]} { dict get $conns $pin } elseif {[dict exists $power $pin]} { dict get $power $pin } else {
                error "tile [dict get $t name]: $inst leaves $cell's pin $pin open"
            }
        }]
        append s "X$inst [join $nets] [zu::full_name $cell]\n"
    }
    append s ".ends [dict get $t name]\n"
    return $s
}

# Cells by kind and their area: ours from the library LEF, the kit tile's
# from the kit's LEF, each of our cells replaced by spec.tcl's kit_map.
# Returns {rows {{cell count our_um2 kitcell kit_um2} ...} ours sum kit sum}.
proc zu::tile_areas {t {lef {}}} {
    if {$lef eq ""} { set lef [file join $zu::root views zuloom.lef] }
    if {![file exists $lef]} { error "no library LEF $lef: run `make views`" }
    set ours [zu::lef_macros $lef]
    set kit [zu::lef_macros [zu::kit hdlef]]
    set map [dict get $zu::spec::tile kit_map]
    set count [dict create]
    foreach i [dict get $t insts] { dict incr count [lindex $i 1] }
    set rows {}; set so 0.0; set sk 0.0
    foreach cell [lsort [dict keys $count]] {
        set n [dict get $count $cell]
        if {![dict exists $ours [zu::full_name $cell]]} { error "$lef has no [zu::full_name $cell]" }
        if {![dict exists $map $cell]} { error "spec.tcl tile kit_map has no kit cell for $cell" }
        set kc sky130_fd_sc_hd__[dict get $map $cell]
        if {![dict exists $kit $kc]} { error "the kit's LEF has no $kc" }
        set ao [expr {$n * [::tcl::mathop::* {*}[dict get $ours [zu::full_name $cell] size]]}]
        set ak [expr {$n * [::tcl::mathop::* {*}[dict get $kit $kc size]]}]
        lappend rows [list $cell $n $ao $kc $ak]
        set so [expr {$so + $ao}]; set sk [expr {$sk + $ak}]
    }
    return [dict create rows $rows ours $so kit $sk]
}

# The description: ports, bits with their addresses, cells and areas.
proc zu::tile_description {t {lef {}}} {
    set s [join [lmap l [split [zu::tile_header $t "description"] \n] {set _ "# $l"}] \n]
    set p [dict get $t params]
    append s "\ntile [dict get $t kind] lut [dict get $p lut] tracks [dict get $p tracks] rows [dict get $t rows] columns [dict get $t columns] bits [llength [dict get $t bits]] instances [llength [dict get $t insts]]\n"
    append s "\n# ports: name direction width edges meaning\n"
    foreach q [dict get $t ports] {
        lassign $q name dir width edges meaning
        append s [format "port %-14s %-6s %2d %-4s %s\n" $name $dir $width [join $edges ,] $meaning]
    }
    append s "\n# configuration bits: index name column row meaning\n"
    set b 0
    foreach bit [dict get $t bits] {
        lassign $bit name meaning
        lassign [dict get $t address $name] c r
        append s [format "bit %3d %-10s %2d %2d %s\n" $b $name $c $r $meaning]
        incr b
    }
    set a [zu::tile_areas $t $lef]
    append s "\n# cells: ours count area_um2 (library LEF) | the kit cell in the kit tile, its area_um2 (the kit's LEF)\n"
    foreach r [dict get $a rows] {
        lassign $r cell n ao kc ak
        append s [format "cell %-10s %3d %9.2f | %-26s %9.2f\n" $cell $n $ao $kc $ak]
    }
    append s [format "area ours %.2f kit %.2f ratio %.3f (sum of cell areas, before placement)\n" \
        [dict get $a ours] [dict get $a kit] [expr {[dict get $a ours] / [dict get $a kit]}]]
    return $s
}

# ---------------------------------------------------------------- zu::tile

# Where a tile's files go: -dir, else tiles/<kind>/ for the spec's tile,
# else build/tiles/<name>/.
proc zu::tile_out_dir {t o} {
    if {[dict exists $o dir]} { file mkdir [dict get $o dir]; return [file normalize [dict get $o dir]] }
    if {[zu::tile_is_default $t]} { return [zu::tile_dir [dict get $t kind]] }
    return [zu::build_dir tiles [dict get $t name]]
}

proc zu::tile {kind args} {
    set o [zu::tile_options $kind $args]
    set t [zu::tile_build $kind -lut [dict get $o lut] -tracks [dict get $o tracks]]
    set dir [zu::tile_out_dir $t $o]
    set n [dict get $t name]
    set files {}
    foreach {ext text} [list v [zu::tile_verilog $t] txt [zu::tile_description $t]] {
        zu::so_spit [file join $dir $n.$ext] $text
        lappend files [file join $dir $n.$ext]
    }
    # The reference netlist copies the cells' schematics: build/ only.
    set sp [file join [zu::build_dir tiles $n] $n.spice]
    zu::so_spit $sp [zu::tile_spice $t]
    lappend files $sp
    set spec [expr {[zu::tile_is_default $t] && ![dict exists $o dir]}]
    if {$spec} { lappend files [zu::tile_readme $t] }
    if {![dict get $o layout]} { return [join $files \n] }
    # The layout (zu/fabric/tilereport.tcl): its report beside the netlist
    # (the spec tile's into reports/), its picture for the README; the GDS
    # stays under build/.  Every gate's verdict is in the report; a failed
    # one is an error once everything is written.
    set b [zu::tile_layout_build $t]
    set rep [expr {$spec ? [file join $zu::root reports tile_$kind.txt] : [file join $dir $n.layout.txt]}]
    file copy -force [dict get $b report] $rep
    lappend files $rep
    set run [dict get $b runs [dict get $zu::tile_track_use uses]]
    set png [zu::tile_picture [dict get $run gds] $n [file join $dir $n.png]]
    lappend files $png
    set failed [zu::tile_layout_failed $b]
    if {[llength $failed]} { error "tile $n: layout gates failed: [join $failed {; }] (see $rep)" }
    return [join $files \n]
}

# The README tables of the spec's tile (tiles/<kind>/README.md, between its
# markers): ports, configuration bits by address, cells and areas.
proc zu::tile_readme_begin {} { return "<!-- tile tables: written by zu::tile from the generator; do not edit -->" }
proc zu::tile_readme_end {} { return "<!-- end of tile tables -->" }

proc zu::tile_readme_tables {t {lef {}}} {
    set p [dict get $t params]
    set s "Generated by `zu::tile [dict get $t kind] -lut [dict get $p lut] -tracks [dict get $p tracks]` (`make tile`): module `[dict get $t name]`, [llength [dict get $t insts]] instances, [llength [dict get $t bits]] configuration bits in [dict get $t columns] columns of [dict get $t rows] rows.\n\n"
    append s "| port | direction | width | edges | meaning |\n|---|---|---|---|---|\n"
    foreach q [dict get $t ports] {
        lassign $q name dir width edges meaning
        append s "| `$name` | $dir | $width | [join $edges {, }] | [string map {| \\|} $meaning] |\n"
    }
    append s "\nConfiguration bits, in address order (bit b: column b / [dict get $t rows], row b mod [dict get $t rows]):\n\n"
    append s "| bit | name | column | row | meaning |\n|---|---|---|---|---|\n"
    set b 0
    foreach bit [dict get $t bits] {
        lassign $bit name meaning
        lassign [dict get $t address $name] c r
        append s "| $b | `$name` | $c | $r | $meaning |\n"
        incr b
    }
    set a [zu::tile_areas $t $lef]
    append s "\nCells, and the same tile of kit cells (`tile-vs-kit`, cell area only: the sum of the cells' LEF sizes, before placement):\n\n"
    append s "| our cell | count | area (um2) | kit cell | area (um2) |\n|---|---|---|---|---|\n"
    foreach r [dict get $a rows] {
        lassign $r cell n ao kc ak
        append s [format "| %s | %d | %.2f | %s | %.2f |\n" $cell $n $ao $kc $ak]
    }
    append s [format "| **sum** | %d | **%.2f** | | **%.2f** (ours %.3f of it) |\n" \
        [llength [dict get $t insts]] [dict get $a ours] [dict get $a kit] [expr {[dict get $a ours] / [dict get $a kit]}]]
    return $s
}

proc zu::tile_readme {t {path {}}} {
    if {$path eq ""} { set path [file join [zu::tile_dir [dict get $t kind]] README.md] }
    set text [zu::so_slurp $path]
    set a [string first [zu::tile_readme_begin] $text]; set b [string first [zu::tile_readme_end] $text]
    if {$a < 0 || $b < $a} { error "$path lacks the tile table markers" }
    set text "[string range $text 0 [expr {$a + [string length [zu::tile_readme_begin]] - 1}]]\n[zu::tile_readme_tables $t]\n[string range $text $b end]"
    zu::so_spit $path $text
    return $path
}
