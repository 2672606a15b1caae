# tiles/clb/clb.tcl -- the CLB tile as a circuit of zuloom cells:
# zu::tilegen::clb K W R returns the tile (the format is zu/fabric/tile.tcl's):
# its ports, its configuration bits in order, and its instances.
#
# What it holds (the README beside this file draws it):
#   LUT      2^K cfglat_1 (bits lut_0 ..) and a tree of 2^K - 1 tgmux2_1;
#            level l of the tree is selected by LUT input l, so truth-table
#            bit i is the output for inputs with value i (input 0 the LSB).
#   register dfrtp_1 `ff` on the LUT output, clocked by clk, cleared by
#            rst_n; the bypass tgmux2_1 picks the LUT (bit ff = 0) or the
#            register (ff = 1): the CLB output.
#   inputs   LUT input i picks one of four tracks through a 4:1 tree of
#            three tgmux2_1 (bits cb_i_0, cb_i_1: select v = cb_i_0 +
#            2 cb_i_1): candidate v is track (i + v/2) mod W of side w (v
#            even) or n (v odd).  The tile reads the channels at its west
#            and north edges.
#   output   a tbuf_2 from the CLB output onto every track of sides e and
#            s (bit ob_<side>_<t>): the channels at its east and south edges.
#   switch   disjoint: track t of each side drives track t of each other
#            side through a tbuf_2 (bit sb_<from>_<to>_<t>), 12 W drivers.
#   config   bit b sits in column b / R, row b mod R.  Column c's word line
#            is the GCLK of clkgate_1 cg_<c> (CLK cfg_clk, GATE col[c]).
#            Row r's bit line: bl_in[r] (west edge) through buf_4 bl_<r> to
#            bl_out[r] (east edge), which every latch of the row reads.  The
#            configuration reset: cfg_rst_n_in (west) through buf_4 rst_chain
#            to cfg_rst_n_out (east), and from it one buf_4 rst_<c> a column
#            to the column's RESET_B.
# Every other port passes through the tile north to south, one net (col,
# cfg_clk, clk, rst_n), so that tiles chain by abutment: bit lines and the
# configuration reset across, column selects and clocks down.

namespace eval zu::tilegen {}

proc zu::tilegen::clb {K W R} {
    set sides {n e s w}
    # ---- configuration bits, in address order, with their meaning
    set bits {}
    for {set i 0} {$i < (1 << $K)} {incr i} {
        lappend bits [list lut_$i "LUT truth-table bit $i: the output for inputs [zu::tilegen::clb_inputs $K $i]"]
    }
    lappend bits [list ff "1: the CLB output is the register's Q; 0: the LUT's output (bypass)"]
    for {set i 0} {$i < $K} {incr i} {
        set c [join [lmap v {0 1 2 3} {zu::tilegen::clb_candidate $i $v $W}] {, }]
        lappend bits [list cb_${i}_0 "LUT input $i select, low bit (candidates 0-3: $c)"]
        lappend bits [list cb_${i}_1 "LUT input $i select, high bit"]
    }
    foreach side {e s} {
        for {set t 0} {$t < $W} {incr t} {
            lappend bits [list ob_${side}_$t "the CLB output drives track $side$t"]
        }
    }
    foreach from $sides {
        foreach to $sides {
            if {$from eq $to} continue
            for {set t 0} {$t < $W} {incr t} {
                lappend bits [list sb_${from}_${to}_$t "switch box: track $from$t drives track $to$t"]
            }
        }
    }
    set C [expr {([llength $bits] + $R - 1) / $R}]

    # ---- ports: name dir width edges meaning
    set ports [list \
        [list trk_n inout $W {n} "tracks of the north channel"] \
        [list trk_e inout $W {e} "tracks of the east channel"] \
        [list trk_s inout $W {s} "tracks of the south channel"] \
        [list trk_w inout $W {w} "tracks of the west channel"] \
        [list clk input 1 {n s} "user clock (the register's CLK)"] \
        [list rst_n input 1 {n s} "tile reset, active low (the register's RESET_B)"] \
        [list cfg_clk input 1 {n s} "configuration clock (every column's clock gate CLK)"] \
        [list col input $C {n s} "column selects: col\[c\] high opens column c's clock gate (GATE)"] \
        [list bl_in input $R {w} "bit lines in, row r's value for the selected column"] \
        [list bl_out output $R {e} "bit lines out (buffered), to the next tile east"] \
        [list cfg_rst_n_in input 1 {w} "configuration reset, active low: clears every bit"] \
        [list cfg_rst_n_out output 1 {e} "configuration reset out (buffered), to the next tile east"]]

    # ---- instances: name cell {pin net ...}
    set insts {}
    set addr {}
    set b 0
    foreach bit $bits {
        dict set addr [lindex $bit 0] [list [expr {$b / $R}] [expr {$b % $R}]]
        incr b
    }
    # configuration: reset chain, bit-line buffers, clock gates, then the bits
    lappend insts [list rst_chain buf_4 {A cfg_rst_n_in X cfg_rst_n_out}]
    for {set r 0} {$r < $R} {incr r} {
        lappend insts [list bl_$r buf_4 [list A bl_in\[$r\] X bl_out\[$r\]]]
    }
    for {set c 0} {$c < $C} {incr c} {
        lappend insts [list cg_$c clkgate_1 [list CLK cfg_clk GATE col\[$c\] GCLK wl_$c]]
        lappend insts [list rst_$c buf_4 [list A cfg_rst_n_out X rstb_$c]]
    }
    foreach bit $bits {
        set n [lindex $bit 0]
        lassign [dict get $addr $n] c r
        lappend insts [list bit_$n cfglat_1 [list D bl_out\[$r\] RESET_B rstb_$c WL wl_$c Q q_$n]]
    }
    # LUT tree: level 0 on the bits, level l selected by input l
    for {set l 0} {$l < $K} {incr l} {
        set n [expr {1 << ($K - 1 - $l)}]
        for {set j 0} {$j < $n} {incr j} {
            if {$l == 0} {
                set a0 q_lut_[expr {2 * $j}]; set a1 q_lut_[expr {2 * $j + 1}]
            } else {
                set a0 lutx_[expr {$l - 1}]_[expr {2 * $j}]; set a1 lutx_[expr {$l - 1}]_[expr {2 * $j + 1}]
            }
            set x [expr {$l == $K - 1 ? "lut_out" : "lutx_${l}_$j"}]
            lappend insts [list lut_${l}_$j tgmux2_1 [list A0 $a0 A1 $a1 S lutin_$l X $x]]
        }
    }
    # register and bypass
    lappend insts [list ff dfrtp_1 {CLK clk D lut_out RESET_B rst_n Q ff_q}]
    lappend insts [list bypass tgmux2_1 {A0 lut_out A1 ff_q S q_ff X clb_out}]
    # connection boxes
    for {set i 0} {$i < $K} {incr i} {
        set c [lmap v {0 1 2 3} {zu::tilegen::clb_track_net [zu::tilegen::clb_candidate $i $v $W]}]
        lappend insts [list cb_${i}_0_0 tgmux2_1 [list A0 [lindex $c 0] A1 [lindex $c 1] S q_cb_${i}_0 X cb_${i}_lo]]
        lappend insts [list cb_${i}_0_1 tgmux2_1 [list A0 [lindex $c 2] A1 [lindex $c 3] S q_cb_${i}_0 X cb_${i}_hi]]
        lappend insts [list cb_${i}_1_0 tgmux2_1 [list A0 cb_${i}_lo A1 cb_${i}_hi S q_cb_${i}_1 X lutin_$i]]
    }
    # output drivers
    foreach side {e s} {
        for {set t 0} {$t < $W} {incr t} {
            lappend insts [list ob_${side}_$t tbuf_2 [list A clb_out EN q_ob_${side}_$t Z trk_$side\[$t\]]]
        }
    }
    # switch box
    foreach from $sides {
        foreach to $sides {
            if {$from eq $to} continue
            for {set t 0} {$t < $W} {incr t} {
                lappend insts [list sb_${from}_${to}_$t tbuf_2 \
                    [list A trk_$from\[$t\] EN q_sb_${from}_${to}_$t Z trk_$to\[$t\]]]
            }
        }
    }

    # what the bitstream writer needs to know of the tile's routing: each
    # LUT input's candidates, each driver's bit and its ends
    set candidates {}
    for {set i 0} {$i < $K} {incr i} {
        dict set candidates $i [lmap v {0 1 2 3} {zu::tilegen::clb_candidate $i $v $W}]
    }
    set drivers {}
    foreach side {e s} {
        for {set t 0} {$t < $W} {incr t} { dict set drivers ob_${side}_$t [list out $side$t] }
    }
    foreach from $sides {
        foreach to $sides {
            if {$from eq $to} continue
            for {set t 0} {$t < $W} {incr t} { dict set drivers sb_${from}_${to}_$t [list $from$t $to$t] }
        }
    }
    set tracks {}
    foreach side $sides { for {set t 0} {$t < $W} {incr t} { lappend tracks $side$t } }

    return [dict create kind clb params [dict create lut $K tracks $W rows $R] \
        rows $R columns $C ports $ports bits $bits address $addr insts $insts \
        routing [dict create tracks $tracks candidates $candidates drivers $drivers]]
}

# LUT input i's candidate v: a track named <side><t>.
proc zu::tilegen::clb_candidate {i v W} {
    return [lindex {w n} [expr {$v % 2}]][expr {($i + $v / 2) % $W}]
}

# A track's net: w2 -> trk_w[2].
proc zu::tilegen::clb_track_net {track} {
    return "trk_[string index $track 0]\[[string range $track 1 end]\]"
}

# The input values of truth-table row i, input K-1 first: "in3..in0 = 0101".
proc zu::tilegen::clb_inputs {K i} {
    set s ""
    for {set l [expr {$K - 1}]} {$l >= 0} {incr l -1} { append s [expr {($i >> $l) & 1}] }
    return "in[expr {$K - 1}]..in0 = $s"
}

# ---------------------------------------------------------------- floorplan
#
# The tile's rows, bottom to top (zu::tile_place packs them; zu/fabric/
# tileplace.tcl says how taps and fills join them):
#   rows 0..R-1   the configuration grid, one row of bits a row: the row's
#                 bit-line buffer bl_<r> at the west edge, two slots of the
#                 LUT tree beside it, then the row's bit of every column c
#                 at the same x in every row (so the word line wl_<c> runs
#                 straight down and the bit line bl_out[r] straight across);
#                 a site left free between columns for the bits' outputs
#                 to leave the grid
#   row R         the register ff at the west, then each column's clock gate
#                 cg_<c> over its column
#   row R+1       the reset chain at the west, then each column's reset
#                 buffer rst_<c> over its column
#   rows above    two rows a track index t: the twelve switch-box drivers of
#                 index t and the two output drivers onto e<t> and s<t>,
#                 spread evenly along the rows, so that the four nets of
#                 index t (trk_n/e/s/w[t]) stay within their two rows; the
#                 connection box of LUT input i (3 tgmux2_1, reading tracks
#                 i and i+1 of the west and north channels) at the west end
#                 of the rows of track i mod W.
# The LUT tree (2^K - 1 tgmux2_1) and the bypass sit in the slots beside
# the grid's first columns, which hold the LUT's 2^K bits; the first level
# one a row next to the bits it reads.
proc zu::tilegen::clb_floor {t} {
    set R [dict get $t rows]; set C [dict get $t columns]
    set K [dict get $t params lut]; set W [dict get $t params tracks]
    set it {{n {at {}}} { return [list $n $at] }}
    # the grid's bits by row and column
    set bitat [dict create]
    dict for {n rc} [dict get $t address] { dict set bitat [lindex $rc 1],[lindex $rc 0] bit_$n }
    # LUT slots: beside the grid (slot 2) on every row, then slot 1
    set lutm {}
    foreach i [dict get $t insts] { if {[string match lut_0_* [lindex $i 0]]} { lappend lutm [lindex $i 0] } }
    foreach i [dict get $t insts] { if {[regexp {^lut_[1-9]} [lindex $i 0]]} { lappend lutm [lindex $i 0] } }
    lappend lutm bypass
    set slot [dict create]
    set order {}
    for {set r 0} {$r < $R} {incr r} { lappend order [list $r 2] }
    for {set r 1} {$r < $R} {incr r} { lappend order [list $r 1] }
    lappend order {0 1}
    if {[llength $lutm] > [llength $order]} { error "tile [dict get $t name]: [llength $lutm] LUT muxes for [llength $order] slots beside the grid" }
    foreach m $lutm o [lrange $order 0 [expr {[llength $lutm] - 1}]] { dict set slot $o $m }
    set rows {}
    set w_bl 6; set w_mux 9; set w_bit 9; set gap 1
    for {set r 0} {$r < $R} {incr r} {
        set line [list [apply $it bl_$r 0]]
        foreach s {1 2} {
            if {[dict exists $slot [list $r $s]]} {
                lappend line [apply $it [dict get $slot [list $r $s]] [expr {$w_bl + ($s - 1) * $w_mux}]]
            }
        }
        for {set c 0} {$c < $C} {incr c} {
            if {![dict exists $bitat $r,$c]} continue
            # (+N as a string: expr would read "+1" as the number 1)
            if {$r > 0} { set at [list of [dict get $bitat 0,$c]] } elseif {$c > 0} { set at +$gap } else { set at "" }
            lappend line [apply $it [dict get $bitat $r,$c] $at]
        }
        lappend rows $line
    }
    set line [list [apply $it ff]]
    for {set c 0} {$c < $C} {incr c} { lappend line [apply $it cg_$c [list of [dict get $bitat 0,$c]]] }
    lappend rows $line
    set line [list [apply $it rst_chain]]
    for {set c 0} {$c < $C} {incr c} { lappend line [apply $it rst_$c [list of [dict get $bitat 0,$c]]] }
    lappend rows $line
    # two rows a track index: its drivers, and the connection boxes
    set gridw [expr {$w_bl + 2 * $w_mux + ($w_bit + $gap) * $C}]
    for {set k 0} {$k < $W} {incr k} {
        set drv {}
        foreach from {n e s w} {
            foreach to {n e s w} { if {$from ne $to} { lappend drv sb_${from}_${to}_$k } }
        }
        lappend drv ob_e_$k ob_s_$k
        set half [expr {([llength $drv] + 1) / 2}]
        foreach part [list [lrange $drv 0 [expr {$half - 1}]] [lrange $drv $half end]] j {0 1} {
            set cbs {}
            for {set i 0} {$i < $K} {incr i} {
                # input i's box on the first row of track i mod W, or the
                # second when K > W puts a second box there
                if {$i % $W == $k && ($i / $W) % 2 == $j} { lappend cbs cb_${i}_0_0 cb_${i}_0_1 cb_${i}_1_0 }
            }
            set line [lmap m $cbs {apply $it $m}]
            set start [expr {[llength $cbs] * $w_mux}]
            set step [expr {double($gridw - $start) / [llength $part]}]
            set n 0
            foreach d $part { lappend line [apply $it $d [expr {$start + int(round($n * $step))}]]; incr n }
            lappend rows $line
        }
    }
    if {[llength $rows] % 2} { lappend rows {} }
    # taps: beside the LUT slots, after the last column, and between the
    # middle columns of a wide grid (zu/fabric/tileplace.tcl says why)
    set taps [list [list before [dict get $bitat 0,0]]]
    if {$C > 6} { lappend taps [list before [dict get $bitat 0,[expr {($C + 1) / 2}]]] }
    lappend taps [list after [dict get $bitat 0,[expr {$C - 1}]]]
    return [dict create rows $rows taps $taps]
}

# The tile's ports on its edges, each exactly opposite its partner
# (clb_partners): bit lines and the configuration reset on the west and
# east edges at their rows; the west and east tracks of index t in the
# first row of track t's drivers; the north and south tracks three met2 tracks apart
# near the east edge; the column selects and both clocks as met4 stripes
# from edge to edge (one net passes down the tile), a column's select over
# its clock gate, the clocks near the gates and the register they feed.
proc zu::tilegen::clb_pins {t p} {
    set R [dict get $t rows]; set C [dict get $t columns]; set W [dict get $t params tracks]
    set rh [dict get $p row_h]
    set pins {}
    for {set r 0} {$r < $R} {incr r} {
        set y [zu::tile_met3_y [expr {$r * $rh + 1.02}]]
        lappend pins [zu::tile_edge_pin $p "bl_in\[$r\]" w $y] [zu::tile_edge_pin $p "bl_out\[$r\]" e $y]
    }
    set y [zu::tile_met3_y [expr {($R + 1) * $rh + 1.02}]]
    lappend pins [zu::tile_edge_pin $p cfg_rst_n_in w $y] [zu::tile_edge_pin $p cfg_rst_n_out e $y]
    for {set k 0} {$k < $W} {incr k} {
        # in the first of track k's two rows
        set y [zu::tile_met3_y [expr {($R + 2 + 2 * $k) * $rh + 1.02}]]
        lappend pins [zu::tile_edge_pin $p "trk_w\[$k\]" w $y] [zu::tile_edge_pin $p "trk_e\[$k\]" e $y]
    }
    for {set k 0} {$k < $W} {incr k} {
        set x [zu::tile_met2_x [expr {[dict get $p width] - 3.0 - $k * 1.38}]]
        lappend pins [zu::tile_edge_pin $p "trk_n\[$k\]" n $x] [zu::tile_edge_pin $p "trk_s\[$k\]" s $x]
    }
    set taken {}
    set lef [zu::lef_macros [dict get $p lef]]
    set wof [dict create]
    foreach c {clkgate_1 dfrtp_1} { dict set wof $c [lindex [dict get $lef [zu::full_name $c] size] 0] }
    for {set c 0} {$c < $C} {incr c} {
        lassign [zu::tile_inst_xy $p cg_$c] x
        set s [zu::tile_met4_x $p [expr {$x + [dict get $wof clkgate_1] / 2.0}] $taken]
        lappend taken $s
        lappend pins [zu::tile_stripe_pin $p "col\[$c\]" $s]
    }
    lassign [zu::tile_inst_xy $p cg_0] x
    set s [zu::tile_met4_x $p [expr {$x - 1.0}] $taken]; lappend taken $s
    lappend pins [zu::tile_stripe_pin $p cfg_clk $s]
    lassign [zu::tile_inst_xy $p ff] x
    foreach port {clk rst_n} f {0.3 0.7} {
        set s [zu::tile_met4_x $p [expr {$x + $f * [dict get $wof dfrtp_1]}] $taken]; lappend taken $s
        lappend pins [zu::tile_stripe_pin $p $port $s]
    }
    return $pins
}

# Ports that must lie exactly opposite each other: {port edge port edge}.
proc zu::tilegen::clb_partners {t} {
    set R [dict get $t rows]; set C [dict get $t columns]; set W [dict get $t params tracks]
    set out {}
    for {set r 0} {$r < $R} {incr r} { lappend out "bl_in\[$r\]" w "bl_out\[$r\]" e }
    lappend out cfg_rst_n_in w cfg_rst_n_out e
    for {set k 0} {$k < $W} {incr k} { lappend out "trk_w\[$k\]" w "trk_e\[$k\]" e "trk_n\[$k\]" n "trk_s\[$k\]" s }
    for {set c 0} {$c < $C} {incr c} { lappend out "col\[$c\]" n "col\[$c\]" s }
    foreach port {cfg_clk clk rst_n} { lappend out $port n $port s }
    return $out
}
