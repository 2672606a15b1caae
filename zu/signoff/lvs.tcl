# zu/signoff/lvs.tcl -- the LVS gate of one cell, run from tclsh: Magic's
# extraction (zu::extract_cell, through zu::run_magic) against the reference
# schematic (cells/<cell>/zuloom__<cell>.spice, written apart from the
# layout), compared by netgen (by exec) with the kit's set-up, and the port
# order compared apart from netgen, which matches top-level pins by name
# (KIT-NOTES, "netgen LVS"); the SPICE port and device readers the LEF check
# and the tests share; the MOS tolerances of the kit's netgen set-up; and
# the writers of damaged netlist copies that the LVS tests feed the gate.

# The LVS gate: extraction (zu::extract_cell, devices only) against the
# reference schematic, compared by netgen with the kit's set-up.
proc zu::signoff_lvs {gds cell schematic outdir} {
    zu::need_tool netgen
    set gds [file normalize $gds]; set outdir [file normalize $outdir]
    if {![file exists $schematic]} { error "signoff: no reference schematic $schematic" }
    file mkdir $outdir
    zu::run_magic $outdir [list zu::extract_cell $gds $cell $outdir lvs]
    return [zu::lvs_compare [file join $outdir $cell.lvs.spice] $cell $schematic $outdir]
}

# The netgen half of the LVS gate, on an extracted netlist (the layout's, or
# a damaged copy).  Passes only on "Circuits match uniquely", no property
# errors, and the same ports in the same order in both .subckt lines: netgen
# matches top-level pins by name, so two ports swapped in either line pass
# netgen, while a user who instantiates the CDL by position gets another
# cell.
proc zu::lvs_compare {ext cell schematic outdir} {
    zu::need_tool netgen
    set ext [file normalize $ext]
    set rep [file join $outdir [file rootname [file tail $ext]].txt]
    file delete -force $rep
    catch {exec netgen -batch lvs "$ext $cell" "[file normalize $schematic] $cell" [zu::kit netgen] $rep 2>@1} log
    zu::so_spit [file join $outdir $cell.netgen.log] $log
    if {![file exists $rep]} { error "signoff: netgen wrote no report\n[zu::tail $log 20]" }
    set text [zu::so_slurp $rep]
    set match [regexp {Final result:\s*Circuits match uniquely\.} $text]
    set props [regexp {Property errors were found} $text]
    set pl [zu::spice_ports $ext $cell]; set ps [zu::spice_ports $schematic $cell]
    set pins [expr {[lsort $pl] eq [lsort $ps]}]
    set order [expr {$pl eq $ps}]
    set result "no match"
    if {$match} { set result "match" }
    if {$match && $props} { set result "match with property errors" }
    if {$match && $pins && !$order} { set result "match but port order differs: layout {$pl}, schematic {$ps}" }
    if {$match && !$pins} { set result "match but pins differ" }
    return [dict create pass [expr {$match && !$props && $pins && $order}] result $result \
        match $match property_errors $props port_order $order pins_layout $pl pins_schematic $ps report $rep]
}

# A SPICE file as lines, continuation lines joined, and the index of the
# .subckt line of cell among them (an error where there is none).
proc zu::spice_lines {path} { split [regsub -all {\n\+} [zu::so_slurp $path] " "] \n }
proc zu::spice_subckt_at {lines cell path} {
    set k 0
    foreach line $lines {
        if {[string tolower [lindex $line 0]] eq ".subckt" && [lindex $line 1] eq $cell} { return $k }
        incr k
    }
    error "signoff: no .subckt $cell in $path"
}

# The ports of a subcircuit in a SPICE file.
proc zu::spice_ports {path cell} {
    set line [lindex [set lines [zu::spice_lines $path]] [zu::spice_subckt_at $lines $cell $path]]
    set ports {}
    foreach t [lrange $line 2 end] { if {![string match *=* $t]} { lappend ports $t } }
    return $ports
}

# The MOS devices (X lines with a w= and an l=) of a subcircuit: one dict a
# device, {name nets {d g s b} model w l}, in file order.  A device line
# without both is an error, not a device left out.
proc zu::spice_devices {path cell} {
    set lines [zu::spice_lines $path]
    set out {}
    foreach line [lrange $lines [zu::spice_subckt_at $lines $cell $path]+1 end] {
        set head [string tolower [lindex $line 0]]
        if {$head eq ".ends"} { return $out }
        if {![string match x* $head]} continue
        set nets {}; set model ""; set p [dict create]
        foreach t [lrange $line 1 end] {
            if {[regexp {^([A-Za-z_]+)=(.*)$} $t -> k v]} { dict set p [string tolower $k] $v } \
            elseif {![dict size $p]} { lappend nets $t }
        }
        set model [lindex $nets end]; set nets [lrange $nets 0 end-1]
        if {[llength $nets] != 4 || ![dict exists $p w] || ![dict exists $p l] \
                || ![string is double -strict [dict get $p w]] || ![string is double -strict [dict get $p l]]} {
            error "signoff: $path: device line of $cell not read as a MOS device with w and l: $line"
        }
        lappend out [dict create name [lindex $line 0] nets $nets model $model w [dict get $p w] l [dict get $p l]]
    }
    error "signoff: no .ends after .subckt $cell in $path"
}

# The devices netgen merges as parallel fingers (the kit's set-up: parallel
# {l critical} {w add}): same model, gate, bulk, source/drain pair and L.
# One dict a group, {model l w <summed> fingers <device names> nets}, sorted
# by model, then summed W, then the first finger's name.
proc zu::lvs_parallel_groups {devices} {
    set g [dict create]
    foreach d $devices {
        lassign [dict get $d nets] dr ga sr bu
        set key [list [dict get $d model] [dict get $d l] $ga $bu [lsort [list $dr $sr]]]
        dict lappend g $key $d
    }
    set out {}
    dict for {key ds} $g {
        set w 0.0
        foreach d $ds { set w [expr {$w + [dict get $d w]}] }
        lappend out [dict create model [lindex $key 0] l [lindex $key 1] w $w \
            fingers [lmap d $ds {dict get $d name}] nets [lrange $key 2 end]]
    }
    return [lsort -command {apply {{a b} {
        foreach k {model w} {
            set c [expr {$k eq "w" ? ([dict get $a w] < [dict get $b w] ? -1 : [dict get $a w] > [dict get $b w] ? 1 : 0)
                                   : [string compare [dict get $a $k] [dict get $b $k]]}]
            if {$c} { return $c }
        }
        string compare [lindex [dict get $a fingers] 0] [lindex [dict get $b fingers] 0]
    }}} $out]
}

# The MOS tolerance of one device model in the kit's netgen set-up, read
# from the file itself: {w <rel> l <rel>} from its `property ... tolerance`
# line for the device list that holds the model.  netgen judges a pair of
# values a, b by 2|a-b|/(a+b) against it, strictly (KIT-NOTES, "netgen LVS").
# Both circuits' lines must state the same numbers; a model the file does
# not list, or a tolerance that is not a number, is an error.
proc zu::netgen_tolerance {model {setup {}}} {
    if {$setup eq ""} { set setup [zu::kit netgen] }
    set devices {}; set found [dict create]
    foreach line [split [zu::so_slurp $setup] \n] {
        set line [string trim $line]
        if {[regexp {^set\s+devices\s+\{\s*\}$} $line]} { set devices {}; continue }
        if {[regexp {^lappend\s+devices\s+(.+)$} $line -> names]} { lappend devices {*}$names; continue }
        if {$model ni $devices} continue
        if {[regexp {^property\s+"-(circuit[12])\s+\$dev"\s+tolerance\s+(.*)$} $line -> circ rest]} {
            set t [dict create]
            foreach pair $rest {
                lassign $pair k v
                if {[llength $pair] != 2 || ![string is double -strict $v] || $v <= 0} {
                    error "signoff: $setup: tolerance of $model not read: $line"
                }
                dict set t $k $v
            }
            if {![dict exists $t w] || ![dict exists $t l]} { error "signoff: $setup: no w and l tolerance for $model: $line" }
            dict set found $circ $t
        }
    }
    if {![dict exists $found circuit1] || ![dict exists $found circuit2]} {
        error "signoff: $setup states no MOS tolerance for $model in both circuits"
    }
    foreach k {w l} {
        if {[dict get $found circuit1 $k] != [dict get $found circuit2 $k]} {
            error "signoff: $setup: $model's $k tolerance differs between the circuits"
        }
    }
    return [dict create w [dict get $found circuit1 w] l [dict get $found circuit1 l]]
}

# The value whose difference from ref, as netgen measures it (2|a-b|/(a+b)),
# is d: above ref (side up) or below it (side down).
proc zu::lvs_value_at {ref d side} {
    switch -- $side {
        up      { return [expr {$ref * (2.0 + $d) / (2.0 - $d)}] }
        down    { return [expr {$ref * (2.0 - $d) / (2.0 + $d)}] }
        default { error "signoff: side '$side' is not up or down" }
    }
}

# The difference a W/L damage sets (netgen's measure): lvs_past (spec
# signoff) of the tolerance past the limit (where past) or inside it (where
# inside).
proc zu::lvs_offset {tol key where} {
    set f [zu::so_param lvs_past]
    switch -- $where {
        past    { return [expr {[dict get $tol $key] * (1 + $f)}] }
        inside  { return [expr {[dict get $tol $key] * (1 - $f)}] }
        default { error "signoff: where '$where' is not past or inside" }
    }
}

# ---- damaged netlist copies, for the LVS tests: each writes a copy of a
# netlist (an extracted one, or a cell's CDL under build/cells) with one
# change, and returns the copy.  Nothing here writes a source file.

# Two ports of a .subckt line swapped.
proc zu::lvs_copy_ports_swapped {src dst cell a b} {
    set lines [zu::spice_lines $src]
    set k [zu::spice_subckt_at $lines $cell $src]
    set line [lindex $lines $k]
    set ia [lsearch -exact $line $a]; set ib [lsearch -exact $line $b]
    if {$ia < 2 || $ib < 2 || $a eq $b} { error "signoff: ports $a and $b are not two ports of $cell in $src" }
    set line [lreplace [lreplace $line $ia $ia $b] $ib $ib $a]
    return [zu::so_spit $dst [join [lreplace $lines $k $k [join $line]] \n]]
}

# One device's w= or l= set to value (written with 7 significant digits:
# a part in 1e7, against a margin of 1e-4 of the value at a 1 % tolerance).
proc zu::lvs_copy_device_set {src dst cell device key value} {
    set lines [zu::spice_lines $src]
    set hit -1
    for {set k [expr {[zu::spice_subckt_at $lines $cell $src] + 1}]} {$k < [llength $lines]} {incr k} {
        set line [lindex $lines $k]
        if {[string tolower [lindex $line 0]] eq ".ends"} break
        if {[lindex $line 0] eq $device} { set hit $k; break }
    }
    if {$hit < 0} { error "signoff: no device $device in $cell of $src" }
    set line [lindex $lines $hit]
    set new [regsub -nocase "(\\s)$key=\[^\\s\]+" $line "\\1$key=[format %.7g $value]"]
    if {$new eq $line} { error "signoff: device $device of $src has no $key=" }
    return [zu::so_spit $dst [join [lreplace $lines $hit $hit $new] \n]]
}

# The device a W/L damage moves: in a netlist's subcircuit, the first device
# netgen does not merge with another (which single) or the first finger of
# the first merged group (which merged), in zu::lvs_parallel_groups' order.
# Returns {device model w <the finger's> sum <the group's W> l fingers}.
proc zu::lvs_device_pick {path cell which} {
    if {$which ni {single merged}} { error "signoff: which '$which' is not single or merged" }
    set devices [zu::spice_devices $path $cell]
    foreach g [zu::lvs_parallel_groups $devices] {
        set n [llength [dict get $g fingers]]
        if {$which eq "single" ? $n != 1 : $n < 2} continue
        set name [lindex [dict get $g fingers] 0]
        foreach d $devices { if {[dict get $d name] eq $name} { set w [dict get $d w] } }
        return [dict create device $name model [dict get $g model] w $w sum [dict get $g w] \
            l [dict get $g l] fingers [dict get $g fingers]]
    }
    error "signoff: no $which device in $cell of $path"
}

# The value a picked device's w or l takes so that netgen sees the
# difference d (its measure) above or below: W is judged as the merged
# group's sum, so the finger moves by what moves the sum; L is judged a
# finger at a time (a finger whose L differs past the tolerance no longer
# merges).
proc zu::lvs_moved_value {pick key updown d} {
    switch -- $key {
        w { return [expr {[dict get $pick w] + [zu::lvs_value_at [dict get $pick sum] $d $updown] - [dict get $pick sum]}] }
        l { return [zu::lvs_value_at [dict get $pick l] $d $updown] }
        default { error "signoff: key '$key' is not w or l" }
    }
}
