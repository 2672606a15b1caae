# zu/char/combinational.tcl -- characterizing a cell of kind `combinational`: every
# output a function of the inputs (its definition's Liberty function).  The
# arcs come from the function (zu::cell::comb_arcs): for each input, the
# side values of the other inputs under which the output follows it.  One
# sequence runs every arc both ways on the peer's delay grid (delay,
# transition, internal power, pin capacitance); leakage is taken in every
# input state.  No constraints: nothing to bisect.
namespace eval zu::char::combinational {}

# The arcs of a combinational cell, in the kit's form: one timing group a
# (output, input, sense), {pin related combinational sense {tables} binate}.
# An input under which an output is binate (both senses, as a mux's
# select) has two groups, one a sense, as the kit writes mux2_1's S; binate
# is 1 for them, and their tables are keyed with the sense as a fifth word.
# By input name, positive sense first (Tcl's lsort is stable).
proc zu::char::combinational::arcs {cell} {
    set out {}
    foreach o [zu::cell::outputs $cell] {
        set all [zu::cell::comb_arcs $cell $o]
        foreach a $all {
            lassign $a rel sense side
            set binate [expr {[llength [lsearch -all -index 0 $all $rel]] > 1}]
            lappend out [list $o $rel combinational $sense {cell_rise cell_fall rise_transition fall_transition} $binate]
        }
    }
    return [lsort -index 1 [lsort -index 3 -decreasing $out]]
}

# The table key of one arc (an entry of zu::char::combinational::arcs),
# with the pins mapped by P (role -> pin).
proc zu::char::combinational::key {arc P tname} {
    lassign $arc o rel type sense tables binate
    set k [list [dict get $P $o] [dict get $P $rel] $type $tname]
    if {$binate} { lappend k $sense }
    return $k
}

# The event sequence of one output: from every input at 0, for each arc,
# the side inputs set (events that may or may not move the output), then
# the related input toggled there and back.  Returns {sequence tags}: tags
# maps {related sense} -> {rise <tag where the output rises> fall <tag where
# it falls>}; event tags are lower case (ngspice measure names).
proc zu::char::combinational::sequence {cell out} {
    set ins [zu::cell::inputs $cell]
    set f [zu::cell::pin $cell $out function]
    set state {}
    foreach p $ins { dict set state $p 0 }
    set seq {}
    set tags {}
    set n 0
    set ev {{state p v f} {
        set before [dict merge $state [dict create OUT [zu::cell::eval_function $f $state]]]
        set after [dict replace $state $p $v]
        set o0 [zu::cell::eval_function $f $state]; set o1 [zu::cell::eval_function $f $after]
        return [list $before [expr {$o0 == $o1 ? "-" : $o1}] $after]
    }}
    foreach a [zu::cell::comb_arcs $cell $out] {
        lassign $a rel sense side
        dict for {p v} $side {
            if {[dict get $state $p] == $v} continue
            lassign [apply $ev $state $p $v $f] before o after
            lappend seq [string tolower "set_${p}_${v}_[incr n]"] [list $p $v] [zu::char::combinational::rename $before $out] $o
            set state $after
        }
        foreach step {1 2} {
            set v [expr {![dict get $state $rel]}]
            lassign [apply $ev $state $rel $v $f] before o after
            set tag [string tolower "${rel}_${out}_[string index $sense 0][expr {$o ? "r" : "f"}]"]
            lappend seq $tag [list $rel $v] [zu::char::combinational::rename $before $out] $o
            dict set tags [list $rel $sense] [expr {$o ? "rise" : "fall"}] $tag
            set state $after
        }
    }
    return [list $seq $tags]
}

# The before-state with the output under its role name.
proc zu::char::combinational::rename {before out} {
    set o [dict get $before OUT]
    return [dict replace [dict remove $before OUT] $out $o]
}

# Every input state, as a leakage walk: {set when ...} with when written in
# pin names (the kit's form: "A", "!A", "A&!B").
proc zu::char::combinational::leak_walk {cell} {
    set out {}
    foreach a [zu::cell::assignments [zu::cell::inputs $cell]] {
        set when [join [lmap {p v} $a {expr {$v ? $p : "!$p"}}] &]
        lappend out $a $when
    }
    return $out
}

proc zu::char::combinational::characterize {S group kitlib vdd} {
    set cell [zu::short_name [dict get $group ours]]
    set kit [lindex [dict get $group duts] 1]
    set out [lindex [zu::cell::outputs $cell] 0]
    if {[llength [zu::cell::outputs $cell]] != 1} { error "cell $cell: one output per combinational cell for now" }
    set first [lindex [zu::char::combinational::arcs $cell] 0]
    set grid [zu::char::grid $kitlib [dict get $kit cell] \
        [list [lindex [dict get $kit pins $out] 0] [lindex [dict get $kit pins [lindex $first 1]] 0] combinational cell_rise]]
    set slews [dict get $grid slews]
    set loads [dict get $grid loads]
    lassign [zu::char::combinational::sequence $cell $out] seq tags
    set cells {}
    foreach g [zu::char::grid_runs $S $group $seq $out $slews $loads $vdd] { lappend cells [dict create grid $g] }
    set init {}; foreach p [zu::cell::inputs $cell] { dict set init $p 0 }
    zu::char::scatter cells leakage [zu::char::leakage $S $group [zu::char::combinational::leak_walk $cell] $init $vdd [lindex $slews 0] [lindex $loads 0]]
    return [dict create group [dict create slews $slews loads $loads cslews {} cload {} degrade_pct {} \
        gridseq [list $seq $out] \
        sequence $seq tags $tags out $out] cells $cells]
}

# A cell's `lib` dict (zu::char::latch::derive says what it holds), with
# pins role -> pin (a combinational group's roles are the zuloom cell's pins).
proc zu::char::combinational::derive {c g vdd} {
    set slews [dict get $g slews]
    set loads [dict get $g loads]
    set nl [llength $loads]
    set ns [zu::char::ns_list $slews]
    set P {}; dict for {role pi} [dict get $c pins] { dict set P $role [lindex $pi 0] }
    set grid [dict get $c grid]
    set out [dict get $g out]
    set tables {}; set lin {}; set power {}; set caps {}; set energy {}
    set seq [dict get $g sequence]
    set cell [zu::short_name [lindex [dict get $g members] 0]]
    foreach arc [zu::char::combinational::arcs $cell] {
        lassign $arc o rel type sense
        if {$o ne $out} continue
        set t [dict get $g tags [list $rel $sense]]
        foreach {dir tname sname pname} {rise cell_rise rise_transition rise_power fall cell_fall fall_transition fall_power} {
            set tag [dict get $t $dir]
            set key [zu::char::combinational::key $arc $P $tname]
            dict set tables $key [zu::char::grid_table $grid $slews $loads $tag delay $vdd]
            dict set lin $key [zu::lin::fit_table [dict get $tables $key]]
            dict set tables [zu::char::combinational::key $arc $P $sname] [zu::char::grid_table $grid $slews $loads $tag slew $vdd]
            # one internal power a related input, as the kit writes it: a
            # binate input's from its first (positive) arc
            set pk [list [dict get $P $out] [dict get $P $rel] $pname]
            if {![dict exists $power $pk]} { dict set power $pk [zu::char::grid_table $grid $slews $loads $tag energy $vdd] }
        }
    }
    # pin capacitance: every event an input's own edge drives, by direction
    set i [dict get $zu::spec::char report_point slew_index]
    set j [dict get $zu::spec::char report_point load_index]
    foreach role [lmap {r pi} [dict get $c pins] {set r}] {
        if {$role eq $out} continue
        set pin [dict get $P $role]
        foreach dir {rise fall} v {1 0} {
            set evs {}
            foreach {tag edge before o} $seq { if {$edge eq [list $role $v]} { lappend evs $tag } }
            dict set caps $pin $dir [zu::char::pin_cap $grid $nl $evs]
        }
        dict set caps $pin capacitance [zu::char::fmt [expr {([dict get $caps $pin rise] + [dict get $caps $pin fall]) / 2.0}]]
    }
    # energy of each input's own edges at the report point (the report's
    # figures), keyed by the input's edge: a binate input's from its
    # positive arc (as its internal power), and a negative arc's input rise
    # is its output's fall
    set recs [lindex $grid [expr {$i * $nl + $j}]]
    foreach rs [lsort -index 1 -decreasing [dict keys [dict get $g tags]]] {
        lassign $rs rel sense
        if {[dict exists $energy $rel]} continue
        set t [dict get $g tags $rs]
        foreach dir {rise fall} odir [expr {$sense eq "negative_unate" ? {fall rise} : {rise fall}}] {
            dict set energy $rel $dir [zu::char::edge_energy [dict get $recs [dict get $t $odir]]]
        }
    }
    dict set energy slew_ns [expr {[lindex $slews $i] * 1e9}]
    dict set energy load_pf [expr {[lindex $loads $j] * 1e12}]
    lassign [zu::char::leakage_lib [dict get $c leakage]] leak leak_default
    # the kit writes leakage states in its own pins: ours are named by role
    # (= our pins) and mapped for the peer
    set mapped {}
    dict for {when v} $leak {
        set w [join [lmap tok [split $when &] {
            set r [string trimleft $tok !]
            lassign [dict get $c pins $r] pin inv
            expr {([string match !* $tok] ^ $inv) ? "!$pin" : $pin}
        }] &]
        dict set mapped $w $v
    }
    return [dict create area [dict get $c area] pins $P tables $tables lin $lin caps $caps power $power \
        leakage $mapped leakage_default $leak_default \
        max_transition [zu::char::max_transition $tables] max_capacitance [lindex [zu::char::pf_list $loads] end] \
        input_max_transition [lindex $ns end] energy $energy]
}
