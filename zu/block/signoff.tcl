# zu/block/signoff.tcl -- everything after the flow (zu::block_signoff):
# the other corners' RC extraction, the SDC and RC checks, STA at every
# corner, DRC (Magic drc(full) on the flattened merged GDS, the kit's
# KLayout deck) and LVS (Magic's extraction of the merged GDS against the
# routed netlist, with the kit's SPICE and ours, by netgen); and the GDS and
# netlist copies that damage them.  zu::block_mg_drc is Magic side (Magic's
# commands as magic::<cmd>, run only inside Magic); the rest runs in tclsh
# and drives Magic, OpenROAD, OpenSTA, KLayout and netgen.

# ---------------------------------------------------------------- layout checks

# Inside Magic: drc(full) over the flattened top cell of a GDS.  Flat, so
# that an error inside a subcell counts as much as one between cells, and a
# cell's errors alone (tap rules, which the rows meet) do not.
proc zu::block_mg_drc {gds top} {
    magic::drc style drc(full)
    zu::so_read_gds $gds true
    zu::so_need_cell $top
    magic::load $top
    magic::flatten ${top}__flat
    magic::load ${top}__flat
    set r [zu::so_drc_here]
    puts "ZU-R drc [list $r]"
}

proc zu::block_drc_magic {gds top dir} {
    set gds [file normalize $gds]
    file mkdir $dir
    set out [zu::run_magic $dir [list zu::block_mg_drc $gds $top]]
    zu::so_spit [file join $dir magic_drc.log] $out
    return [dict get [zu::so_results $out] drc]
}

# A copy of a GDS with one more rectangle (microns) on layer/datatype in
# structure cell, written in plain Tcl so the damage touches nothing else.
proc zu::block_gds_add_box {in out cell layer datatype box} {
    set f [open $in rb]; set data [read $f]; close $f
    set pos 0; set n [string length $data]; set cur ""; set where -1; set dbu ""
    while {$pos + 4 <= $n} {
        binary scan $data @${pos}Sucucu len rtype -
        if {$len < 4} { error "$in: bad GDS record at byte $pos" }
        switch -- $rtype {
            3 { set dbu [expr {[zu::block_gds_real [string range $data [expr {$pos + 12}] [expr {$pos + 19}]]] * 1e6}] }
            6 { set cur [string trimright [string range $data [expr {$pos + 4}] [expr {$pos + $len - 1}]] "\0"] }
            7 { if {$cur eq $cell} { set where $pos; break } }
        }
        incr pos $len
    }
    if {$dbu eq ""} { error "$in: no UNITS record" }
    if {$where < 0} { error "$in: no structure $cell" }
    lassign $box x0 y0 x1 y1
    set xy {}
    foreach {x y} [list $x0 $y0 $x1 $y0 $x1 $y1 $x0 $y1 $x0 $y0] {
        lappend xy [expr {round($x / $dbu)}] [expr {round($y / $dbu)}]
    }
    # BOUNDARY, LAYER, DATATYPE, XY (5 points), ENDEL.
    set rec [binary format SccSccSSccSSccI10Scc 4 8 0 6 13 2 $layer 6 14 2 $datatype 44 16 3 $xy 4 17 0]
    set f [open $out wb]
    puts -nonewline $f [string range $data 0 [expr {$where - 1}]]$rec[string range $data $where end]
    close $f
    return $out
}

# A GDS II real: sign, excess-64 base-16 exponent, 56-bit fraction.
proc zu::block_gds_real {bytes} {
    binary scan $bytes cucu7 b0 m
    set mant 0.0
    foreach b $m { set mant [expr {$mant * 256.0 + $b}] }
    set v [expr {$mant / pow(2, 56) * pow(16, ($b0 & 0x7f) - 64)}]
    return [expr {$b0 & 0x80 ? -$v : $v}]
}

# ---------------------------------------------------------------- LVS

# Inside Magic: one extraction of the merged GDS, written twice: devices and
# nets for netgen (<top>.lvs.spice), and with every capacitance
# (<top>.c.spice) for the clock walk's budget and the run-mode bench.
proc zu::block_mg_extract {gds top dir} {
    zu::extract_cell $gds $top $dir lvs
    magic::ext2spice cthresh 0
    magic::ext2spice -o [file join $dir $top.c.spice]
}

# The routed netlist with power, from the final database.
proc zu::block_write_pwr_verilog {d out} {
    set p [zu::block_paths $d]
    zu::block_tool openroad "read_db [list [dict get $p odb]]\nwrite_verilog -include_pwr_gnd [list $out]" [file rootname $out].log
    return $out
}

# netgen: extracted SPICE (layout) against the powered Verilog with the
# kit's SPICE and ours read in.  Passes only on a unique match of the top
# cell with equal pins, no property errors and no subcell that failed.
proc zu::block_netgen {d extracted pwrv report} {
    zu::need_tool netgen
    set s "set zu_c1 \[readnet spice [list $extracted]\]\n"
    append s "set zu_c2 \[readnet spice [list [zu::kit hdspice]]\]\n"
    foreach f [dict get $d spice] { append s "readnet spice [list $f] \$zu_c2\n" }
    append s "readnet verilog [list $pwrv] \$zu_c2\n"
    append s "lvs \"\$zu_c1 [dict get $d name]\" \"\$zu_c2 [dict get $d name]\" [list [zu::kit netgen]] [list $report]\n"
    set sfile [file rootname $report].netgen.tcl
    zu::so_spit $sfile $s
    file delete -force $report
    catch {exec netgen -batch source $sfile >& [file rootname $report].netgen.log} err
    if {![file exists $report]} { error "netgen wrote no $report:\n[zu::tail [zu::so_slurp [file rootname $report].netgen.log] 20]" }
    return [zu::block_lvs_parse [zu::so_slurp $report]]
}

# A netgen report as numbers.  netgen compares each subcircuit, then the
# top; the top's "Final result" may read "Circuits match uniquely" while a
# subcircuit matched only with port errors or had its pin lists altered to
# match (a pin marked **Mismatch**: seen with a cell whose pin label sat on
# another net), so every circuit's own lines are read.  Keys: pass, final
# (the last "Final result"), property_errors, pins_equivalent (every pin
# list equivalent, none altered, no pin marked Mismatch), subcell_mismatches
# (circuits whose netlists do not match uniquely: "do not match", port
# errors, symmetries), failed (one line a circuit that did not match
# uniquely with equivalent pins and no property errors, with why).
proc zu::block_lvs_parse {text} {
    set finals [regexp -all -inline -line {^Final result:\s*(.*)$} $text]
    set final [expr {[llength $finals] ? [lindex $finals end] : "none"}]
    set match [expr {[string match "Circuits match uniquely.*" $final]}]
    # netgen words it "Property errors were found" (flat) or "match uniquely
    # with property errors" / "cells had property errors" (hierarchical).
    set props [regexp -nocase {property errors} $text]
    set pins [regexp {Cell pin lists are equivalent} $text]
    # Each circuit's tables start with "Circuit 1: <name> |Circuit 2: <name>";
    # its verdicts follow them: "Netlists ..." and "Cell pin lists ...".
    set why [dict create]
    set cur ""; set table ""; set sub 0
    foreach line [split $text \n] {
        if {[regexp {^Subcircuit (pins|summary):} $line -> table]} continue
        if {[regexp {^Circuit 1:\s*(\S+)\s*\|} $line -> cur]} continue
        if {[regexp {^Netlists (.*?)\.?\s*$} $line -> v]} {
            if {$v ne "match uniquely"} {
                if {![string match "match uniquely with property errors*" $v]} { incr sub }
                dict lappend why $cur "netlists $v"
            }
        } elseif {[regexp {^Cell pin lists (.*?)\.?\s*$} $line -> v]} {
            if {$v ne "are equivalent"} { set pins 0; dict lappend why $cur "pin lists $v" }
        } elseif {[string match {*\*\*Mismatch\*\**} $line]} {
            lassign [lmap s [split [string map {**Mismatch** ""} $line] |] {string trim $s}] a b
            if {$table eq "pins"} { set pins 0; dict lappend why $cur "pin $a against $b marked Mismatch" } else {
                dict lappend why $cur "$table: $a against $b marked Mismatch"
            }
        }
    }
    set failed [lmap {c w} $why {string cat $c ": " [join $w {; }]}]
    return [dict create pass [expr {$match && !$props && $pins && !$sub && ![llength $failed]}] final $final \
        property_errors $props pins_equivalent $pins subcell_mismatches $sub failed $failed]
}

# A damaged copy of a powered Verilog netlist, for the tests: the first
# instance of cell has the nets of its data (D) and clear (RB) pins swapped
# (block-flow-damage-lvs).  It writes only the copy.
proc zu::block_verilog_swap {d in out} {
    set t [zu::so_slurp $in]
    set cell [dict get $d cell]
    if {![regexp -indices "\\m$cell\\s+\[^;\]*;" $t m]} { error "$in: no instance of $cell" }
    set inst [string range $t {*}$m]
    set pd [zu::block_pin $d D]; set pr [zu::block_pin $d RB]
    if {![regexp "\\.$pd\\(\\s*(\[^)\]*?)\\s*\\)" $inst -> nd] || ![regexp "\\.$pr\\(\\s*(\[^)\]*?)\\s*\\)" $inst -> nr]} {
        error "$in: first $cell has no .$pd() or .$pr()"
    }
    if {$nd eq $nr} { error "$in: $pd and $pr of the first $cell share a net" }
    # each connection rewritten in place (an escaped name ends with a space:
    # `.D(\bl_b[0] )`), the later one first so the earlier's indices hold
    set new $inst
    set at {}
    foreach {pin net} [list $pd $nr $pr $nd] {
        regexp -indices "\\.$pin\\((\[^)\]*)\\)" $new -> span
        lappend at [list [lindex $span 0] [lindex $span 1] $net]
    }
    foreach a [lsort -integer -decreasing -index 0 $at] {
        lassign $a i j net
        set new [string replace $new $i $j "$net "]
    }
    zu::so_spit $out [string replace $t {*}$m $new]
    return [list $nd $nr]
}

# ---------------------------------------------------------------- sign-off

# Everything after the flow.  Writes signoff/ and the summary; returns the
# summary dict: per gate its numbers, faults and pass.
proc zu::block_signoff {d} {
    zu::need_tool sta openroad magic netgen klayout
    set p [zu::block_paths $d]
    set so [dict get $p signoff]
    file delete -force $so
    file mkdir $so
    set name [dict get $d name]
    set sum [dict create]

    # RC: the other corners extracted here with their decks.
    dict for {c spef} [zu::block_spefs $d] {
        if {$c eq [dict get $d corner]} continue
        zu::block_tool openroad [join [list \
            "read_db [list [dict get $p odb]]" \
            "define_process_corner -ext_model_index 0 X" \
            "extract_parasitics -ext_model_file [list [zu::block_rcx_rules $c]]" \
            "write_spef [list $spef]"] \n] [file join $so rcx.$c.log]
    }
    set caps [dict create]
    dict for {c spef} [zu::block_spefs $d] { dict set caps $c [format %.6f [zu::block_spef_total_c $spef]] }
    set rcbad [zu::block_rc_compare $d]
    set order [lsort -real -stride 2 -index 1 $caps]
    set want {}
    foreach k {min nom max} {
        dict for {c -} $caps { if {[string match "*.$k.*" [zu::spec::corner $c rc]]} { lappend want $c } }
    }
    if {[lmap {c -} $order {set c}] ne $want} { lappend rcbad "total C by corner {$caps}: not in the order min < nom < max of their decks" }
    dict set sum rc [dict create caps $caps faults $rcbad pass [expr {![llength $rcbad]}]]

    # SDC: ours and the flow's final one, against spec.tcl.
    set ports [zu::block_verilog_ports [dict get $p netlist] $name]
    set sdcbad {}
    foreach f [list [dict get $p sdc] [dict get $p flowsdc]] {
        foreach b [zu::block_sdc_compare [zu::block_sdc_read $f $ports] $ports] { lappend sdcbad "[file tail $f]: $b" }
    }
    dict set sum sdc [dict create faults $sdcbad pass [expr {![llength $sdcbad]}]]

    # Timing, every corner; the flow corner is the gate.
    foreach c [dict keys $zu::spec::corners] {
        set log [file join $so sta.$c.log]
        set miss {}
        foreach l [dict get $d libs $c] { if {![file exists $l]} { lappend miss $l } }
        if {[llength $miss]} {
            dict set sum sta_$c [dict create ran 0 faults [list "missing [join $miss {, }]"] pass 0]
            continue
        }
        set r [zu::block_sta_parse [zu::block_sta_run $d $c $log]]
        set faults [zu::block_timing_faults $r $d]
        lassign [zu::block_latch_extremes $r] margin borrow who
        if {[zu::block_finite $margin]} { set margin [format %.4f $margin] }
        dict set sum sta_$c [dict create ran 1 log $log wns_max [dict get $r wns_max] wns_min [dict get $r wns_min] \
            worst_other [zu::block_worst_other $r] latch_margin $margin latch_borrow $borrow latch_worst $who \
            latches [dict get $r latches] unconstrained [llength [dict get $r unconstrained]] \
            check_setup [llength [dict get $r check_setup]] violators [llength [dict get $r violators]] \
            arc [dict get $r arc] faults $faults pass [expr {![llength $faults]}]]
    }

    # DRC: Magic drc(full), flat; KLayout's deck.
    set sum [dict merge $sum [zu::signoff_drc_gates [dict get $p gds] $name [file join $so drc]]]

    # LVS.
    set lv [file join $so lvs]
    file mkdir $lv
    set pwrv [zu::block_write_pwr_verilog $d [file join $lv $name.pwr.v]]
    zu::run_magic $lv [list zu::block_mg_extract [file normalize [dict get $p gds]] $name $lv]
    set l [zu::block_netgen $d [file join $lv $name.lvs.spice] $pwrv [file join $lv $name.lvs.txt]]
    dict set sum lvs [dict merge $l [dict create faults [expr {[dict get $l pass] ? {} : [list "netgen: [dict get $l final]" {*}[dict get $l failed]]}]]]

    # The clock, in the same extraction: where it goes, what it costs.
    set cnet [file join $lv $name.c.spice]
    set names [zu::block_inst_names [file join $lv $name.ext] [dict get $p def] [zu::block_cellbox $d]]
    set w [zu::block_clock_walk $cnet $d $names]
    dict set sum clock_walk [dict create text [zu::block_walk_text $w] faults [dict get $w faults] pass [expr {![llength [dict get $w faults]]}]]
    set b [zu::block_clock_budget $w [zu::block_net_caps $cnet $name] $d]
    dict set sum clock_budget [dict merge $b [dict create pass [expr {![llength [dict get $b faults]]}]]]

    # runmode-100: one column of the extraction in run mode beside kit
    # flip-flops, in one ngspice run.
    set rm [zu::blockrun::run $d [dict create c $cnet ext [file join $lv $name.ext] def [dict get $p def]] [file join $so runmode]]
    set held [expr {[dict get $rm verdict] eq "held"}]
    dict set sum runmode [dict merge $rm [dict create faults [expr {$held ? {} : [list [dict get $rm verdict]]}] pass $held]]

    # The cells the routed netlist holds, by kind.
    dict set sum cells [zu::block_cell_counts [dict get $p netlist] $name]

    # The merge saw a GDS for every LEF cell (ours included).
    set merge [file join [dict get $p logs] 6_1_merge.log]
    set mg [expr {[file exists $merge] && [regexp {All LEF cells have matching GDS} [zu::so_slurp $merge]]}]
    dict set sum merge [dict create pass $mg faults [expr {$mg ? {} : [list "6_1_merge.log: not every LEF cell had a GDS"]}]]

    zu::so_spit [dict get $p summary] $sum
    return $sum
}
