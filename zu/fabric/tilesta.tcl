# zu/fabric/tilesta.tcl -- the OpenSTA view of a configured tile:
#   zu::tile_sta t cfg ?o?   (o: dir, tag, libs, sdc, cfgsdc, corner, spef)
# writes the tile's Verilog (zu::tile_verilog), its SDC (from spec.tcl
# only) and the configuration's SDC into build/tests/tile_sta/<name>/ (or
# o's dir), runs `sta -no_init -no_splash -exit` on them with the kit's
# Liberty and ours at the tile's corner (spec.tcl tile corner, or o's
# corner), with the wires' parasitics of o's SPEF when given (the routed
# tile's: zu/fabric/tilewires.tcl), and returns
# the log; zu::tile_sta_parse reads it as numbers and zu::tile_sta_faults
# is the verdict: a list of faults, empty when met (tests/tile_sta.test).
#
# Why the tile is timed configured.  An FPGA is timed after configuration,
# as OpenFPGA does (its SDC disables unused routing): unconfigured, a tile
# of configuration bits, a LUT tree of pass-gate muxes and tri-state
# switch-box drivers is a graph of combinational loops (track -> switch box
# -> track -> ...) in which every mux input reaches every output.  The
# configuration (the dict zu/fabric/bitstream.tcl reads) becomes, through
# zu::bitstream_bits, the configuration's SDC (zu::tile_sta_cfg_text):
#   - set_case_analysis 0|1 on every configuration latch's output (the
#     latch of bit b is bit_<b>, zu::tile_check; its output pin by role Q):
#     the bits are constants, OpenSTA propagates them through the muxes, and
#     only the selected inputs stay timed;
#   - set_disable_timing on every tri-state driver whose enable is a bit
#     that is 0.  OpenSTA 3.1.0 cuts a tri-state cell's data-to-output arc
#     by itself when its enable is a constant 0 (report_disabled_edges
#     lists it "constant"; tests/tile_sta.test runs it on the tri-state
#     cells); the explicit disable states the intent.
# Neither reaches OpenSTA's levelization: it finds loops in the graph
# without reading set_disable_timing or constants (report_disabled_edges
# then lists the switch box's A -> Z arcs "constraint, constant" while
# check_setup counts 70 combinational loops through them in the 4/4 tile)
# and cuts one edge of each loop, which can be an edge of a real path: the
# LUT's path to the track was then "No paths found".  So the script also
# cuts every disabled driver's output from its track (disconnect_pin) and
# puts the pin's Liberty capacitance back on the track as net load
# (set_load on the net): the tracks keep their load, and no loop is left
# for levelization to cut.
# Ports and clocks.  Two clocks of spec.tcl's period: the user clock (sdc
# clock_name on sdc clock_port) and the configuration clock (tile
# cfg_clock, on the port of that name).  Each other port's clock is read
# from the netlist, not from its name (zu::tile_sta_domains): an input
# belongs to the clock of the storage cells its combinational cone reaches
# (a flip-flop's data or clear: the user clock; a configuration latch's
# data or clear, a clock gate's enable: the configuration clock, which
# reaches the latches through the clock gates); an output to the clock of
# the inputs and flip-flops behind it (the configuration latches behind it
# are constants once configured).  Inputs get the spec's input delay
# against their clock, outputs its output delay; an inout track both.
# The clocks are not declared asynchronous (set_clock_groups): in the
# configured tile no path runs between them (every configuration bit is a
# constant, and no user signal reaches a latch), so the declaration would
# change nothing in a sound tile, and in a faulty one (a track wired into a
# bit's data, a bit not held constant) it would hide the crossing instead of
# timing it.  The verdict asks OpenSTA for paths between the clocks and
# wants none.
# What must hold (zu::tile_sta_faults):
#  (1) a LUT configuration (ff 0): the worst path from the tracks the LUT
#      inputs read to the track the CLB output drives has finite setup and
#      hold slack at or over the floor (spec block slack_min_ns), and runs
#      through the LUT (the driver of the net the register samples), the
#      bypass (the driver of the net the output driver reads) and the
#      enabled output driver;
#  (2) a register configuration (ff 1): setup and hold at the register's
#      data, recovery and removal at its clear, and the path from its clock
#      through Q, the bypass and the driver to the track, each finite and at
#      or over the floor;
#  (3) every data and clear pin of every storage cell (latch, flip-flop,
#      clock gate: the cells' kinds and roles) constrained both ways, each
#      latch's closing-edge margin (max time borrow less actual borrow, as
#      the routed block reads it) at or over the floor; every clock pin
#      (roles EN, CLK) reached by a clock;
#  (4) check_setup -verbose silent but for one thing the configuration
#      explains: an output every driver of which the configuration turned
#      off (an undriven track: no arrival, so OpenSTA calls it an
#      unconstrained endpoint whatever its SDC) is named, counted in the
#      report, and must have no path to it; no other unconstrained
#      endpoint; no slew/capacitance/fanout/pulse-width violator; no path
#      between the two clocks; worst setup and hold at or over the floor;
#  (5) every other pin of every zuloom instance in one class: constrained
#      (finite slack both ways), clocked, held constant by the
#      configuration (sta::pin_sim_logic_value 0 or 1), on a driver the
#      configuration disabled, or with no path in this configuration: every
#      path OpenSTA finds through it (report_checks -through -unconstrained)
#      ends at a dead end, an input of a mux or driver whose every arc the
#      configuration cut (OpenSTA ends a path there).  The counts of the
#      classes and the last class's pins are reported (zu::tile_sta_summary).

# ---------------------------------------------------------------- the tile's structure

# Instances by name: inst -> {cell conns}.
proc zu::tile_sta_insts {t} {
    set out [dict create]
    foreach i [dict get $t insts] { lassign $i inst cell conns; dict set out $inst [list $cell $conns] }
    return $out
}

# A cell's clock pins: the pins of roles EN and CLK (a latch's enable, a
# flip-flop's or a clock gate's clock).
proc zu::tile_sta_clock_pins {cell} {
    set roles [expr {[catch {zu::cell::roles $cell} r] ? {} : $r}]
    set out {}
    foreach role {EN CLK} { if {[dict exists $roles $role]} { lappend out [dict get $roles $role] } }
    return $out
}

proc zu::tile_sta_is_storage {cell} { return [expr {[zu::cell::kind $cell] in {latch flipflop clockgate}}] }

# The port bits of a tile by direction: inputs (input and inout), outputs
# (output and inout), all in port order.
proc zu::tile_sta_ports {t} {
    set out [dict create inputs {} outputs {} all {}]
    foreach p [dict get $t ports] {
        set dir [lindex $p 1]
        foreach b [zu::tile_port_bits $p] {
            dict lappend out all $b
            if {$dir in {input inout}} { dict lappend out inputs $b }
            if {$dir in {output inout}} { dict lappend out outputs $b }
        }
    }
    return $out
}

# The two clocks: {user {name n port p} cfg {name n port p}}.
proc zu::tile_sta_clocks {t} {
    set s $zu::spec::sdc
    set cfg [zu::tile_sta_spec cfg_clock]
    set out [dict create user [dict create name [dict get $s clock_name] port [dict get $s clock_port]] \
        cfg [dict create name $cfg port $cfg]]
    set all [dict get [zu::tile_sta_ports $t] all]
    dict for {k c} $out {
        if {[dict get $c port] ni $all} { error "tile [dict get $t name]: no clock port [dict get $c port] ($k clock, spec.tcl)" }
    }
    return $out
}

# A key of spec.tcl's tile dict that is not a tile kind's (corner, cfg_clock).
proc zu::tile_sta_spec {key} {
    if {![dict exists $zu::spec::tile $key]} { error "spec.tcl: tile has no '$key'" }
    return [dict get $zu::spec::tile $key]
}

# The port a clock pin's net comes from: back through combinational cells
# and clock gates (GATE ignored: the clock runs CLK -> GCLK).
proc zu::tile_sta_clock_source {t nets insts net} {
    set seen {}
    while {1} {
        if {$net in $seen} { error "tile [dict get $t name]: the clock net $net loops" }
        lappend seen $net
        set n [dict get $nets $net]
        if {[dict get $n port] in {input inout}} { return $net }
        set drv [dict get $n drivers]
        if {[llength $drv] != 1} { error "tile [dict get $t name]: clock net $net has [llength $drv] drivers" }
        lassign [split [lindex $drv 0] .] inst pin
        lassign [dict get $insts $inst] cell conns
        switch -- [zu::cell::kind $cell] {
            clockgate { set net [dict get $conns [zu::cell::role $cell CLK]] }
            combinational {
                set ins [zu::cell::inputs $cell]
                if {[llength $ins] != 1} { error "tile [dict get $t name]: clock net $net comes from $inst ($cell), not a buffer" }
                set net [dict get $conns [lindex $ins 0]]
            }
            default { error "tile [dict get $t name]: clock net $net comes from $inst ($cell)" }
        }
    }
}

# Each port bit's clock, read from the netlist (see the header): dict
# inputs (bit -> clock name), outputs (bit -> clock name), clocks
# (zu::tile_sta_clocks).
proc zu::tile_sta_domains {t} {
    set nets [zu::tile_nets $t]
    set insts [zu::tile_sta_insts $t]
    set clocks [zu::tile_sta_clocks $t]
    set byport [dict create]
    dict for {k c} $clocks { dict set byport [dict get $c port] [dict get $c name] }
    set bits [lmap b [dict get $t bits] {string cat bit_ [lindex $b 0]}]
    # the clock of each storage instance
    set sclock [dict create]
    dict for {inst ic} $insts {
        lassign $ic cell conns
        if {![zu::tile_sta_is_storage $cell]} continue
        set cps [zu::tile_sta_clock_pins $cell]
        if {[llength $cps] != 1} { error "tile [dict get $t name]: $inst ($cell) has [llength $cps] clock pins" }
        set src [zu::tile_sta_clock_source $t $nets $insts [dict get $conns [lindex $cps 0]]]
        if {![dict exists $byport $src]} { error "tile [dict get $t name]: $inst ($cell) is clocked from port $src, not a clock of spec.tcl" }
        dict set sclock $inst [dict get $byport $src]
    }
    set ports [zu::tile_sta_ports $t]
    set out [dict create inputs {} outputs {} clocks $clocks]
    # inputs: forward through combinational and tri-state cells to storage
    # cells' data and clear pins
    foreach b [dict get $ports inputs] {
        if {[dict exists $byport $b]} continue
        set todo [list $b]; set seen {}; set got {}
        while {[llength $todo]} {
            set todo [lassign $todo net]
            if {$net in $seen} continue
            lappend seen $net
            foreach ld [dict get $nets $net loads] {
                lassign [split $ld .] inst pin
                lassign [dict get $insts $inst] cell conns
                if {[zu::tile_sta_is_storage $cell]} {
                    if {$pin ni [zu::tile_sta_clock_pins $cell]} { lappend got [dict get $sclock $inst] }
                } else {
                    foreach o [zu::cell::outputs $cell] { lappend todo [dict get $conns $o] }
                }
            }
        }
        set got [lsort -unique $got]
        if {[llength $got] != 1} { error "tile [dict get $t name]: input $b reaches the storage of {$got}, not one clock's" }
        dict set out inputs $b [lindex $got 0]
    }
    # outputs: back to input ports and to storage cells other than the
    # configuration bits (constants once configured)
    foreach b [dict get $ports outputs] {
        set todo [list $b]; set seen {}; set got {}
        while {[llength $todo]} {
            set todo [lassign $todo net]
            if {$net in $seen} continue
            lappend seen $net
            set n [dict get $nets $net]
            if {[dict get $n port] in {input inout} && $net ne $b} {
                if {[dict exists $out inputs $net]} { lappend got [dict get $out inputs $net] }
                continue
            }
            foreach dr [dict get $n drivers] {
                lassign [split $dr .] inst pin
                lassign [dict get $insts $inst] cell conns
                if {[zu::tile_sta_is_storage $cell]} {
                    if {$inst ni $bits} { lappend got [dict get $sclock $inst] }
                } else {
                    foreach i [zu::cell::inputs $cell] { lappend todo [dict get $conns $i] }
                }
            }
        }
        set got [lsort -unique $got]
        if {[llength $got] != 1} { error "tile [dict get $t name]: output $b is launched by {$got}, not one clock" }
        dict set out outputs $b [lindex $got 0]
    }
    return $out
}

# ---------------------------------------------------------------- SDC

# Names as one get_ports (get_clocks) argument: a bare name, or a braced
# list with a space before the closing bracket, so that every SDC line is
# also a Tcl list (zu::block_sdc_perturb reads the lines as lists).
proc zu::tile_sta_getports {bits {cmd get_ports}} {
    if {[llength $bits] == 1} { return "\[$cmd [lindex $bits 0]\]" }
    return "\[$cmd \{[join $bits { }]\} \]"
}

# The tile's SDC, every number from zu::spec::sdc, zu::spec::derate and the
# tile's cfg_clock; each port's clock from zu::tile_sta_domains.
proc zu::tile_sta_sdc_text {t} {
    set s $zu::spec::sdc
    set dom [zu::tile_sta_domains $t]
    set clocks [dict get $dom clocks]
    set txt "# [dict get $t name].sdc -- written by zu::tile_sta_sdc_text (zu/fabric/tilesta.tcl) from\n"
    append txt "# spec.tcl (zu::spec::sdc, zu::spec::derate, tile cfg_clock); do not edit, edit spec.tcl.\n"
    append txt "current_design [dict get $t name]\n"
    set names {}
    foreach k {user cfg} {
        set c [dict get $clocks $k]
        append txt "create_clock -name [dict get $c name] -period [dict get $s period] [zu::tile_sta_getports [dict get $c port]]\n"
        lappend names [dict get $c name]
    }
    append txt "set_clock_uncertainty [dict get $s uncertainty] [zu::tile_sta_getports $names get_clocks]\n"
    foreach {key cmd spk} {inputs set_input_delay input_delay outputs set_output_delay output_delay} {
        foreach k {user cfg} {
            set name [dict get $clocks $k name]
            set bits [dict keys [dict filter [dict get $dom $key] value $name]]
            if {![llength $bits]} continue
            append txt "$cmd [dict get $s $spk] -clock \[get_clocks $name\] [zu::tile_sta_getports $bits]\n"
        }
    }
    append txt [zu::sdc_rest_text]
    return $txt
}

# The ports zu::block_sdc_read needs: {inputs {...} outputs {...}} (an
# inout bit in both).
proc zu::tile_sta_sdc_ports {t} {
    set p [zu::tile_sta_ports $t]
    return [dict create inputs [dict get $p inputs] outputs [dict get $p outputs]]
}

# A read SDC (zu::block_sdc_read) against spec.tcl and the tile's domains:
# a list of mismatches, empty when every number is the spec's (equal as
# numbers, no tolerance), each clock on its port, each port's delay against
# its own clock, every input's transition and every output's load set.
proc zu::tile_sta_sdc_compare {rec t} {
    set s $zu::spec::sdc
    set dom [zu::tile_sta_domains $t]
    set ports [zu::tile_sta_sdc_ports $t]
    set bad {}
    set eq {apply {{a b} {expr {[zu::block_finite $a] && $a == $b}}}}
    set want {}
    dict for {k c} [dict get $dom clocks] { lappend want [dict get $c name] }
    if {[lsort [dict keys [dict get $rec clocks]]] ne [lsort $want]} {
        lappend bad "clocks {[dict keys [dict get $rec clocks]]}, spec {$want}"
    }
    dict for {k c} [dict get $dom clocks] {
        set n [dict get $c name]
        if {![dict exists $rec clocks $n]} continue
        set got [dict get $rec clocks $n]
        if {![{*}$eq [dict get $got period] [dict get $s period]]} { lappend bad "clock $n period [dict get $got period], spec [dict get $s period]" }
        if {[dict get $got ports] ne [list [dict get $c port]]} { lappend bad "clock $n on {[dict get $got ports]}, spec port [dict get $c port]" }
        set u [expr {[dict exists $rec uncertainty $n] ? [dict get $rec uncertainty $n] : "none"}]
        if {![{*}$eq $u [dict get $s uncertainty]]} { lappend bad "clock $n uncertainty $u, spec [dict get $s uncertainty]" }
    }
    foreach {key spk} {input_delay input_delay output_delay output_delay} {
        set side [expr {$key eq "input_delay" ? "inputs" : "outputs"}]
        dict for {p clk} [dict get $dom $side] {
            if {![dict exists $rec $key $p]} { lappend bad "$key: port $p has none"; continue }
            foreach w {max min} {
                set v [expr {[dict exists $rec $key $p $w] ? [dict get $rec $key $p $w] : "none"}]
                if {![{*}$eq $v [dict get $s $spk]]} { lappend bad "$key ($w) $p: $v, spec [dict get $s $spk]" }
            }
            if {[dict get $rec $key $p clock] ne $clk} { lappend bad "$key $p: against clock [dict get $rec $key $p clock], its clock is $clk" }
        }
        foreach p [dict keys [dict get $rec $key]] {
            if {![dict exists $dom $side $p]} { lappend bad "$key on $p, which is a clock or not an $side port" }
        }
    }
    lappend bad {*}[zu::sdc_rest_faults $rec $ports $eq]
    return $bad
}

# ---------------------------------------------------------------- the configuration

# What a configuration holds the tile to: dict bits (name -> 0/1), case
# ({pin value} on every configuration latch's output), disabled (the
# tri-state drivers whose enable is a bit that is 0), enabled (those whose
# enable is a 1), undriven (the output port bits whose every driver is
# disabled: in this configuration the tile does not drive them).
proc zu::tile_sta_config {t cfg} {
    set vals [zu::bitstream_bits $t $cfg]
    set nets [zu::tile_nets $t]
    set insts [zu::tile_sta_insts $t]
    set out [dict create bits {} case {} disabled {} enabled {}]
    set enables {}
    foreach b [dict get $t bits] v $vals {
        set name [lindex $b 0]
        dict set out bits $name $v
        set inst bit_$name
        lassign [dict get $insts $inst] cell conns
        set q [zu::cell::role $cell Q]
        dict lappend out case $inst/$q $v
        foreach ld [dict get $nets [dict get $conns $q] loads] {
            lassign [split $ld .] li lp
            set lcell [lindex [dict get $insts $li] 0]
            if {[zu::cell::kind $lcell] ne "tristate"} continue
            if {$lp in [zu::tile_sta_enable_pins $lcell]} {
                dict lappend out [expr {$v ? "enabled" : "disabled"}] $li
                lappend enables $li
            }
        }
    }
    # every tri-state driver must be enabled by a bit
    dict for {inst ic} $insts {
        if {[zu::cell::kind [lindex $ic 0]] eq "tristate" && $inst ni $enables} {
            error "tile [dict get $t name]: tri-state $inst has no configuration bit on its enable"
        }
    }
    # the outputs every driver of which the configuration turned off
    dict set out undriven {}
    foreach b [dict get [zu::tile_sta_ports $t] outputs] {
        set on [lmap d [dict get $nets $b drivers] {expr {[lindex [split $d .] 0] in [dict get $out disabled] ? [continue] : $d}}]
        if {![llength $on]} { dict lappend out undriven $b }
    }
    return $out
}

# A tri-state cell's enable pins: the inputs its three_state function names.
proc zu::tile_sta_enable_pins {cell} {
    set out {}
    foreach o [zu::cell::outputs $cell] {
        set f [zu::cell::pin $cell $o three_state ""]
        foreach n [regexp -all -inline {[A-Za-z_]\w*} $f] { if {$n ni $out} { lappend out $n } }
    }
    return $out
}

# The configuration as SDC: set_case_analysis on every bit's latch output,
# set_disable_timing on every driver whose bit is 0.
proc zu::tile_sta_cfg_text {t cfg} {
    set c [zu::tile_sta_config $t $cfg]
    set txt "# configuration of [dict get $t name] (zu::tile_sta_cfg_text, zu/fabric/tilesta.tcl): [list $cfg]\n"
    append txt "# every configuration bit a constant on its latch's output; every driver whose bit is 0 disabled\n"
    foreach {pin v} [dict get $c case] { append txt "set_case_analysis $v \[get_pins [list $pin]\]\n" }
    foreach i [dict get $c disabled] { append txt "set_disable_timing \[get_cells [list $i]\]\n" }
    return $txt
}

# A configuration SDC read back: {case {pin value ...} disabled {inst ...}};
# any other line is an error.
proc zu::tile_sta_cfg_read {path} {
    set out [dict create case {} disabled {}]
    foreach l [split [zu::so_slurp $path] \n] {
        if {[string trim $l] eq "" || [string match #* [string trim $l]]} continue
        if {[regexp {^set_case_analysis ([01]) \[get_pins \{?([^\]\}]+)\}?\]$} $l -> v p]} { dict lappend out case $p $v; continue }
        if {[regexp {^set_disable_timing \[get_cells \{?([^\]\}]+)\}?\]$} $l -> i]} { dict lappend out disabled $i; continue }
        error "$path: not a configuration line: $l"
    }
    return $out
}

# The two configurations every tile is timed in: the LUT's AND of its K
# inputs, each input on its first candidate track, the CLB output driving
# the first track it can; ff 0 (bypass) and ff 1 (register).
proc zu::tile_sta_configs {t} {
    set K [dict get $t params lut]
    set lut [zu::bitstream_lut_hex $K [expr {1 << ((1 << $K) - 1)}]]
    set inputs {}
    dict for {i c} [dict get $t routing candidates] { lappend inputs $i [lindex $c 0] }
    set out {}
    dict for {bit ends} [dict get $t routing drivers] {
        if {[lindex $ends 0] eq "out"} { set out [lindex $ends 1]; break }
    }
    if {$out eq ""} { error "tile [dict get $t name]: the CLB output drives no track" }
    return [list ff0 [dict create lut $lut ff 0 inputs $inputs out [list $out]] \
                 ff1 [dict create lut $lut ff 1 inputs $inputs out [list $out]]]
}

# A track's port bit, by the tile generator's own mapping.
proc zu::tile_sta_track_port {t track} {
    set proc ::zu::tilegen::[dict get $t kind]_track_net
    if {[info commands $proc] eq ""} { error "tile kind [dict get $t kind]: its generator has no ${proc}" }
    return [$proc $track]
}

# The paths the verdict reads: paths, tag -> {?from {...}? to {...}}, pins
# and ports as OpenSTA names them.  lut (ff 0): the tracks the LUT inputs
# read -> the first output track.  ff 1: d (those tracks -> the register's
# data), rb (-> its clear), q (its clock -> the first output track).
# must, tag -> the pins the path must pass through (the LUT's output: the
# driver of the net the register samples; the bypass's: the driver of the
# net the output driver reads; the output driver's output); checks, tag ->
# {max word min word}: the word OpenSTA's endpoint line must hold (the
# clear's recovery and removal checks).
proc zu::tile_sta_paths {t cfg} {
    set nets [zu::tile_nets $t]
    set insts [zu::tile_sta_insts $t]
    set c [zu::tile_sta_config $t $cfg]
    # the register: the flip-flop instance
    set ff ""
    dict for {inst ic} $insts { if {[zu::cell::kind [lindex $ic 0]] eq "flipflop"} { lappend ff $inst } }
    if {[llength $ff] != 1} { error "tile [dict get $t name]: [llength $ff] flip-flops" }
    lassign [dict get $insts $ff] ffcell ffconns
    set ffrole [zu::cell::roles $ffcell]
    # the LUT's output: the driver of the net the register samples
    set dnet [dict get $ffconns [dict get $ffrole D]]
    set lutx [lindex [dict get $nets $dnet drivers] 0]
    # the first output track and its driver
    set outs [dict get $cfg out]
    set to [zu::tile_sta_track_port $t [lindex $outs 0]]
    set drv ""
    foreach d [dict get $nets $to drivers] {
        if {[lindex [split $d .] 0] in [dict get $c enabled]} { set drv $d }
    }
    if {$drv eq ""} { error "tile [dict get $t name]: no enabled driver on $to" }
    lassign [split $drv .] dinst dpin
    lassign [dict get $insts $dinst] dcell dconns
    set en [zu::tile_sta_enable_pins $dcell]
    set ain [lindex [lmap p [zu::cell::inputs $dcell] {if {$p in $en} continue; set p}] 0]
    set bypx [lindex [dict get $nets [dict get $dconns $ain] drivers] 0]
    set must [list [string map {. /} $bypx] $dinst/$dpin]
    set from [lsort -unique [lmap {i trk} [dict get $cfg inputs] {zu::tile_sta_track_port $t $trk}]]
    set paths [dict create]
    set mustd [dict create]
    set checks [dict create]
    if {[dict get $c bits ff] == 0} {
        dict set paths lut [dict create from $from to [list $to]]
        dict set mustd lut [linsert $must 0 [string map {. /} $lutx]]
    } else {
        dict set paths d [dict create from $from to [list $ff/[dict get $ffrole D]]]
        dict set paths rb [dict create to [list $ff/[dict get $ffrole RB]]]
        dict set paths q [dict create from [list $ff/[dict get $ffrole CLK]] to [list $to]]
        dict set mustd q [linsert $must 0 $ff/[dict get $ffrole Q]]
        dict set mustd d [list [string map {. /} $lutx]]
        dict set mustd rb {}
        dict set checks rb {max recovery min removal}
    }
    return [dict create paths $paths must $mustd checks $checks]
}

# ---------------------------------------------------------------- the OpenSTA run

# Our Liberty at the tile's corner (or at corner): views/ (where = views)
# or the rebuilt build/views (where = build/views).
proc zu::tile_sta_libs {{where views} {corner {}}} {
    if {$corner eq ""} { set corner [zu::tile_sta_spec corner] }
    return [list [file join $zu::root $where [zu::spec::corner $corner lib]]]
}

# The OpenSTA script.  f: dict verilog sdc cfgsdc libs ?corner? ?spef?
# (corner: the kit's Liberty's, default spec.tcl tile corner; spef: read
# after link_design when given); paths: from
# zu::tile_sta_paths; disabled: the drivers the configuration disabled;
# undriven: the outputs it leaves undriven (zu::tile_sta_config).
# The first part of every OpenSTA run on a configured tile (the verdict's
# and tests/tile_spice.test's): the libraries, the design, both SDCs, and
# the disabled drivers cut from their tracks.
proc zu::tile_sta_setup_text {t f disabled undriven} {
    set corner [expr {[dict exists $f corner] ? [dict get $f corner] : [zu::tile_sta_spec corner]}]
    set s "# timing of the configured tile [dict get $t name] at corner $corner\n"
    append s "read_liberty [list [zu::block_kit_lib $corner]]\n"
    foreach l [dict get $f libs] { append s "read_liberty [list $l]\n" }
    append s "read_verilog [list [dict get $f verilog]]\n"
    append s "link_design [dict get $t name]\n"
    # the routed tile's wires (zu::tile_layout_spef); its nets are the
    # Verilog's, which the router read
    if {[dict exists $f spef]} { append s "read_spef [list [dict get $f spef]]\n" }
    append s "read_sdc [list [dict get $f sdc]]\n"
    append s "read_sdc [list [dict get $f cfgsdc]]\n"
    append s "set_propagated_clock \[all_clocks\]\n"
    append s "set zu_disabled [list $disabled]\n"
    append s "set zu_undriven [list $undriven]\n"
    append s "set zu_spef [dict exists $f spef]\n"
    append s {
# The drivers the configuration turned off, cut from their tracks: OpenSTA
# levelizes (finds loops, and cuts one edge of each, which can break a real
# path) without reading set_disable_timing or constants, so the switch box's
# drivers would close loops track -> track -> track.  Each cut output pin's
# capacitance stays on its net as load (set_load on the net).  With a SPEF
# read, a net's set_load would stand in place of the net's parasitics
# (OpenSTA's delay calculation takes a net's load before its parasitics:
# the 4/4 tile's trk_e[0] had 11.3 fF of cut pins and none of its 14.4 fF
# of wire), so the cut pins' capacitance goes on the net's port as pin
# load, beside the SDC's; a cut net without a port is then an error.
set zu_cut {}
foreach zu_i $zu_disabled {
    set zu_x [get_cells $zu_i]
    set zu_ref [get_property $zu_x ref_name]
    foreach zu_p [get_pins -of_objects $zu_x] {
        if {[get_property $zu_p direction] ni {output tristate}} continue
        set zu_net [get_full_name [get_nets -of_objects $zu_p]]
        set zu_lp [lindex [get_lib_pins */$zu_ref/[get_property $zu_p lib_pin_name]] 0]
        set zu_c [get_property $zu_lp capacitance]
        dict set zu_cut $zu_net [expr {([dict exists $zu_cut $zu_net] ? [dict get $zu_cut $zu_net] : 0.0) + $zu_c}]
        puts [list ZU-CUT [get_full_name $zu_p] $zu_net $zu_c]
        disconnect_pin $zu_net $zu_p
    }
}
dict for {zu_net zu_c} $zu_cut {
    if {!$zu_spef} { set_load $zu_c [get_nets $zu_net]; continue }
    set zu_port [get_ports -quiet $zu_net]
    if {[llength $zu_port] != 1} { error "ZU-CUT: net $zu_net has no port to carry its cut pins' load beside the SPEF" }
    foreach zu_m {min max} {
        set_load -pin_load -$zu_m [expr {[sta::capacitance_sta_ui [sta::port_ext_pin_cap $zu_port $zu_m]] + $zu_c}] $zu_port
    }
}
}
    # which drivers the SPEF left without parasitics (zu::tile_layout_annotation)
    if {[dict exists $f spef]} { append s "puts \"ZU-BEGIN annotation\"\nreport_parasitic_annotation -report_unannotated\nputs \"ZU-END annotation\"\n" }
    return $s
}

proc zu::tile_sta_script {t f paths disabled undriven} {
    set clocks [zu::tile_sta_clocks $t]
    set s [zu::tile_sta_setup_text $t $f $disabled $undriven]
    # every zuloom cell's kind and roles, for the storage pins by role
    set kinds [dict create]
    foreach i [dict get $t insts] {
        set cell [lindex $i 1]
        if {[dict exists $kinds [zu::full_name $cell]]} continue
        set roles [expr {[catch {zu::cell::roles $cell} r] ? {} : $r}]
        dict set kinds [zu::full_name $cell] [dict create kind [zu::cell::kind $cell] roles $roles]
    }
    append s "set zu_cells [list $kinds]\n"
    append s "set zu_paths [list [dict get $paths paths]]\n"
    append s "set zu_clocks [list [lmap k {user cfg} {dict get $clocks $k name}]]\n"
    append s [zu::sta_checks_text]
    append s {
# the outputs no enabled driver drives in this configuration: nothing
# must reach them
foreach zu_o $zu_undriven {
    puts "ZU-BEGIN undriven $zu_o"
    report_checks -to [get_ports $zu_o] -path_delay min_max -unconstrained -format end -digits 4
    puts "ZU-END undriven"
}
puts "ZU-BEGIN violators"
report_check_types -max_slew -max_capacitance -max_fanout -min_pulse_width -violators -digits 4
puts "ZU-END violators"
# paths between the two clocks: none wanted
foreach {zu_a zu_b} [list [lindex $zu_clocks 0] [lindex $zu_clocks 1] [lindex $zu_clocks 1] [lindex $zu_clocks 0]] {
    puts "ZU-BEGIN crossing $zu_a $zu_b"
    if {[llength [get_clocks -quiet $zu_a]] && [llength [get_clocks -quiet $zu_b]]} {
        report_checks -from [get_clocks $zu_a] -to [get_clocks $zu_b] -path_delay min_max -digits 4
    } else {
        puts "ZU-NOCLOCK"
    }
    puts "ZU-END crossing"
}
proc zu_objs {names} {
    set out {}
    foreach n $names {
        if {[string first / $n] >= 0} { lappend out [get_pins $n] } else { lappend out [get_ports $n] }
    }
    return $out
}
dict for {zu_tag zu_p} $zu_paths {
    foreach zu_w {max min} {
        set zu_args [list -path_delay $zu_w -format full -digits 4 -fields {input_pins} -unconstrained]
        if {[dict exists $zu_p from]} { lappend zu_args -from [zu_objs [dict get $zu_p from]] }
        if {[dict exists $zu_p to]} { lappend zu_args -to [zu_objs [dict get $zu_p to]] }
        puts "ZU-BEGIN path $zu_tag $zu_w"
        report_checks {*}$zu_args
        puts "ZU-END path"
    }
}
# the storage cells: every latch's data, clear and enable pins by role, and
# its closing-edge margin (zu::block_sta_parse reads these lines)
set zu_latches {}
foreach zu_x [get_cells -hierarchical *] {
    set zu_ref [get_property $zu_x ref_name]
    if {![dict exists $zu_cells $zu_ref] || [dict get $zu_cells $zu_ref kind] ne "latch"} continue
    lappend zu_latches $zu_x
}
puts "ZU-LATCHES [llength $zu_latches]"
foreach zu_i $zu_latches {
    set zu_n [get_full_name $zu_i]
    set zu_roles [dict get $zu_cells [get_property $zu_i ref_name] roles]
    foreach zu_role {D RB EN} {
        set zu_p [get_pins -of_objects $zu_i -filter "lib_pin_name == [dict get $zu_roles $zu_role]"]
        if {[llength $zu_p] != 1} { puts [list ZU-LATCH $zu_n $zu_role none none none 0]; continue }
        puts [list ZU-LATCH $zu_n $zu_role [get_full_name $zu_p] [get_property $zu_p slack_max] [get_property $zu_p slack_min] [llength [get_property $zu_p clocks]]]
    }
    puts "ZU-BEGIN latch $zu_n"
    report_checks -to [get_pins -of_objects $zu_i -filter "lib_pin_name == [dict get $zu_roles D]"] -path_delay max -format full -digits 4
    puts "ZU-END latch"
}
# every pin of every zuloom instance: its slacks, clocks, the value the
# configuration holds it at, whether its instance is disabled; a pin in
# none of the classes is probed for a path through it
set zu_npins 0
foreach zu_x [get_cells -hierarchical *] {
    set zu_ref [get_property $zu_x ref_name]
    if {![dict exists $zu_cells $zu_ref]} continue
    set zu_n [get_full_name $zu_x]
    set zu_dis [expr {$zu_n in $zu_disabled}]
    foreach zu_p [get_pins -of_objects $zu_x] {
        set zu_dir [get_property $zu_p direction]
        if {$zu_dir ni {input output tristate}} continue
        set zu_mx [get_property $zu_p slack_max]
        set zu_mn [get_property $zu_p slack_min]
        set zu_nc [llength [get_property $zu_p clocks]]
        set zu_sim [sta::pin_sim_logic_value $zu_p]
        puts [list ZU-PIN $zu_n $zu_ref [get_property $zu_p lib_pin_name] $zu_dir $zu_mx $zu_mn $zu_nc $zu_sim $zu_dis]
        incr zu_npins
        set zu_fin [expr {[string is double -strict $zu_mx] && [string is double -strict $zu_mn] && abs($zu_mx) < 1e29 && abs($zu_mn) < 1e29}]
        if {!$zu_fin && $zu_nc == 0 && $zu_sim ni {0 1} && !$zu_dis} {
            puts "ZU-BEGIN through [get_full_name $zu_p]"
            report_checks -through $zu_p -path_delay min_max -unconstrained -format end -digits 4
            puts "ZU-END through"
        }
    }
}
puts "ZU-PINS $zu_npins"
}
    return $s
}

# Run a script in OpenSTA (sta -no_init -no_splash -exit), the log to log.
# Errors when sta is not on PATH, fails, or ends without ZU-DONE.
proc zu::tile_sta_tool {script log} {
    file mkdir [file dirname $log]
    return [zu::block_tool sta $script $log]
}

# The whole run on tile t in configuration cfg.  o (all optional): dir
# (default build/tests/tile_sta/<name>), tag (the log's name, default
# "run"), libs (our Liberty files), sdc (an SDC file to read instead of
# the one written from spec.tcl), cfgsdc (likewise for the configuration),
# corner (the kit's Liberty's and, without libs, ours; default spec.tcl
# tile corner), spef (a SPEF of the routed tile to read).
# Returns dict log, out (the log's text), files (what it read), paths
# (zu::tile_sta_paths), config (zu::tile_sta_config).
proc zu::tile_sta {t cfg {o {}}} {
    set n [dict get $t name]
    set dir [expr {[dict exists $o dir] ? [dict get $o dir] : [zu::build_dir tests tile_sta $n]}]
    file mkdir $dir
    set tag [expr {[dict exists $o tag] ? [dict get $o tag] : "run"}]
    set corner [expr {[dict exists $o corner] ? [dict get $o corner] : ""}]
    set f [dict create libs [expr {[dict exists $o libs] ? [dict get $o libs] : [zu::tile_sta_libs views $corner]}]]
    foreach l [dict get $f libs] { if {![file exists $l]} { error "no Liberty $l (make views)" } }
    if {$corner ne ""} { dict set f corner $corner }
    if {[dict exists $o spef]} {
        if {![file exists [dict get $o spef]]} { error "no SPEF [dict get $o spef]" }
        dict set f spef [dict get $o spef]
    }
    dict set f verilog [zu::so_spit [file join $dir $n.v] [zu::tile_verilog $t]]
    dict set f sdc [expr {[dict exists $o sdc] ? [dict get $o sdc] : [zu::so_spit [file join $dir $n.sdc] [zu::tile_sta_sdc_text $t]]}]
    dict set f cfgsdc [expr {[dict exists $o cfgsdc] ? [dict get $o cfgsdc] : [zu::so_spit [file join $dir $n.$tag.cfg.sdc] [zu::tile_sta_cfg_text $t $cfg]]}]
    set c [zu::tile_sta_config $t $cfg]
    set paths [zu::tile_sta_paths $t $cfg]
    set log [file join $dir $n.$tag.log]
    set out [zu::tile_sta_tool [zu::tile_sta_script $t $f $paths [dict get $c disabled] [dict get $c undriven]] $log]
    return [dict create log $log out $out files $f paths $paths config $c]
}

# ---------------------------------------------------------------- the log as numbers

# A log as numbers: zu::block_sta_parse's keys (wns_max, wns_min,
# check_setup, endpoints_max/min, unconstrained, violators, latches, latch)
# and: warnings (check_setup's warnings: {header {line ...}} each), pins
# (every pin of every zuloom instance: dict inst cell pin dir max min clocks
# sim disabled), cut (the output pins cut from their nets: pin -> {net
# capacitance}), through (pin -> the endpoints {pin group slack} of the
# paths through it, unconstrained ones included), undriven (port -> the
# endpoints of the paths to it), crossing ({from to} -> number of paths,
# -1 when one of the clocks is not defined),
# path (tag -> max|min -> zu::tile_sta_path_read).  A log without one of the
# sections or lines the script writes, or with one that does not read, is
# an error: never a zero.
proc zu::tile_sta_parse {out} {
    if {![regexp -line {^ZU-DONE$} $out]} { error "STA log: no ZU-DONE (the run did not end)" }
    set r [zu::block_sta_parse $out]
    foreach k {wns_max wns_min} {
        if {![zu::block_finite [dict get $r $k]]} { error "STA log: no finite '[string map {wns_ "worst slack "} $k]' line" }
    }
    set secs [zu::block_sections $out]
    set heads [lmap s $secs {lrange $s 0 1}]
    foreach need {check_setup violators {endpoints max} {endpoints min}} {
        if {[lsearch -exact $heads $need] < 0 && [lsearch -exact -index 0 $heads $need] < 0} { error "STA log: no $need section" }
    }
    foreach w {max min} {
        if {[lsearch -exact $heads [list endpoints $w]] < 0} { error "STA log: no endpoints $w section" }
        if {![llength [dict get $r endpoints_$w]]} { error "STA log: the endpoints $w section lists no endpoint" }
    }
    if {[llength [lsearch -all -exact -index 0 $heads crossing]] != 2} { error "STA log: not two crossing sections" }
    if {![regexp -line {^ZU-LATCHES (\d+)$} $out -> nl]} { error "STA log: no ZU-LATCHES line" }
    if {![regexp -line {^ZU-PINS (\d+)$} $out -> np]} { error "STA log: no ZU-PINS line" }
    dict set r pins {}
    dict set r cut {}
    foreach line [split $out \n] {
        if {[string match "ZU-CUT *" $line]} {
            if {[catch {llength $line} n] || $n != 4 || ![zu::block_finite [lindex $line 3]]} { error "STA log: a cut line that does not read: $line" }
            dict set r cut [lindex $line 1] [lrange $line 2 3]
            continue
        }
        if {![string match "ZU-PIN *" $line]} continue
        if {[catch {llength $line} n] || $n != 10} { error "STA log: a pin line that does not read: $line" }
        lassign [lrange $line 1 end] inst ref pin dir mx mn nc sim dis
        foreach v [list $mx $mn] { if {![string is double -strict $v]} { error "STA log: a slack that is not a number: $line" } }
        if {![string is integer -strict $nc] || $dis ni {0 1} || $dir ni {input output tristate}} { error "STA log: a pin line that does not read: $line" }
        dict lappend r pins [dict create inst $inst cell $ref pin $pin dir $dir max $mx min $mn clocks $nc sim $sim disabled $dis]
    }
    if {[llength [dict get $r pins]] != $np} { error "STA log: [llength [dict get $r pins]] pin lines, ZU-PINS says $np" }
    if {[dict size [dict get $r latch]] != $nl} { error "STA log: [dict size [dict get $r latch]] latches read, ZU-LATCHES says $nl" }
    dict for {name e} [dict get $r latch] {
        foreach role {D RB EN} { if {![dict exists $e $role]} { error "STA log: latch $name has no $role line" } }
        if {![dict exists $e margin]} { error "STA log: latch $name has no setup report" }
    }
    dict set r warnings [zu::tile_sta_warnings [dict get $r check_setup]]
    dict set r through {}
    dict set r undriven {}
    dict set r crossing {}
    dict set r path {}
    foreach sec $secs {
        lassign $sec tag arg text
        switch -- $tag {
            through - undriven { dict set r $tag $arg [zu::tile_sta_end_read $text "$tag $arg"] }
            crossing {
                if {[regexp -line {^ZU-NOCLOCK$} $text]} { dict set r crossing $arg -1; continue }
                set n [regexp -all -line {^\s*\S+\s+slack \((?:MET|VIOLATED)\)} $text]
                if {!$n && ![regexp -line {^No paths found\.$} $text]} { error "STA log: the crossing $arg section does not read" }
                dict set r crossing $arg $n
            }
            path {
                lassign $arg ptag w
                if {$w ni {max min}} { error "STA log: a path section '$arg'" }
                dict set r path $ptag $w [zu::tile_sta_path_read $text]
            }
        }
    }
    return $r
}

# check_setup's lines as warnings: {header {line ...}} each.  A header
# that counts its pins ("There are N ...") must list N of them.
proc zu::tile_sta_warnings {lines} {
    set out {}
    set cur ""
    foreach l $lines {
        if {[string match Warning:* $l]} {
            if {$cur ne ""} { lappend out $cur }
            set cur [list $l {}]
            continue
        }
        if {$cur eq ""} { error "STA log: a check_setup line before any warning: $l" }
        lset cur 1 [concat [lindex $cur 1] [list $l]]
    }
    if {$cur ne ""} { lappend out $cur }
    foreach w $out {
        lassign $w h ls
        if {[regexp {There (?:is|are) (\d+) (?:unconstrained endpoint|unclocked|register/latch pin|input port|output port)} $h -> n] && $n != [llength $ls]} {
            error "STA log: '$h' lists [llength $ls]"
        }
    }
    return $out
}

# A report_checks -format end text: {{pin group slack} ...}; empty when
# OpenSTA found no path.  Text that is neither is an error.
proc zu::tile_sta_end_read {text what} {
    if {[regexp -line {^No paths found\.$} $text]} { return {} }
    set out {}
    set group ""
    foreach l [split $text \n] {
        if {[regexp {^(?:max|min)_delay/(?:setup|hold) group (\S+)} $l -> group]} continue
        if {[regexp {^(\S+) \(.*\)\s+(\S+)\s+(\S+)\s+(\S+) \((MET|VIOLATED)\)\s*$} $l -> pin req act slack]
            || [regexp {^(\S+)\s+(\S+)\s+(\S+)\s+(\S+) \((MET|VIOLATED)\)\s*$} $l -> pin req act slack]} {
            if {![string is double -strict $slack]} { error "STA log: $what: slack '$slack' is not a number" }
            lappend out [list $pin $group $slack]
        }
    }
    if {![llength $out]} { error "STA log: $what: neither a path nor 'No paths found.'" }
    return $out
}

# One report_checks -format full text: dict found (0 when OpenSTA found no
# path), slack (a number, or none when the path has no required time),
# pins (every pin the path lists, in order), cells (pin -> cell),
# endpoint (what OpenSTA says of the endpoint: "recovery check against
# ...", "output port clocked by ...").
proc zu::tile_sta_path_read {text} {
    if {[regexp -line {^No paths found\.$} $text]} { return [dict create found 0 slack none pins {} cells {} endpoint {}] }
    if {![regexp -line {^Startpoint: } $text] || ![regexp -line {^Endpoint: } $text]} { error "STA log: a path report without start or end point" }
    set pins {}; set cells {}
    foreach {- pin cell} [regexp -all -inline -line {^\s*-?[\d.]+\s+-?[\d.]+\s+[\^v]\s+(\S+)\s+\(([^)]+)\)\s*$} $text] {
        lappend pins $pin
        dict set cells $pin $cell
    }
    if {![llength $pins]} { error "STA log: a path report lists no pin" }
    set check ""
    regexp -line {^Endpoint: \S+ \((.*)\)\s*$} $text -> check
    if {[regexp -line {^\s*(\S+)\s+slack \((?:MET|VIOLATED)\)} $text -> v]} {
        if {![string is double -strict $v]} { error "STA log: slack '$v' is not a number" }
        set slack $v
    } elseif {[regexp -line {^\(Path is unconstrained\)$} $text] && ![regexp -line {data required time} $text]} {
        set slack none
    } else {
        error "STA log: a path report without a slack line"
    }
    return [dict create found 1 slack $slack pins $pins cells $cells endpoint $check]
}

# ---------------------------------------------------------------- the verdict

# The least of {name value} pairs: {name value} of the smallest value; a
# value that is not a finite number is the least (it is a fault).
proc zu::tile_sta_least {pairs} {
    set w ""
    foreach {n v} $pairs {
        if {![zu::block_finite $v]} { return [list $n $v] }
        if {$w eq "" || $v < [lindex $w 1]} { set w [list $n $v] }
    }
    return $w
}

# A dead end: an input pin of a combinational or tri-state zuloom instance.
# OpenSTA ends a path at such a pin when the configuration cut every arc
# out of it (a mux input its select does not choose, a select whose mux
# has one constant on both data inputs): the path goes nowhere.
proc zu::tile_sta_dead_end {r pin} {
    foreach p [dict get $r pins] {
        if {"[dict get $p inst]/[dict get $p pin]" ne $pin} continue
        return [expr {[dict get $p dir] eq "input" && [zu::cell::kind [zu::short_name [dict get $p cell]]] in {combinational tristate}}]
    }
    return 0
}

# The class of one pin (5), in this order: a pin cut from its net (a
# disabled driver's output) disabled; then constrained, clocked, constant,
# disabled,
# nopath (every path through it, unconstrained ones included, ends at a
# dead end, or there is none), or open (anything else).
proc zu::tile_sta_pin_class {r p} {
    # a pin cut from its net reads slack 0 in OpenSTA: its instance is off
    if {[dict get $p disabled] && [dict exists $r cut [dict get $p inst]/[dict get $p pin]]} { return disabled }
    if {[zu::block_finite [dict get $p max]] && [zu::block_finite [dict get $p min]]} { return constrained }
    if {[dict get $p clocks] > 0} { return clocked }
    if {[dict get $p sim] in {0 1}} { return constant }
    if {[dict get $p disabled]} { return disabled }
    set name [dict get $p inst]/[dict get $p pin]
    if {![dict exists $r through $name]} { return open }
    foreach e [dict get $r through $name] {
        lassign $e pin group slack
        if {$group ne "unconstrained" || ![zu::tile_sta_dead_end $r $pin]} { return open }
    }
    return nopath
}

# Pin classes: class -> {inst/pin ...}.
proc zu::tile_sta_classes {r} {
    set out [dict create constrained {} clocked {} constant {} disabled {} nopath {} open {}]
    foreach p [dict get $r pins] { dict lappend out [zu::tile_sta_pin_class $r $p] [dict get $p inst]/[dict get $p pin] }
    return $out
}

# The verdict on a parsed log r of tile t in configuration cfg: a list of
# faults, empty when met.  paths: the run's (zu::tile_sta_paths).
proc zu::tile_sta_faults {r t cfg {paths {}}} {
    if {$paths eq ""} { set paths [zu::tile_sta_paths $t $cfg] }
    set c [zu::tile_sta_config $t $cfg]
    set bad {}
    # (1), (2): the named paths, each way
    dict for {tag must} [dict get $paths must] {
        foreach w {max min} {
            if {![dict exists $r path $tag $w]} { lappend bad "path $tag ($w): not reported"; continue }
            set p [dict get $r path $tag $w]
            if {![dict get $p found]} { lappend bad "path $tag ($w): no path found"; continue }
            if {[catch {zu::block_slack_verdict "path $tag ($w)" [dict get $p slack]} e]} { lappend bad $e }
            foreach m $must {
                if {$m ni [dict get $p pins]} { lappend bad "path $tag ($w): does not pass through $m" }
            }
            if {[dict exists $paths checks $tag $w] && [string first [dict get $paths checks $tag $w] [dict get $p endpoint]] < 0} {
                lappend bad "path $tag ($w): ends in '[dict get $p endpoint]', not a [dict get $paths checks $tag $w] check"
            }
        }
    }
    # (3) storage cells: data and clear pins constrained, clock pins clocked
    foreach p [dict get $r pins] {
        set cell [zu::short_name [dict get $p cell]]
        if {![zu::tile_sta_is_storage $cell] || [dict get $p dir] ne "input"} continue
        set name [dict get $p inst]/[dict get $p pin]
        if {[dict get $p pin] in [zu::tile_sta_clock_pins $cell]} {
            if {[dict get $p clocks] < 1} { lappend bad "$name ($cell): no clock reaches it (unclocked)" }
        } else {
            foreach w {max min} {
                if {![zu::block_finite [dict get $p $w]]} { lappend bad "$name ($cell): unconstrained ($w slack [dict get $p $w])" }
            }
        }
    }
    set nlatch 0
    foreach i [dict get $t insts] { if {[zu::cell::kind [lindex $i 1]] eq "latch"} { incr nlatch } }
    if {[dict size [dict get $r latch]] != $nlatch} { lappend bad "[dict size [dict get $r latch]] latches timed, the tile has $nlatch" }
    dict for {n e} [dict get $r latch] {
        if {[catch {zu::block_slack_verdict "$n closing-edge margin" [dict get $e margin]} err]} { lappend bad $err }
    }
    # (4)
    foreach {k what} {wns_max "worst setup (report_worst_slack)" wns_min "worst hold (report_worst_slack)"} {
        if {[catch {zu::block_slack_verdict $what [dict get $r $k]} e]} { lappend bad $e }
    }
    set worst [zu::block_worst_other $r]
    if {$worst eq ""} { lappend bad "no constrained setup endpoint besides the latches" } elseif {
        [catch {zu::block_slack_verdict "setup at [lindex $worst 0]" [lindex $worst 1]} e]} { lappend bad $e }
    foreach w [dict get $r warnings] {
        lassign $w head lines
        if {![string match "*unconstrained endpoint*" $head]} { lappend bad "check_setup: $head [join $lines { }]"; continue }
        foreach l $lines {
            if {![zu::tile_sta_undriven_ok $r $c $l]} { lappend bad "check_setup: unconstrained endpoint $l" }
        }
    }
    foreach p [lsort -unique [dict get $r unconstrained]] {
        if {![zu::tile_sta_dead_end $r $p]} { lappend bad "unconstrained endpoint $p" }
    }
    foreach l [dict get $r violators] { lappend bad "violator: $l" }
    if {[dict size [dict get $r crossing]] != 2} { lappend bad "[dict size [dict get $r crossing]] clock crossings reported, want both ways" }
    dict for {k n} [dict get $r crossing] {
        if {$n < 0} { lappend bad "no paths between the clocks $k looked for: one of them is not defined" } elseif {$n} { lappend bad "$n path(s) between the clocks $k" }
    }
    # (5)
    if {![llength [dict get $r pins]]} { lappend bad "no pin of a zuloom cell timed" }
    set cls [zu::tile_sta_classes $r]
    foreach p [dict get $cls open] {
        if {[dict exists $r through $p]} {
            set ends [lsort -unique [lmap e [dict get $r through $p] {lindex $e 0}]]
            lappend bad "$p: not constrained, clocked, constant or disabled, and the paths through it end at [join $ends {, }], not only at dead ends"
        } else {
            lappend bad "$p: not constrained, clocked, constant or disabled, and no path through it probed"
        }
    }
    set got [lsort -unique [lmap p [dict get $r pins] {expr {[dict get $p disabled] ? [dict get $p inst] : [continue]}}]]
    if {$got ne [lsort [dict get $c disabled]]} { lappend bad "disabled drivers {$got}, the configuration's {[lsort [dict get $c disabled]]}" }
    set cut [lsort -unique [lmap p [dict keys [dict get $r cut]] {lindex [split $p /] 0}]]
    if {$cut ne [lsort [dict get $c disabled]]} { lappend bad "drivers cut from their tracks {$cut}, the configuration disabled {[lsort [dict get $c disabled]]}" }
    return $bad
}

# An unconstrained endpoint check_setup names that the configuration
# explains: an output every driver of which the configuration turned off
# (no arrival: nothing to time), with no path to it.
proc zu::tile_sta_undriven_ok {r c port} {
    return [expr {$port in [dict get $c undriven] && [dict exists $r undriven $port] && ![llength [dict get $r undriven $port]]}]
}

# The figures of a run for a report: the named paths' slacks and the least
# of them, the worst setup (besides the latches) and hold, the least latch
# margin and the greatest borrow, the pin classes' counts, the undriven
# outputs, and the pins with no path.
proc zu::tile_sta_summary {r} {
    set s {}
    set all {}
    dict for {tag ws} [dict get $r path] {
        lappend s "$tag setup [dict get $ws max slack] hold [dict get $ws min slack]"
        lappend all "$tag setup" [dict get $ws max slack] "$tag hold" [dict get $ws min slack]
    }
    if {[llength $all]} { lappend s "least [join [zu::tile_sta_least $all] { }]" }
    lassign [zu::block_latch_extremes $r] m b who
    lappend s "worst setup [join [zu::block_worst_other $r] { }] hold [dict get $r wns_min]" "latch margin [format %.4f $m] ($who), borrow up to $b"
    set c [zu::tile_sta_classes $r]
    lappend s "pins [join [lmap k [dict keys $c] {string cat $k " " [llength [dict get $c $k]]}] {, }]"
    lappend s "undriven outputs [llength [dict keys [dict get $r undriven]]]"
    lappend s "no path: [join [dict get $c nopath] { }]"
    return [join $s "; "]
}
