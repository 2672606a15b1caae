# zu/signoff/runmode.tcl -- retention in run mode: with the enable (a
# latch's EN role: cfglat_1's WL) low and the clear (RB) released, a cell
# that stores (its definition) must keep its value while its data input (D),
# a shared bit line in the fabric, toggles every cycle.  Two instances of the extracted netlist in one ngspice run, one
# holding 0 and one holding 1; every piece of every storage net (A, XB, Q,
# found by topology, see zu::bench::storage_nets) must stay within
# runmode_rail_frac of VDD of its rail for the whole run (spec.tcl limits).
#
# Timeline (ns): the clear low to 2 (both reset), the enable high 3..7
# writing each instance's value, D quiet until start = 10, then D is a square wave of
# runmode_period_ns for runmode_cycles cycles (rises and falls once a cycle,
# first edge away from the stored value).  Window: start-1 .. end.
#
# A clock gate (zu::runmode::gate_deck) keeps its gated clock low while its
# clock runs; a flip-flop (zu::runmode::ff_deck) keeps its bit with its
# clock stopped, low and high, while D toggles.

namespace eval zu::runmode {
    variable t_reset 2.0  t_wl_on 3.0  t_wl_off 7.0  t_start 10.0
}

# A run-mode deck's probe of a node: its highest and lowest voltage over
# the window from w0 to w1 (ns), as .meas key_max and key_min.
proc zu::runmode::meas_extremes {key node w0 w1} {
    return ".meas tran ${key}_max max v($node) from=${w0}n to=${w1}n\n.meas tran ${key}_min min v($node) from=${w0}n to=${w1}n\n"
}

# The end of a run-mode deck d: the transient to w1 (ns) at the bench's
# largest run-mode step, the probes' measures, .end.
proc zu::runmode::deck_end {d meas w1} {
    append d ".tran 1p ${w1}n 0 [zu::bench::bench_value runmode_max_step_ns]n\n"
    append d $meas
    append d ".end\n"
    return $d
}

proc zu::runmode::window {} {
    variable t_start
    set p [zu::bench::bench_value runmode_period_ns]
    set n [zu::bench::bench_value runmode_cycles]
    return [list [expr {$t_start - 1.0}] [expr {$t_start + $n * $p}]]
}

# PWL of the D line of an instance holding value v.
proc zu::runmode::d_pwl {v vdd} {
    variable t_start
    set p [zu::bench::bench_value runmode_period_ns]
    set n [zu::bench::bench_value runmode_cycles]
    set e [zu::bench::bench_value edge_ns]
    set hi [expr {$v * $vdd}]
    set lo [expr {(1 - $v) * $vdd}]
    set pts [list 0 $hi]
    for {set k 0} {$k < $n} {incr k} {
        set t0 [expr {$t_start + $k * $p}]
        set t1 [expr {$t0 + $p / 2.0}]
        lappend pts [format %.4fn $t0] $hi [format %.4fn [expr {$t0 + $e}]] $lo
        lappend pts [format %.4fn $t1] $lo [format %.4fn [expr {$t1 + $e}]] $hi
    }
    return "PWL([join $pts { }])"
}

# The deck, and the list of probes {key inst piece net level} it measures.
proc zu::runmode::deck {netlist corner P} {
    variable t_reset; variable t_wl_on; variable t_wl_off
    set vdd [zu::spec::corner $corner vdd]
    set e [zu::bench::bench_value edge_ns]
    lassign [zu::runmode::window] w0 w1
    set store [zu::bench::storage_nets $netlist $P]
    set rb [dict get $P RB]; set en [dict get $P EN]; set dpin [dict get $P D]; set qpin [dict get $P Q]
    set d "* run-mode retention bench: [file tail [dict get $netlist path]], corner $corner\n"
    append d [zu::spice::corner_lines $corner]
    append d ".include \"[file normalize [dict get $netlist path]]\"\n"
    append d "VPWR vpwr 0 $vdd\nVPB vpb 0 $vdd\nVGND vgnd 0 0\nVNB vnb 0 0\n"
    append d "V$rb [string tolower $rb] 0 PWL(0 0 ${t_reset}n 0 [expr {$t_reset + $e}]n $vdd)\n"
    append d "V$en [string tolower $en] 0 PWL(0 0 ${t_wl_on}n 0 [expr {$t_wl_on + $e}]n $vdd ${t_wl_off}n $vdd [expr {$t_wl_off + $e}]n 0)\n"
    set probes {}
    set meas {}
    foreach v {0 1} {
        set map [dict create $dpin d$v $qpin q$v]
        append d "VD$v d$v 0 [zu::runmode::d_pwl $v $vdd]\n"
        append d "CL$v q$v 0 [zu::bench::bench_value load_pf]p\n"
        append d "[zu::bench::instance $netlist $map X$v]\n"
        # Level each storage net holds when the latch stores v.
        foreach {net level} [list A $v XB [expr {1 - $v}] Q $v] {
            foreach piece [dict get $store $net] {
                set key p[llength $probes]
                set node [zu::bench::probe $netlist $piece X$v $map]
                append meas [zu::runmode::meas_extremes ${key} $node $w0 $w1]
                lappend probes [list $key X$v $piece $net $level]
            }
        }
    }
    return [list [zu::runmode::deck_end $d $meas $w1] $probes]
}

# Extremes (min max) of a waveform given as a flat list t v t v ...
proc zu::runmode::extremes {wave} {
    set mn Inf; set mx -Inf
    foreach {t v} $wave {
        if {$v < $mn} { set mn $v }
        if {$v > $mx} { set mx $v }
    }
    return [list $mn $mx]
}

# The gate: nodes is a list of {name level min max}; a node at level 1 must
# stay in [vdd - f*vdd, vdd + f*vdd], at level 0 in [-f*vdd, f*vdd], with f
# = runmode_rail_frac.  Returns one line a node (worst distance from its rail
# as a fraction of VDD); raises an error listing every node outside.
proc zu::runmode::judge {nodes vdd} {
    set f [dict get $zu::spec::limits runmode_rail_frac]
    set band [expr {$f * $vdd}]
    set bad {}
    set lines {}
    foreach n $nodes {
        lassign $n name level mn mx
        set rail [expr {$level ? $vdd : 0.0}]
        set worst [expr {max(abs($mn - $rail), abs($mx - $rail))}]
        set line [format "%-28s holds %d: min %.4f V max %.4f V, worst %.2f %% of VDD from its rail (limit %.1f %%)" \
            $name $level $mn $mx [expr {100.0 * $worst / $vdd}] [expr {100.0 * $f}]]
        if {!($worst <= $band)} { lappend bad $line }
        lappend lines $line
    }
    if {[llength $bad]} { error "[llength $bad] storage node(s) leave the rail band:\n[join $bad \n]" }
    return [join $lines \n]
}

# Run the bench at a corner.  Every piece of every storage net is judged;
# the report names, for each instance and net, its worst piece.
proc zu::runmode::run {netlist corner dir P} {
    lassign [zu::runmode::deck $netlist $corner $P] deck probes
    return [zu::runmode::run_deck $deck $probes $corner $dir runmode_$corner]
}

# Run a retention deck and judge its probes ({key inst piece net level}).
proc zu::runmode::run_deck {deck probes corner dir name} {
    set want {}
    foreach p $probes { lappend want [lindex $p 0]_max [lindex $p 0]_min }
    set res [zu::bench::ngspice $dir $name $deck $want]
    set vdd [zu::spec::corner $corner vdd]
    set nodes {}
    set worst {}
    foreach p $probes {
        lassign $p key inst piece net level
        set mn [dict get $res ${key}_min]; set mx [dict get $res ${key}_max]
        set node [list "$inst.$net ($piece)" $level $mn $mx]
        lappend nodes $node
        set rail [expr {$level ? $vdd : 0.0}]
        set dist [expr {max(abs($mn - $rail), abs($mx - $rail))}]
        if {![dict exists $worst $inst.$net] || $dist > [lindex [dict get $worst $inst.$net] 0]} {
            dict set worst $inst.$net [list $dist $node]
        }
        dict incr pieces $inst.$net
    }
    zu::runmode::judge $nodes $vdd
    set lines {}
    dict for {k v} $worst {
        lappend lines "[zu::runmode::judge [list [lindex $v 1]] $vdd]  (worst of [dict get $pieces $k] pieces)"
    }
    return [join $lines \n]
}

# A clock gate in run mode (a closed column): its clock runs for
# runmode_cycles cycles of runmode_period_ns with its enable low; the gated
# clock must stay within runmode_rail_frac of VDD of ground the whole time
# (P: the clock gate's roles, zu::cell::roles).  Two instances: one whose
# enable was never high, one that passed a pulse first and was closed.
proc zu::runmode::gate_deck {netlist corner P} {
    variable t_start
    set vdd [zu::spec::corner $corner vdd]
    set e [zu::bench::bench_value edge_ns]
    set p [zu::bench::bench_value runmode_period_ns]
    set n [zu::bench::bench_value runmode_cycles]
    lassign [zu::runmode::window] w0 w1
    set clk [dict get $P CLK]; set gate [dict get $P GATE]; set gclk [dict get $P GCLK]
    set d "* run-mode bench of a clock gate: [file tail [dict get $netlist path]], corner $corner\n"
    append d [zu::spice::corner_lines $corner]
    append d ".include \"[file normalize [dict get $netlist path]]\"\n"
    append d "VPWR vpwr 0 $vdd\nVPB vpb 0 $vdd\nVGND vgnd 0 0\nVNB vnb 0 0\n"
    # the clock: low until 1 ns, one pulse 1..2 ns (before the window), then
    # from t_start a square wave, high the first half of each period
    set pts [list 0 0 1n 0 [format %.4fn [expr {1 + $e}]] $vdd 2n $vdd [format %.4fn [expr {2 + $e}]] 0]
    for {set k 0} {$k < $n} {incr k} {
        set t0 [expr {$t_start + $k * $p}]
        set t1 [expr {$t0 + $p / 2.0}]
        lappend pts [format %.4fn $t0] 0 [format %.4fn [expr {$t0 + $e}]] $vdd [format %.4fn $t1] $vdd [format %.4fn [expr {$t1 + $e}]] 0
    }
    append d "V$clk [string tolower $clk] 0 PWL([join $pts { }])\n"
    set probes {}; set meas {}
    foreach v {0 1} {
        # instance 1's enable is high for the pulse at 1 ns, low after 3 ns
        set gpwl [expr {$v ? "PWL(0 $vdd 3n $vdd [format %.4fn [expr {3 + $e}]] 0)" : "0"}]
        append d "V${gate}$v [string tolower $gate]$v 0 $gpwl\n"
        append d "CL$v [string tolower $gclk]$v 0 [zu::bench::bench_value load_pf]p\n"
        set map [dict create $gate [string tolower $gate]$v $gclk [string tolower $gclk]$v]
        append d "[zu::bench::instance $netlist $map X$v]\n"
        set node [zu::bench::probe $netlist $gclk X$v $map]
        append meas [zu::runmode::meas_extremes p${v} $node $w0 $w1]
        lappend probes [list p$v X$v $gclk $gclk 0]
    }
    return [list [zu::runmode::deck_end $d $meas $w1] $probes]
}

proc zu::runmode::run_gate {netlist corner dir P} {
    lassign [zu::runmode::gate_deck $netlist $corner $P] deck probes
    set want {}
    foreach p $probes { lappend want [lindex $p 0]_max [lindex $p 0]_min }
    set res [zu::bench::ngspice $dir runmode_gate_$corner $deck $want]
    set vdd [zu::spec::corner $corner vdd]
    set nodes {}
    foreach p $probes {
        lassign $p key inst piece net level
        lappend nodes [list "$inst.$net" $level [dict get $res ${key}_min] [dict get $res ${key}_max]]
    }
    return [zu::runmode::judge $nodes $vdd]
}

# A flip-flop in run mode (P: its roles): its clock stopped, its clear
# released, its data input (D) toggling every cycle as above.  Four instances
# of the extracted netlist in one ngspice run: holding 0 and holding 1, each
# with the clock stopped low (the slave holds the bit: S and Q, found by
# topology, zu::bench::flipflop_nets; the master follows D) and stopped high
# (the master holds it, M and MB, and the slave passes it on: S and Q).
# Every piece of every net that holds the bit must stay within
# runmode_rail_frac of VDD of its rail for the whole run.
#
# Timeline (ns): the clear low to t_reset (the clock low), a rising edge at
# t_wl_on+1 taking each instance's D (its stored value), the clock of the
# low instances falling again at t_wl_off-1; D quiet until t_start, then
# the square wave of zu::runmode::d_pwl.  Window: start-1 .. end.
proc zu::runmode::ff_deck {netlist corner P} {
    variable t_reset; variable t_wl_on; variable t_wl_off
    set vdd [zu::spec::corner $corner vdd]
    set e [zu::bench::bench_value edge_ns]
    lassign [zu::runmode::window] w0 w1
    set store [zu::bench::flipflop_nets $netlist $P]
    set rb [dict get $P RB]; set clk [dict get $P CLK]; set dpin [dict get $P D]; set qpin [dict get $P Q]
    set rise [expr {$t_wl_on + 1.0}]; set fall [expr {$t_wl_off - 1.0}]
    set d "* run-mode retention bench of a flip-flop, clock stopped: [file tail [dict get $netlist path]], corner $corner\n"
    append d [zu::spice::corner_lines $corner]
    append d ".include \"[file normalize [dict get $netlist path]]\"\n"
    append d "VPWR vpwr 0 $vdd\nVPB vpb 0 $vdd\nVGND vgnd 0 0\nVNB vnb 0 0\n"
    append d "V$rb [string tolower $rb] 0 PWL(0 0 ${t_reset}n 0 [expr {$t_reset + $e}]n $vdd)\n"
    set clk_pwl [dict create \
        L "PWL(0 0 ${rise}n 0 [expr {$rise + $e}]n $vdd ${fall}n $vdd [expr {$fall + $e}]n 0)" \
        H "PWL(0 0 ${rise}n 0 [expr {$rise + $e}]n $vdd)"]
    # nets that hold the bit, and the level each holds when the cell stores v
    set held [dict create L {S 1 Q 0} H {M 0 MB 1 S 1 Q 0}]
    set probes {}
    set meas {}
    foreach stop {L H} {
        set cnode [string tolower $clk][string tolower $stop]
        append d "V$clk$stop $cnode 0 [dict get $clk_pwl $stop]\n"
        foreach v {0 1} {
            set inst X$stop$v
            set map [dict create $clk $cnode $dpin d$stop$v $qpin q$stop$v]
            append d "VD$stop$v d$stop$v 0 [zu::runmode::d_pwl $v $vdd]\n"
            append d "CL$stop$v q$stop$v 0 [zu::bench::bench_value load_pf]p\n"
            append d "[zu::bench::instance $netlist $map $inst]\n"
            foreach {net inverted} [dict get $held $stop] {
                set level [expr {$inverted ? 1 - $v : $v}]
                foreach piece [dict get $store $net] {
                    set key p[llength $probes]
                    set node [zu::bench::probe $netlist $piece $inst $map]
                    append meas [zu::runmode::meas_extremes ${key} $node $w0 $w1]
                    lappend probes [list $key $inst $piece $net $level]
                }
            }
        }
    }
    return [list [zu::runmode::deck_end $d $meas $w1] $probes]
}

proc zu::runmode::run_ff {netlist corner dir P} {
    lassign [zu::runmode::ff_deck $netlist $corner $P] deck probes
    return [zu::runmode::run_deck $deck $probes $corner $dir runmode_ff_$corner]
}
