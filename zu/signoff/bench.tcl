# zu/signoff/bench.tcl -- transistor-level benches of a cell from its extracted
# netlist: reading the netlist (ports, devices, the nets that parasitic
# resistors split into pieces), finding the storage nets by topology, and
# running ngspice (one thread, the kit's combined library at a spec.tcl
# corner).  Used by the function and run-mode gates.

namespace eval zu::bench {}

# A SPICE netlist's subcircuit: dict with ports, devices (list of
# {name nodes model}; MOS nodes d g s b), resistors (list of {a b}).
proc zu::bench::read_netlist {path cell} {
    if {![file exists $path]} { error "no netlist $path" }
    set f [open $path]; set text [read $f]; close $f
    # Join continuation lines first.
    regsub -all {\n\+} $text { } text
    set inside 0
    set ports {}
    set devices {}
    set resistors {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        set words [regexp -all -inline {\S+} $line]
        set head [string tolower [lindex $words 0]]
        if {$head eq ".subckt"} {
            if {[lindex $words 1] eq $cell} {
                set inside 1
                foreach w [lrange $words 2 end] { if {[string first = $w] < 0} { lappend ports $w } }
            }
            continue
        }
        if {!$inside} continue
        if {$head eq ".ends"} { set inside 0; break }
        switch -glob -- $head {
            x* - m* {
                set nodes {}
                foreach w [lrange $words 1 end] { if {[string first = $w] >= 0} break; lappend nodes $w }
                # The last word before the parameters is the model or subcircuit.
                lappend devices [list [lindex $words 0] [lrange $nodes 0 end-1] [lindex $nodes end]]
            }
            r* { lappend resistors [lrange $words 1 2] }
        }
    }
    if {![llength $ports]} { error "$path holds no subcircuit $cell" }
    return [dict create path $path cell $cell ports $ports devices $devices resistors $resistors]
}

# Nets as the circuit sees them: the pieces extresist splits a net into
# ("A.n1", "A.t0", ...) joined again through the parasitic resistors.  Returns
# a dict piece -> net name (the piece without a suffix, if any, else the
# shortest piece of the group).
proc zu::bench::net_of {netlist} {
    set parent {}
    set find {{parent x} {
        while {[dict get $parent $x] ne $x} { set x [dict get $parent $x] }
        return $x
    }}
    foreach d [dict get $netlist devices] { foreach n [lindex $d 1] { dict set parent $n $n } }
    foreach p [dict get $netlist ports] { dict set parent $p $p }
    foreach r [dict get $netlist resistors] { foreach n $r { dict set parent $n $n } }
    foreach r [dict get $netlist resistors] {
        lassign $r a b
        set ra [apply $find $parent $a]; set rb [apply $find $parent $b]
        if {$ra ne $rb} { dict set parent $ra $rb }
    }
    set groups {}
    foreach n [dict keys $parent] { dict lappend groups [apply $find $parent $n] $n }
    set out {}
    foreach {root members} $groups {
        set name {}
        foreach m $members { if {$m in [dict get $netlist ports]} { set name $m } }
        if {$name eq ""} {
            set name [lindex [lsort -command {apply {{a b} {expr {[string length $a] - [string length $b]}}}} $members] 0]
            regsub {\.[a-z]+[0-9]+$} $name {} name
        }
        foreach m $members { dict set out $m $name }
    }
    return $out
}

# The storage nets of a latch, found by topology so that they need no
# labels in the layout (P: the latch's roles, zu::cell::roles):
#   Q  : the output port (role Q);
#   XB : the gate of the output inverter, i.e. of a device between Q and a rail;
#   A  : the other input, beside the clear (role RB), of the NAND that drives XB.
# Returns a dict A|XB|Q -> list of the pieces of that net.
proc zu::bench::storage_nets {netlist P} {
    set net [zu::bench::net_of $netlist]
    set q [dict get $P Q]; set rb [dict get $P RB]
    set rails {VPWR VGND}
    set gates_on {{net devices pred} {
        set out {}
        foreach d $devices {
            lassign [lindex $d 1] dn gn sn
            set dn [dict get $net $dn]; set gn [dict get $net $gn]; set sn [dict get $net $sn]
            if {[apply $pred $dn $sn]} { lappend out $gn }
        }
        return [lsort -unique $out]
    }}
    set xb [apply $gates_on $net [dict get $netlist devices] [list {a b} \
        "expr {(\$a eq {$q} && \$b in {$rails}) || (\$b eq {$q} && \$a in {$rails})}"]]
    if {[llength $xb] != 1} { error "[dict get $netlist cell]: no single output-inverter gate net (found [list $xb])" }
    set xb [lindex $xb 0]
    set a [apply $gates_on $net [dict get $netlist devices] [list {a b} \
        "expr {\$a eq {$xb} || \$b eq {$xb}}"]]
    set a [lsearch -all -inline -not -exact $a $rb]
    if {[llength $a] != 1} { error "[dict get $netlist cell]: no single storage net beside $rb at the NAND driving $xb (found [list $a])" }
    set a [lindex $a 0]
    set out [dict create A {} XB {} Q {}]
    dict for {piece name} $net {
        foreach {key want} [list A $a XB $xb Q $q] {
            if {$name eq $want} { dict lappend out $key $piece }
        }
    }
    return $out
}


proc zu::bench::bench_value {key} {
    if {![dict exists $zu::spec::bench $key]} { error "spec.tcl bench has no '$key'" }
    return [dict get $zu::spec::bench $key]
}

# Run one ngspice deck (text) in batch in folder dir, one thread.  Returns a
# dict of the .meas results (name in lower case -> value); raises an error
# naming the deck when ngspice fails or a wanted measurement is missing.
proc zu::bench::ngspice {dir name deck want} {
    file mkdir $dir
    set f [open [file join $dir $name.sp] w]; puts $f $deck; close $f
    set out [zu::spice::batch $dir $name.sp]
    set sp [file join $dir $name.sp]
    set res [zu::spice::measures $out]
    set missing {}
    foreach k $want { if {![dict exists $res [string tolower $k]]} { lappend missing $k } }
    if {[llength $missing]} {
        error "ngspice $sp: no result for [join [lrange $missing 0 5] {, }][expr {[llength $missing] > 6 ? " ..." : ""}]\n[zu::tail $out 25]"
    }
    return $res
}

# The instance line of a cell under test: every port tied to the top-level
# node of the same name (lower case), except those remapped by map
# (port -> node); the damage benches miswire a copy that way, and benches
# with several instances give each its own nodes.
proc zu::bench::instance {netlist {map {}} {name X1}} {
    set nodes {}
    foreach p [dict get $netlist ports] {
        lappend nodes [expr {[dict exists $map $p] ? [dict get $map $p] : [string tolower $p]}]
    }
    return "$name [join $nodes] [dict get $netlist cell]"
}

# The ngspice name of a piece of net inside instance inst: a port piece is
# the top-level node it is tied to, any other piece inst.<piece>.
proc zu::bench::probe {netlist piece inst {map {}}} {
    if {$piece in [dict get $netlist ports]} {
        return [expr {[dict exists $map $piece] ? [dict get $map $piece] : [string tolower $piece]}]
    }
    return [string tolower $inst].$piece
}

# The extracted netlist of one of our cells (mode lvs, c or rc, see
# zu::extract_cell), made from its GDS under build/cells once per process
# into build/tests/extract/<test file>/<cell>/: test files that run side by
# side (tests/all.tcl) each extract into a folder of their own.
namespace eval zu::bench { variable extracted {} }
proc zu::bench::extracted {cell mode} {
    variable extracted
    set full [zu::full_name $cell]
    zu::cell_dir $cell
    set gds [file join $zu::root build cells $cell $full.gds]
    if {![file exists $gds]} { error "no layout $gds: run 'make leaf CELL=$cell' first" }
    set dir [zu::build_dir tests extract [zu::test_scratch] $cell]
    set net [file join $dir $full.$mode.spice]
    if {![dict exists $extracted $cell $mode] || ![file exists $net]} {
        file delete -force $net
        zu::run_magic $dir [list zu::extract_cell $gds $full $dir $mode]
        if {![file exists $net]} { error "extraction of $gds ($mode) wrote no $net" }
        dict set extracted $cell $mode 1
    }
    return $net
}

# The first lines of every damaged copy below: what it is, and that it is a
# deliberate test bug (SPICE comments: ngspice and netgen skip them).
proc zu::bench::damage_header {src what} {
    return "* A deliberate test bug: a damaged copy of [file tail $src] for the tests, never part of\n* the product: $what."
}

# A damaged copy of a netlist, for the tests: two nets exchanged inside the
# subcircuit (every piece of each: "D", "D.t0", ...), the ports' names left
# as they are: the cell as if its layout had the two wired the other way
# round.
proc zu::bench::swap_nets_copy {src dst cell a b} {
    set f [open $src]; set text [read $f]; close $f
    regsub -all {\n\+} $text { } text
    set out {}
    set inside 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set head [string tolower [lindex $words 0]]
        if {$head eq ".subckt" && [lindex $words 1] eq $cell} { set inside 1; lappend out $line; continue }
        if {$head eq ".ends"} { set inside 0 }
        if {$inside && [regexp {^[xmrcXMRC]} $head]} {
            set new {}
            foreach w $words {
                if {[regexp "^${a}(\\.\[a-z\]+\[0-9\]+)?\$" $w -> suf]} { set w $b$suf } \
                elseif {[regexp "^${b}(\\.\[a-z\]+\[0-9\]+)?\$" $w -> suf]} { set w $a$suf }
                lappend new $w
            }
            set line [join $new]
        }
        lappend out $line
    }
    file mkdir [file dirname $dst]
    set f [open $dst w]; puts $f [zu::bench::damage_header $src "$a and $b exchanged"]; puts $f [join $out \n]; close $f
    return $dst
}

# A damaged copy of a netlist, for the tests: one net tied to another
# inside the subcircuit (every piece of net a renamed b; the ports' names
# left as they are): e.g. a clock gate's enable tied to VPWR, a gate that
# no longer gates.
proc zu::bench::tie_net_copy {src dst cell a b} {
    set f [open $src]; set text [read $f]; close $f
    regsub -all {\n\+} $text { } text
    set out {}
    set inside 0
    set n 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set head [string tolower [lindex $words 0]]
        if {$head eq ".subckt" && [lindex $words 1] eq $cell} { set inside 1; lappend out $line; continue }
        if {$head eq ".ends"} { set inside 0 }
        if {$inside && [regexp {^[xmrcXMRC]} $head]} {
            set new {}
            foreach w $words {
                if {[regexp "^${a}(\\.\[a-z\]+\[0-9\]+)?\$" $w]} { set w $b; incr n }
                lappend new $w
            }
            set line [join $new]
        }
        lappend out $line
    }
    if {!$n} { error "no net $a inside $cell in $src" }
    file mkdir [file dirname $dst]
    set f [open $dst w]; puts $f [zu::bench::damage_header $src "$a tied to $b"]; puts $f [join $out \n]; close $f
    return $dst
}

# A damaged copy of a netlist, for the tests, whose inverter on input pin
# `in` (the devices gated by it with one end on a rail: a mux's select
# inverter) has its output cut off: those devices' other end goes to a net
# of its own, and whatever the inverter drove floats.  Returns {copy net}:
# the net that was cut.
proc zu::bench::cut_inverter_copy {src dst cell in} {
    set netlist [zu::bench::read_netlist $src $cell]
    set net [zu::bench::net_of $netlist]
    set rails {VPWR VGND}
    # the inverter: a device from each rail gated by `in` onto one net (a
    # stacked device on one rail alone is not it)
    set ends {}
    foreach d [dict get $netlist devices] {
        lassign [lindex $d 1] dn gn sn
        if {[dict get $net $gn] ne $in} continue
        set dd [dict get $net $dn]; set ss [dict get $net $sn]
        if {$ss in $rails && $dd ni $rails} { dict lappend ends $dd [list [lindex $d 0] 0 $ss] }
        if {$dd in $rails && $ss ni $rails} { dict lappend ends $ss [list [lindex $d 0] 2 $dd] }
    }
    set outnet {}; set cut {}
    dict for {n devs} $ends {
        if {[lsort -unique [lmap x $devs {lindex $x 2}]] ne {VGND VPWR}} continue
        lappend outnet $n
        foreach x $devs { dict set cut [lindex $x 0] [lindex $x 1] }
    }
    if {[llength $outnet] != 1} { error "$cell: no single inverter on $in (outputs: $outnet)" }
    set f [open $src]; set text [read $f]; close $f
    regsub -all {\n\+} $text { } text
    set out {}
    set piece [lindex [lsort [lmap {p n} $net {expr {$n eq [lindex $outnet 0] ? $p : [continue]}}]] 0]
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[dict exists $cut [lindex $words 0]]} {
            # nodes follow the name: d g s b; replace the output end
            set k [expr {1 + [dict get $cut [lindex $words 0]]}]
            set line [join [lreplace $words $k $k zu_cut_[lindex $outnet 0]]]
        }
        # the cut net, left to the gates it drove, floats: a leak of 1e12
        # ohm to ground gives ngspice its operating point (and the net the
        # value a floating node drifts to)
        if {[string tolower [lindex $words 0]] eq ".ends"} { lappend out "Rzu_float $piece VGND 1e12" }
        lappend out $line
    }
    file mkdir [file dirname $dst]
    set f [open $dst w]; puts $f [zu::bench::damage_header $src "the inverter on $in cut off its output [lindex $outnet 0]"]; puts $f [join $out \n]; close $f
    return [list $dst [lindex $outnet 0]]
}

# A damaged copy of a clock gate's netlist, for the tests, with its latch's
# feedback cut: the net that drives the output inverter (the NAND of the
# clock and the latch) feeds back into the latch through the devices it
# gates away from the output; their gates are tied to VGND instead.  Returns
# {copy devices}.
proc zu::bench::cut_feedback_copy {src dst cell out} {
    set netlist [zu::bench::read_netlist $src $cell]
    set net [zu::bench::net_of $netlist]
    set y {}
    foreach d [dict get $netlist devices] {
        lassign [lindex $d 1] dn gn sn
        if {$out in [list [dict get $net $dn] [dict get $net $sn]]} { lappend y [dict get $net $gn] }
    }
    set y [lsort -unique $y]
    if {[llength $y] != 1} { error "$cell: no single net drives $out (found $y)" }
    set y [lindex $y 0]
    set fb {}
    foreach d [dict get $netlist devices] {
        lassign [lindex $d 1] dn gn sn
        if {[dict get $net $gn] ne $y} continue
        if {$out in [list [dict get $net $dn] [dict get $net $sn]]} continue
        lappend fb [lindex $d 0]
    }
    if {![llength $fb]} { error "$cell: $y feeds nothing back" }
    set gates {}
    foreach d $fb { dict set gates $d VGND }
    zu::bench::regate_copy $src $dst $gates "the feedback from $y cut (devices $fb gated low)"
    return [list $dst $fb]
}

# Write a copy of netlist src to dst, for the tests, with the gate of each
# device named in gates (device -> net) on that net instead, under
# zu::bench::damage_header's lines saying what.
proc zu::bench::regate_copy {src dst gates what} {
    set f [open $src]; set text [read $f]; close $f
    regsub -all {\n\+} $text { } text
    set lines {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[dict exists $gates [lindex $words 0]]} { set line [join [lreplace $words 2 2 [dict get $gates [lindex $words 0]]]] }
        lappend lines $line
    }
    file mkdir [file dirname $dst]
    set f [open $dst w]; puts $f [zu::bench::damage_header $src $what]; puts $f [join $lines \n]; close $f
    return $dst
}

# A damaged copy of a netlist, for the tests, without the devices whose
# channel joins storage net a to storage net b (roles of
# zu::bench::storage_nets: A, XB, Q): e.g. A and Q, the latch's feedback
# transmission gate, which leaves the stored value on a floating node.
proc zu::bench::drop_channel_copy {src dst cell a b P} {
    set netlist [zu::bench::read_netlist $src $cell]
    set net [zu::bench::net_of $netlist]
    set store [zu::bench::storage_nets $netlist $P]
    set a [dict get $net [lindex [dict get $store $a] 0]]
    set b [dict get $net [lindex [dict get $store $b] 0]]
    set drop {}
    foreach d [dict get $netlist devices] {
        lassign [lindex $d 1] dn gn sn
        set pair [lsort [list [dict get $net $dn] [dict get $net $sn]]]
        if {$pair eq [lsort [list $a $b]]} { lappend drop [lindex $d 0] }
    }
    if {![llength $drop]} { error "no device of $cell joins $a and $b" }
    set f [open $src]; set text [read $f]; close $f
    regsub -all {\n\+} $text { } text
    set out {}
    foreach line [split $text \n] {
        if {[lindex [regexp -all -inline {\S+} $line] 0] in $drop} continue
        lappend out $line
    }
    file mkdir [file dirname $dst]
    set f [open $dst w]; puts $f [zu::bench::damage_header $src "devices $drop removed (the channel from $a to $b)"]; puts $f [join $out \n]; close $f
    return [list $dst $drop]
}

# A device's channel type from its model name (the kit's sky130_fd_pr__nfet_*
# and __pfet_*): n or p.
proc zu::bench::channel_type {device} {
    set m [lindex $device 2]
    if {[regexp {nfet} $m]} { return n }
    if {[regexp {pfet} $m]} { return p }
    error "device [lindex $device 0]: model '$m' is neither an nfet nor a pfet"
}

# The storage nets of a master-slave flip-flop, found by topology so that
# they need no labels in the layout (P: its roles, zu::cell::roles):
#   Q  : the output port (role Q);
#   S  : the slave node, the gate of the output inverter (a device between Q
#        and a rail);
#   MB : the master's output, joined to S by a transmission gate (an nfet
#        and a pfet whose channels both join S to it; the slave's own
#        feedback reaches S through one type at a time, from inside a stack);
#   M  : the master node, the other input, beside the clear (role RB), of
#        the gate that drives MB (a device between MB and a rail).
# Returns a dict M|MB|S|Q -> list of the pieces of that net, and names ->
# {M <net> MB <net> S <net> Q <net>}.
proc zu::bench::flipflop_nets {netlist P} {
    set net [zu::bench::net_of $netlist]
    set cell [dict get $netlist cell]
    set q [dict get $P Q]; set rb [dict get $P RB]
    set rails {VPWR VGND}
    set devs [dict get $netlist devices]
    # gate nets of devices whose channel joins net x to a rail
    set gates_to_rail {{net devs x rails} {
        set out {}
        foreach d $devs {
            lassign [lindex $d 1] dn gn sn
            set dn [dict get $net $dn]; set sn [dict get $net $sn]
            if {($dn eq $x && $sn in $rails) || ($sn eq $x && $dn in $rails)} { lappend out [dict get $net $gn] }
        }
        return [lsort -unique $out]
    }}
    set s [apply $gates_to_rail $net $devs $q $rails]
    if {[llength $s] != 1} { error "$cell: no single output-inverter gate net (found [list $s])" }
    set s [lindex $s 0]
    # nets joined to S by a channel, by channel type
    set joined {}
    foreach d $devs {
        lassign [lindex $d 1] dn gn sn
        set dn [dict get $net $dn]; set sn [dict get $net $sn]
        set other [expr {$dn eq $s ? $sn : ($sn eq $s ? $dn : "")}]
        if {$other eq "" || $other eq $s || $other in $rails} continue
        dict lappend joined $other [zu::bench::channel_type $d]
    }
    set mb {}
    dict for {x types} $joined {
        if {"n" in $types && "p" in $types} { lappend mb $x }
    }
    if {[llength $mb] != 1} { error "$cell: no single net joined to the slave node $s by a transmission gate (found [list $mb])" }
    set mb [lindex $mb 0]
    set m [apply $gates_to_rail $net $devs $mb $rails]
    set m [lsearch -all -inline -not -exact $m $rb]
    if {[llength $m] != 1} { error "$cell: no single master node beside $rb at the gate driving $mb (found [list $m])" }
    set m [lindex $m 0]
    set names [dict create M $m MB $mb S $s Q $q]
    set out [dict create M {} MB {} S {} Q {}]
    dict for {piece name} $net {
        dict for {key want} $names {
            if {$name eq $want} { dict lappend out $key $piece }
        }
    }
    dict set out names $names
    return $out
}

# A damaged copy of a netlist, for the tests, with a feedback loop cut: every
# device gated by net `from` (a storage role of zu::bench::flipflop_nets: MB,
# the master's feedback inverter; Q, the slave's feedback gate) whose channel
# touches neither the slave node nor Q (the forward path) has its gate tied
# to the rail that keeps it off (an nfet's to VGND, a pfet's to VPWR): the
# loop no longer drives the node it fed back to, which is left on its own
# charge.  Returns {copy devices}.
proc zu::bench::feedback_off_copy {src dst cell from P} {
    set netlist [zu::bench::read_netlist $src $cell]
    set net [zu::bench::net_of $netlist]
    set names [dict get [zu::bench::flipflop_nets $netlist $P] names]
    set g [dict get $names $from]
    set forward [list [dict get $names S] [dict get $names Q]]
    set off {}
    foreach d [dict get $netlist devices] {
        lassign [lindex $d 1] dn gn sn
        if {[dict get $net $gn] ne $g} continue
        if {[dict get $net $dn] in $forward || [dict get $net $sn] in $forward} continue
        dict set off [lindex $d 0] [expr {[zu::bench::channel_type $d] eq "n" ? "VGND" : "VPWR"}]
    }
    if {![dict size $off]} { error "$cell: $g ($from) gates no feedback device" }
    zu::bench::regate_copy $src $dst $off "feedback from $from cut (devices [dict keys $off] held off)"
    return [list $dst [dict keys $off]]
}
