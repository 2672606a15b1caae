# zu/fabric/tilespice.tcl -- the configured tile at transistor level in
# ngspice, beside OpenSTA on the same configuration: an independent
# simulation of the path delays zu/fabric/tilesta.tcl reports.
#
#   zu::tilespice_write t ?path? ?o?   the tile of extracted cells, to a file
#   zu::tilespice_run t ?o?            OpenSTA, then ngspice: dict sta net sim
#   zu::tilespice_compare t sta results tol   the verdict: rows and faults
# and the steps they are made of: zu::tilespice_cells, _netlist, _sta,
# _sta_read, _path_nets, _deck, _measures, _results, _logic, _sim.
#
# The netlist.  zu::tile_spice's subcircuit of the tile (its instance lines
# give each cell's pins in the order of the cell's reference schematic),
# with every cell's subcircuit taken from its layout instead of its
# schematic: Magic's extraction (zu::bench::extracted), mode c by default,
# each device given the kit CDL's sa/sb/sd by zu::char::prepare_netlist --
# the netlists the characterizer made our Liberty from (the Liberty's
# header says so), so that ngspice and OpenSTA's tables start from the same
# devices and capacitances.  Mode rc (extresist: the function gate's
# netlists, without sa/sb/sd) can be asked for; KIT-NOTES ("Magic, batch
# Tcl") says extresist counts coupling capacitance twice.  An extracted
# netlist whose .subckt ports are not the schematic's in the schematic's
# order is refused: the instance lines would wire it wrong, and ngspice
# would not say so.
#
# The bench: one ngspice run (one thread) at the tile's corner (spec.tcl
# tile corner: its models, temperature and supply, zu::spice::corner_lines).
# Each configuration in turn (zu::tile_sta_configs: the LUT's AND of its
# inputs, each on its first track, the CLB output on the first track it can
# drive; ff 0, then ff 1):
#   load  the load sequence of zu::bitstream_steps on cfg_rst_n_in, the
#         configuration clock, col[*] and bl_in[*], a step every step_ns;
#         the register cleared and its clock low meanwhile.  At the end of
#         the load every configuration latch's output is read and must be
#         its bit; each latch that takes a 1 is timed from its column's
#         clock edge, each one the reset clears from the reset's edge, and
#         one slower than half a step is an error.
#   run   phases of vector_ns.  ff 0: input 0 low, high, low with the other
#         inputs at 1 (the measured rising, then falling edge), then each
#         other input low in turn, then all low.  ff 1: the register's
#         clear released, the clock pulsed with its D at 1 (Q rises:
#         measured), at 0 (Q falls: measured), at 1, then the clear.  The
#         output track is read at the end of every phase and must be the
#         truth table's value (through the register for ff 1).  A wrong
#         configuration or a wrong output is an error, never a delay.
# Every input port is an ideal source with the SDC's input transition
# (zu::spec::sdc input_transition, a 20-80 % slew by spec.tcl thresholds,
# made a full ramp by zu::char::ramp).  Every output and inout bit that no
# source drives carries the SDC's output_load, as set_load on all outputs
# does in OpenSTA.  Every track that neither a source nor an enabled driver
# drives is tied to VGND through tie_ohm: it sits at a defined level, not
# at mid-rail on the inputs of the switch box's drivers and of the
# connection boxes' muxes, and the resistor passes at most VDD / tie_ohm
# (1.8 uA), nothing beside a driver's current; no track of a measured path
# has one.  OpenSTA sees such a track as a net with no path that carries
# the disabled drivers' pin capacitance; here it carries their devices.
# Time steps: with ngspice's default charge tolerance the step grows past
# the edges of nodes of a few fF up to max_step_ns, which keeps the load
# cheap; in each measuring window (window_ns from the edge, by run kind) a
# source of its own puts a breakpoint every grid_ns, which holds the step
# under grid_ns there.  Runs that chose these numbers, on the 4/4 tile at
# tt: the LUT path's delays came within 0.35 % (rise) and 0.07 % (fall), its
# output slews within 0.6 %, of a run with a 10 ps largest step everywhere,
# and within 0.45 % of one with chgtol 1e-18 (the characterizer's); a 0.1 ns
# grid moved the delays by 0.7 %, a 50 ps largest step without the grid
# moved the rising one by 3 %.
# What is measured, in each window: the delay from the start's 50 %
# crossing (the input track's, or the clock port's) to the 50 % crossing of
# every net a cell drives along the path OpenSTA reports for that edge, the
# output track last, and the output track's 20-80 % slew.  A net that does
# not cross in the direction OpenSTA gives, or crosses past the window, is
# an error.
#
# The OpenSTA side runs zu::tile_sta's files and script (the tile's
# Verilog, the SDC from spec.tcl, the configuration's SDC, the disabled
# drivers cut from their tracks) up to where its checks begin, then reports
# the path from the start to the output track for each edge of the output,
# max and min.  The SDC applies spec.tcl's derates (late on max paths,
# early on min); ngspice has none.  The comparison divides OpenSTA's times
# along a max path by the late derate and along a min path by the early
# one: a derate scales delays, the input delay is not derated, and a
# path's time at a net is its arrival there less the start's.

namespace eval zu::tilespice {
    # one step of the load sequence: the slowest latch write on the 4/4 tile
    # at tt took 0.69 ns from its column's clock edge to its output's 50 %,
    # the slowest clear 0.50 ns (zu::tilespice_summary prints them; over
    # half a step is an error)
    variable step_ns 2.0
    # one run phase: the slowest measured edge is past 20 % of its swing
    # 2.05 ns after the start on the 4/4 tile at tt; each phase's output is
    # read sample_ns (spec.tcl bench) before its end
    variable vector_ns 3.0
    # fine steps from each measured edge on, by run kind, and their spacing
    variable window_ns {lut 2.4 reg 1.5}
    variable grid_ns 0.05
    variable max_step_ns 0.5
    variable tie_ohm 1e6
    # KLU gave the crossings of ngspice's default solver on this circuit in
    # about 60 % of its time; reltol 2e-3 gave the crossings of 1e-3 to
    # 0.1 ps, in 85 % of its time
    variable options {.options klu reltol=2e-3}
}

# ---------------------------------------------------------------- the netlist

# The cells' netlists: dict cell -> prepared netlist path, for every cell the
# tile uses.  o (optional): mode (c or rc, default c), dir (where the
# prepared copies go), netlists (cell -> an extracted netlist to use
# instead of extracting the cell's layout).
proc zu::tilespice_cells {t {o {}}} {
    set mode [expr {[dict exists $o mode] ? [dict get $o mode] : "c"}]
    if {$mode ni {c rc}} { error "tilespice: extraction mode '$mode' is not c or rc" }
    set dir [expr {[dict exists $o dir] ? [dict get $o dir] : [zu::build_dir tests tile_spice [dict get $t name] cells]}]
    file mkdir $dir
    set out [dict create]
    foreach cell [lsort -unique [lmap i [dict get $t insts] {lindex $i 1}]] {
        set full [zu::full_name $cell]
        if {[dict exists $o netlists $cell]} {
            set src [dict get $o netlists $cell]
        } elseif {[catch {zu::bench::extracted $cell $mode} src]} {
            error "tilespice: no extracted netlist of $cell: $src"
        }
        if {![file exists $src]} { error "tilespice: no extracted netlist of $cell: $src does not exist" }
        set dst [file join $dir $full.$mode.tile.spice]
        if {$mode eq "c"} {
            set info [zu::char::prepare_netlist $src $dst]
        } else {
            file copy -force $src $dst
            set net [zu::bench::read_netlist $dst $full]
            set info [dict create subckt $full ports [dict get $net ports]]
        }
        if {[dict get $info subckt] ne $full} { error "tilespice: $src defines [dict get $info subckt], not $full" }
        set want [zu::tile_cell_ports $cell]
        if {[dict get $info ports] ne $want} {
            error "tilespice: $src has the ports {[dict get $info ports]}, the reference schematic {$want} (the tile's instance lines follow the schematic's order)"
        }
        dict set out $cell $dst
    }
    return $out
}

# The transistor-level netlist: every cell's prepared extracted netlist,
# then the tile's subcircuit.  cells: zu::tilespice_cells.
proc zu::tilespice_netlist {t cells} {
    set n [dict get $t name]
    set s "* $n -- transistor-level netlist written by zu::tilespice_netlist (zu/fabric/tilespice.tcl):\n"
    append s "* each cell's subcircuit extracted from its layout, the tile's subcircuit as zu::tile_spice writes it\n"
    foreach cell [lsort -unique [lmap i [dict get $t insts] {lindex $i 1}]] {
        if {![dict exists $cells $cell]} { error "tilespice: no extracted netlist given for $cell" }
        set path [dict get $cells $cell]
        if {![file exists $path]} { error "tilespice: no extracted netlist of $cell: $path does not exist" }
        set text [zu::so_slurp $path]
        regsub -all -line {^\.end\s*$} $text {} text
        append s "\n* ---- $cell: $path\n" [string trim $text] "\n"
    }
    append s "\n" [zu::tile_subckt $t] "\n"
    return $s
}

# A port bit as a top-level node: trk_e[0] -> trk_e_0.
proc zu::tilespice_node {bit} { return [string map {[ _ ] {}} $bit] }

# ---------------------------------------------------------------- the stimulus

# What the bench needs to know of the tile: dict clk (the user clock's
# port), rst (the register's clear port), cfgclk (the configuration
# clock's port), ff (the register), q (bit name -> the net its latch
# drives).
proc zu::tilespice_tile {t} {
    set insts [zu::tile_sta_insts $t]
    set nets [zu::tile_nets $t]
    set ff {}
    dict for {inst ic} $insts { if {[zu::cell::kind [lindex $ic 0]] eq "flipflop"} { lappend ff $inst } }
    if {[llength $ff] != 1} { error "tilespice: tile [dict get $t name] has [llength $ff] flip-flops" }
    lassign [dict get $insts $ff] cell conns
    set rst [dict get $conns [zu::cell::role $cell RB]]
    set clk [dict get $conns [zu::cell::role $cell CLK]]
    foreach p [list $rst $clk] {
        if {[dict get $nets $p port] ne "input"} { error "tilespice: the register's net $p is not an input port" }
    }
    set q [dict create]
    foreach b [dict get $t bits] {
        set name [lindex $b 0]
        lassign [dict get $insts bit_$name] lcell lconns
        dict set q $name [dict get $lconns [zu::cell::role $lcell Q]]
    }
    return [dict create clk $clk rst $rst cfgclk [zu::tile_sta_spec cfg_clock] ff $ff q $q]
}

# The load sequence as phases: {len ns set {port-bit value ...}}.
proc zu::tilespice_load_phases {t bits} {
    set cfgclk [zu::tile_sta_spec cfg_clock]
    set out {}
    foreach st [zu::bitstream_steps $t $bits] {
        set v [dict create cfg_rst_n_in [dict get $st cfg_rst_n] $cfgclk [dict get $st cfg_clk]]
        set k 0; foreach b [dict get $st col] { dict set v col\[$k\] $b; incr k }
        set k 0; foreach b [dict get $st bl_in] { dict set v bl_in\[$k\] $b; incr k }
        lappend out [dict create len $::zu::tilespice::step_ns set $v]
    }
    return $out
}

# The run of a configuration: dict kind (lut or reg), start (the port bit a
# measured edge starts at), out (the output track's port bit), phases
# ({len set expect label ?window rise|fall?}: expect is the output track's
# value at the phase's end).
proc zu::tilespice_run_phases {t cfg} {
    set tb [zu::tilespice_tile $t]
    set K [dict get $t params lut]
    if {![scan [dict get $cfg lut] %x table]} { error "tilespice: lut '[dict get $cfg lut]'" }
    set ins {}
    for {set i 0} {$i < $K} {incr i} {
        if {![dict exists $cfg inputs $i]} { error "tilespice: the configuration names no track for LUT input $i" }
        lappend ins [zu::tile_sta_track_port $t [dict get $cfg inputs $i]]
    }
    if {[llength [lsort -unique $ins]] != $K} { error "tilespice: two LUT inputs on one track ([join $ins {, }])" }
    set out [zu::tile_sta_track_port $t [lindex [dict get $cfg out] 0]]
    set all [expr {(1 << $K) - 1}]
    # the measured edges: input 0 toggling with the others at 1 must toggle the output
    if {!(($table >> $all) & 1) || (($table >> ($all - 1)) & 1)} {
        error "tilespice: the table [dict get $cfg lut] does not pass input 0 with the others at 1"
    }
    set vals {{ins v} {
        set d {}
        set i 0
        foreach p $ins { lappend d $p [expr {($v >> $i) & 1}]; incr i }
        return $d
    }}
    set len $::zu::tilespice::vector_ns
    set clk [dict get $tb clk]; set rst [dict get $tb rst]
    set ph {}
    if {[dict get $cfg ff] == 0} {
        # input 0 low, high (the rising edge), low (the falling edge); then
        # each other input low in turn; then every input low
        set vs [list [expr {$all - 1}] $all [expr {$all - 1}]]
        for {set j 1} {$j < $K} {incr j} { lappend vs [expr {$all & ~(1 << $j)}] }
        lappend vs 0
        set k 0
        foreach v $vs {
            set p [dict create len $len set [dict merge [apply $vals $ins $v] [list $rst 0 $clk 0]] \
                expect [expr {($table >> $v) & 1}] label in$v]
            if {$k == 1} { dict set p window rise }
            if {$k == 2} { dict set p window fall }
            lappend ph $p
            incr k
        }
        return [dict create kind lut start [lindex $ins 0] out $out phases $ph]
    }
    # the register: {input value, clear released, clock, measured edge};
    # a rising clock takes the value of the phase before
    set seq [list [list $all 1 0 {}] [list $all 1 1 rise] [list [expr {$all - 1}] 1 0 {}] [list [expr {$all - 1}] 1 1 fall] \
                  [list $all 1 0 {}] [list $all 1 1 {}] [list $all 0 1 {}]]
    set q 0; set lastclk 0; set lastv $all
    foreach s $seq {
        lassign $s v r c w
        if {!$r} { set q 0 } elseif {$c && !$lastclk} { set q [expr {($table >> $lastv) & 1}] }
        set lastclk $c; set lastv $v
        set p [dict create len $len set [dict merge [apply $vals $ins $v] [list $rst $r $clk $c]] expect $q label in${v}_rst${r}_clk$c]
        if {$w ne ""} { dict set p window $w }
        lappend ph $p
    }
    return [dict create kind reg start $clk out $out phases $ph]
}

# ---------------------------------------------------------------- OpenSTA

# The measured path of a configuration: {start end} as OpenSTA names them
# (a port, or inst/pin).
proc zu::tilespice_path_ends {t cfg} {
    set paths [dict get [zu::tile_sta_paths $t $cfg] paths]
    if {[dict get $cfg ff] == 0} {
        return [list [zu::tile_sta_track_port $t [dict get $cfg inputs 0]] [lindex [dict get $paths lut to] 0]]
    }
    return [list [lindex [dict get $paths q from] 0] [lindex [dict get $paths q to] 0]]
}

# OpenSTA on each configuration (cfgs: tag -> configuration): zu::tile_sta's
# files and script up to its checks, then the path from the start to the
# end for each edge of the end, max and min.  o (optional): dir, libs (our
# Liberty files), spef (a SPEF of the routed tile, read after link_design:
# zu/fabric/tilewires.tcl).  Returns dict tag -> {log out paths}: paths
# from zu::tilespice_sta_read.
proc zu::tilespice_sta {t cfgs {o {}}} {
    set n [dict get $t name]
    set dir [expr {[dict exists $o dir] ? [dict get $o dir] : [zu::build_dir tests tile_spice $n sta]}]
    file mkdir $dir
    set libs [expr {[dict exists $o libs] ? [dict get $o libs] : [zu::tile_sta_libs]}]
    foreach l $libs { if {![file exists $l]} { error "tilespice: no Liberty $l (make views)" } }
    set out [dict create]
    dict for {tag cfg} $cfgs {
        set f [dict create libs $libs]
        if {[dict exists $o spef]} { dict set f spef [dict get $o spef] }
        dict set f verilog [zu::so_spit [file join $dir $n.v] [zu::tile_verilog $t]]
        dict set f sdc [zu::so_spit [file join $dir $n.sdc] [zu::tile_sta_sdc_text $t]]
        dict set f cfgsdc [zu::so_spit [file join $dir $n.$tag.cfg.sdc] [zu::tile_sta_cfg_text $t $cfg]]
        set c [zu::tile_sta_config $t $cfg]
        # the design read, the SDCs, the disabled drivers cut, as zu::tile_sta does
        set s [zu::tile_sta_setup_text $t $f [dict get $c disabled] [dict get $c undriven]]
        lassign [zu::tilespice_path_ends $t $cfg] from to
        set fo [expr {[string first / $from] >= 0 ? "get_pins" : "get_ports"}]
        set to_o [expr {[string first / $to] >= 0 ? "get_pins" : "get_ports"}]
        # each edge of the end: from the same edge of the input track (the
        # LUT passes input 0 unchanged, zu::tilespice_run_phases), or from
        # the clock's rising edge
        set edges [zu::tilespice_start_edges $cfg]
        append s "\n# the measured path to each edge of its end, max and min (zu::tilespice_sta)\n"
        foreach e {rise fall} {
            foreach w {max min} {
                append s "puts \"ZU-BEGIN tsp $e $w\"\n"
                append s "report_checks -[dict get $edges $e]_from \[$fo [list $from]\] -${e}_to \[$to_o [list $to]\] -path_delay $w -format full -digits 4 -fields {input_pins slew}\n"
                append s "puts \"ZU-END tsp\"\n"
            }
        }
        set log [file join $dir $n.$tag.tilespice.log]
        set text [zu::tile_sta_tool $s $log]
        dict set out $tag [dict create log $log out $text paths [zu::tilespice_sta_read $text $from $to [zu::tilespice_start_edges $cfg]]]
    }
    return $out
}

# The start's edge for each edge of the end: {rise r fall f}.
proc zu::tilespice_start_edges {cfg} {
    if {[dict get $cfg ff] == 0} { return {rise rise fall fall} }
    return {rise rise fall rise}
}

# The paths of a zu::tilespice_sta log (edges: zu::tilespice_start_edges):
# dict rise|fall (the end's edge) -> max|min -> dict
# pins ({pin edge time slew} in order), start (the start pin's time),
# arrival (the data arrival time), delay (arrival less start), edge (the
# end's edge, rise or fall).  A section missing, a path not from `from`
# to `to`, a line that does not read: an error.
proc zu::tilespice_sta_read {text from to edges} {
    if {![regexp -line {^ZU-DONE$} $text]} { error "tilespice: STA log without ZU-DONE (the run did not end)" }
    set out [dict create]
    foreach sec [zu::block_sections $text] {
        lassign $sec tag arg body
        if {$tag ne "tsp"} continue
        lassign $arg e w
        if {$e ni {rise fall} || $w ni {max min}} { error "tilespice: STA log: a section 'tsp $arg'" }
        if {[dict exists $out $e $w]} { error "tilespice: STA log: two sections 'tsp $arg'" }
        if {[regexp -line {^No paths found\.$} $body]} { error "tilespice: STA: no $w path from $from ($e) to $to" }
        set pins {}
        set arrival ""
        foreach line [split $body \n] {
            # the arrival, then again negated in the slack's sum
            if {[regexp {^\s*(-?\d+\.\d+)\s+data arrival time\s*$} $line -> a]} {
                if {$arrival eq ""} { set arrival $a } elseif {abs($a + $arrival) > 1e-4} { error "tilespice: STA log: the $w path for $e arrives at $arrival and at $a" }
                continue
            }
            # a pin's line: its edge, its name, its cell or direction in parentheses
            if {![regexp {\s[\^v]\s+\S+\s+\(} $line]} continue
            if {[regexp {^\s*(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+([\^v])\s+(\S+)\s+\(([^)]+)\)\s*$} $line -> slew delay time edge pin cell]} {
                lappend pins [list $pin [expr {$edge eq "^" ? "rise" : "fall"}] $time $slew]
                continue
            }
            error "tilespice: STA log: a path line that does not read: $line"
        }
        if {![llength $pins]} { error "tilespice: STA log: the $w path for $e lists no pin" }
        if {$arrival eq ""} { error "tilespice: STA log: the $w path for $e has no data arrival time" }
        lassign [lindex $pins 0] p0 e0 t0
        lassign [lindex $pins end] p1 e1 t1
        if {$p0 ne $from || $e0 ne [dict get $edges $e]} { error "tilespice: STA log: the $w path for $e starts at $p0 ($e0), not $from ([dict get $edges $e])" }
        if {$p1 ne $to || $e1 ne $e} { error "tilespice: STA log: the $w path for $e ends at $p1 ($e1), not $to ($e)" }
        if {abs($t1 - $arrival) > 1e-4} { error "tilespice: STA log: the $w path for $e arrives at $arrival, its last pin at $t1" }
        dict set out $e $w [dict create pins $pins start $t0 arrival $arrival delay [expr {$arrival - $t0}] edge $e1]
    }
    foreach e {rise fall} { foreach w {max min} {
        if {![dict exists $out $e $w]} { error "tilespice: STA log: no '$e $w' path section" }
    } }
    return $out
}

# The nets of an STA path (zu::tilespice_sta_read's): {{net edge ns} ...}:
# the start, then the net of every pin of a cell's output the path lists,
# in order, the end's net last; ns the time from the start, as OpenSTA
# reports it (derated).
proc zu::tilespice_path_nets {t path} {
    set insts [zu::tile_sta_insts $t]
    set pins [dict get $path pins]
    set t0 [dict get $path start]
    set out {}
    set k 0
    foreach p $pins {
        lassign $p pin e time
        set net ""
        if {[string first / $pin] < 0} {
            if {$k == 0 || $k == [llength $pins] - 1} { set net $pin }
        } else {
            lassign [split $pin /] inst lp
            if {![dict exists $insts $inst]} { error "tilespice: the STA path names $pin, no instance of the tile" }
            lassign [dict get $insts $inst] cell conns
            if {$k == 0 || $lp in [zu::cell::outputs $cell]} { set net [dict get $conns $lp] }
        }
        if {$net ne "" && [lindex $out end 0] ne $net} { lappend out [list $net $e [expr {$time - $t0}]] }
        incr k
    }
    if {[lindex $out end 0] ne [lindex $pins end 0]} { error "tilespice: the STA path does not end at a port" }
    return $out
}

# The nets ngspice measures for an STA path: {net edge ...}.
proc zu::tilespice_probes {t path} {
    return [concat {*}[lmap n [zu::tilespice_path_nets $t $path] {lrange $n 0 1}]]
}

# ---------------------------------------------------------------- ngspice

# The deck: every configuration of cfgs (tag -> configuration, in order)
# loaded and run in turn, in one transient.  netlist: the file
# zu::tilespice_netlist wrote; probes: tag -> rise|fall -> {net edge ...}
# (zu::tilespice_probes).  Returns dict deck, want (the measures'
# names), meta (what each measure means: runs, tag -> dict), tstop.
proc zu::tilespice_deck {t netlist cfgs probes} {
    set corner [zu::tile_sta_spec corner]
    set vdd [zu::spec::corner $corner vdd]
    set half [expr {$vdd / 2.0}]
    set ramp [zu::char::ramp [dict get $zu::spec::sdc input_transition]]
    set sample [zu::bench::bench_value sample_ns]
    set tb [zu::tilespice_tile $t]
    set ports [zu::tile_sta_ports $t]
    set subports [zu::tile_subckt_ports $t]
    set inputs {}
    foreach p [dict get $t ports] { if {[lindex $p 1] eq "input"} { lappend inputs {*}[zu::tile_port_bits $p] } }
    # the phases of every run, in time
    set phases {}
    set runs [dict create]
    set time 0.0
    set driven {}
    set prev {}
    dict for {tag cfg} $cfgs {
        set bits [zu::bitstream_bits $t $cfg]
        set rp [zu::tilespice_run_phases $t $cfg]
        # during the load the user ports keep the run's first values, the
        # register cleared, its clock low
        set first [dict get [lindex [dict get $rp phases] 0] set]
        set hold [dict merge $first [list [dict get $tb rst] 0 [dict get $tb clk] 0]]
        set t0 $time
        # clkrise: the start of each column's clock step, in column order
        set clkrise {}
        foreach p [zu::tilespice_load_phases $t $bits] {
            set v [dict merge $hold [dict get $p set]]
            if {[dict get $v [dict get $tb cfgclk]] == 1} { lappend clkrise $time }
            lappend phases [dict create t $time set $v]
            set time [expr {$time + [dict get $p len]}]
        }
        set tload $time
        set ws {}; set ss {}
        foreach p [dict get $rp phases] {
            lappend phases [dict create t $time set [dict get $p set]]
            if {[dict exists $p window]} { dict set ws [dict get $p window] $time }
            lappend ss [list [dict get $p label] [expr {$time + [dict get $p len] - $sample}] [dict get $p expect]]
            set time [expr {$time + [dict get $p len]}]
            foreach b [dict keys [dict get $p set]] { if {$b ni $driven} { lappend driven $b } }
        }
        foreach e {rise fall} {
            if {![dict exists $ws $e]} { error "tilespice: the run of $tag measures no $e edge" }
            if {![dict exists $probes $tag $e]} { error "tilespice: no nets to measure for $tag $e" }
        }
        dict set runs $tag [dict create cfg $cfg bits $bits prev $prev kind [dict get $rp kind] start [dict get $rp start] \
            out [dict get $rp out] t0 $t0 tload $tload clkrise $clkrise windows $ws samples $ss]
        set prev $bits
    }
    set tstop $time
    # a source on every input port and every track a run drives
    set srcs [dict create]
    foreach b [concat $inputs [lmap b $driven {expr {$b in $inputs ? [continue] : $b}}]] {
        set p0 [dict get [lindex $phases 0] set]
        set cur [expr {[dict exists $p0 $b] ? [dict get $p0 $b] : 0}]
        set pts [list 0 [expr {$cur * $vdd}]]
        foreach p $phases {
            if {![dict exists $p set $b]} continue
            set v [dict get $p set $b]
            if {$v == $cur} continue
            set a [dict get $p t]
            lappend pts [format %.10gn $a] [expr {$cur * $vdd}] [format %.10gn [expr {$a + $ramp}]] [expr {$v * $vdd}]
            set cur $v
        }
        dict set srcs $b $pts
    }
    set outs [lmap r [dict values $runs] {dict get $r out}]
    set n [dict get $t name]
    set d "* $n configured through its ports, then run (zu::tilespice_deck, zu/fabric/tilespice.tcl), corner $corner\n"
    append d [zu::spice::corner_lines $corner]
    append d ".include \"[file normalize $netlist]\"\n"
    set rails {VPWR 1 VGND 0}
    dict for {r lv} $rails { append d "V$r [string tolower $r] 0 [expr {$lv * $vdd}]\n" }
    dict for {b pts} $srcs { append d "V[zu::tilespice_node $b] [zu::tilespice_node $b] 0 PWL([join $pts { }])\n" }
    set load [dict get $zu::spec::sdc output_load]
    foreach b [dict get $ports outputs] {
        if {[dict exists $srcs $b]} continue
        append d "CL[zu::tilespice_node $b] [zu::tilespice_node $b] 0 ${load}p\n"
        if {$b in [dict get $ports inputs] && $b ni $outs} {
            append d "RT[zu::tilespice_node $b] [zu::tilespice_node $b] 0 $::zu::tilespice::tie_ohm\n"
        }
    }
    set pbits {}
    foreach p [dict get $t ports] { lappend pbits {*}[zu::tile_port_bits $p] }
    set conn {}
    foreach sp $subports {
        if {$sp in $pbits} { lappend conn [zu::tilespice_node $sp] } elseif {[dict exists $rails $sp]} { lappend conn [string tolower $sp] } else {
            error "tilespice: the tile's subcircuit has a port $sp that is neither a port bit nor a rail"
        }
    }
    append d "Xtile [join $conn] $n\n"
    # the measures
    set node {{pbits net} { expr {$net in $pbits ? [zu::tilespice_node $net] : "xtile.$net"} }}
    set m ""
    set want {}
    set lo [expr {[dict get $zu::spec::thresholds slew_lower] * $vdd}]
    set hi [expr {[dict get $zu::spec::thresholds slew_upper] * $vdd}]
    set grid {}
    dict for {tag r} $runs {
        set k 0
        foreach b [dict get $t bits] v [dict get $r bits] {
            set q [dict get $tb q [lindex $b 0]]
            append m ".meas tran zu_${tag}_bit$k find v(xtile.$q) at=[format %.6g [expr {[dict get $r tload] - $sample}]]n\n"
            lappend want zu_${tag}_bit$k
            # a bit set: when its latch took it (after its column's clock rose)
            if {$v} {
                set c [lindex [dict get $t address [lindex $b 0]] 0]
                append m ".meas tran zu_${tag}_w$k when v(xtile.$q)=$half rise=1 td=[format %.6g [lindex [dict get $r clkrise] $c]]n\n"
                lappend want zu_${tag}_w$k
            }
            # a bit the configuration before set: when the reset cleared it
            if {[llength [dict get $r prev]] && [lindex [dict get $r prev] $k]} {
                append m ".meas tran zu_${tag}_c$k when v(xtile.$q)=$half fall=1 td=[format %.6g [dict get $r t0]]n\n"
                lappend want zu_${tag}_c$k
            }
            incr k
        }
        set k 0
        foreach s [dict get $r samples] {
            append m ".meas tran zu_${tag}_s$k find v([zu::tilespice_node [dict get $r out]]) at=[format %.6g [lindex $s 1]]n\n"
            lappend want zu_${tag}_s$k
            incr k
        }
        dict for {e ts} [dict get $r windows] {
            # each net's 50 % crossing after the start's, as a delay from it
            # (six digits of a delay, not of a time past 100 ns)
            set k 0
            lassign [dict get $probes $tag $e] snet se
            set trig "trig v([apply $node $pbits $snet]) val=$half [string toupper $se]=1 td=[format %.6g $ts]n"
            foreach {net ne} [dict get $probes $tag $e] {
                append m ".meas tran zu_${tag}_${e}_n$k $trig targ v([apply $node $pbits $net]) val=$half [string toupper $ne]=1 td=[format %.6g $ts]n\n"
                lappend want zu_${tag}_${e}_n$k
                incr k
            }
            set o [zu::tilespice_node [dict get $r out]]
            set oe [lindex [dict get $probes $tag $e] end]
            set E [string toupper $oe]
            lassign [expr {$oe eq "rise" ? [list $lo $hi] : [list $hi $lo]}] a b
            append m ".meas tran zu_${tag}_${e}_slew trig v($o) val=$a $E=1 td=[format %.6g $ts]n targ v($o) val=$b $E=1 td=[format %.6g $ts]n\n"
            lappend want zu_${tag}_${e}_slew
            dict set runs $tag probes $e [dict get $probes $tag $e]
            lappend grid $ts [dict get $::zu::tilespice::window_ns [dict get $r kind]]
        }
    }
    # fine steps in the measuring windows: a source of its own with a
    # corner (a breakpoint) every grid_ns
    set g $::zu::tilespice::grid_ns
    set gp {0 0}
    set lv 0
    foreach {ts len} [lsort -real -index 0 -stride 2 $grid] {
        set ng [expr {int(ceil($len / $g))}]
        for {set i 0} {$i <= $ng} {incr i} {
            set lv [expr {1 - $lv}]
            lappend gp [format %.6gn [expr {$ts + $i * $g}]] [expr {$lv * 1e-3}]
        }
    }
    append d "Vgrid_zu grid_zu 0 PWL([join $gp { }])\nRgrid_zu grid_zu 0 1e6\n"
    append d ".save [join [lsort -unique [regexp -all -inline {v\([^)]+\)} $m]] { }]\n"
    append d $::zu::tilespice::options\n
    append d ".tran 0.01n [format %.6g $tstop]n 0 ${::zu::tilespice::max_step_ns}n\n"
    append d $m ".end\n"
    return [dict create deck $d want $want meta [dict create runs $runs vdd $vdd ramp $ramp] tstop $tstop]
}

# The .meas results of an ngspice log: name -> value for every name in
# want.  Every line that starts with a measure's name (zu_...) must read
# "name = number" (a trig/targ measure adds its targ= and trig=); a name of
# want missing, twice, or not a finite number: an error, never a zero.
proc zu::tilespice_measures {out want} {
    set got [dict create]
    foreach line [split $out \n] {
        if {![regexp {^\s*(zu_\w*)} $line -> name]} continue
        if {![regexp {^\s*(zu_\w+)\s*=\s*(\S+)(?:\s+targ=\s*\S+\s+trig=\s*\S+)?\s*$} $line -> name v] || ![zu::block_finite $v]} {
            error "tilespice: ngspice log: a measure line that does not read: $line"
        }
        if {[dict exists $got $name]} { error "tilespice: ngspice log: measure $name twice" }
        dict set got $name $v
    }
    set missing [lmap w $want {expr {[dict exists $got $w] ? [continue] : $w}}]
    if {[llength $missing]} {
        error "tilespice: ngspice log: no result for [join [lrange $missing 0 5] {, }][expr {[llength $missing] > 6 ? " ... ([llength $missing] in all)" : ""}]"
    }
    return $got
}

# The measures as results: dict tag -> dict cross (rise|fall -> {{net edge
# ns} ...}), slew (rise|fall -> ns), write (the slowest latch write: {ns
# bit}), clear (the slowest clear, or {}), bits and samples (the logic
# read), and faults: each configuration bit not its value, each sample
# not the truth table's.  Times in ns.
proc zu::tilespice_results {t meta res} {
    set vdd [dict get $meta vdd]
    set half [expr {[dict get $meta ramp] / 2.0}]
    set out [dict create]
    dict for {tag r} [dict get $meta runs] {
        set faults {}
        set k 0
        set write {}; set clear {}
        foreach b [dict get $t bits] v [dict get $r bits] {
            set volts [dict get $res zu_${tag}_bit$k]
            set got [zu::func::logic $volts $vdd]
            if {$got ne $v} { lappend faults "$tag: configuration bit [lindex $b 0] reads [format %.3f $volts] V ($got) after the load, want $v" }
            if {[dict exists $res zu_${tag}_w$k]} {
                set c [lindex [dict get $t address [lindex $b 0]] 0]
                set w [expr {[dict get $res zu_${tag}_w$k] * 1e9 - [lindex [dict get $r clkrise] $c] - $half}]
                if {$write eq "" || $w > [lindex $write 0]} { set write [list $w [lindex $b 0]] }
            }
            if {[dict exists $res zu_${tag}_c$k]} {
                set w [expr {[dict get $res zu_${tag}_c$k] * 1e9 - [dict get $r t0] - $half}]
                if {$clear eq "" || $w > [lindex $clear 0]} { set clear [list $w [lindex $b 0]] }
            }
            incr k
        }
        set hs [expr {$::zu::tilespice::step_ns / 2.0}]
        foreach {what w} [list write $write clear $clear] {
            if {$w ne "" && [lindex $w 0] > $hs} { lappend faults "$tag: the slowest latch $what ([lindex $w 1]) took [format %.3f [lindex $w 0]] ns, over half the load step ($hs ns)" }
        }
        set k 0
        foreach s [dict get $r samples] {
            lassign $s label at want
            set volts [dict get $res zu_${tag}_s$k]
            set got [zu::func::logic $volts $vdd]
            if {$got ne $want} { lappend faults "$tag: [dict get $r out] reads [format %.3f $volts] V ($got) at the end of phase $label, want $want" }
            incr k
        }
        set cross [dict create]; set slew [dict create]
        dict for {e ts} [dict get $r windows] {
            set k 0
            set win [dict get $::zu::tilespice::window_ns [dict get $r kind]]
            foreach {net ne} [dict get $r probes $e] {
                set at [expr {[dict get $res zu_${tag}_${e}_n$k] * 1e9}]
                if {$at + $half > $win} { lappend faults "$tag $e: $net crosses 50 % [format %.4f $at] ns after the start, past the fine-step window ($win ns)" }
                dict lappend cross $e [list $net $ne $at]
                incr k
            }
            dict set slew $e [expr {[dict get $res zu_${tag}_${e}_slew] * 1e9}]
        }
        dict set out $tag [dict create cross $cross slew $slew write $write clear $clear faults $faults]
    }
    return $out
}

# The faults of results (zu::tilespice_results) as an error: a
# configuration the tile did not take, an output that did not follow the
# table, a latch slower than half a step, a crossing past its window.
proc zu::tilespice_logic {results} {
    set bad {}
    dict for {tag r} $results { lappend bad {*}[dict get $r faults] }
    if {[llength $bad]} { error "tilespice: the tile at transistor level: [join $bad {; }]" }
    return {}
}

# The bench run: the deck into dir (default build/tests/tile_spice/<name>/sim),
# ngspice in batch there (one thread, zu::spice::batch).  Returns dict deck
# (zu::tilespice_deck's), out (ngspice's log), res (zu::tilespice_measures)
# and results (zu::tilespice_results); any fault of zu::tilespice_logic is
# an error.  o's vector_ns and window_ns, when given, stand for the
# namespace's during this run: a slower tile (the routed one, with its
# wires: zu/fabric/tilewires.tcl) needs longer phases and windows.
proc zu::tilespice_sim {t netlist cfgs probes {o {}}} {
    set dir [expr {[dict exists $o dir] ? [dict get $o dir] : [zu::build_dir tests tile_spice [dict get $t name] sim]}]
    file mkdir $dir
    set saved [dict create]
    foreach k {vector_ns window_ns} {
        if {[dict exists $o $k]} { dict set saved $k [set ::zu::tilespice::$k]; set ::zu::tilespice::$k [dict get $o $k] }
    }
    try {
        set dk [zu::tilespice_deck $t $netlist $cfgs $probes]
        zu::so_spit [file join $dir tile.sp] [dict get $dk deck]
        set out [zu::spice::batch $dir tile.sp]
        set res [zu::tilespice_measures $out [dict get $dk want]]
        set results [zu::tilespice_results $t [dict get $dk meta] $res]
        zu::tilespice_logic $results
    } finally {
        dict for {k v} $saved { set ::zu::tilespice::$k $v }
    }
    return [dict create deck $dk out $out res $res results $results]
}

# Write the tile of extracted cells (zu::tilespice_netlist) to path
# (default build/tiles/<name>/<name>.<mode>.spice); o as zu::tilespice_cells.
proc zu::tilespice_write {t {path {}} {o {}}} {
    set mode [expr {[dict exists $o mode] ? [dict get $o mode] : "c"}]
    if {$path eq ""} { set path [file join [zu::build_dir tiles [dict get $t name]] [dict get $t name].$mode.spice] }
    if {![dict exists $o dir]} { dict set o dir [file join [file dirname $path] cells] }
    return [zu::so_spit $path [zu::tilespice_netlist $t [zu::tilespice_cells $t $o]]]
}

# The whole run on tile t: OpenSTA on the two configurations of
# zu::tile_sta_configs, the nets of its max paths measured in ngspice on
# the tile of extracted cells.  o (optional): dir (default
# build/tests/tile_spice/<name>), libs (our Liberty files for OpenSTA),
# mode (the extraction's).  Returns dict cfgs, sta (zu::tilespice_sta's),
# netlist (its path), sim (zu::tilespice_sim's).
proc zu::tilespice_run {t {o {}}} {
    set dir [expr {[dict exists $o dir] ? [dict get $o dir] : [zu::build_dir tests tile_spice [dict get $t name]]}]
    set cfgs [zu::tile_sta_configs $t]
    set so [dict create dir [file join $dir sta]]
    if {[dict exists $o libs]} { dict set so libs [dict get $o libs] }
    set sta [zu::tilespice_sta $t $cfgs $so]
    set probes [dict create]
    dict for {tag r} $sta {
        foreach e {rise fall} { dict set probes $tag $e [zu::tilespice_probes $t [dict get $r paths $e max]] }
    }
    set co [dict create]
    if {[dict exists $o mode]} { dict set co mode [dict get $o mode] }
    set mode [expr {[dict exists $o mode] ? [dict get $o mode] : "c"}]
    set net [zu::tilespice_write $t [file join $dir [dict get $t name].$mode.spice] $co]
    set sim [zu::tilespice_sim $t $net $cfgs $probes [dict create dir [file join $dir sim]]]
    return [dict create cfgs $cfgs sta $sta netlist $net sim $sim]
}

# ---------------------------------------------------------------- the verdict

# OpenSTA against ngspice, like with like: each STA path's time at every
# net of the path (from its start), max divided by the late derate and min
# by the early one (spec.tcl derate), against ngspice's 50 % crossing of
# that net from the start's.  sta: zu::tilespice_sta's; results:
# zu::tilespice_sim's results; tol: the largest |STA - ngspice| / ngspice.
# Returns dict rows ({tag edge way net sta_ns spice_ns err} each) and
# faults: a net or edge of STA's path that is not the one ngspice measured,
# and each time off by more than tol ("off by" in the text).
proc zu::tilespice_compare {t sta results tol} {
    set der [dict create max [dict get $zu::spec::derate late] min [dict get $zu::spec::derate early]]
    set rows {}; set faults {}
    dict for {tag r} $results {
        if {![dict exists $sta $tag]} { lappend faults "$tag: no OpenSTA run"; continue }
        foreach e {rise fall} {
            set sim [dict get $r cross $e]
            foreach w {max min} {
                set what "$tag $e ($w)"
                if {![dict exists $sta $tag paths $e $w]} { lappend faults "$what: no OpenSTA path"; continue }
                set nets [zu::tilespice_path_nets $t [dict get $sta $tag paths $e $w]]
                if {[lmap n $nets {lindex $n 0}] ne [lmap n $sim {lindex $n 0}]} {
                    lappend faults "$what: OpenSTA's path runs through [join [lmap n $nets {lindex $n 0}] { }], ngspice measured [join [lmap n $sim {lindex $n 0}] { }]"
                    continue
                }
                foreach sn [lrange $sim 1 end] an [lrange $nets 1 end] {
                    lassign $sn net se sns
                    lassign $an - ae ans
                    if {$se ne $ae} { lappend faults "$what: $net [expr {$ae eq "rise" ? "rises" : "falls"}] in OpenSTA's path, ngspice measured it [expr {$se eq "rise" ? "rising" : "falling"}]" }
                    set sv [expr {$ans / [dict get $der $w]}]
                    if {!($sns > 0)} { lappend faults "$what: ngspice's time at $net is $sns ns"; continue }
                    set err [expr {($sv - $sns) / $sns}]
                    lappend rows [list $tag $e $w $net $sv $sns $err]
                    if {!(abs($err) <= $tol)} {
                        lappend faults [format "%s at %s: OpenSTA %.4f ns (derate undone), ngspice %.4f ns: off by %+.2f %%, over the tolerance %.2f %%" \
                            $what $net $sv $sns [expr {100.0 * $err}] [expr {100.0 * $tol}]]
                    }
                }
            }
        }
    }
    return [dict create rows $rows faults $faults]
}

# The row of greatest |err| (the first of equal ones), or {}.
proc zu::tilespice_worst {rows} {
    set w {}
    foreach r $rows {
        if {$w eq "" || abs([lindex $r 6]) > abs([lindex $w 6])} { set w $r }
    }
    return $w
}

# The figures of a run as text, a line each: each path's delay (OpenSTA max
# and min with the derate undone, ngspice, their ratio), the output's slew
# (reported, not judged), rise over fall, the slowest latch write and
# clear, the worst row.
proc zu::tilespice_summary {t sta results cmp} {
    set late [dict get $zu::spec::derate late]; set early [dict get $zu::spec::derate early]
    set s {}
    dict for {tag r} $results {
        set d [dict create]
        foreach e {rise fall} {
            set sp [lindex [dict get $r cross $e] end 2]
            set mx [expr {[dict get $sta $tag paths $e max delay] / $late}]
            set mn [expr {[dict get $sta $tag paths $e min delay] / $early}]
            set sl [lindex [dict get $sta $tag paths $e max pins] end 3]
            dict set d $e [list $sp $mx]
            lappend s [format "%s %s: ngspice %.4f ns, OpenSTA max %.4f (%.4f / %.2f), min %.4f (%.4f / %.2f), max / ngspice %.4f; output slew ngspice %.4f, OpenSTA %.4f" \
                $tag $e $sp $mx [dict get $sta $tag paths $e max delay] $late $mn [dict get $sta $tag paths $e min delay] $early [expr {$mx / $sp}] \
                [dict get $r slew $e] $sl]
        }
        lappend s [format "%s rise / fall: ngspice %.4f, OpenSTA %.4f" $tag \
            [expr {[lindex [dict get $d rise] 0] / [lindex [dict get $d fall] 0]}] [expr {[lindex [dict get $d rise] 1] / [lindex [dict get $d fall] 1]}]]
        set wr [dict get $r write]; set cl [dict get $r clear]
        lappend s "$tag load: slowest latch write [format %.3f [lindex $wr 0]] ns ([lindex $wr 1])[expr {$cl eq "" ? "" : [format ", slowest clear %.3f ns ([lindex $cl 1])" [lindex $cl 0]]}], step $::zu::tilespice::step_ns ns"
    }
    set w [zu::tilespice_worst [dict get $cmp rows]]
    if {$w ne ""} { lappend s [format "worst: %s %s (%s) at %s, OpenSTA %.4f ns, ngspice %.4f ns, %+.2f %%" {*}[lrange $w 0 5] [expr {100.0 * [lindex $w 6]}]] }
    return [join $s \n]
}
