# zu/block/clockwalk.tcl -- where the configuration clock goes in the routed
# block, read from Magic's extraction of the merged GDS (not from the
# netlist the flow meant to build): a walk from the clock port through the
# clock buffers the flow inserted, and from each clock gate's output, that
# must reach only the pins spec.tcl lists (zu::spec::clock_walk); and the
# clock-pin budget: the Liberty capacitance of every pin the ungated walk
# reached plus the extracted capacitance of every net it crossed.
#
# Magic names the instances it reads from GDS by cell (<cell>_<n>); the
# design's names (col[0].row[3].u_lat) are found by position, each
# instance's box in the extraction (.ext `use` transforms) against the
# placement in the flow's DEF.

# ---------------------------------------------------------------- reading

# The top subcircuit of an extracted SPICE netlist: dict ports (the top's),
# subckts (name -> port list), insts (list of {name cell nets}).
proc zu::block_spice_read {path top} {
    set text [string map [list "\n+" " "] [zu::so_slurp $path]]
    set subckts [dict create]
    set insts {}
    set ports {}
    set cur ""
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.subckt\s+(\S+)\s*(.*)$} $line -> name rest]} {
            set cur $name
            dict set subckts $name [regexp -all -inline {\S+} $rest]
            if {$name eq $top} { set ports [dict get $subckts $name] }
        } elseif {[regexp -nocase {^\.ends} $line]} {
            set cur ""
        } elseif {$cur eq $top && [regexp {^[Xx](\S+)\s+(.*)$} $line -> name rest]} {
            set words [regexp -all -inline {\S+} $rest]
            # parameters (name=value) follow the subcircuit name
            set k [expr {[llength $words] - 1}]
            while {$k > 0 && [string match *=* [lindex $words $k]]} { incr k -1 }
            lappend insts [list $name [lindex $words $k] [lrange $words 0 [expr {$k - 1}]]]
        }
    }
    if {![dict exists $subckts $top]} { error "$path: no subcircuit $top" }
    return [dict create ports $ports subckts $subckts insts $insts]
}

# Net -> list of {inst cell pin} over the top's subcircuit instances.
proc zu::block_net_pins {net} {
    set out [dict create]
    foreach i [dict get $net insts] {
        lassign $i name cell nets
        if {![dict exists $net subckts $cell]} continue
        foreach pin [dict get $net subckts $cell] n $nets {
            if {$pin eq "" || $n eq ""} { error "instance $name of $cell: [llength $nets] nets for [llength [dict get $net subckts $cell]] pins" }
            dict lappend out $n [list $name $cell $pin]
        }
    }
    return $out
}

# Total capacitance (F) of every net of the top subcircuit of a netlist
# extracted with capacitance (ext2spice cthresh 0): the sum of every
# capacitor on the net, to ground and coupling alike (a coupling capacitor
# counts on both its nets: the clock sees it whatever the other net does).
proc zu::block_net_caps {path top} {
    set caps [dict create]
    set in 0
    foreach line [split [zu::so_slurp $path] \n] {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} { set in [expr {$name eq $top}]; continue }
        if {[regexp -nocase {^\.ends} $line]} { set in 0; continue }
        if {!$in || ![regexp {^[Cc]\S*\s+(\S+)\s+(\S+)\s+(\S+)} $line -> a b v]} continue
        set f [zu::block_spice_value $v]
        foreach n [lsort -unique [list $a $b]] { dict set caps $n [expr {([dict exists $caps $n] ? [dict get $caps $n] : 0.0) + $f}] }
    }
    return $caps
}

# A SPICE number with its scale suffix (f, p, n, u, m, k).
proc zu::block_spice_value {v} {
    if {![regexp -nocase {^([-+0-9.eE]+)([a-z]*)$} $v -> n s]} { error "not a SPICE number: $v" }
    set m [dict create "" 1.0 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3]
    set s [string tolower [string index $s 0]]
    if {![dict exists $m $s]} { error "not a SPICE number: $v" }
    return [expr {$n * [dict get $m $s]}]
}

# Instance boxes (microns) from a Magic .ext: inst -> {cell x0 y0 x1 y1}.
# cellbox: cell -> {w h} (LEF sizes); a `use` line's transform a b c d e f
# maps (x, y) to (a x + b y + c, d x + e y + f) in the file's units.
proc zu::block_ext_boxes {ext cellbox} {
    set text [zu::so_slurp $ext]
    if {![regexp -line {^scale\s+(\S+)\s+(\S+)\s+(\S+)} $text -> rs cs ls]} { error "$ext: no scale line" }
    # one unit: lscale / rscale / 1e5 um (0.005 um from the flow's GDS);
    # a wrong scale would match no placement and stop zu::block_inst_names
    set um [expr {double($ls) / $rs / 1e5}]
    set out [dict create]
    foreach {- cell name a b c d e f} [regexp -all -inline -line {^use\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)} $text] {
        if {![dict exists $cellbox $cell]} continue
        lassign [dict get $cellbox $cell] w h
        set W [expr {$w / $um}]; set H [expr {$h / $um}]
        set xs {}; set ys {}
        foreach {x y} [list 0 0 $W $H] {
            lappend xs [expr {$a * $x + $b * $y + $c}]
            lappend ys [expr {$d * $x + $e * $y + $f}]
        }
        dict set out $name [list $cell [expr {min(0.0 + [lindex $xs 0], [lindex $xs 1]) * $um}] [expr {min(0.0 + [lindex $ys 0], [lindex $ys 1]) * $um}] \
            [expr {max(0.0 + [lindex $xs 0], [lindex $xs 1]) * $um}] [expr {max(0.0 + [lindex $ys 0], [lindex $ys 1]) * $um}]]
    }
    return $out
}

# Placed components of a DEF: name -> {cell x y} (lower left, microns),
# names unescaped (col\[0\] -> col[0]).
proc zu::block_def_places {def} {
    set text [zu::so_slurp $def]
    if {![regexp {UNITS\s+DISTANCE\s+MICRONS\s+(\d+)} $text -> dbu]} { error "$def: no UNITS DISTANCE MICRONS" }
    set out [dict create]
    foreach {- name cell x y} [regexp -all -inline {\-\s+(\S+)\s+(\S+)\s+(?:\+\s+SOURCE\s+\S+\s+)?\+\s+(?:PLACED|FIXED)\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)} $text] {
        dict set out [string map {\\ ""} $name] [list $cell [expr {$x / double($dbu)}] [expr {$y / double($dbu)}]]
    }
    return $out
}

# Extracted instance -> design instance, for the cells of cellbox, matched
# by the box's lower-left corner (within 0.005 um, the grid).  Every
# extracted instance of those cells must find exactly one.
proc zu::block_inst_names {ext def cellbox} {
    set boxes [zu::block_ext_boxes $ext $cellbox]
    set places [zu::block_def_places $def]
    set at [dict create]
    dict for {n p} $places {
        lassign $p cell x y
        if {[dict exists $cellbox $cell]} { dict lappend at [format "%s %.3f %.3f" $cell $x $y] $n }
    }
    set out [dict create]
    dict for {i b} $boxes {
        lassign $b cell x0 y0
        set key [format "%s %.3f %.3f" $cell $x0 $y0]
        if {![dict exists $at $key] || [llength [dict get $at $key]] != 1} {
            error "extracted $i ($cell at [format %.3f $x0], [format %.3f $y0] um): no one placed instance there in [file tail $def]"
        }
        dict set out $i [lindex [dict get $at $key] 0]
    }
    return $out
}

# ---------------------------------------------------------------- the walk

# spec.tcl's clock_walk, by key.
proc zu::block_walk_spec {key} {
    if {![dict exists $zu::spec::clock_walk $key]} { error "spec.tcl: clock_walk has no '$key'" }
    return [dict get $zu::spec::clock_walk $key]
}

# Whether {cell pin} is in a list of {cell-pattern pin ...} pairs.
proc zu::block_pin_listed {cell pin pairs} {
    foreach {pc pp} $pairs { if {[string match $pc $cell] && $pin eq $pp} { return 1 } }
    return 0
}

# Walk from net root through the buffers (spec clock_walk buffers: cell
# pattern -> {input output}): every pin on every net reached is the pin that
# drives it (the root port, or the buffer output the walk came through), a
# buffer input (whose output net is walked next) or a sink, which must be
# one of allowed ({cell pin ...}); any other pin is a fault, kept in others.  driver: the pin {inst cell pin} that
# drives root, if it is an instance's (a clock gate's GCLK).  Returns {nets sinks buffers faults}:
# sinks and buffers as {inst cell pin}.
proc zu::block_walk {np root allowed {driver {}}} {
    set bufs [zu::block_walk_spec buffers]
    set nets {}; set sinks {}; set buffers {}; set others {}; set faults {}
    set todo [list [list $root $driver]]
    while {[llength $todo]} {
        set todo [lassign $todo item]
        lassign $item net from
        if {$net in $nets} { lappend faults "net $net reached twice (a loop)"; continue }
        lappend nets $net
        if {![dict exists $np $net]} { lappend faults "net $net: no pin"; continue }
        foreach p [dict get $np $net] {
            lassign $p inst cell pin
            if {$p eq $from} continue
            set io {}
            dict for {pat pins} $bufs { if {[string match $pat $cell]} { set io $pins } }
            if {[llength $io] && $pin eq [lindex $io 0]} {
                lappend buffers $p
                set outnet [zu::block_inst_net $np $inst [lindex $io 1]]
                if {$outnet eq ""} { lappend faults "buffer $inst ($cell): no [lindex $io 1] net"; continue }
                lappend todo [list $outnet [list $inst $cell [lindex $io 1]]]
            } elseif {[zu::block_pin_listed $cell $pin $allowed]} {
                lappend sinks $p
            } else {
                lappend others $p
                lappend faults "net $net reaches $inst ($cell) pin $pin, which is not a listed clock pin"
            }
        }
    }
    return [dict create nets $nets sinks $sinks buffers $buffers others $others faults $faults]
}

# The nets of instance inst: pin -> net.
proc zu::block_inst_pins {np inst} {
    set out [dict create]
    dict for {n ps} $np { foreach p $ps { if {[lindex $p 0] eq $inst} { dict set out [lindex $p 2] $n } } }
    return $out
}

# The net on pin of instance inst ("" when it has none).
proc zu::block_inst_net {np inst pin} {
    set pins [zu::block_inst_pins $np $inst]
    return [expr {[dict exists $pins $pin] ? [dict get $pins $pin] : ""}]
}

# The whole clock check of an extracted block.
#   spice: the extraction (lvs or c, the top subcircuit is the design's)
#   names: extracted instance -> design instance (zu::block_inst_names)
#   d:     the design (its clock gate and latch cells, columns, rows)
# Checks: from the clock port, only the listed ungated pins, through the
# listed buffers; as many clock gates as columns; from each gate's output,
# only the listed gated pins (the latches' enables), each of its own column
# (design names col[c]...), rows of them.  Returns {ungated gated faults}.
proc zu::block_clock_walk {spice d names} {
    set np [zu::block_net_pins [zu::block_spice_read $spice [dict get $d name]]]
    set port [dict get $zu::spec::sdc clock_port]
    set u [zu::block_walk $np $port [zu::block_walk_spec ungated]]
    set faults [dict get $u faults]
    set gate [dict get $d gate]
    set groles [zu::cell::roles [zu::short_name $gate]]
    set gated [dict create]
    set ngates 0
    foreach s [dict get $u sinks] {
        lassign $s inst cell pin
        if {$cell ne $gate} continue
        incr ngates
        set who [expr {[dict exists $names $inst] ? [dict get $names $inst] : "?"}]
        if {![regexp {^col\[(\d+)\]} $who -> col]} { lappend faults "clock gate $inst ($who): not a column's"; continue }
        set gnet [zu::block_inst_net $np $inst [dict get $groles GCLK]]
        set g [zu::block_walk $np $gnet [zu::block_walk_spec gated] [list $inst $cell [dict get $groles GCLK]]]
        foreach f [dict get $g faults] { lappend faults "gated clock of $who: $f" }
        set mine 0
        foreach t [dict get $g sinks] {
            set tw [expr {[dict exists $names [lindex $t 0]] ? [dict get $names [lindex $t 0]] : "?"}]
            if {![string match "col\\\[$col\\\].*" $tw]} {
                lappend faults "gated clock of $who reaches $tw ([lindex $t 0] [lindex $t 2]), not of column $col"
            } else { incr mine }
        }
        if {$mine != [dict get $d rows_per_column]} {
            lappend faults "gated clock of $who reaches $mine of its column's [dict get $d rows_per_column] latches"
        }
        dict set gated $who [dict merge $g [dict create inst $inst net $gnet]]
    }
    if {$ngates != [dict get $d columns]} { lappend faults "the clock reaches $ngates clock gates, the design has [dict get $d columns] columns" }
    return [dict create ungated $u gated $gated faults $faults]
}

# The clock-pin budget of the ungated net: the Liberty capacitance of every
# pin the walk reached (the larger of rise and fall; the buffers' inputs and
# the pins it should not have reached included)
# at the block's corner, plus the extracted capacitance of every net the
# walk crossed.  caps: net -> F (zu::block_net_caps).  Returns {pins_ff
# wire_ff total_ff budget_ff faults}.
proc zu::block_clock_budget {walk caps d} {
    set corner [dict get $d corner]
    set lib [zu::lib::read [lindex [dict get $d libs $corner] 0]]
    set kit [dict create]
    set pins 0.0
    foreach p [concat [dict get $walk ungated sinks] [dict get $walk ungated buffers] [dict get $walk ungated others]] {
        lassign $p inst cell pin
        if {[string match zuloom__* $cell]} { set l $lib } else {
            if {![dict exists $kit $cell]} { dict set kit $cell [zu::lib::kit_cell $corner $cell] }
            set l [dict get $kit $cell]
        }
        set c [zu::lib::pin_cap $l $cell $pin]
        foreach w {rise_capacitance fall_capacitance} {
            set v [zu::lib::pin_cap $l $cell $pin $w]
            if {$v ne "__none__" && $v > $c} { set c $v }
        }
        # Liberty capacitance is in pF
        set pins [expr {$pins + $c * 1e3}]
    }
    set wire 0.0
    foreach n [dict get $walk ungated nets] {
        if {![dict exists $caps $n]} { error "clock net $n has no extracted capacitance" }
        set wire [expr {$wire + [dict get $caps $n] * 1e15}]
    }
    set total [expr {$pins + $wire}]
    set budget [zu::block_walk_spec budget_ff]
    set faults {}
    if {[catch {zu::block_budget_verdict $total} e]} { lappend faults $e }
    return [dict create pins_ff $pins wire_ff $wire total_ff $total budget_ff $budget faults $faults]
}

# The budget gate: at most budget_ff (spec clock_walk) on the ungated clock.
proc zu::block_budget_verdict {total_ff} {
    set b [zu::block_walk_spec budget_ff]
    if {!($total_ff <= $b)} { error [format "ungated clock: %.2f fF, over the budget of %s fF" $total_ff $b] }
    return [format "ungated clock: %.2f fF (budget %s fF)" $total_ff $b]
}

# LEF sizes {w h} (microns) of our cells: the instances named by position.
proc zu::block_cellbox {d} {
    set out [dict create]
    foreach lef [dict get $d lefs] {
        dict for {m v} [zu::lef_macros $lef] {
            if {$m in [dict get $d cells]} { dict set out $m [dict get $v size] }
        }
    }
    return $out
}

# One line of what the walk found: the ungated clock's sinks and buffers by
# kind, each gated clock's latches.
proc zu::block_walk_text {w} {
    set kinds [dict create]
    foreach s [concat [dict get $w ungated sinks] [dict get $w ungated buffers]] {
        dict incr kinds "[lindex $s 1] [lindex $s 2]"
    }
    set t "the clock port reaches [join [lmap {k n} [lsort -stride 2 $kinds] {string cat "$n x $k"}] {, }]"
    foreach g [lsort -dictionary [dict keys [dict get $w gated]]] {
        set v [dict get $w gated $g]
        append t "; $g GCLK reaches [llength [dict get $v sinks]] x [join [lsort -unique [lmap s [dict get $v sinks] {string cat [lindex $s 1] " " [lindex $s 2]}]] {, }]"
    }
    return $t
}

# Instances of a netlist's module by cell: {cell count ...}, sorted.
proc zu::block_cell_counts {path module} {
    set v [zu::so_slurp $path]
    if {![regexp "module\\s+$module\\M(.*?)\\mendmodule" $v -> body]} { error "no module $module in $path" }
    set n [dict create]
    foreach {- cell} [regexp -all -inline -line {^\s*(\w+)\s+\S+\s*\(} $body] {
        if {$cell in {module input output inout wire reg assign}} continue
        dict incr n $cell
    }
    return [lsort -stride 2 $n]
}
