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
