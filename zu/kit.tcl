# zu/kit.tcl -- where the process kit lies, and the one check every entry
# point makes before it touches a tool.  A missing or unknown kit stops with an
# error that says "nokit" so that scripts and people can tell it from a design
# fault.
namespace eval zu {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

proc zu::kit_root {} {
    global env
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        error "nokit: PDK_ROOT is not set; point it at the folder that holds sky130A"
    }
    set kit [file join $env(PDK_ROOT) sky130A]
    foreach need {
        libs.tech/magic/sky130A.tech
        libs.tech/netgen/sky130A_setup.tcl
        libs.tech/combined/sky130.lib.spice
        libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds
    } {
        if {![file exists [file join $kit $need]]} {
            error "nokit: $env(PDK_ROOT) holds no sky130A kit (missing sky130A/$need)"
        }
    }
    return $kit
}

# Paths inside the kit, by what they are.
proc zu::kit {what} {
    set kit [zu::kit_root]
    switch -- $what {
        root      { return $kit }
        magicrc   { return $kit/libs.tech/magic/sky130A.magicrc }
        tech      { return $kit/libs.tech/magic/sky130A.tech }
        netgen    { return $kit/libs.tech/netgen/sky130A_setup.tcl }
        models    { return $kit/libs.tech/combined/sky130.lib.spice }
        ngmodels  { return $kit/libs.tech/ngspice/sky130.lib.spice }
        drcdeck   { return $kit/libs.tech/klayout/drc/sky130A_mr.drc }
        lyp       { return $kit/libs.tech/klayout/tech/sky130A.lyp }
        hd        { return $kit/libs.ref/sky130_fd_sc_hd }
        hdgds     { return $kit/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds }
        hdspice   { return $kit/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice }
        hdlef     { return $kit/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef }
        techlef   { return $kit/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef }
        rc        { return $kit/libs.tech/openlane }
        default   { error "zu::kit: no kit path called '$what'" }
    }
}

# Every tool the project runs, checked by name before a run starts.
proc zu::need_tool {args} {
    foreach t $args {
        if {[auto_execok $t] eq ""} {
            error "missing tool: '$t' is not on PATH (see README, set-up)"
        }
    }
}

# The short cell names zuloom knows: one folder under cells/ each.
proc zu::cells {} {
    set out {}
    foreach d [lsort [glob -nocomplain -type d [file join $zu::root cells *]]] {
        lappend out [file tail $d]
    }
    return $out
}

proc zu::cell_dir {cell} {
    if {$cell ni [zu::cells]} {
        error "unknown cell '$cell': zuloom has [join [zu::cells] {, }]"
    }
    return [file join $zu::root cells $cell]
}

proc zu::full_name {cell} { return zuloom__$cell }
proc zu::short_name {full} {
    if {![string match zuloom__* $full]} { error "'$full' is not a zuloom cell name" }
    return [string range $full 8 end]
}

# The name of a test process's own scratch folders: tests/all.tcl runs the
# test files side by side, each in a tclsh of its own with ZU_TEST_FILE set
# to the file's name; a folder that several files would write at once (a
# cell's extraction) is kept apart by it.
proc zu::test_scratch {} {
    global env
    if {[info exists env(ZU_TEST_FILE)] && [regexp {^[A-Za-z0-9_.-]+$} $env(ZU_TEST_FILE)]} { return $env(ZU_TEST_FILE) }
    return shared
}

proc zu::build_dir {args} {
    set d [file join $zu::root build {*}$args]
    file mkdir $d
    return $d
}
