# Gate: the tile's netlist as the specification's `tile` item describes it.
# For each variant (every K and W spec.tcl allows), read back from the written
# Verilog (parsed here, not from the generator's data): 2^K LUT latches
# feeding a tree of 2^K - 1 tgmux2_1 whose level l is selected by LUT input
# l; a dfrtp_1 on the LUT output clocked by clk and cleared by rst_n, and a
# bypass tgmux2_1 selected by a latch; each LUT input reached from four
# distinct tracks through three tgmux2_1; a tbuf_2 from the CLB output onto
# each e and s track; a disjoint switch box (track t of each side onto
# track t of each other side, 12 W tbuf_2, each enabled by its own latch);
# every latch's word line the GCLK of a clkgate_1 whose GATE is a column
# select and CLK cfg_clk; its D a buffered bit line, its RESET_B a buffered
# configuration reset.  Also: the reference netlist for LVS joins the same
# instances to the same nets; the committed files and README tables are
# what zu::tile writes now; zu::tile runs in Magic; its checks (fanout up
# to max_fanout, drivers, pins) with cases just past them; bad parameters
# stop with a clear error and change no file; the description's areas
# against the Liberty areas of both libraries.
package require tcltest 2
namespace import -force ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. zuloom.tcl]

set tn_dir [zu::build_dir tests tile_netlist]

# The Verilog's instances: inst -> {cell conns}, conns pin -> net.
proc tn_parse_verilog {text} {
    set insts [dict create]
    foreach {- cell inst body} [regexp -all -inline -line {^\s*zuloom__(\w+)\s+(\w+)\s*\((.*)\);\s*$} $text] {
        set conns {}
        foreach {- pin net} [regexp -all -inline {\.(\w+)\(([^)]*)\)} $body] { dict set conns $pin $net }
        dict set insts $inst [list $cell $conns]
    }
    return $insts
}

# net -> list of inst.pin, from the parsed instances.
proc tn_pins_on {insts} {
    set on [dict create]
    dict for {inst v} $insts {
        lassign $v cell conns
        dict for {pin net} $conns { dict lappend on $net $inst.$pin }
    }
    return $on
}

# The structural faults of a parsed tile of K inputs and W tracks.
proc tn_structure {insts K W} {
    set bad {}
    set on [tn_pins_on $insts]
    set count [dict create]
    dict for {inst v} $insts { dict incr count [lindex $v 0] }
    set cell_of [dict map {inst v} $insts {lindex $v 0}]
    # the instance driving a net (its output pin), or ""
    set drv [dict create]
    dict for {inst v} $insts {
        lassign $v cell conns
        dict for {pin net} $conns {
            if {[zu::cell::pin $cell $pin direction] eq "output"} { dict lappend drv $net $inst }
        }
    }
    set latch_q {}
    dict for {inst v} $insts { if {[lindex $v 0] eq "cfglat_1"} { dict set latch_q [dict get [lindex $v 1] Q] $inst } }
    # --- the LUT: walk the tree down from the register's D
    set ff [lsearch -all -inline -exact [dict values $cell_of] dfrtp_1]
    if {[llength $ff] != 1} { lappend bad "[llength $ff] dfrtp_1, want 1"; return $bad }
    set ffi [lindex [dict keys [dict filter $cell_of value dfrtp_1]] 0]
    set ffc [lindex [dict get $insts $ffi] 1]
    if {[dict get $ffc CLK] ne "clk" || [dict get $ffc RESET_B] ne "rst_n"} { lappend bad "the register's CLK/RESET_B: [dict get $ffc CLK]/[dict get $ffc RESET_B]" }
    set level [list [dict get $ffc D]]
    set sels {}
    set tree 0
    for {set l [expr {$K - 1}]} {$l >= 0} {incr l -1} {
        set next {}; set s {}
        foreach net $level {
            set d [dict get $drv $net]
            if {[llength $d] != 1 || [dict get $cell_of [lindex $d 0]] ne "tgmux2_1"} { lappend bad "LUT level $l: $net not driven by one tgmux2_1"; return $bad }
            set c [lindex [dict get $insts [lindex $d 0]] 1]
            incr tree
            lappend next [dict get $c A0] [dict get $c A1]
            lappend s [dict get $c S]
        }
        if {[llength [lsort -unique $s]] != 1} { lappend bad "LUT level $l selected by [lsort -unique $s]" }
        lappend sels [lindex $s 0]
        set level $next
    }
    if {$tree != (1 << $K) - 1} { lappend bad "LUT tree of $tree tgmux2_1, want [expr {(1 << $K) - 1}]" }
    set lut_latches [lmap net $level {expr {[dict exists $latch_q $net] ? [dict get $latch_q $net] : [continue]}}]
    if {[llength [lsort -unique $lut_latches]] != (1 << $K)} { lappend bad "[llength [lsort -unique $lut_latches]] LUT latches, want [expr {1 << $K}]" }
    if {[llength [lsort -unique $sels]] != $K} { lappend bad "the LUT's levels share select nets: $sels" }
    # --- the bypass: a tgmux2_1 of the LUT output and the register's Q, selected by a latch
    set byp {}
    dict for {inst v} $insts {
        lassign $v cell c
        if {$cell eq "tgmux2_1" && [dict get $c A0] eq [dict get $ffc D] && [dict get $c A1] eq [dict get $ffc Q]} { lappend byp $inst }
    }
    if {[llength $byp] != 1} { lappend bad "bypass muxes: $byp"; return $bad }
    set bc [lindex [dict get $insts [lindex $byp 0]] 1]
    if {![dict exists $latch_q [dict get $bc S]]} { lappend bad "the bypass is not selected by a latch" }
    set clb_out [dict get $bc X]
    # --- connection boxes: each select net back to four distinct tracks
    foreach sel [lreverse $sels] i [zu::tile_range $K] {
        set tracks {}; set muxes 0
        set front [list $sel]
        while {[llength $front]} {
            set front [lassign $front net]
            if {[string match trk_* $net]} { lappend tracks $net; continue }
            set d [dict get $drv $net]
            if {[llength $d] != 1 || [dict get $cell_of [lindex $d 0]] ne "tgmux2_1"} { lappend bad "input $i: $net not from a tgmux2_1"; break }
            set c [lindex [dict get $insts [lindex $d 0]] 1]
            incr muxes
            if {![dict exists $latch_q [dict get $c S]]} { lappend bad "input $i: [lindex $d 0] not selected by a latch" }
            lappend front [dict get $c A0] [dict get $c A1]
        }
        if {[llength [lsort -unique $tracks]] < 4 || $muxes != 3} { lappend bad "LUT input $i reaches [llength [lsort -unique $tracks]] tracks through $muxes muxes" }
    }
    # --- drivers: output onto each e and s track; switch box disjoint
    set out_tracks {}; set sb {}
    dict for {inst v} $insts {
        lassign $v cell c
        if {$cell ne "tbuf_2"} continue
        if {![dict exists $latch_q [dict get $c EN]]} { lappend bad "$inst: enable [dict get $c EN] not a latch's Q" }
        if {[dict get $c A] eq $clb_out} { lappend out_tracks [dict get $c Z]; continue }
        if {![regexp {^trk_([nesw])\[(\d+)\]$} [dict get $c A] -> fs ft] || ![regexp {^trk_([nesw])\[(\d+)\]$} [dict get $c Z] -> ts tt]} {
            lappend bad "$inst: [dict get $c A] -> [dict get $c Z] is not track to track"; continue
        }
        if {$ft != $tt || $fs eq $ts} { lappend bad "$inst: $fs$ft -> $ts$tt is not disjoint" }
        lappend sb $fs$ft>$ts$tt
    }
    set want_out {}
    foreach side {e s} { for {set t 0} {$t < $W} {incr t} { lappend want_out trk_$side\[$t\] } }
    if {[lsort $out_tracks] ne [lsort $want_out]} { lappend bad "the CLB output drives [lsort $out_tracks]" }
    if {[llength [lsort -unique $sb]] != 12 * $W || [llength $sb] != 12 * $W} { lappend bad "[llength [lsort -unique $sb]] switch-box connections, want [expr {12 * $W}]" }
    # --- configuration: word lines, bit lines, resets; one latch a bit
    set enables [lmap {inst v} $insts {expr {[lindex $v 0] eq "tbuf_2" ? [dict get [lindex $v 1] EN] : [continue]}}]
    if {[llength [lsort -unique [concat $enables $sels]]] != [llength $enables] + $K} { lappend bad "two drivers or inputs share a latch" }
    dict for {inst v} $insts {
        lassign $v cell c
        if {$cell ne "cfglat_1"} continue
        set wl [dict get $drv [dict get $c WL]]
        if {[llength $wl] != 1 || [dict get $cell_of $wl] ne "clkgate_1"} { lappend bad "$inst: WL not a clock gate's GCLK"; continue }
        set g [lindex [dict get $insts $wl] 1]
        if {[dict get $g CLK] ne "cfg_clk" || ![regexp {^col\[\d+\]$} [dict get $g GATE]]} { lappend bad "$inst: its clock gate $wl has CLK [dict get $g CLK], GATE [dict get $g GATE]" }
        foreach {pin port} {D bl_in RESET_B cfg_rst_n_in} {
            set net [dict get $c $pin]
            set hops 0
            while {![string match $port* $net] && $hops < 3} {
                set d [dict get $drv $net]
                if {[llength $d] != 1 || [dict get $cell_of $d] ne "buf_4"} break
                set net [dict get [lindex [dict get $insts $d] 1] A]
                incr hops
            }
            if {![string match $port* $net] || $hops < 1} { lappend bad "$inst: $pin not from $port through buf_4 ($net, $hops)" }
        }
    }
    return $bad
}

foreach v {{4 4} {3 4} {4 2} {3 2} {4 3} {3 3}} {
    lassign $v K W
    set t [zu::tile_build clb -lut $K -tracks $W]
    set n [dict get $t name]
    test tile-netlist-$n-structure "$n: the Verilog holds the tile item's circuit" -body {
        set insts [tn_parse_verilog [zu::tile_verilog $t]]
        set bad [tn_structure $insts $K $W]
        set c [dict create]
        dict for {i x} $insts { dict incr c [lindex $x 0] }
        puts "tile_netlist: $n: [dict size $insts] instances ([join [lmap {k x} [lsort -stride 2 $c] {set _ "$x $k"}] {, }]), [llength [dict get $t bits]] bits in [dict get $t columns] columns"
        set bad
    } -result {}

    test tile-netlist-$n-spice "$n: the reference netlist joins the same instances to the same nets, each cell's schematic in it" -body {
        set sp [zu::tile_spice $t]
        set insts [tn_parse_verilog [zu::tile_verilog $t]]
        set bad {}
        set sub [regexp -inline -line "^\\.subckt $n .*\$" $sp]
        if {$sub eq ""} { error "no .subckt $n" }
        set seen 0
        foreach line [split $sp \n] {
            if {![regexp {^X(\w+) (.*) zuloom__(\w+)$} $line -> inst nets cell]} continue
            incr seen
            if {![dict exists $insts $inst]} { lappend bad "X$inst not in the Verilog"; continue }
            lassign [dict get $insts $inst] vcell conns
            if {$vcell ne $cell} { lappend bad "$inst: $cell, the Verilog has $vcell" }
            if {![regexp -line "^\\.subckt zuloom__$cell (.*)\$" $sp -> ports]} { lappend bad "no schematic of $cell"; continue }
            if {[llength $ports] != [llength $nets]} { lappend bad "$inst: [llength $nets] nets for [llength $ports] ports"; continue }
            foreach p $ports net $nets {
                set want [expr {$p in {VGND VPWR} ? $p : $p eq "VNB" ? "VGND" : $p eq "VPB" ? "VPWR" : [dict get $conns $p]}]
                if {$net ne $want} { lappend bad "$inst.$p: $net, the Verilog has $want" }
            }
        }
        if {$seen != [dict size $insts]} { lappend bad "$seen X lines, [dict size $insts] instances" }
        set bad
    } -result {}
}

# ---- netgen reads the reference netlist: it matches a copy of itself, and
# not a copy with one instance's two nets exchanged (the tile's level is
# compared, not only the cells')
set tn_t44 [zu::tile_build clb -lut 4 -tracks 4]
set tn_sp [zu::so_spit [file join $tn_dir netgen a.spice] [zu::tile_spice $tn_t44]]
file mkdir [file join $tn_dir netgen self] [file join $tn_dir netgen swapped]
test tile-netlist-netgen-self "netgen, with the kit's set-up, matches the reference netlist with a copy of itself" -body {
    set copy [zu::so_spit [file join $tn_dir netgen b.spice] [zu::so_slurp $tn_sp]]
    dict get [zu::lvs_compare $tn_sp zuloom_clb_l4_t4 $copy [file join $tn_dir netgen self]] result
} -result match
test tile-netlist-netgen-swapped "netgen fails a copy of the reference netlist with lut_0_0's A0 and A1 nets exchanged" -body {
    set text [zu::so_slurp $tn_sp]
    if {![regsub -line {^(Xlut_0_0) (\S+) (\S+) } $text {\1 \3 \2 } text]} { error "no Xlut_0_0 line" }
    set copy [zu::so_spit [file join $tn_dir netgen swapped.spice] $text]
    dict get [zu::lvs_compare $tn_sp zuloom_clb_l4_t4 $copy [file join $tn_dir netgen swapped]] result
} -result {no match}

# ---- the committed files are what zu::tile writes now
set tn_t [zu::tile_build clb -lut 4 -tracks 4]
set tn_n [dict get $tn_t name]
test tile-netlist-committed "tiles/clb: the committed Verilog, description and README tables are what zu::tile writes now" -body {
    set out {}
    set d [file join $zu::root tiles clb]
    foreach {f text} [list $tn_n.v [zu::tile_verilog $tn_t] $tn_n.txt [zu::tile_description $tn_t]] {
        if {[zu::so_slurp [file join $d $f]] ne $text} { lappend out "$f differs: run `make tile`" }
    }
    set readme [zu::so_slurp [file join $d README.md]]
    if {[string first [zu::tile_readme_tables $tn_t] $readme] < 0} { lappend out "README.md tables differ: run `make tile`" }
    set out
} -result {}

test tile-netlist-magic "zu::tile clb -lut 3 -tracks 2 -layout 0 in Magic writes the netlist it writes in tclsh" -body {
    set d [file join $tn_dir magic]
    file delete -force $d
    zu::run_magic [file join $tn_dir magic_run] "zu::tile clb -lut 3 -tracks 2 -dir [list $d] -layout 0"
    set t [zu::tile_build clb -lut 3 -tracks 2]
    list [expr {[zu::so_slurp [file join $d zuloom_clb_l3_t2.v]] eq [zu::tile_verilog $t]}] \
         [expr {[zu::so_slurp [file join $d zuloom_clb_l3_t2.txt]] eq [zu::tile_description $t]}]
} -result {1 1}

test tile-netlist-readme-markers "a README without the table markers is an error, and the file is left as it was" -body {
    set text [string map [list [zu::tile_readme_end] {}] [zu::so_slurp [file join $zu::root tiles clb README.md]]]
    set copy [zu::so_spit [file join $tn_dir README.nomarkers.md] $text]
    set rc [catch {zu::tile_readme $tn_t $copy} msg]
    list $rc $msg [expr {[zu::so_slurp $copy] eq $text}]
} -match glob -result {1 {*lacks the tile table markers} 1}

# ---- bad input: a clear error, nothing lost
set tn_files [glob [file join $zu::root tiles clb *]]
proc tn_snapshot {} { lmap f [lsort $::tn_files] {list $f [file mtime $f] [zu::so_slurp $f]} }
foreach {name args msg} {
    lut-under   {clb -lut 2}                {*-lut must be an integer from 3 to 4 (spec.tcl tile clb), got '2'}
    lut-over    {clb -lut 5}                {*-lut must be an integer from 3 to 4 (spec.tcl tile clb), got '5'}
    tracks-under {clb -tracks 1}            {*-tracks must be an integer from 2 to 4 (spec.tcl tile clb), got '1'}
    tracks-over {clb -tracks 5}             {*-tracks must be an integer from 2 to 4 (spec.tcl tile clb), got '5'}
    lut-word    {clb -lut four}             {*-lut must be an integer *, got 'four'}
    lut-frac    {clb -lut 3.5}              {*-lut must be an integer *, got '3.5'}
    option      {clb -luts 4}               {*unknown option '-luts'*}
    odd         {clb -lut 4 -tracks}        {*options come in pairs*}
    kind        {cbl -lut 4}                {*unknown tile kind 'cbl': zuloom has clb*}
} {
    test tile-netlist-bad-$name "zu::tile $args: a clear error, every file of tiles/clb untouched" -body {
        set before [tn_snapshot]
        set rc [catch {exec tclsh [file join $zu::root zu cli.tcl] tile {*}$args} msg]
        if {[tn_snapshot] ne $before} { error "tiles/clb changed" }
        if {!$rc} { error "no error: $msg" }
        set msg
    } -match glob -result $msg
}

# ---- zu::tile_check's limits, on altered copies of the tile's data
# Rewire n instances' pin to net: a copy of t.
proc tn_rewire {t insts pin net} {
    set all [dict get $t insts]
    set new [lmap i $all {
        lassign $i inst cell conns
        if {$inst in $insts} { dict set conns $pin $net }
        list $inst $cell $conns
    }]
    dict set t insts $new
    return $t
}
set tn_maxfo [dict get $zu::spec::sdc max_fanout]
set tn_clb_loads [llength [dict get [zu::tile_nets $tn_t] clb_out loads]]
test tile-netlist-fanout-at "a net loading exactly max_fanout ($tn_maxfo) pins passes the check" -body {
    set more [lrange [lmap i [dict get $tn_t insts] {expr {[string match sb_w_* [lindex $i 0]] ? [lindex $i 0] : [continue]}}] 0 [expr {$tn_maxfo - $tn_clb_loads - 1}]]
    zu::tile_check [tn_rewire $tn_t $more A clb_out]
} -result 1
foreach order {first last} {
    test tile-netlist-fanout-over-$order "a net loading max_fanout + 1 pins fails the check (instances in $order order)" -body {
        set more [lrange [lmap i [dict get $tn_t insts] {expr {[string match sb_w_* [lindex $i 0]] ? [lindex $i 0] : [continue]}}] 0 [expr {$tn_maxfo - $tn_clb_loads}]]
        set t [tn_rewire $tn_t $more A clb_out]
        if {$order eq "last"} { dict set t insts [lreverse [dict get $t insts]] }
        zu::tile_check $t
    } -returnCodes error -match glob -result "*net clb_out loads [expr {$tn_maxfo + 1}] pins, over max_fanout $tn_maxfo*"
}
test tile-netlist-two-drivers "two drivers on a net, one not three-state, fail the check" -body {
    zu::tile_check [tn_rewire $tn_t {bypass} X lut_out]
} -returnCodes error -match glob -result {*net lut_out has several drivers and * is not three-state*}
test tile-netlist-undriven "a net no pin drives fails the check (and the net it left, read by nothing)" -body {
    zu::tile_check [tn_rewire $tn_t {lut_0_0} A0 nowhere]
} -returnCodes error -match glob -result {*net nowhere has no driver*}
test tile-netlist-pin-missing "an instance with a pin left out fails the check" -body {
    set t $tn_t
    dict set t insts [lmap i [dict get $t insts] {expr {[lindex $i 0] eq "ff" ? [list ff dfrtp_1 {CLK clk D lut_out Q ff_q}] : $i}}]
    zu::tile_check $t
} -returnCodes error -match glob -result {*ff (dfrtp_1) connects CLK D Q, the cell has CLK D Q RESET_B*}
test tile-netlist-cell-unknown "an instance of a cell zuloom lacks fails the check" -body {
    set t $tn_t
    dict set t insts [linsert [dict get $t insts] 0 {x0 nosuch_1 {A clk}}]
    zu::tile_check $t
} -returnCodes error -match glob -result {unknown cell 'nosuch_1'*}

# ---- the description's areas against the Liberty areas of both libraries
test tile-netlist-area "the description's cell areas (LEF sizes) equal the Liberty areas by cell count, ours and the kit's, within 0.01 um2" -body {
    set desc [zu::tile_description $tn_t]
    regexp -line {^area ours (\S+) kit (\S+) ratio (\S+)} $desc -> ours kit ratio
    set count [dict create]
    foreach {- cell} [regexp -all -inline -line {^\s*zuloom__(\w+)\s+\w+\s*\(} [zu::tile_verilog $tn_t]] { dict incr count $cell }
    proc lib_area {lib cell} {
        set text [zu::so_slurp $lib]
        set a [string first "cell (\"$cell\")" $text]
        if {$a < 0} { error "no $cell in $lib" }
        regexp -start $a {area\s*:\s*([0-9.]+)} $text -> v
        return $v
    }
    set ol [file join $zu::root views [zu::spec::corner tt lib]]
    set kl [zu::block_kit_lib tt]
    set so 0; set sk 0
    dict for {cell n} $count {
        set so [expr {$so + $n * [lib_area $ol zuloom__$cell]}]
        set sk [expr {$sk + $n * [lib_area $kl sky130_fd_sc_hd__[dict get $zu::spec::tile kit_map $cell]]}]
    }
    puts "tile_netlist: $tn_n cell area: ours $ours um2 (Liberty sum [format %.2f $so]), kit $kit um2 (Liberty sum [format %.2f $sk]), ratio $ratio"
    list [expr {abs($so - $ours) < 0.01}] [expr {abs($sk - $kit) < 0.01}] [expr {abs($ours / $kit - $ratio) < 0.001}]
} -result {1 1 1}

cleanupTests
