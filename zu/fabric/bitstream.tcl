# zu/fabric/bitstream.tcl -- a tile configuration becomes its bits and the
# load sequence of the configuration ports.
#
# A configuration (a file of Tcl dict text, '#' lines are comments; keys may
# be left out, every bit not set is 0):
#   lut     the truth table in hex, 2^K / 4 digits (K = 2: one), bit i the
#           output for input value i, input 0 the least significant: AND4
#           is 8000
#   ff      1: the CLB output is the register's; 0: the LUT's (bypass)
#   inputs  {i track ...}: LUT input i reads that track, one of its four
#           candidates (tiles/<kind>/README.md); an input not named reads
#           candidate 0
#   out     {track ...}: the CLB output drives these tracks
#   switch  {{from to} ...}: the switch box drives track `to` from `from`
#           (same track number, another side)
#   bits    {name 0|1 ...}: bits by name, set last
# Refused with an error that names the fault: an unknown key, track, bit or
# input; a table of the wrong length; a track two drivers would drive; a
# loop of switch-box drivers (each would be the other's only source).
#
# The load sequence (zu::bitstream_steps): configuration reset low, then
# high; then column by column: col one-hot and the column's bits on bl_in
# with cfg_clk low, cfg_clk high (the column's word line opens: its latches
# take the bit lines), cfg_clk low; last, col and bl_in back to 0.  The
# reset comes first so that no partly loaded configuration enables a driver
# the whole one does not: no track has two drivers while loading either.

proc zu::bitstream_read {path} {
    if {![file exists $path]} { error "no configuration file $path" }
    set f [open $path]; set text [read $f]; close $f
    set body [join [lmap l [split $text \n] {expr {[string match {#*} [string trimleft $l]] ? "" : $l}}] \n]
    if {[catch {dict size $body}]} { error "$path: not a configuration (Tcl dict text of lut, ff, inputs, out, switch, bits)" }
    return $body
}

# The bits (0/1 in address order) of configuration cfg on tile t.
proc zu::bitstream_bits {t cfg} {
    set K [dict get $t params lut]
    set routing [dict get $t routing]
    set tracks [dict get $routing tracks]
    set names [lmap b [dict get $t bits] {lindex $b 0}]
    set val [dict create]
    foreach n $names { dict set val $n 0 }
    dict for {key v} $cfg {
        switch -- $key {
            lut {
                set digits [zu::bitstream_lut_digits $K]
                if {![regexp {^[0-9a-fA-F]+$} $v] || [string length $v] != $digits} {
                    error "configuration: lut must be $digits hex digits (a LUT$K's [expr {1 << $K}] bits), got '$v'"
                }
                scan $v %x tt
                if {$tt >> (1 << $K)} { error "configuration: lut $v has bits past a LUT$K's [expr {1 << $K}]" }
                for {set i 0} {$i < (1 << $K)} {incr i} { dict set val lut_$i [expr {($tt >> $i) & 1}] }
            }
            ff {
                if {$v ni {0 1}} { error "configuration: ff must be 0 or 1, got '$v'" }
                dict set val ff $v
            }
            inputs {
                if {[catch {dict size $v}]} { error "configuration: inputs must be pairs of input and track, got '$v'" }
                dict for {i trk} $v {
                    if {![dict exists $routing candidates $i]} { error "configuration: no LUT input '$i' (the tile has 0 to [expr {$K - 1}])" }
                    if {$trk ni $tracks} { error "configuration: no track '$trk' (the tile has [join $tracks {, }])" }
                    set s [lsearch -exact [dict get $routing candidates $i] $trk]
                    if {$s < 0} { error "configuration: LUT input $i cannot read track $trk (its tracks: [join [dict get $routing candidates $i] {, }])" }
                    dict set val cb_${i}_0 [expr {$s & 1}]
                    dict set val cb_${i}_1 [expr {$s >> 1}]
                }
            }
            out {
                foreach trk $v {
                    if {$trk ni $tracks} { error "configuration: no track '$trk' (the tile has [join $tracks {, }])" }
                    set bit [zu::bitstream_driver $routing out $trk]
                    if {$bit eq ""} { error "configuration: the CLB output cannot drive track $trk" }
                    dict set val $bit 1
                }
            }
            switch {
                foreach pair $v {
                    if {[llength $pair] != 2} { error "configuration: a switch connection is {from to}, got '$pair'" }
                    lassign $pair from to
                    foreach trk $pair {
                        if {$trk ni $tracks} { error "configuration: no track '$trk' (the tile has [join $tracks {, }])" }
                    }
                    set bit [zu::bitstream_driver $routing $from $to]
                    if {$bit eq ""} { error "configuration: the switch box has no connection from $from to $to (disjoint: same track number, another side)" }
                    dict set val $bit 1
                }
            }
            bits {
                if {[catch {dict size $v}]} { error "configuration: bits must be pairs of name and value, got '$v'" }
                dict for {n b} $v {
                    if {$n ni $names} { error "configuration: no bit '$n' in [dict get $t name]" }
                    if {$b ni {0 1}} { error "configuration: bit $n must be 0 or 1, got '$b'" }
                    dict set val $n $b
                }
            }
            default { error "configuration: unknown key '$key' (lut, ff, inputs, out, switch, bits)" }
        }
    }
    zu::bitstream_judge $t $val
    return [lmap n $names {dict get $val $n}]
}

# A LUT's truth table in hex: 2^K / 4 digits, at least one.
proc zu::bitstream_lut_digits {K} { return [expr {max(1, (1 << $K) / 4)}] }
proc zu::bitstream_lut_hex {K table} { return [format %0*X [zu::bitstream_lut_digits $K] $table] }

# The bit of the driver from `from` to track `to`, or "".
proc zu::bitstream_driver {routing from to} {
    dict for {bit ends} [dict get $routing drivers] {
        if {$ends eq [list $from $to]} { return $bit }
    }
    return ""
}

# Refuse bits that put two drivers on a track or close a loop of drivers.
proc zu::bitstream_judge {t val} {
    set on {}
    dict for {bit ends} [dict get $t routing drivers] {
        if {[dict get $val $bit]} { lappend on $bit $ends }
    }
    set by [dict create]
    foreach {bit ends} $on { dict lappend by [lindex $ends 1] $bit }
    dict for {trk bits} $by {
        if {[llength $bits] > 1} { error "configuration: two drivers on track $trk ([join $bits {, }])" }
    }
    # Each track has at most one driver now: follow each driver back.
    dict for {trk bits} $by {
        set seen [list $trk]
        set at $trk
        while {[dict exists $by $at]} {
            set from [lindex [dict get [dict get $t routing drivers] [lindex [dict get $by $at] 0]] 0]
            if {$from eq "out"} break
            if {$from in $seen} { error "configuration: a loop of switch-box drivers through [join [lreverse $seen] { -> }] -> $from" }
            lappend seen $from
            set at $from
        }
    }
}

# The load sequence of bits on tile t: a list of steps, each a dict of the
# configuration ports' values (cfg_rst_n, cfg_clk, col and bl_in as bit
# lists, index 0 first).
proc zu::bitstream_steps {t bits} {
    set R [dict get $t rows]; set C [dict get $t columns]
    if {[llength $bits] != [llength [dict get $t bits]]} { error "[llength $bits] bits for a tile of [llength [dict get $t bits]]" }
    set zc [lrepeat $C 0]; set zr [lrepeat $R 0]
    set steps [list [dict create cfg_rst_n 0 cfg_clk 0 col $zc bl_in $zr] [dict create cfg_rst_n 1 cfg_clk 0 col $zc bl_in $zr]]
    for {set c 0} {$c < $C} {incr c} {
        set frame $zr
        set b 0
        foreach bit [dict get $t bits] {
            lassign [dict get $t address [lindex $bit 0]] bc br
            if {$bc == $c} { lset frame $br [lindex $bits $b] }
            incr b
        }
        set col [lreplace $zc $c $c 1]
        foreach clk {0 1 0} { lappend steps [dict create cfg_rst_n 1 cfg_clk $clk col $col bl_in $frame] }
    }
    lappend steps [dict create cfg_rst_n 1 cfg_clk 0 col $zc bl_in $zr]
    return $steps
}

# The load sequence as text: one step a line, "cfg_rst_n cfg_clk col bl_in",
# each bus most significant bit first.
proc zu::bitstream_text {t steps} {
    set s "# load sequence of [dict get $t name] (zu::bitstream): cfg_rst_n cfg_clk col\[[expr {[dict get $t columns] - 1}]:0\] bl_in\[[expr {[dict get $t rows] - 1}]:0\], one step a line\n"
    foreach st $steps {
        append s "[dict get $st cfg_rst_n] [dict get $st cfg_clk] [join [lreverse [dict get $st col]] {}] [join [lreverse [dict get $st bl_in]] {}]\n"
    }
    return $s
}

# zu::bitstream <kind> <configuration file> ?-lut K -tracks W? ?-out F?:
# the load sequence, into F or returned.
proc zu::bitstream {kind path args} {
    set out ""
    if {[set i [lsearch -exact $args -out]] >= 0} {
        set out [lindex $args [expr {$i + 1}]]
        set args [lreplace $args $i [expr {$i + 1}]]
    }
    set t [zu::tile_build $kind {*}$args]
    set text [zu::bitstream_text $t [zu::bitstream_steps $t [zu::bitstream_bits $t [zu::bitstream_read $path]]]]
    if {$out eq ""} { return $text }
    zu::so_spit $out $text
    return $out
}
