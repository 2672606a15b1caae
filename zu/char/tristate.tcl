# zu/char/tristate.tcl -- characterizing a cell of kind `tristate`: a driver
# whose output follows its function while enabled and floats while not (the
# output's three_state expression, e.g. "!EN").  In the kit's form for
# ebufn_2, with our pins: Z's data arcs (combinational, from each data
# input), the enable's three_state_enable and three_state_disable arcs, Z's
# own capacitance, internal power of the enable with `when` on the data
# input, leakage of every input state, the floating ones included (the
# output held at its last driven value).
#
# How each is measured:
#  - Z's capacitance: the output held by an ideal source in a circuit of its
#    own (the group's `hold` circuit), disabled, the source ramping Z; the
#    charge it delivers during its ramp over the supply, as input pins are.
#  - The kit's tri-state load grid is the net's total capacitance, Z's own
#    included (ebufn_2's smallest load is 0.5 fF plus its 2.75 fF pin): both
#    cells are loaded with a grid point less the peer's stated Z capacitance
#    (the kit's external loads).  Ours measures larger (its own is in the
#    extracted netlist either way); a floating output needs the load the
#    kit gives it, or the enable's coupling kicks it past the rail.
#  - Data arcs and enable arcs: one sequence on the capacitive load; an
#    enable edge finds Z floating at the other rail (left there by a disable
#    and a data edge while floating).
#  - Disable arcs: the output held at half the supply in the hold circuit;
#    the delay runs from the enable's 50 % point until the output current
#    has fallen to disable_frac (10 %) of what it drove before.  0 -> Z
#    (the low driver letting go) is cell_rise, 1 -> Z cell_fall.  Held by a
#    source, the output does not see the load: each row repeats one value.
#    This reproduces the kit's ebufn_2 0 -> Z within a few % at every slew
#    (see the calibration in reports/char_<corner>.txt); its 1 -> Z at slow
#    slews the kit takes earlier than any current measure found.
namespace eval zu::char::tristate {
    variable disable_frac 0.1
}

# The one enable input, the data inputs and the output of a tristate cell.
proc zu::char::tristate::pins {cell} {
    set out [lindex [zu::cell::outputs $cell] 0]
    set ts [zu::cell::pin $cell $out three_state]
    if {![regexp {^!?(\w+)$} $ts -> en] || $en ni [zu::cell::inputs $cell]} {
        error "cell $cell: three_state '$ts' is not one input or its negation"
    }
    set active [expr {[string match !* $ts] ? 1 : 0}]
    return [dict create out $out en $en active $active data [lsearch -all -inline -not -exact [zu::cell::inputs $cell] $en]]
}

# The arcs, {pin related type sense {tables}}: each data input's
# combinational arc (its sense from the function), then the enable's.
proc zu::char::tristate::arcs {cell} {
    set p [zu::char::tristate::pins $cell]
    set o [dict get $p out]; set en [dict get $p en]
    set out {}
    foreach a [zu::cell::comb_arcs $cell $o] {
        lassign $a rel sense side
        if {$rel eq $en} continue
        lappend out [list $o $rel combinational $sense {cell_rise cell_fall rise_transition fall_transition}]
    }
    # an enable active high turns the output on rising: positive for the
    # enable, negative for the disable (the other way for active low)
    set on [expr {[dict get $p active] ? "positive_unate" : "negative_unate"}]
    set off [expr {[dict get $p active] ? "negative_unate" : "positive_unate"}]
    lappend out [list $o $en three_state_enable $on {cell_rise cell_fall rise_transition fall_transition}]
    lappend out [list $o $en three_state_disable $off {cell_rise cell_fall rise_transition fall_transition}]
    return $out
}

# The hold circuit: the same cells with the output driven by a source.
proc zu::char::tristate::extra {group} {
    set h [dict replace $group name [dict get $group name]_hold]
    set cell [zu::short_name [dict get $group ours]]
    set o [dict get [zu::char::tristate::pins $cell] out]
    dict set h roles $o dir input
    return [list $h]
}

proc zu::char::tristate::characterize {S group kitlib vdd} {
    set cell [zu::short_name [dict get $group ours]]
    set p [zu::char::tristate::pins $cell]
    set o [dict get $p out]; set en [dict get $p en]; set data [lindex [dict get $p data] 0]
    if {[llength [dict get $p data]] != 1} { error "cell $cell: one data input for now" }
    set on [dict get $p active]; set off [expr {!$on}]
    set kit [lindex [dict get $group duts] 1]
    set grid [zu::char::grid $kitlib [dict get $kit cell] \
        [list [lindex [dict get $kit pins $o] 0] [lindex [dict get $kit pins $data] 0] combinational cell_rise]]
    set slews [dict get $grid slews]
    set loads [dict get $grid loads]
    set hold [lindex [dict get $group extra] 0]
    set n [llength [dict get $group duts]]
    set circ $zu::char::circ
    # Z's own capacitance, in the hold circuit: disabled, Z ramped up and down
    zu::char::select $S $circ $hold
    set slew [lindex $slews [zu::char::opt pin_cap_slew_index]]
    set r [zu::char::ramp $slew]
    set P [zu::char::spacing $slew [lindex $loads 0]]
    set edges [list [list $P $o 1 $r] [list [expr {2 * $P}] $o 0 $r]]
    set ms [list [zu::char::m_charge qz_r $o [expr {$P - $r / 2.0}] [expr {$P + $r / 2.0}]] \
                 [zu::char::m_charge qz_f $o [expr {2 * $P - $r / 2.0}] [expr {2 * $P + $r / 2.0}]]]
    set init [dict create $data 0 $en $off $o 0]
    set stims [lrepeat $n [dict create init [zu::char::volts_init $init $vdd] edges [zu::char::volts $edges $vdd]]]
    set zcap {}
    foreach d [dict get $group duts] res [zu::char::transient $S $hold $stims [lrepeat $n 0] [expr {3 * $P}] [lrepeat $n $ms]] {
        zu::char::need $res qz_r "[dict get $d cell] $o capacitance"
        lappend zcap [expr {(abs([dict get $res qz_r]) + abs([dict get $res qz_f])) / 2.0 / $vdd}]
    }
    # disable delays, in the hold circuit, Z held at half the supply: one
    # transient a slew, 0 -> Z and then 1 -> Z
    set dis [lrepeat $n {}]
    foreach s $slews {
        set r [zu::char::ramp $s]
        set P [zu::char::spacing $s 0]
        # enabled driving 0, disabled at P; re-enabled driving 1, disabled at 3P
        set edges [list [list $P $en $off $r] [list [expr {2 * $P}] $data 1 $r] [list [expr {2.5 * $P}] $en $on $r] [list [expr {3.5 * $P}] $en $off $r]]
        set init [dict create $data 0 $en $on $o 0.5]
        set ms {}
        foreach {tag t0} [list d0 $P d1 [expr {3.5 * $P}]] {
            set before [expr {$t0 - $r / 2.0 - 20e-12}]
            lappend ms [list ${tag}_i0 "find i(v[string tolower $o]_%k) at=$before"]
        }
        set stims {}
        foreach d [dict get $group duts] {
            lappend stims [dict create init [dict create $data 0 $en [expr {$on * $vdd}] $o [expr {0.5 * $vdd}]] \
                edges [zu::char::volts [lrange $edges 0 end] $vdd]]
        }
        # the output source stays at half the supply: its edges are none
        set res1 [zu::char::transient $S $hold $stims [lrepeat $n 0] [expr {4.5 * $P}] [lrepeat $n $ms]]
        # the delays, against each cell's own current before the edge
        set meas {}
        foreach d [dict get $group duts] r1 $res1 {
            set m {}
            foreach {tag t0 dir} [list d0 $P cell_rise d1 [expr {3.5 * $P}] cell_fall] {
                zu::char::need $r1 ${tag}_i0 "[dict get $d cell] current before the disable"
                set i0 [dict get $r1 ${tag}_i0]
                set th [expr {$zu::char::tristate::disable_frac * $i0}]
                set w [expr {$i0 > 0 ? "fall" : "rise"}]
                lappend m [list $tag "trig v([zu::char::node $en]) val=[expr {0.5 * $vdd}] td=[expr {$t0 - $r}] [zu::char::dir_word $off]=1 targ i(v[string tolower $o]_%k) val=$th td=[expr {$t0 - $r}] $w=1"]
            }
            lappend meas $m
        }
        set res2 [zu::char::transient $S $hold $stims [lrepeat $n 0] [expr {4.5 * $P}] $meas]
        set k 0
        foreach d [dict get $group duts] r2 $res2 {
            foreach tag {d0 d1} { zu::char::need $r2 $tag "[dict get $d cell] disable delay ($tag) at slew $s" }
            lset dis $k [concat [lindex $dis $k] [list [list [dict get $r2 d0] [dict get $r2 d1]]]]
            incr k
        }
    }
    # the sequence on the capacitive load: the grid's total less the
    # output's own capacitance as the peer's Liberty states it (the kit's
    # external loads, from 0.5 fF), the same for both cells
    zu::char::select $S $circ $group
    set kpin [zu::lib::pin $kitlib [dict get $kit cell] [lindex [dict get $kit pins $o] 0]]
    set kz [expr {[zu::lib::attr $kpin capacitance 0] * 1e-12}]
    set seq [zu::char::tristate::sequence $data $en $o $on]
    set per {}
    foreach s $slews {
        foreach l $loads {
            set ls [expr {max(0.0, $l - $kz)}]
            set res [zu::char::run_sequence $S $group $seq $o $s $ls $vdd]
            set k 0
            foreach rr $res { dict lappend per $k $rr; incr k }
        }
    }
    # leakage of every input state, in the hold circuit: the output held at
    # the value it was last driven to (a floating track keeps its charge; a
    # source holds it there without drift, and draws nothing while the cell
    # drives the same value), the supply's current alone
    zu::char::select $S $circ $hold
    set walk {}
    foreach av {0 1} {
        foreach ev [list $on $off] {
            lappend walk [dict create $data $av $en $ev $o $av] \
                [join [list [expr {$av ? $data : "!$data"}] [expr {$ev ? $en : "!$en"}]] &]
        }
    }
    set leak [zu::char::leakage $S $hold $walk [dict create $data 0 $en $on $o 0] $vdd [lindex $slews 0] 0]
    set cells {}
    foreach k [zu::char::range $n] {
        lappend cells [dict create grid [dict get $per $k] zcap [lindex $zcap $k] disable [lindex $dis $k] leakage [lindex $leak $k]]
    }
    return [dict create group [dict create slews $slews loads $loads cslews {} cload {} degrade_pct {} \
        gridseq [list $seq $o] load_offset $kz \
        sequence $seq data $data en $en out $o] cells $cells]
}

# The sequence: data arcs enabled, then each enable edge from a floating
# output at the other rail.
#   tag    edge        before                 out
proc zu::char::tristate::sequence {a en z on} {
    set off [expr {!$on}]
    return [list \
        a_r   [list $a 1]     [list $a 0 $en $on $z 0]   1 \
        a_f   [list $a 0]     [list $a 1 $en $on $z 1]   0 \
        e_f0  [list $en $off] [list $a 0 $en $on $z 0]   z \
        a_rz  [list $a 1]     [list $a 0 $en $off $z 0]  z \
        e_r1  [list $en $on]  [list $a 1 $en $off $z 0]  1 \
        e_f1  [list $en $off] [list $a 1 $en $on $z 1]   z \
        a_fz  [list $a 0]     [list $a 1 $en $off $z 1]  z \
        e_r0  [list $en $on]  [list $a 0 $en $off $z 1]  0]
}

# A cell's `lib` dict (zu::char::latch::derive says what it holds).
proc zu::char::tristate::derive {c g vdd} {
    set slews [dict get $g slews]
    set loads [dict get $g loads]
    set nl [llength $loads]
    set ns [zu::char::ns_list $slews]
    set P {}; dict for {role pi} [dict get $c pins] { dict set P $role [lindex $pi 0] }
    set grid [dict get $c grid]
    set a [dict get $g data]; set en [dict get $g en]; set o [dict get $g out]
    set Z [dict get $P $o]; set A [dict get $P $a]; set EN [dict get $P $en]
    set tables {}; set lin {}; set power {}; set caps {}
    foreach {rel type rtag ftag} [list $A combinational a_r a_f $EN three_state_enable e_r1 e_r0] {
        foreach {tag tname sname} [list $rtag cell_rise rise_transition $ftag cell_fall fall_transition] {
            set key [list $Z $rel $type $tname]
            dict set tables $key [zu::char::grid_table $grid $slews $loads $tag delay $vdd]
            dict set lin $key [zu::lin::fit_table [dict get $tables $key]]
            dict set tables [list $Z $rel $type $sname] [zu::char::grid_table $grid $slews $loads $tag slew $vdd]
        }
    }
    # disable: one value a slew, each row repeated over the loads; the
    # transitions of a floating output are none (the kit writes 0)
    foreach {k tname} {0 cell_rise 1 cell_fall} {
        set vals [lmap d [dict get $c disable] {lrepeat $nl [zu::char::fmt [expr {[lindex $d $k] * 1e9}]]}]
        dict set tables [list $Z $EN three_state_disable $tname] [dict create index_1 $ns index_2 [zu::char::pf_list $loads] values $vals]
    }
    foreach tname {rise_transition fall_transition} {
        dict set tables [list $Z $EN three_state_disable $tname] [dict create index_1 [lindex $ns 0] values {{0}} scalar 1]
    }
    # internal power: Z's per data input; the enable's by the data input's
    # state (when), enable and disable as the kit splits them
    dict set power [list $Z $A rise_power] [zu::char::grid_table $grid $slews $loads a_r energy $vdd]
    dict set power [list $Z $A fall_power] [zu::char::grid_table $grid $slews $loads a_f energy $vdd]
    dict set power [list $Z $EN rise_power $A] [zu::char::grid_table $grid $slews $loads e_r1 energy $vdd]
    dict set power [list $Z $EN fall_power $A] [zu::char::tristate::supply_table $grid $slews $loads e_f1]
    dict set power [list $Z $EN fall_power !$A] [zu::char::grid_table $grid $slews $loads e_r0 energy $vdd]
    dict set power [list $Z $EN rise_power !$A] [zu::char::tristate::supply_table $grid $slews $loads e_f0]
    # the data input's own power: its edges while the output floats
    foreach {dir tag} {rise a_rz fall a_fz} {
        set row {}
        for {set i 0} {$i < [llength $slews]} {incr i} {
            lappend row [zu::char::fmt [expr {[dict get [lindex $grid [expr {$i * $nl}]] $tag supply] * 1e12}]]
        }
        dict set power [list $A {} ${dir}_power] [dict create index_1 $ns values [list $row]]
    }
    foreach {role evs} [list $a {rise {a_r a_rz} fall {a_f a_fz}} $en {rise {e_r1 e_r0} fall {e_f0 e_f1}}] {
        set pin [dict get $P $role]
        # a pin of the other sense (the peer's TE_B) rises when the role falls
        set inv [lindex [dict get $c pins $role] 1]
        foreach dir {rise fall} other {fall rise} {
            dict set caps $pin [expr {$inv ? $other : $dir}] [zu::char::pin_cap $grid $nl [dict get $evs $dir]]
        }
        dict set caps $pin capacitance [zu::char::fmt [expr {([dict get $caps $pin rise] + [dict get $caps $pin fall]) / 2.0}]]
    }
    set states {}
    foreach {when w} [dict get $c leakage] {
        set mapped [join [lmap tok [split $when &] {
            set r [string trimleft $tok !]
            lassign [dict get $c pins $r] pin inv
            expr {([string match !* $tok] ^ $inv) ? "!$pin" : $pin}
        }] &]
        lappend states $mapped $w
    }
    lassign [zu::char::leakage_lib $states] leak leak_default
    set i [dict get $zu::spec::char report_point slew_index]
    set j [dict get $zu::spec::char report_point load_index]
    set recs [lindex $grid [expr {$i * $nl + $j}]]
    set energy [dict create slew_ns [expr {[lindex $slews $i] * 1e9}] load_pf [expr {[lindex $loads $j] * 1e12}]]
    foreach {name tag} {data_rise a_r data_fall a_f enable_rise e_r1 enable_fall e_r0 disable_high e_f1 disable_low e_f0} {
        dict set energy $name [zu::char::edge_energy [dict get $recs $tag]]
    }
    return [dict create area [dict get $c area] pins $P tables $tables lin $lin caps $caps power $power \
        out_capacitance [zu::char::fmt [expr {[dict get $c zcap] * 1e12}]] \
        leakage $leak leakage_default $leak_default \
        max_transition [zu::char::max_transition $tables] max_capacitance [lindex [zu::char::pf_list $loads] end] \
        input_max_transition [lindex $ns end] energy $energy]
}

# The supply's energy of an event that moves no output (a disable), pJ.
proc zu::char::tristate::supply_table {grid slews loads tag} {
    set nl [llength $loads]
    set vals {}
    for {set i 0} {$i < [llength $slews]} {incr i} {
        set row {}
        for {set j 0} {$j < $nl} {incr j} {
            lappend row [zu::char::fmt [expr {[dict get [lindex $grid [expr {$i * $nl + $j}]] $tag supply] * 1e12}]]
        }
        lappend vals $row
    }
    return [dict create index_1 [zu::char::ns_list $slews] index_2 [zu::char::pf_list $loads] values $vals]
}
