# zu/cell.tcl -- a cell's definition: what every stage knows of a cell, read
# from cells/<cell>/definition.tcl and nowhere else.  No file of zu/ names a
# cell or a cell's pin; each asks here.
#
# A definition is a Tcl dict written as data (read, never sourced):
#   summary   one line: what the cell is
#   kind      how it is characterized and written into Liberty:
#               combinational  outputs are functions of the inputs
#               latch          a level-sensitive latch with clear (the kit's
#                              `latch` group; roles below)
#               tristate       a driver whose output is a function of its
#                              inputs while enabled, high impedance else
#                              (the output's three_state expression)
#               clockgate      a latch-based clock gate (the kit's
#                              clock_gating_integrated_cell; roles CLK, GATE,
#                              GCLK)
#               flipflop       an edge-triggered flip-flop with clear (the
#                              kit's `ff` group, in its form for dfrtp_1;
#                              roles D, CLK, RB, Q)
#   pins      signal pins (power pins are the row template's: VGND VNB VPB
#             VPWR), each {direction input|output use signal|clock ?function
#             F?}; an output of a combinational cell has its Liberty function
#             (operators ! & | ^ and parentheses over input pin names)
#   roles     which pin plays each part: a latch's {D data_in EN enable RB
#             clear (active low) Q output}; a clock gate's {CLK clock GATE
#             enable GCLK gated clock}; a flip-flop's {D data CLK clock
#             (rising edge) RB clear (active low) Q output}
#   peer      the kit cell characterized beside this one in the same run:
#             {cell <kit cell> pins {ours kits ...}}; a pin whose sense
#             differs is written !<kit pin>
#   stores    {yes|no <why>}: whether the cell holds state.  The run-mode
#             retention gate applies to a cell that stores; <why> is what the
#             gate reports for one that does not
#   figures   the targets the cell is held to, by name: {max|min <target>
#             ?measure {...}?}; <target> is a number or `peer` (the kit peer's
#             value from the same run).  measure: {sites}, {delay <pin>
#             <related> <timing_type> <table>} at the report point, or {cap
#             <pin> ?rise|fall?} (the larger of rise and fall, or the one
#             named), {energy <name>} (an
#             energy of the report point, e.g. a clock gate's
#             cycle_closed).  A miss stands in
#             reports/unmet.txt.
#   benches   what the benches drive:
#             vectors <file in tests/cases>   function after extraction
#             function_swap {a b}   two nets whose swap the function bench
#                                   must catch (damage)
#             contact {pins}        the pins the only-contact damage tries
#             independent {role file ...}   independent benches in
#                                   tests/cases, by what each is for (the
#                                   gates of tests/cell_independent.test
#                                   read them by role)
namespace eval zu::cell {
    variable cache {}
    variable power_pins {VGND VNB VPB VPWR}
    variable kinds {combinational latch tristate clockgate flipflop}
    variable required {summary kind pins peer stores figures benches}
}

proc zu::cell::path {cell} { return [file join [zu::cell_dir $cell] definition.tcl] }

# The definition of a cell, checked; an incomplete one is an error that
# names the cell and what is missing.
proc zu::cell::get {cell} {
    variable cache
    if {[dict exists $cache $cell]} { return [dict get $cache $cell] }
    set path [zu::cell::path $cell]
    if {![file exists $path]} { error "cell $cell: no definition ([file join cells $cell definition.tcl])" }
    set f [open $path]; set text [read $f]; close $f
    # Comment lines are for people; the rest is one dict.
    set body [join [lmap l [split $text \n] {expr {[string match {#*} [string trim $l]] ? "" : $l}}] \n]
    if {[catch {dict size $body} err]} { error "cell $cell: definition.tcl is not a dict ($err)" }
    set d $body
    zu::cell::validate $cell $d
    dict set cache $cell $d
    return $d
}

proc zu::cell::validate {cell d} {
    variable required; variable kinds
    set bad {}
    foreach k $required { if {![dict exists $d $k]} { lappend bad "no '$k'" } }
    if {[llength $bad]} { error "cell $cell: definition incomplete: [join $bad {, }]" }
    if {[dict get $d kind] ni $kinds} { error "cell $cell: kind '[dict get $d kind]' is not one of [join $kinds {, }]" }
    set ins {}; set outs {}
    dict for {p spec} [dict get $d pins] {
        if {![dict exists $spec direction] || [dict get $spec direction] ni {input output}} { lappend bad "pin $p: direction input or output" }
        if {![dict exists $spec use] || [dict get $spec use] ni {signal clock}} { lappend bad "pin $p: use signal or clock" }
        if {[dict exists $spec direction] && [dict get $spec direction] eq "input"} { lappend ins $p } else { lappend outs $p }
    }
    if {![llength $ins] || ![llength $outs]} { lappend bad "a cell needs an input and an output pin" }
    if {[dict get $d kind] in {combinational tristate}} {
        foreach o $outs {
            if {![dict exists $d pins $o function]} { lappend bad "output $o: no function"; continue }
            if {[catch {zu::cell::eval_function [dict get $d pins $o function] [dict create {*}[concat {*}[lmap i $ins {list $i 0}]]]} err]} {
                lappend bad "output $o: function: $err"
            }
        }
    }
    if {[dict get $d kind] eq "tristate"} {
        foreach o $outs {
            if {![dict exists $d pins $o three_state]} { lappend bad "output $o: no three_state (the expression under which it is high impedance)" }
        }
    }
    set need [dict get {latch {D EN RB Q} clockgate {CLK GATE GCLK} flipflop {D CLK RB Q} combinational {} tristate {}} [dict get $d kind]]
    if {[llength $need]} {
        if {![dict exists $d roles]} { lappend bad "a [dict get $d kind] needs roles {$need}" } else {
            foreach r $need {
                if {![dict exists $d roles $r] || [dict get $d roles $r] ni [dict keys [dict get $d pins]]} { lappend bad "role $r names no pin" }
            }
        }
    }
    set peer [dict get $d peer]
    if {![dict exists $peer cell] || ![dict exists $peer pins]} { lappend bad "peer: {cell <kit cell> pins {...}}" } else {
        foreach p [dict keys [dict get $d pins]] {
            if {![dict exists $peer pins $p]} { lappend bad "peer: no kit pin for $p" }
        }
    }
    if {[lindex [dict get $d stores] 0] ni {yes no} || [llength [dict get $d stores]] != 2} { lappend bad "stores: {yes|no <why>}" }
    dict for {name f} [dict get $d figures] {
        if {[lindex $f 0] ni {max min} || [llength $f] < 2} { lappend bad "figure $name: {max|min <target> ?measure {...}?}"; continue }
        if {$name ne "sites" && ![dict exists [lrange $f 2 end] measure]} { lappend bad "figure $name: no measure" }
    }
    if {[llength $bad]} { error "cell $cell: definition: [join $bad {; }]" }
}

# Accessors.
proc zu::cell::kind {cell} { return [dict get [zu::cell::get $cell] kind] }
proc zu::cell::pins {cell} { return [dict keys [dict get [zu::cell::get $cell] pins]] }
proc zu::cell::pin {cell pin key {default __none__}} {
    set d [zu::cell::get $cell]
    if {![dict exists $d pins $pin]} { error "cell $cell has no pin $pin (pins: [zu::cell::pins $cell])" }
    if {[dict exists $d pins $pin $key]} { return [dict get $d pins $pin $key] }
    if {$default ne "__none__"} { return $default }
    error "cell $cell pin $pin: no '$key'"
}
proc zu::cell::inputs {cell} {
    set out {}
    foreach p [zu::cell::pins $cell] { if {[zu::cell::pin $cell $p direction] eq "input"} { lappend out $p } }
    return $out
}
proc zu::cell::outputs {cell} {
    set out {}
    foreach p [zu::cell::pins $cell] { if {[zu::cell::pin $cell $p direction] eq "output"} { lappend out $p } }
    return $out
}
proc zu::cell::role {cell role} { return [dict get [zu::cell::get $cell] roles $role] }
proc zu::cell::roles {cell} { return [dict get [zu::cell::get $cell] roles] }
proc zu::cell::peer {cell} { return [dict get [zu::cell::get $cell] peer cell] }
# The peer's pin for one of ours: {kitpin inverted}.
proc zu::cell::peer_pin {cell pin} {
    set k [dict get [zu::cell::get $cell] peer pins $pin]
    if {[string match !* $k]} { return [list [string range $k 1 end] 1] }
    return [list $k 0]
}
proc zu::cell::stores {cell} { return [expr {[lindex [dict get [zu::cell::get $cell] stores] 0] eq "yes"}] }
proc zu::cell::stores_why {cell} { return [lindex [dict get [zu::cell::get $cell] stores] 1] }
proc zu::cell::figures {cell} { return [dict get [zu::cell::get $cell] figures] }
proc zu::cell::bench {cell key {default __none__}} {
    set b [dict get [zu::cell::get $cell] benches]
    if {[dict exists $b $key]} { return [dict get $b $key] }
    if {$default ne "__none__"} { return $default }
    error "cell $cell: its definition names no '$key' bench"
}

# Pin class and use for the LEF: power pins from the template, the rest
# from the definition.
proc zu::cell::pin_kind {cell pin} {
    switch -- $pin {
        VGND - VNB { return {inout ground} }
        VPWR - VPB { return {inout power} }
    }
    return [list [zu::cell::pin $cell $pin direction] [zu::cell::pin $cell $pin use]]
}

# A Liberty function (! & | ^ ( ), pin names) at one input assignment
# (dict pin -> 0/1): 0 or 1.
proc zu::cell::eval_function {f values} {
    set toks [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|[!&|^()]|\S} $f]
    set e ""
    foreach t $toks {
        switch -- $t {
            & { append e " && " }
            | { append e " || " }
            ^ { append e " ^ " }
            ! - ( - ) { append e $t }
            default {
                if {![regexp {^[A-Za-z_]\w*$} $t]} { error "'$t' in '$f' is not an operator or a pin" }
                if {![dict exists $values $t]} { error "'$t' in '$f' is not an input" }
                append e [expr {[dict get $values $t] ? 1 : 0}]
            }
        }
    }
    return [expr "($e) ? 1 : 0"]
}

# Every assignment of the inputs, as dicts, in binary order (first input
# most significant).
proc zu::cell::assignments {ins} {
    set out {}
    set n [llength $ins]
    for {set k 0} {$k < (1 << $n)} {incr k} {
        set a {}
        set i 0
        foreach p $ins {
            dict set a $p [expr {($k >> ($n - 1 - $i)) & 1}]
            incr i
        }
        lappend out $a
    }
    return $out
}

# The arcs of a combinational output: for each input, the side assignments
# (the other inputs) under which the output follows it, grouped by sense.
# Returns {{related sense side} ...}: sense positive_unate or negative_unate,
# side a dict of the other inputs' values: the first such assignment from
# the top of binary order (side inputs high where they may be: the kit's
# mux2_1 matches its Liberty so, A0's fall within 1 % against 9 % with A1
# low), the one the characterizer and its benches use.
proc zu::cell::comb_arcs {cell out} {
    set ins [zu::cell::inputs $cell]
    set f [zu::cell::pin $cell $out function]
    set arcs {}
    foreach p $ins {
        set others [lsearch -all -inline -not -exact $ins $p]
        set seen {}
        foreach side [lreverse [zu::cell::assignments $others]] {
            set lo [zu::cell::eval_function $f [dict merge $side [dict create $p 0]]]
            set hi [zu::cell::eval_function $f [dict merge $side [dict create $p 1]]]
            if {$lo == $hi} continue
            set sense [expr {$hi ? "positive_unate" : "negative_unate"}]
            if {$sense in $seen} continue
            lappend seen $sense
            lappend arcs [list $p $sense $side]
        }
    }
    return $arcs
}
