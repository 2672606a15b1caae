# The routed block, as `make block` left it under build/block/ (make test
# runs it first; a missing result fails), and the committed report and
# README rows `make macro` wrote, held to it: timing met at the flow corner with
# no pin of our cells unclocked or unconstrained, zero DRC from Magic and
# from KLayout, a unique LVS match; and the damaged copies that show each
# gate catches what it guards: our Liberty with delays halved moves STA's
# arc, an SDC without a bit-line delay leaves latches unconstrained, a met1
# sliver draws DRC errors, a swapped latch pin breaks LVS, so does our
# cell's CDL with one W or L just past the kit's netgen tolerance (and
# not just inside it), a netgen report
# whose top matches while a subcircuit does not match uniquely fails (a
# report excerpt in tests/cases).  The limits: slack -0.001 fails and 0
# passes, one DRC error fails.
package require tcltest 2
namespace import -force ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. zuloom.tcl]

set blk [zu::block_design]
set bp [zu::block_paths $blk]
set bname [dict get $blk name]
set bcorner [dict get $blk corner]
set so [dict get $bp signoff]
set scratch [zu::build_dir tests block_flow]
set stalog [file join $so sta.$bcorner.log]

test block-flow-results "make block left the routed block and its sign-off" -body {
    lmap k {gds odb netlist spef summary} { file exists [dict get $bp $k] }
} -result {1 1 1 1 1}

test block-flow-cells "the routed netlist holds every one of our cells, the latch columns, kit taps; the merged GDS their layout" -body {
    set counts [zu::block_cell_counts [dict get $bp netlist] $bname]
    set taps [regexp -all {\msky130_fd_sc_hd__tapvpwrvgnd_1\s} [zu::so_slurp [file join $so lvs $bname.pwr.v]]]
    set merge [zu::so_slurp [file join [dict get $bp logs] 6_1_merge.log]]
    puts "  cells: $counts; $taps tap cells"
    set out [lmap c [dict get $blk cells] { expr {[dict exists $counts $c] && [dict get $counts $c] > 0} }]
    lappend out [expr {[dict get $counts [dict get $blk cell]] == [dict get $blk rows]}] \
        [expr {[dict get $counts [dict get $blk gate]] == [dict get $blk columns]}] \
        [expr {$taps > 0}] [regexp {All LEF cells have matching GDS} $merge]
} -result [lrepeat [expr {[llength [dict get $blk cells]] + 4}] 1]

test block-flow-report "make macro's committed report is the one the sources make today, line for line" -body {
    set built [zu::block_report_built $blk]
    set a [split [zu::so_slurp [dict get $blk report]] \n]
    set b [split [zu::so_slurp $built] \n]
    set diff {}
    foreach x $a y $b { if {$x ne $y} { lappend diff "committed: $x" "built:     $y" } }
    join $diff \n
} -result {}

test block-flow-readme "the README's run-mode rows are the committed report's" -body {
    lassign [zu::block_readme_markers] begin end
    set text [zu::so_slurp [file join $zu::root README.md]]
    set a [string first $begin $text]; set b [string first $end $text]
    expr {$a >= 0 && $b > $a && [string trim [string range $text [expr {$a + [string length $begin]}] [expr {$b - 1}]]] eq [string trim [zu::block_readme_section [dict get $blk report]]]}
} -result 1

test block-flow-sta-inputs "sign-off STA read the final netlist, the SPEF, our Liberty and the kit's" -body {
    set s [zu::so_slurp [file rootname $stalog].tcl]
    set need [list [dict get $bp netlist] [dict get $bp spef] [zu::block_kit_lib $bcorner] {*}[dict get $blk libs $bcorner]]
    lmap f $need { expr {[string first "[list $f]" $s] >= 0} }
} -result [lrepeat [expr {3 + [llength [dict get $blk libs $bcorner]]}] 1]

test block-flow-timing "timing met at the flow corner (setup, hold, latch closing-edge margin)" -body {
    set r [zu::block_sta_parse [zu::so_slurp $stalog]]
    set faults [zu::block_timing_faults $r $blk]
    lassign [zu::block_latch_extremes $r] margin borrow who
    puts "  $bcorner: setup worst [zu::block_worst_other $r], latch margin $margin ns ($who, borrow up to $borrow ns), hold [dict get $r wns_min] ns"
    set faults
} -result {}

test block-flow-constrained "no pin of our cell unclocked or unconstrained, check_setup silent" -body {
    set r [zu::block_sta_parse [zu::so_slurp $stalog]]
    set open 0
    dict for {n e} [dict get $r latch] {
        foreach role {D RB} {
            foreach w {max min} { if {![zu::block_finite [dict get $e $role $w]]} { incr open } }
        }
        if {[dict get $e EN clocks] < 1} { incr open }
    }
    list latches [dict get $r latches] open $open unconstrained [llength [dict get $r unconstrained]] \
        check_setup [llength [dict get $r check_setup]] violators [llength [dict get $r violators]]
} -result [list latches [dict get $blk rows] open 0 unconstrained 0 check_setup 0 violators 0]

test block-flow-drc-magic "Magic drc(full) on the flattened merged GDS: zero" -body {
    set r [dict get [zu::so_results [zu::so_slurp [file join $so drc magic_drc.log]]] drc]
    zu::signoff_drc_verdict "magic drc(full) $bname" [dict get $r count]
} -result "magic drc(full) $bname: 0 DRC errors"

test block-flow-drc-klayout "KLayout sky130A_mr.drc (feol beol offgrid): zero items, over 200 rules" -body {
    set r [zu::lyrdb_read [file join $so drc $bname.lyrdb]]
    zu::signoff_klayout_verdict "klayout $bname" [dict get $r count] [dict get $r categories]
} -match glob -result "klayout $bname: 0 DRC errors, * categories checked"

test block-flow-lvs "netgen: the merged GDS matches the routed netlist uniquely" -body {
    zu::block_lvs_parse [zu::so_slurp [file join $so lvs $bname.lvs.txt]]
} -result {pass 1 final {Circuits match uniquely.} property_errors 0 pins_equivalent 1 subcell_mismatches 0 failed {}}

# netgen's top may say "Circuits match uniquely" while a subcircuit did not
# match uniquely.  tests/cases/netgen_subcell_pin_mismatch.txt is an excerpt
# of the report of a run on a copy of the merged GDS of an earlier block
# (cfgcol, a 16-latch column, before block/cfgslice) whose cfglat_1 had its D
# label moved onto another net: the cell's pin lists "altered to match", D
# marked **Mismatch**, the top matching.  It fails, and so does each variant
# with one fault in that subcircuit; repaired (pins equivalent), it passes.
proc block_flow_lvs_variant {text fault} {
    set t [string map [list " **Mismatch**" "" "a_543_59#" "D" \
        "Cell pin lists for zuloom__cfglat_1 and zuloom__cfglat_1 altered to match." "Cell pin lists are equivalent."] $text]
    # The cell's own "Netlists" line: the first after its summary table.
    set at [string first "Circuit 1: zuloom__cfglat_1" $t]
    set ok "\nNetlists match uniquely.\n"
    set k [string first $ok $t $at]
    switch -- $fault {
        none     { return $t }
        mismatch { return [string map [list "|D   " "|D **Mismatch**   "] $t] }
        altered  { return [string map [list "Cell pin lists are equivalent.\nDevice classes zuloom__cfglat_1" \
                       "Cell pin lists for zuloom__cfglat_1 and zuloom__cfglat_1 altered to match.\nDevice classes zuloom__cfglat_1"] $t] }
        default  { return [string replace $t $k [expr {$k + [string length $ok] - 1}] "\nNetlists $fault.\n"] }
    }
}

test block-flow-lvs-subcell "a subcircuit matched with port errors, a pin marked Mismatch, altered pins, do not match, property errors: each fails though the top matches" -body {
    set text [zu::so_slurp [file join $zu::root tests cases netgen_subcell_pin_mismatch.txt]]
    set real [zu::block_lvs_parse $text]
    set out [list [dict get $real pass] [dict get $real final] [dict get $real failed]]
    foreach fault {none mismatch altered {match uniquely with port errors} {do not match} {match uniquely with property errors}} {
        set r [zu::block_lvs_parse [block_flow_lvs_variant $text $fault]]
        lappend out [dict get $r pass]
    }
    set out
} -result {0 {Circuits match uniquely.} {{zuloom__cfglat_1: pin a_543_59# against D marked Mismatch; pin lists for zuloom__cfglat_1 and zuloom__cfglat_1 altered to match}} 1 0 0 0 0 0}

# ---- damage

test block-flow-damage-lib "our Liberty with its delays halved halves STA's arc of our cell" -body {
    set libs {}
    set k 0
    foreach l [dict get $blk libs $bcorner] {
        set copy [file join $scratch half_[incr k].lib]
        if {[catch {zu::block_lib_scale $l [dict get $blk cell] 0.5 $copy}]} { file copy -force $l $copy } else { set scaled $l }
        lappend libs $copy
    }
    if {![info exists scaled]} { error "no Liberty of [dict get $blk cell] among {[dict get $blk libs $bcorner]}" }
    set full [dict get [zu::block_sta_parse [zu::so_slurp $stalog]] arc]
    set half [dict get [zu::block_sta_parse [zu::block_sta_run $blk $bcorner [file join $scratch sta_half.log] [dict create libs $libs]]] arc]
    puts "  arc [dict get $blk pins EN]->[dict get $blk pins Q] (rise, fall): [join $full {, }] ns with our Liberty, [join $half {, }] ns halved"
    lmap a $full b $half { expr {$b > 0.4 * $a && $b < 0.6 * $a} }
} -result {1 1}

test block-flow-damage-sdc "an SDC without the bit line's input delay leaves every latch D unconstrained" -body {
    set text [string map {"[delete_from_list [all_inputs] [get_ports clk]]" "[get_ports {rst_n we wcol in* xin*}]"} \
        [zu::so_slurp [dict get $bp sdc]]]
    set f [zu::so_spit [file join $scratch no_bl.sdc] $text]
    set r [zu::block_sta_parse [zu::block_sta_run $blk $bcorner [file join $scratch sta_no_bl.log] [dict create sdc $f]]]
    set faults [zu::block_timing_faults $r $blk]
    list [llength [lsearch -all -glob $faults "* [dict get $blk pins D]: unconstrained (max slack *"]] \
        [expr {[lsearch -glob $faults "check_setup: *unconstrained endpoints*"] >= 0}]
} -result [list [dict get $blk rows] 1]

test block-flow-damage-drc "a met1 sliver in the top cell and a met2 sliver in our cell are caught by both DRCs" -body {
    set a [zu::block_gds_add_box [dict get $bp gds] [file join $scratch sliver_top.gds] $bname 68 20 {0.5 0.5 0.6 3.0}]
    set b [zu::block_gds_add_box [dict get $bp gds] [file join $scratch sliver_cell.gds] [dict get $blk cell] 69 20 {0.5 0.5 0.57 1.5}]
    set out {}
    foreach g [list $a $b] {
        set m [zu::block_drc_magic $g $bname [file join $scratch [file rootname [file tail $g]]]]
        set k [zu::klayout_drc $g $bname]
        lappend out [expr {[dict get $m count] > 0}] [expr {[dict get $k count] > 0}] \
            [catch {zu::signoff_drc_verdict magic [dict get $m count]}]
    }
    set out
} -result {1 1 1 1 1 1}

test block-flow-damage-lvs "the routed netlist with one latch's data (D) and clear (RB) nets swapped does not match" -body {
    set lv [file join $so lvs]
    set copy [file join $scratch $bname.swapped.v]
    zu::block_verilog_swap $blk [file join $lv $bname.pwr.v] $copy
    set r [zu::block_netgen $blk [file join $lv $bname.lvs.spice] $copy [file join $scratch lvs_swapped.txt]]
    list [dict get $r pass] [string match "Circuits match uniquely.*" [dict get $r final]]
} -result {0 0}

# Our cell's CDL (a copy of the one under build/cells) as the block's
# reference for that cell, with one device's W just past the kit's netgen
# tolerance above, its L just past below (the tolerance read from the
# set-up, the distance past it spec signoff lvs_past), each beside its twin
# just inside; and with one device rewired.
test block-flow-damage-lvs-cell "our cell's CDL with one device's W or L just past the set-up's tolerance, or one device rewired, fails the block's LVS; just inside passes" -body {
    set lv [file join $so lvs]
    set cell [zu::short_name [dict get $blk cell]]
    set files [zu::signoff_files $cell]
    set full [zu::full_name $cell]
    set k [lsearch -exact [dict get $blk spice] [dict get $files schematic]]
    if {$k < 0} { error "the block reads no schematic of $cell" }
    set src [dict get $files cdl]
    set pick [zu::lvs_device_pick $src $full single]
    set tol [zu::netgen_tolerance [dict get $pick model]]
    set copies {}
    foreach {key updown} {w up l down} {
        foreach where {past inside} {
            set v [zu::lvs_moved_value $pick $key $updown [zu::lvs_offset $tol $key $where]]
            set tag $key-$updown-$where
            lappend copies $tag [zu::lvs_copy_device_set $src [file join $scratch cdl_$tag $full.cdl] $full [dict get $pick device] $key $v]
            puts [format "  %s: %s of %s %s -> %.7g" $tag $key [dict get $pick device] [dict get $pick $key] $v]
        }
    }
    # drain and gate swapped: the same devices, another circuit.
    set lines [split [zu::so_slurp $src] \n]
    set j [lsearch -regexp $lines {^[Xx]\S*\s}]
    set dev [lindex $lines $j]
    set rewired [lreplace $dev 1 2 [lindex $dev 2] [lindex $dev 1]]
    lappend copies rewired [zu::so_spit [file join $scratch cdl_rewired $full.cdl] [join [lreplace $lines $j $j [join $rewired]] \n]]
    set out {}
    foreach {tag f} $copies {
        set d2 $blk
        dict set d2 spice [lreplace [dict get $blk spice] $k $k $f]
        set r [zu::block_netgen $d2 [file join $lv $bname.lvs.spice] [file join $lv $bname.pwr.v] [file join $scratch lvs_cell_$tag.txt]]
        lappend out $tag [dict get $r pass] [dict get $r property_errors] [expr {[dict get $r subcell_mismatches] > 0 || ![string match "Circuits match uniquely.*" [dict get $r final]]}]
    }
    set out
} -result {w-up-past 0 1 0 w-up-inside 1 0 0 l-down-past 0 1 0 l-down-inside 1 0 0 rewired 0 0 1}

# ---- limits: the slack floor (spec block slack_min_ns) and the DRC ceiling

test block-flow-limit-slack "slack -0.001 fails, 0 and 0.001 pass, no number fails" -body {
    list [catch {zu::block_slack_verdict x -0.001}] [catch {zu::block_slack_verdict x 0}] \
        [catch {zu::block_slack_verdict x 0.001}] [catch {zu::block_slack_verdict x INF}]
} -result {1 0 0 1}

test block-flow-limit-timing "the timing verdict on the real numbers with one moved to -0.001 / 0" -body {
    set r [zu::block_sta_parse [zu::so_slurp $stalog]]
    set first [lindex [dict keys [dict get $r latch]] 0]
    set out {}
    foreach v {-0.001 0.0} {
        set h $r; dict set h wns_min $v
        set m $r; dict set m latch $first margin $v
        set e $r; dict set e endpoints_max [linsert [dict get $r endpoints_max] 0 [list probe/D clk $v]]
        lappend out [llength [zu::block_timing_faults $h $blk]] [llength [zu::block_timing_faults $m $blk]] \
            [llength [zu::block_timing_faults $e $blk]]
    }
    set out
} -result {1 1 1 0 0 0}

test block-flow-limit-pins "a pin of our cells with no clock and an infinite slack either way fails; with a clock, or finite both ways, it passes" -body {
    set r [zu::block_sta_parse [zu::so_slurp $stalog]]
    set k [lsearch -index 1 -exact [lmap p [dict get $r pins] {list [dict get $p clocks] [dict get $p cell]}] zuloom__tbuf_2]
    set out {}
    foreach {mx mn nc} {INF 0.5 0  0.5 INF 0  INF INF 1  0.5 0.5 0} {
        set h $r
        set p [lindex [dict get $r pins] $k]
        dict set p max $mx; dict set p min $mn; dict set p clocks $nc
        dict set h pins [lreplace [dict get $r pins] $k $k $p]
        lappend out [llength [lsearch -all -glob [zu::block_timing_faults $h $blk] "*unconstrained and unclocked*"]]
    }
    set out
} -result {1 1 0 0}

test block-flow-limit-drc "one DRC error fails, zero passes; KLayout needs over 200 rules" -body {
    list [catch {zu::signoff_drc_verdict b 1}] [catch {zu::signoff_drc_verdict b 0}] \
        [catch {zu::signoff_klayout_verdict b 0 200}] [catch {zu::signoff_klayout_verdict b 0 201}]
} -result {1 0 1 0}

cleanupTests
