# zu/block/runmode.tcl -- the specification's runmode-100: one whole
# configuration column of the routed block in run mode, beside a column of
# the same number of kit flip-flops (sky130_fd_sc_hd__dfxtp_1: the bits as
# users build them today), in one ngspice run with the same clock.
#
# Ours: the column's clock gate and its latches, each cell the netlist
# characterization uses (Magic, capacitance only, the kit's stress
# parameters: zu::char::prepare_netlist), joined by the block's own nets
# with the capacitance Magic extracted from the merged GDS: the clock gate's
# CLK net (the clock tree's last wire), its GCLK net (the word lines), each
# latch's bit line, reset and Q net.  Theirs: rows dfxtp_1, extracted from
# the kit GDS the same way, each holding its bit (D tied to Q, as a bit
# whose enable mux holds it), their CLK pins on a net with the capacitance
# of our column's word lines (the wire that reaches the same bits) and
# their Q nets loaded as ours are.
#
# The clock starts at clk0: the column is cleared, then written once (its
# GATE high for the first clock pulse, a 0/1 pattern on the bit lines),
# then closed; from t_run the clock runs runmode_cycles cycles of
# runmode_period_ns with GATE low while every bit line toggles once a cycle
# (first edge away from its bit), a quarter period after the clock rises.
# Judged: every storage net of every latch (A, XB, Q: zu::bench::storage_nets)
# and the word line stay within runmode_rail_frac of VDD of their rail
# (zu::runmode::judge).  Reported: the clock's energy per cycle in each
# column, supply and clock source integrated over every cycle but the first
# two; the source's share as the signoff/energy gates count a clock edge
# (the rise's energy less the fall's: what a real clock driver burns).

namespace eval zu::blockrun {
    variable clk0 5.0  t_reset 2.0  gate_on 1.0  gate_off 8.0  t_run 25.0  skip 2
}

proc zu::blockrun::spec {key} {
    if {![dict exists $zu::spec::block_runmode $key]} { error "spec.tcl: block_runmode has no '$key'" }
    return [dict get $zu::spec::block_runmode $key]
}

# A square-wave PWL: low until t0, then high the first half of each period
# for n periods (ns), edges e.
proc zu::blockrun::clock_pwl {vdd t0 p n e} {
    set pts [list 0 0]
    for {set k 0} {$k < $n} {incr k} {
        set r [expr {$t0 + $k * $p}]; set f [expr {$r + $p / 2.0}]
        lappend pts [format %.4fn $r] 0 [format %.4fn [expr {$r + $e}]] $vdd [format %.4fn $f] $vdd [format %.4fn [expr {$f + $e}]] 0
    }
    return "PWL([join $pts { }])"
}

# The +1/-1 weight of the clock source's power: +1 around each rise, -1
# around each fall (a quarter period either side), over the cycles judged.
proc zu::blockrun::sign_pwl {t0 p k0 n} {
    set pts [list 0 0]
    for {set k $k0} {$k < $n} {incr k} {
        set r [expr {$t0 + $k * $p}]
        foreach {a v} [list [expr {$r - $p / 4.0}] 1 [expr {$r + $p / 4.0}] -1] {
            lappend pts [format %.4fn $a] [lindex $pts end] [format %.4fn [expr {$a + 0.001}]] $v
        }
    }
    set end [expr {$t0 + $n * $p - $p / 4.0}]
    lappend pts [format %.4fn $end] -1 [format %.4fn [expr {$end + 0.001}]] 0
    return "PWL([join $pts { }])"
}

# A bit line holding v while the column is written, then toggling once a
# cycle from t_run + period/4, first away from v.
proc zu::blockrun::bl_pwl {v vdd p n e} {
    variable t_run
    set hi [expr {$v * $vdd}]; set lo [expr {(1 - $v) * $vdd}]
    set pts [list 0 $hi]
    for {set k 0} {$k < $n} {incr k} {
        set a [expr {$t_run + $k * $p + $p / 4.0}]; set b [expr {$a + $p / 2.0}]
        lappend pts [format %.4fn $a] $hi [format %.4fn [expr {$a + $e}]] $lo [format %.4fn $b] $lo [format %.4fn [expr {$b + $e}]] $hi
    }
    return "PWL([join $pts { }])"
}

# The column of the routed block: its clock gate and latches (extracted
# names) and the nets they sit on, with their extracted capacitance (F).
# ex: {c ext def} of the block's extraction.
proc zu::blockrun::column {d ex col} {
    set name [dict get $d name]
    set np [zu::block_net_pins [zu::block_spice_read [dict get $ex c] $name]]
    set caps [zu::block_net_caps [dict get $ex c] $name]
    set names [zu::block_inst_names [dict get $ex ext] [dict get $ex def] [zu::block_cellbox $d]]
    set byname [dict create]
    dict for {i n} $names { dict set byname $n $i }
    set gname "col\[$col\].u_cg"
    if {![dict exists $byname $gname]} { error "block [dict get $d name]: no $gname in the extraction" }
    set gate [dict create inst [dict get $byname $gname] nets [zu::block_inst_pins $np [dict get $byname $gname]]]
    set lats {}
    for {set r 0} {$r < [dict get $d rows_per_column]} {incr r} {
        set ln "col\[$col\].row\[$r\].u_lat"
        if {![dict exists $byname $ln]} { error "block [dict get $d name]: no $ln in the extraction" }
        lappend lats [dict create name $ln inst [dict get $byname $ln] nets [zu::block_inst_pins $np [dict get $byname $ln]]]
    }
    return [dict create gate $gate latches $lats caps $caps]
}

# The cell netlists of the bench (characterization's: capacitance and the
# kit's stress parameters), written into dir: cell -> path.
proc zu::blockrun::netlists {dir cells} {
    set out [dict create]
    foreach full $cells {
        if {[string match zuloom__* $full]} {
            set gds [file join $zu::root build cells [zu::short_name $full] $full.gds]
            if {![file exists $gds]} { error "no layout $gds: run `make leaf CELL=[zu::short_name $full]`" }
        } else { set gds [zu::kit hdgds] }
        zu::run_magic $dir [list zu::extract_cell $gds $full $dir c]
        set path [file join $dir $full.bench.spice]
        zu::char::prepare_netlist [file join $dir $full.c.spice] $path
        dict set out $full $path
    }
    return $out
}

# The deck, its probes ({key inst net level} for the judge) and the
# energy measures.
proc zu::blockrun::deck {d colinfo nets corner} {
    variable clk0; variable t_reset; variable gate_on; variable gate_off; variable t_run; variable skip
    set vdd [zu::spec::corner $corner vdd]
    set e [zu::bench::bench_value edge_ns]
    set p [zu::bench::bench_value runmode_period_ns]
    set n [zu::bench::bench_value runmode_cycles]
    set kitcell [zu::blockrun::spec kit_cell]
    set latch [dict get $d cell]; set gatec [dict get $d gate]
    set L [zu::bench::read_netlist [dict get $nets $latch] $latch]
    set G [zu::bench::read_netlist [dict get $nets $gatec] $gatec]
    set K [zu::bench::read_netlist [dict get $nets $kitcell] $kitcell]
    set P [zu::cell::roles [zu::short_name $latch]]
    set GP [zu::cell::roles [zu::short_name $gatec]]
    set store [zu::bench::storage_nets $L $P]
    set caps [dict get $colinfo caps]
    set cap {{caps net} { expr {[dict exists $caps $net] ? [dict get $caps $net] : 0.0} }}
    set gn [dict get $colinfo gate nets]
    set wl_net [dict get $gn [dict get $GP GCLK]]
    set t_end [expr {$t_run + $n * $p}]

    set t "* runmode-100: column of [dict get $d name] beside $kitcell x [dict get $d rows_per_column], corner $corner (zu/block/runmode.tcl)\n"
    append t [zu::spice::corner_lines $corner]
    append t ".options reltol=[zu::char::opt reltol] chgtol=[zu::char::opt chgtol]\n"
    foreach c [list $latch $gatec $kitcell] { append t ".include \"[file normalize [dict get $nets $c]]\"\n" }
    # the two columns' supplies and clocks, the same waveform
    set clk [zu::blockrun::clock_pwl $vdd $clk0 $p [expr {$n + int(($t_run - $clk0) / $p)}] $e]
    foreach s {o k} {
        append t "vvdd_$s vdd_$s 0 $vdd\n"
        append t "vclk_$s clk_$s 0 $clk\n"
    }
    append t "vsgn sgn 0 [zu::blockrun::sign_pwl $t_run $p $skip $n]\n"
    append t "vrst rst 0 PWL(0 0 ${t_reset}n 0 [expr {$t_reset + $e}]n $vdd)\n"
    append t "vgate gate 0 PWL(0 0 ${gate_on}n 0 [expr {$gate_on + $e}]n $vdd ${gate_off}n $vdd [expr {$gate_off + $e}]n 0)\n"
    # ours: the clock tree's last wire, the word lines, the bit lines, the
    # reset net and the Q nets with the block's extracted capacitance
    append t [format "cw_clk_o clk_o 0 %.6g\n" [apply $cap $caps [dict get $gn [dict get $GP CLK]]]]
    append t [format "cw_wl_o wl_o 0 %.6g\n" [apply $cap $caps $wl_net]]
    append t [format "cw_rst rst 0 %.6g\n" [apply $cap $caps [dict get [lindex [dict get $colinfo latches] 0] nets [dict get $P RB]]]]
    set gmap [dict create VPWR vdd_o VPB vdd_o VGND 0 VNB 0 [dict get $GP CLK] clk_o [dict get $GP GATE] gate [dict get $GP GCLK] wl_o]
    append t "[zu::bench::instance $G $gmap xgate]\n"
    set probes {}
    set meas {}
    lassign [list [expr {$t_run - 1.0}] $t_end] w0 w1
    set r 0
    foreach l [dict get $colinfo latches] {
        set v [expr {$r % 2}]
        set ln [dict get $l nets]
        append t "vbl$r bl$r 0 [zu::blockrun::bl_pwl $v $vdd $p $n $e]\n"
        append t [format "cw_bl$r bl$r 0 %.6g\n" [apply $cap $caps [dict get $ln [dict get $P D]]]]
        append t [format "cw_q_o$r q_o$r 0 %.6g\n" [apply $cap $caps [dict get $ln [dict get $P Q]]]]
        set map [dict create VPWR vdd_o VPB vdd_o VGND 0 VNB 0 [dict get $P D] bl$r [dict get $P EN] wl_o [dict get $P RB] rst [dict get $P Q] q_o$r]
        append t "[zu::bench::instance $L $map xlat$r]\n"
        foreach {net level} [list A $v XB [expr {1 - $v}] Q $v] {
            foreach piece [dict get $store $net] {
                set key p[llength $probes]
                set node [zu::bench::probe $L $piece xlat$r $map]
                lappend meas "meas tran ${key}_max max v($node) from=${w0}n to=${w1}n" "meas tran ${key}_min min v($node) from=${w0}n to=${w1}n"
                lappend probes [list $key [dict get $l name] "$net ($piece)" $level]
            }
        }
        # theirs: the same bit, its D tied to its Q
        append t [format "cw_q_k$r q_k$r 0 %.6g\n" [apply $cap $caps [dict get $ln [dict get $P Q]]]]
        set kmap [dict create VPWR vdd_k VPB vdd_k VGND 0 VNB 0 CLK clk_k D q_k$r Q q_k$r]
        append t "[zu::bench::instance $K $kmap xkit$r]\n"
        incr r
    }
    append t [format "cw_clk_k clk_k 0 %.6g\n" [apply $cap $caps $wl_net]]
    lappend meas "meas tran pw_max max v(wl_o) from=${w0}n to=${w1}n" "meas tran pw_min min v(wl_o) from=${w0}n to=${w1}n"
    lappend probes [list pw [dict get $d name] "word line (GCLK)" 0]
    # energy: every cycle but the first `skip`
    set a [format %.4fn [expr {$t_run + $skip * $p - $p / 4.0}]]
    set b [format %.4fn [expr {$t_end - $p / 4.0}]]
    set c "tran 1p ${t_end}n 0 [zu::bench::bench_value runmode_max_step_ns]n\n"
    foreach s {o k} {
        append c "let src_$s = -v(clk_$s)*i(vclk_$s)*v(sgn)\n"
        append c "let sup_$s = -v(vdd_$s)*i(vvdd_$s)\n"
        append c "meas tran e_src_$s integ src_$s from=$a to=$b\n"
        append c "meas tran e_sup_$s integ sup_$s from=$a to=$b\n"
    }
    append c [join $meas \n]\n
    append t ".control\n$c.endc\n.end\n"
    return [dict create deck $t probes $probes cycles [expr {$n - $skip}]]
}

# Run the bench: retention judged, energies per cycle (J) returned.
# ex: the block's extraction {c ext def}.
proc zu::blockrun::run {d ex dir} {
    set corner [zu::blockrun::spec corner]
    set col [zu::blockrun::spec column]
    set info [zu::blockrun::column $d $ex $col]
    set nets [zu::blockrun::netlists $dir [list [dict get $d cell] [dict get $d gate] [zu::blockrun::spec kit_cell]]]
    set b [zu::blockrun::deck $d $info $nets $corner]
    set want {e_src_o e_sup_o e_src_k e_sup_k}
    foreach pr [dict get $b probes] { lappend want [lindex $pr 0]_max [lindex $pr 0]_min }
    set res [zu::bench::ngspice $dir runmode_block [dict get $b deck] $want]
    set vdd [zu::spec::corner $corner vdd]
    set nodes [lmap pr [dict get $b probes] {
        lassign $pr key inst net level
        list "$inst $net" $level [dict get $res ${key}_min] [dict get $res ${key}_max]
    }]
    set n [dict get $b cycles]
    set out [dict create corner $corner column $col rows [dict get $d rows_per_column] cycles $n nodes $nodes]
    foreach s {o k} w {ours kit} {
        dict set out $w [dict create src [expr {[dict get $res e_src_$s] / $n}] supply [expr {[dict get $res e_sup_$s] / $n}]]
        dict set out $w total [expr {[dict get $out $w src] + [dict get $out $w supply]}]
    }
    set GP [zu::cell::roles [zu::short_name [dict get $d gate]]]
    dict set out wire [dict create clk [dict get $info caps [dict get $info gate nets [dict get $GP CLK]]] \
        wl [dict get $info caps [dict get $info gate nets [dict get $GP GCLK]]]]
    # the judge last: the energies are kept even when retention fails
    dict set out verdict [expr {[catch {zu::runmode::judge $nodes $vdd} msg] ? "FAIL: $msg" : "held"}]
    dict set out judged $msg
    return $out
}
