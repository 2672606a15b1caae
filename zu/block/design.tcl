# zu/block/design.tcl -- the routed block as data.  A block is described by
# a dict (zu::block_design: the design, its latch and the latch's pins by
# role, our cell's views); every block proc takes it, so that a scratch
# copy of the design with other cells runs the same code.  Here too: where
# the flow and the sign-off leave things, and the kit files the block reads.
# Numbers (SDC, derates, RC decks, limits) come from spec.tcl only.

# ---------------------------------------------------------------- the design

proc zu::block_spec {key} {
    if {![dict exists $zu::spec::block $key]} { error "spec.tcl: block has no '$key'" }
    return [dict get $zu::spec::block $key]
}

# The configuration column as zuloom builds it.  cell/pins: the latch and
# its pins by role, from its definition (zu::cell::roles: D data, EN enable,
# RB active-low clear, Q output).  lefs, gds, spice: our cell's views; libs:
# corner -> our Liberty files at that corner.
proc zu::block_design {} {
    set name [zu::block_spec design]
    set short [zu::block_spec cell]
    set full [zu::full_name $short]
    set libs [dict create]
    foreach c [dict keys $zu::spec::corners] {
        dict set libs $c [list [file join $zu::root views [zu::spec::corner $c lib]]]
    }
    return [dict create name $name \
        src [file join $zu::root block $name] \
        work [file join $zu::root build block $name] \
        report [file join $zu::root reports block_$name.txt] \
        corner [zu::block_spec corner] rows [zu::block_spec rows] \
        cell $full pins [zu::cell::roles $short] \
        lefs [list [file join $zu::root views zuloom.lef]] \
        libs $libs \
        gds [list [file join $zu::root build cells $short $full.gds]] \
        spice [list [file join $zu::root cells $short $full.spice]]]
}

# Where the flow and the sign-off leave things.
proc zu::block_paths {d} {
    set w [dict get $d work]
    set n [dict get $d name]
    set res [file join $w results sky130hd $n base]
    return [dict create work $w \
        sdc [file join $w $n.sdc] flowmk [file join $w flow.mk] flowlog [file join $w flow.log] \
        results $res logs [file join $w logs sky130hd $n base] \
        gds [file join $res 6_final.gds] odb [file join $res 6_final.odb] \
        netlist [file join $res 6_final.v] spef [file join $res 6_final.spef] \
        flowsdc [file join $res 6_final.sdc] \
        signoff [file join $w signoff] summary [file join $w signoff summary.txt]]
}

proc zu::block_pin {d role} { return [dict get $d pins $role] }

# The OpenRCX deck of a corner, as spec.tcl names it, in the kit.
proc zu::block_rcx_rules {corner} {
    return [file join [zu::kit rc] [zu::spec::corner $corner rc]]
}

# The kit's Liberty of a corner, read from $PDK_ROOT.
proc zu::block_kit_lib {corner} {
    return [file join [zu::kit hd] lib [zu::spec::corner $corner kitlib]]
}

# The files the flow needs from the rest of zuloom: missing ones stop the
# run with the make target that writes them.
proc zu::block_check_views {d} {
    set miss {}
    foreach {key how} {lefs "make views" gds "make leaf" spice "the hand schematic"} {
        foreach f [dict get $d $key] {
            if {![file exists $f]} { lappend miss "$f ($how)" }
        }
    }
    foreach f [dict get $d libs [dict get $d corner]] {
        if {![file exists $f]} { lappend miss "$f (make views)" }
    }
    if {[llength $miss]} { error "block [dict get $d name]: missing [join $miss {, }]" }
}
