# zu/fabric/tilesim.tcl -- a configured tile in iverilog: the tile's
# structural Verilog on the cells' Verilog models (the library file, with
# its specify delays and timing checks: -gspecify), driven by a testbench
# that this file writes from a list of actions, and the samples it prints
# judged against what each action expects.
#
# Actions (one a step of step_ns, the testbench applying them in order):
#   load BITS           the configuration's load sequence through the
#                       configuration ports (zu::bitstream_steps), a step each
#   cfg_reset           cfg_rst_n low for a step, then high
#   drive {TRK V ...}   the testbench drives track TRK (w0, n3 ..) to V: 0, 1,
#                       or z (released)
#   clk                 the user clock high for a step, then low
#   rst V               the tile reset rst_n to V
#   sample LABEL EXPECT every track read; EXPECT {TRK V ...} names the value
#                       each listed track must have (0, 1 or z: undriven)
# The testbench starts with every input 0 (rst_n low: the register cleared)
# and no track driven.  It prints one line "ZU-SAMPLE <label> <tracks>" a
# sample; zu::tilesim_judge wants every sample once, in order, and every
# expected track as expected.

namespace eval zu::tilesim {
    # One step: longer than the slowest path through a tile (a few ns at tt
    # in the library Verilog's delays) so that each sample reads settled
    # values, and the configuration steps keep every setup and hold.
    variable step_ns 10
}

# Track names of tile t in the testbench's print order (n, e, s, w; each
# side's track W-1 first, as %b prints a bus).
proc zu::tilesim::print_order {t} {
    set W [dict get $t params tracks]
    set out {}
    foreach side {n e s w} {
        for {set i [expr {$W - 1}]} {$i >= 0} {incr i -1} { lappend out $side$i }
    }
    return $out
}

proc zu::tilesim::bus {bits} { return "[llength $bits]'b[join [lreverse $bits] {}]" }

# The testbench's text.
proc zu::tilesim_tb {t actions} {
    set T $zu::tilesim::step_ns
    set W [dict get $t params tracks]
    set R [dict get $t rows]; set C [dict get $t columns]
    set s "// testbench of [dict get $t name], written by zu::tilesim_tb (zu/fabric/tilesim.tcl)\n"
    append s "`timescale 1ns / 1ps\nmodule tb;\n"
    append s "    reg clk = 0, rst_n = 0, cfg_clk = 0, cfg_rst_n = 1;\n"
    append s "    reg \[[expr {$C - 1}]:0\] col = 0;\n    reg \[[expr {$R - 1}]:0\] bl_in = 0;\n"
    append s "    wire \[[expr {$R - 1}]:0\] bl_out;\n    wire cfg_rst_n_out;\n"
    foreach side {n e s w} {
        append s "    wire \[[expr {$W - 1}]:0\] trk_$side;\n"
        append s "    reg \[[expr {$W - 1}]:0\] ${side}_val = 0, ${side}_drv = 0;\n"
        for {set i 0} {$i < $W} {incr i} {
            append s "    assign trk_$side\[$i\] = ${side}_drv\[$i\] ? ${side}_val\[$i\] : 1'bz;\n"
        }
    }
    append s "    [dict get $t name] dut (.trk_n(trk_n), .trk_e(trk_e), .trk_s(trk_s), .trk_w(trk_w), .clk(clk), .rst_n(rst_n),\n"
    append s "        .cfg_clk(cfg_clk), .col(col), .bl_in(bl_in), .bl_out(bl_out), .cfg_rst_n_in(cfg_rst_n), .cfg_rst_n_out(cfg_rst_n_out));\n"
    append s "    initial begin\n        #$T;\n"
    foreach a $actions {
        set args [lassign $a op]
        switch -- $op {
            load {
                foreach st [zu::bitstream_steps $t [lindex $args 0]] {
                    append s "        cfg_rst_n = [dict get $st cfg_rst_n]; cfg_clk = [dict get $st cfg_clk];"
                    append s " col = [zu::tilesim::bus [dict get $st col]]; bl_in = [zu::tilesim::bus [dict get $st bl_in]]; #$T;\n"
                }
            }
            cfg_reset { append s "        cfg_rst_n = 0; #$T; cfg_rst_n = 1; #$T;\n" }
            drive {
                foreach {trk v} [lindex $args 0] {
                    zu::tilesim::track_check $t $trk
                    set side [string index $trk 0]; set i [string range $trk 1 end]
                    switch -- $v {
                        0 - 1 { append s "        ${side}_val\[$i\] = $v; ${side}_drv\[$i\] = 1;\n" }
                        z     { append s "        ${side}_drv\[$i\] = 0;\n" }
                        default { error "tilesim: drive $trk to '$v' (0, 1 or z)" }
                    }
                }
                append s "        #$T;\n"
            }
            clk  { append s "        clk = 1; #$T; clk = 0; #$T;\n" }
            rst  { append s "        rst_n = [lindex $args 0]; #$T;\n" }
            sample {
                lassign $args label expect
                if {![regexp {^[A-Za-z0-9_.:-]+$} $label]} { error "tilesim: sample label '$label' is not one word" }
                foreach {trk v} $expect {
                    zu::tilesim::track_check $t $trk
                    if {$v ni {0 1 z}} { error "tilesim: sample $label expects $trk '$v' (0, 1 or z)" }
                }
                append s "        \$display(\"ZU-SAMPLE $label %b%b%b%b\", trk_n, trk_e, trk_s, trk_w);\n"
            }
            default { error "tilesim: unknown action '$op'" }
        }
    }
    append s "        \$display(\"ZU-END\");\n        \$finish;\n    end\nendmodule\n"
    return $s
}

proc zu::tilesim::track_check {t trk} {
    if {$trk ni [dict get $t routing tracks]} { error "tilesim: no track '$trk' in [dict get $t name]" }
}

# The samples iverilog printed: a list of {label {track value ...}}.
proc zu::tilesim_parse {t out} {
    set order [zu::tilesim::print_order $t]
    set samples {}
    set ended 0
    foreach line [split $out \n] {
        if {$line eq "ZU-END"} { set ended 1; continue }
        if {![string match ZU-SAMPLE* $line]} continue
        if {![regexp {^ZU-SAMPLE (\S+) ([01xzXZ]+)$} $line -> label bits] || [string length $bits] != [llength $order]} {
            error "tilesim: unparsed sample line '$line'"
        }
        set v {}
        foreach trk $order b [split [string tolower $bits] {}] { dict set v $trk $b }
        lappend samples [list $label $v]
    }
    if {!$ended} { error "tilesim: the testbench did not reach its end:\n[zu::tail $out 20]" }
    return $samples
}

# Faults of the samples against the actions' expectations: empty when every
# sample is there once, in order, with every expected value.
proc zu::tilesim_judge {actions samples} {
    set want [lmap a $actions {expr {[lindex $a 0] eq "sample" ? [lrange $a 1 2] : [continue]}}]
    set bad {}
    if {[llength $want] != [llength $samples]} {
        lappend bad "[llength $samples] samples printed, [llength $want] expected"
    }
    foreach w $want s $samples {
        if {$w eq "" || $s eq ""} break
        lassign $w label expect
        lassign $s got values
        if {$got ne $label} { lappend bad "sample $got where $label was due"; break }
        foreach {trk v} $expect {
            if {[dict get $values $trk] ne $v} { lappend bad "$label: track $trk is [dict get $values $trk], want $v" }
        }
    }
    return $bad
}

# Run the actions on tile t (its Verilog at vtile, the cells' models at
# models) in dir; returns the samples.
proc zu::tilesim_run {t vtile models dir actions} {
    zu::need_tool iverilog vvp
    foreach f [list $vtile $models] { if {![file exists $f]} { error "tilesim: no file $f" } }
    file mkdir $dir
    set tb [zu::so_spit [file join $dir tb.v] [zu::tilesim_tb $t $actions]]
    set sim [file join $dir tb.vvp]
    file delete -force $sim
    if {[catch {exec iverilog -gspecify -o $sim $tb $vtile $models 2>@1} msg]} {
        error "tilesim: iverilog failed on $tb: $msg"
    }
    if {[catch {exec vvp -n $sim 2>@1} out]} { error "tilesim: vvp failed: $out" }
    zu::so_spit [file join $dir tb.out] $out
    return [zu::tilesim_parse $t $out]
}

# ---------------------------------------------------------------- tests' actions

# Tracks for the LUT inputs: input i takes the first of its candidates that
# no other input has (a testbench drives each on its own track).
proc zu::tilesim::input_tracks {t} {
    set taken {}
    set map {}
    dict for {i cands} [dict get $t routing candidates] {
        foreach c $cands {
            if {$c ni $taken} { lappend taken $c; dict set map $i $c; break }
        }
        if {![dict exists $map $i]} { error "tilesim: LUT input $i has no track of its own" }
    }
    return $map
}

# Actions that check a truth table (an integer, bit i the output for input
# value i) from the input tracks `inputs` (input -> track) to the track
# `out`, every input value once, through the bypass (ff 0).
proc zu::tilesim_lut_actions {t name table inputs out} {
    set K [dict get $t params lut]
    set cfg [dict create lut [zu::bitstream_lut_hex $K $table] ff 0 inputs $inputs out [list $out]]
    set acts [list [list load [zu::bitstream_bits $t $cfg]] {rst 1}]
    for {set v 0} {$v < (1 << $K)} {incr v} {
        lappend acts [zu::tilesim::drive_inputs $inputs $v] [list sample $name.$v [list $out [expr {($table >> $v) & 1}]]]
    }
    lappend acts [zu::tilesim::release $inputs]
    return $acts
}

# The registered path: the table through the register (ff 1).  After each
# input value, before the clock edge the output still shows the last
# edge's value; after it, the new one.  Then rst_n low clears it at once:
# the last value's output must be 1, or the clear would show nothing.
proc zu::tilesim_reg_actions {t name table inputs out values} {
    set K [dict get $t params lut]
    set cfg [dict create lut [zu::bitstream_lut_hex $K $table] ff 1 inputs $inputs out [list $out]]
    set acts [list {rst 0} [list load [zu::bitstream_bits $t $cfg]] {rst 1}]
    set q 0
    lappend acts [list sample $name.cleared [list $out 0]]
    foreach v $values {
        lappend acts [zu::tilesim::drive_inputs $inputs $v] [list sample $name.$v.before [list $out $q]] clk
        set q [expr {($table >> $v) & 1}]
        lappend acts [list sample $name.$v.after [list $out $q]]
    }
    if {$q != 1} { error "tilesim: the registered values end on an output of 0: the reset would clear nothing" }
    lappend acts {rst 0} [list sample $name.reset [list $out 0]] {rst 1} [list sample $name.held [list $out 0]]
    lappend acts [zu::tilesim::release $inputs]
    return $acts
}

# The action driving each LUT input's track (inputs: input -> track) with
# its bit of the input value v; the one releasing them.
proc zu::tilesim::drive_inputs {inputs v} {
    set d {}
    dict for {i trk} $inputs { lappend d $trk [expr {($v >> $i) & 1}] }
    return [list drive $d]
}
proc zu::tilesim::release {inputs} {
    return [list drive [concat {*}[lmap trk [dict values $inputs] {list $trk z}]]]
}

# One switch-box connection: only its bit set; from's track driven 0 then
# 1: to's follows, every other track stays undriven.
proc zu::tilesim_switch_actions {t from to} {
    set acts [list [list load [zu::bitstream_bits $t [dict create switch [list [list $from $to]]]]]]
    foreach v {0 1} {
        set e {}
        foreach trk [dict get $t routing tracks] {
            if {$trk eq $from} { lappend e $trk $v } elseif {$trk eq $to} { lappend e $trk $v } else { lappend e $trk z }
        }
        lappend acts [list drive [list $from $v]] [list sample sb.$from.$to.$v $e]
    }
    lappend acts [list drive [list $from z]]
    return $acts
}

# Every track undriven: after a configuration reset.
proc zu::tilesim_undriven {t label} {
    return [list sample $label [concat {*}[lmap trk [dict get $t routing tracks] {list $trk z}]]]
}
