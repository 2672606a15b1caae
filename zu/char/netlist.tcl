# zu/char/netlist.tcl -- the cells of a characterization run: every zuloom
# leaf and its kit peer (its definition's `peer`), each extracted from its
# layout the same way (Magic, capacitance only) and given the stress
# parameters the extraction leaves out, in one canonical line order.

# Add the kit CDL's stress parameters (zu::tpl sa sb sd) to every transistor
# of an extracted netlist: Magic's extraction leaves them out (KIT-NOTES,
# "Magic, batch Tcl").
# Devices and capacitors are also put in one canonical order (sorted by what
# they connect, renumbered): Magic writes the coupling capacitors in an order
# that changes from run to run, and the order of a netlist's lines changes
# ngspice's sums in the last bits, enough to flip a bisection step and
# break the rebuild gate's reproducibility.  Returns {subckt name ports {..}}.
proc zu::char::prepare_netlist {src dst} {
    set f [open $src]; set text [read $f]; close $f
    set stress [format "sa=%s sb=%s sd=%s" $zu::tpl::sa $zu::tpl::sb $zu::tpl::sd]
    set head {}; set tail {}; set devs {}; set caps {}
    set sub {}
    set ports {}
    set ended 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.subckt\s+(\S+)\s*(.*)$} $line -> name rest]} {
            if {$sub ne ""} { error "$src: more than one .subckt" }
            set sub $name
            set ports [regexp -all -inline {\S+} $rest]
            lappend head $line
        } elseif {[regexp -nocase {^\.ends} $line]} {
            set ended 1
            lappend tail $line
        } elseif {$sub ne "" && !$ended && [regexp -nocase {^[xm]\S*\s+(.*\ysky130_fd_pr__(special_)?[np]fet_\S+.*)$} $line -> body]} {
            if {[regexp -nocase {\ysa\s*=} $line]} { error "$src: a device already states sa: $line" }
            lappend devs "$body $stress"
        } elseif {$sub ne "" && !$ended && [regexp -nocase {^c\S*\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> a b v]} {
            lappend caps [concat [lsort [list $a $b]] $v]
        } elseif {$sub ne "" && !$ended && [regexp {\S} $line] && ![string match {\**} $line]} {
            error "$src: a line the characterizer does not know: $line"
        } elseif {$ended} {
            lappend tail $line
        } else {
            lappend head $line
        }
    }
    if {$sub eq ""} { error "$src: no .subckt" }
    if {![llength $devs]} { error "$src: no transistors" }
    set out $head
    set k 0
    foreach d [lsort $devs] { lappend out "X$k $d"; incr k }
    set k 0
    foreach c [lsort $caps] { lappend out "C$k [join $c { }]"; incr k }
    lappend out {*}$tail
    set f [open $dst w]; puts -nonewline $f [join $out \n]; close $f
    return [dict create subckt $sub ports $ports devices [llength $devs]]
}

# Area from a LEF's SIZE of one macro, in um^2 (the LEF reader of sign-off).
proc zu::char::lef_area {lef macro} {
    set m [zu::lef_macros $lef]
    if {![dict exists $m $macro]} { error "$lef has no MACRO $macro" }
    lassign [dict get $m $macro size] w h
    if {$w eq ""} { error "$lef: no SIZE for $macro" }
    return [expr {$w * $h}]
}

# The group of a zuloom leaf in a run: the leaf and its kit peer, each
# extracted with capacitance into xdir (zu::char_job extract), prepared into
# the run's folder dir.  A group's members share one stimulus program (the
# leaf's kind and pins; the peer's pins mapped by the definition), and only
# they are simulated in its transients.  A leaf whose layout or definition is
# missing stops the run with an error naming it.  Returns a group dict
# {name kind ours roles duts ?extra?}.
proc zu::char::layout_group {dir xdir cell} {
    if {[catch {zu::cell::get $cell} err]} { error "characterization of $cell: $err" }
    set full [zu::full_name $cell]
    set bdir [file join $zu::root build cells $cell]
    set gds [file join $bdir $full.gds]
    if {![file exists $gds]} { error "characterization of $cell: no layout $gds: run `make leaf CELL=$cell` first" }
    set roles [zu::char::roles $cell]
    set ours [zu::char::dut $full [file join $xdir $full.c.spice] $dir \
        [zu::char::role_pins $roles {}] [zu::char::lef_area [file join $bdir $full.lef] $full] 0 \
        "extracted from [string range $gds [expr {[string length $zu::root] + 1}] end]"]
    set peer [zu::cell::peer $cell]
    set kit [zu::char::dut $peer [file join $xdir $peer.c.spice] $dir \
        [zu::char::role_pins $roles [dict get [zu::cell::get $cell] peer pins]] \
        [zu::char::lef_area [zu::kit hdlef] $peer] 1 "extracted from the kit GDS"]
    set g [dict create name $cell kind [zu::cell::kind $cell] ours $full roles $roles duts [list $ours $kit]]
    # a kind may add circuits of its own (zu::char::<kind>::extra)
    if {[info commands ::zu::char::[dict get $g kind]::extra] ne ""} {
        dict set g extra [zu::char::[dict get $g kind]::extra $g]
    }
    return $g
}

# The roles of a leaf's stimulus program: {role {pin <our pin> dir
# input|output}}.  A latch's and a flip-flop's are its definition's roles
# (D EN RB Q; D CLK RB Q); a combinational cell's are its own pins.
proc zu::char::roles {cell} {
    set out {}
    switch -- [zu::cell::kind $cell] {
        latch - flipflop {
            foreach {role pin} [zu::cell::roles $cell] {
                dict set out $role [dict create pin $pin dir [zu::cell::pin $cell $pin direction]]
            }
        }
        default {
            foreach pin [zu::cell::pins $cell] {
                dict set out $pin [dict create pin $pin dir [zu::cell::pin $cell $pin direction]]
            }
        }
    }
    return $out
}

# The role a pin of a zuloom cell plays in its group.
proc zu::char::role_of {cell pin} {
    dict for {role r} [zu::char::roles $cell] { if {[dict get $r pin] eq $pin} { return $role } }
    error "cell $cell has no pin $pin"
}

# role -> {pin inverted} of one cell: ours (peermap empty) or the peer's
# through the definition's pin map (a pin written !P is driven inverted).
proc zu::char::role_pins {roles peermap} {
    set out {}
    dict for {role r} $roles {
        set pin [dict get $r pin]
        set inv 0
        if {[llength $peermap]} {
            set pin [dict get $peermap $pin]
            if {[string match !* $pin]} { set pin [string range $pin 1 end]; set inv 1 }
        }
        dict set out $role [list $pin $inv]
    }
    return $out
}

# One cell of a run: full name, prepared netlist and how its pins map.
proc zu::char::dut {full netlist dir pins area kit source} {
    set prepared [file join $dir $full.char.spice]
    set info [zu::char::prepare_netlist $netlist $prepared]
    if {[dict get $info subckt] ne $full} { error "$netlist defines [dict get $info subckt], not $full" }
    dict for {role pi} $pins {
        set pin [lindex $pi 0]
        if {$pin ni [dict get $info ports]} { error "$full has no port $pin (ports: [dict get $info ports])" }
    }
    foreach p $zu::cell::power_pins {
        if {$p ni [dict get $info ports]} { error "$full has no port $p (ports: [dict get $info ports])" }
    }
    return [dict create cell $full netlist $prepared ports [dict get $info ports] \
        pins $pins area $area kit $kit devices [dict get $info devices] source $source]
}
