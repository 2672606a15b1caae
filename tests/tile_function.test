# Gate: a configured tile computes.  Each tile variant (the spec's
# `-lut 4 -tracks 4` and every other K and W spec.tcl allows) is written by
# zu::tile_verilog, loaded through its configuration ports with the load
# sequence of zu::bitstream (configuration reset, then column by column)
# and run in iverilog on the library Verilog views/zuloom.v (-gspecify: the
# cells' path delays from the tt Liberty; iverilog 13 does not run the
# specify timing checks, and says so on every compile).  Checked:
#  - tables: AND, XOR, a 2:1 mux (in2 ? in1 : in0) and five truth tables
#    drawn with a fixed seed, every input value, from one input track each
#    through the connection boxes, the LUT, the bypass and an output driver
#    back onto a track (each table on another output track);
#  - inputs: every LUT input through each of its four candidate tracks;
#  - registered: the register path (ff 1) with the user clock, the output
#    holding its value until the edge, cleared by the tile reset;
#  - switch: every switch-box connection (each track number, each ordered
#    pair of sides) with only its bit set: the far track follows the near
#    one at 0 and at 1, every other track stays undriven; and after a
#    configuration reset of a tile with drivers on, every track undriven.
# Faults planted as patches (tests/cases/tile_fault_*.patch) on a copy of
# the spec's tile's Verilog, each caught by the group named: a bit wired to
# the wrong bit line (tables), a switch-box driver's enable tied on
# (switch), a LUT select net swapped with another (tables).  A patch that
# does not apply fails its test.
package require tcltest 2
namespace import -force ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. zuloom.tcl]

set tf_models [file join $zu::root views zuloom.v]
# The seed of the drawn truth tables (fixed: the same tables every run).
set tf_seed 15

# The truth tables of a K-input LUT: name -> integer (bit v the output for
# input value v, input 0 the least significant).
proc tf_tables {K seed} {
    set n [expr {1 << $K}]
    set and [expr {1 << ($n - 1)}]
    set xor 0; set mux 0
    for {set v 0} {$v < $n} {incr v} {
        set ones 0
        for {set i 0} {$i < $K} {incr i} { incr ones [expr {($v >> $i) & 1}] }
        if {$ones % 2} { set xor [expr {$xor | (1 << $v)}] }
        set sel [expr {($v >> 2) & 1}]
        if {($v >> $sel) & 1} { set mux [expr {$mux | (1 << $v)}] }
    }
    set tables [list and $and xor $xor mux $mux]
    expr {srand($seed)}
    for {set k 0} {$k < 5} {incr k} {
        set r 0
        for {set v 0} {$v < $n} {incr v} { if {rand() < 0.5} { set r [expr {$r | (1 << $v)}] } }
        lappend tables rand$k $r
    }
    return $tables
}

# The actions of one group on tile t.
proc tf_actions {t group} {
    set K [dict get $t params lut]
    set W [dict get $t params tracks]
    set ins [zu::tilesim::input_tracks $t]
    set outs {}
    foreach side {e s} { for {set i 0} {$i < $W} {incr i} { lappend outs $side$i } }
    set acts {}
    switch -- $group {
        tables {
            set k 0
            foreach {name tab} [tf_tables $K $::tf_seed] {
                lappend acts {*}[zu::tilesim_lut_actions $t $name $tab $ins [lindex $outs [expr {$k % [llength $outs]}]]]
                incr k
            }
        }
        inputs {
            # input i alone: the table that copies input i
            dict for {i cands} [dict get $t routing candidates] {
                set tab 0
                for {set v 0} {$v < (1 << $K)} {incr v} { if {($v >> $i) & 1} { set tab [expr {$tab | (1 << $v)}] } }
                foreach c $cands {
                    set m [dict create $i $c]
                    # the other inputs on tracks of their own, away from c
                    set taken [list $c]
                    dict for {j cj} [dict get $t routing candidates] {
                        if {$j == $i} continue
                        foreach x $cj { if {$x ni $taken} { dict set m $j $x; lappend taken $x; break } }
                    }
                    lappend acts {*}[zu::tilesim_lut_actions $t in$i.$c $tab $m e0]
                }
            }
        }
        registered {
            set tab [dict get [tf_tables $K $::tf_seed] xor]
            # values whose outputs alternate, the last one 1 (so that the
            # reset has a 1 to clear)
            set vals [expr {$K == 4 ? {1 3 0 7 5 14} : {1 3 0 7 5 4}}]
            lappend acts {*}[zu::tilesim_reg_actions $t reg $tab $ins s0 $vals]
        }
        switch {
            foreach from {n e s w} {
                foreach to {n e s w} {
                    if {$from eq $to} continue
                    for {set i 0} {$i < $W} {incr i} { lappend acts {*}[zu::tilesim_switch_actions $t $from$i $to$i] }
                }
            }
            # drivers on (an output and two switch connections), then a
            # configuration reset: every track undriven
            set cfg [dict create lut [zu::bitstream_lut_hex $K 0] out {e0 s1} switch {{w0 n0} {n1 w1}}]
            lappend acts [list load [zu::bitstream_bits $t $cfg]] [list drive {w0 1}] \
                [list sample loaded {n0 1 e0 0 s1 0}] [list drive {w0 z}] cfg_reset [zu::tilesim_undriven $t reset]
        }
    }
    return $acts
}

# Run one group on the tile's Verilog at vfile: its faults (empty when met).
proc tf_run {t vfile group dir} {
    set acts [tf_actions $t $group]
    set samples [zu::tilesim_run $t $vfile $::tf_models [file join $dir $group] $acts]
    set bad [zu::tilesim_judge $acts $samples]
    puts "tile_function: [dict get $t name] $group: [llength $samples] samples, [llength $bad] wrong[expr {[llength $bad] ? ": [join [lrange $bad 0 4] {; }]" : ""}]"
    return $bad
}

set tf_variants {{4 4} {3 4} {4 2} {3 2} {4 3} {3 3}}
foreach v $tf_variants {
    lassign $v K W
    set t [zu::tile_build clb -lut $K -tracks $W]
    set n [dict get $t name]
    set dir [zu::build_dir tests tile_function $n]
    set vfile [zu::so_spit [file join $dir $n.v] [zu::tile_verilog $t]]
    foreach group {tables inputs registered switch} {
        test tile-function-$n-$group "$n: $group, loaded through the configuration ports, in iverilog" -body {
            tf_run $t $vfile $group $dir
        } -result {}
    }
}

# ---- the drawn tables: as drawn, and not all alike
test tile-function-tables-drawn "the five drawn LUT4 tables (seed $tf_seed) differ from each other and from AND, XOR, mux" -body {
    set tabs [tf_tables 4 $tf_seed]
    puts "tile_function: LUT4 tables: [join [lmap {k v} $tabs {format %s=%04X $k $v}] {, }]"
    llength [lsort -unique [dict values $tabs]]
} -result 8

# ---- faults planted as patches on a copy of the spec's tile
set tf_t [zu::tile_build clb -lut 4 -tracks 4]
set tf_n [dict get $tf_t name]
set tf_fdir [zu::build_dir tests tile_function faults]
set tf_clean [zu::so_spit [file join $tf_fdir $tf_n.v] [zu::tile_verilog $tf_t]]

proc tf_patched {patch} {
    zu::need_tool patch
    set out [file join $::tf_fdir [file rootname [file tail $patch]].v]
    file delete -force $out
    exec patch -s -o $out $::tf_clean [file join $zu::root tests cases $patch] 2>@1
    return $out
}

foreach {patch group} {
    tile_fault_bitline.patch   tables
    tile_fault_enable_on.patch switch
    tile_fault_select.patch    tables
} {
    test tile-function-fault-[file rootname $patch] "the tile with $patch applied fails its $group" -body {
        set v [tf_patched $patch]
        set bad [tf_run $tf_t $v $group [file join $tf_fdir [file rootname $patch]]]
        if {[llength $bad]} { error "caught: [lindex $bad 0]" }
        set bad
    } -returnCodes error -match glob -result {caught: *}
}

# The patched copies differ from the clean netlist in one line each: a
# patch that applied to nothing, or to more, would not be the fault named.
test tile-function-fault-one-line "each fault patch changes exactly one line of the tile's Verilog" -body {
    set out {}
    foreach patch {tile_fault_bitline.patch tile_fault_enable_on.patch tile_fault_select.patch} {
        set a [split [zu::so_slurp $tf_clean] \n]; set b [split [zu::so_slurp [tf_patched $patch]] \n]
        set d 0
        foreach x $a y $b { if {$x ne $y} { incr d } }
        lappend out $d
    }
    set out
} -result {1 1 1}

# A garbled or short testbench output is an error, never a pass.
test tile-function-parse-garbled "a sample line cut short is an error" -body {
    zu::tilesim_parse $tf_t "ZU-SAMPLE a.0 zz01\nZU-END\n"
} -returnCodes error -match glob -result {tilesim: unparsed sample line*}
test tile-function-parse-unended "an output without the testbench's end is an error" -body {
    zu::tilesim_parse $tf_t "ZU-SAMPLE a.0 [string repeat z 16]\n"
} -returnCodes error -match glob -result {tilesim: the testbench did not reach its end*}
test tile-function-judge-missing "a sample missing is a fault" -body {
    zu::tilesim_judge {{sample a {e0 1}} {sample b {e0 0}}} [list [list a {e0 1}]]
} -result {{1 samples printed, 2 expected}}
test tile-function-judge-x "an unknown where a value is due is a fault" -body {
    zu::tilesim_judge {{sample a {e0 1}}} [list [list a {e0 x}]]
} -result {{a: track e0 is x, want 1}}
test tile-function-reg-ends-on-0 "registered values whose last output is 0 are refused: the reset check would show nothing" -body {
    zu::tilesim_reg_actions $tf_t reg 0x6996 [zu::tilesim::input_tracks $tf_t] s0 {1 3}
} -returnCodes error -match glob -result {*the reset would clear nothing}
test tile-function-models-missing "a missing model file is an error" -body {
    zu::tilesim_run $tf_t $tf_clean [file join $tf_fdir no_such.v] [file join $tf_fdir nomodels] {}
} -returnCodes error -match glob -result {tilesim: no file *no_such.v}

cleanupTests
