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

# The configuration slice as zuloom builds it.  cell/pins: the latch (the
# configuration bit) and its pins by role, from its definition
# (zu::cell::roles: D data, EN enable, RB active-low clear, Q output); rows:
# how many latches the design holds (columns x rows a column).  cells: every
# zuloom cell the design instantiates (spec.tcl block cells), whose views it
# reads: lefs (views/zuloom.lef), gds, spice (reference schematics); libs:
# corner -> our Liberty files at that corner.
proc zu::block_design {} {
    set name [zu::block_spec design]
    set short [zu::block_spec cell]
    set full [zu::full_name $short]
    set libs [dict create]
    foreach c [dict keys $zu::spec::corners] {
        dict set libs $c [list [file join $zu::root views [zu::spec::corner $c lib]]]
    }
    set cells [zu::block_spec cells]
    foreach c $cells { zu::cell_dir $c }
    return [dict create name $name \
        src [file join $zu::root block $name] \
        work [file join $zu::root build block $name] \
        report [file join $zu::root reports block_$name.txt] \
        corner [zu::block_spec corner] \
        rows [expr {[zu::block_spec columns] * [zu::block_spec rows]}] \
        columns [zu::block_spec columns] rows_per_column [zu::block_spec rows] \
        gate [zu::full_name [zu::block_spec gate]] \
        cell $full pins [zu::cell::roles $short] \
        cells [lmap c $cells {zu::full_name $c}] \
        lefs [list [file join $zu::root views zuloom.lef]] \
        libs $libs \
        gds [lmap c $cells {file join $zu::root build cells $c [zu::full_name $c].gds}] \
        spice [lmap c $cells {file join $zu::root cells $c [zu::full_name $c].spice}]]
}

# Where the flow and the sign-off leave things.
proc zu::block_paths {d} {
    set w [dict get $d work]
    set n [dict get $d name]
    set res [file join $w results sky130hd $n [zu::block_variant $d]]
    return [dict create work $w \
        sdc [file join $w $n.sdc] flowmk [file join $w flow.mk] flowlog [file join $w flow.[zu::block_variant $d].log] \
        results $res logs [file join $w logs sky130hd $n [zu::block_variant $d]] \
        gds [file join $res 6_final.gds] odb [file join $res 6_final.odb] \
        netlist [file join $res 6_final.v] spef [file join $res 6_final.spef] \
        flowsdc [file join $res 6_final.sdc] \
        def [file join $res 6_final.def] \
        signoff [file join $w signoff] summary [file join $w signoff summary.txt]]
}

# The ORFS FLOW_VARIANT a design dict names (key variant), else base.  A
# design dict may also name its own src (the folder of its Verilog,
# config.mk and hooks) and work (the folder it is built in): the block flow
# then builds that design there, apart from the design's own build.
proc zu::block_variant {d} { return [expr {[dict exists $d variant] ? [dict get $d variant] : "base"}] }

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
    foreach {key how} {lefs "make views" gds "make leaf" spice "the reference schematic"} {
        foreach f [dict get $d $key] {
            if {![file exists $f]} { lappend miss "$f ($how)" }
        }
    }
    foreach f [dict get $d libs [dict get $d corner]] {
        if {![file exists $f]} { lappend miss "$f (make views)" }
    }
    if {[llength $miss]} { error "block [dict get $d name]: missing [join $miss {, }]" }
}
