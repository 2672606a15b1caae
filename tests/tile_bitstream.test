# Gate: the bitstream writer (zu/fabric/bitstream.tcl).  A configuration
# becomes the bits named, at the addresses of the tile's description, and a
# load sequence that writes each column's bits while only that column is
# selected; a configuration that puts two drivers on one track, closes a
# loop of switch-box drivers, or names a track, input, bit or key the tile
# lacks is refused with an error that names it.  Cases just past each
# limit: one driver on a track passes, two fail; a chain of switch-box
# drivers passes, the same chain closed fails.
package require tcltest 2
namespace import -force ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. zuloom.tcl]

set tb_t [zu::tile_build clb -lut 4 -tracks 4]
set tb_dir [zu::build_dir tests tile_bitstream]

# The names of the bits set to 1.
proc tb_on {t bits} {
    set on {}
    foreach b [dict get $t bits] v $bits { if {$v} { lappend on [lindex $b 0] } }
    return $on
}

test tile-bitstream-and4 "AND4 from w0..w3 onto e0: lut_15, the input selects, ob_e_0, and nothing else" -body {
    tb_on $tb_t [zu::bitstream_bits $tb_t {lut 8000 inputs {0 w0 1 w1 2 w2 3 w3} out e0}]
} -result {lut_15 ob_e_0}

test tile-bitstream-inputs "each LUT input's select bits pick the candidate named (candidate v: cb_i_0 = v & 1, cb_i_1 = v >> 1)" -body {
    set bad {}
    dict for {i cands} [dict get $tb_t routing candidates] {
        foreach c $cands v {0 1 2 3} {
            set on [tb_on $tb_t [zu::bitstream_bits $tb_t [dict create inputs [dict create $i $c]]]]
            set want {}
            if {$v & 1} { lappend want cb_${i}_0 }
            if {$v >> 1} { lappend want cb_${i}_1 }
            if {$on ne $want} { lappend bad "input $i track $c: $on, want $want" }
        }
    }
    set bad
} -result {}

test tile-bitstream-lut-order "a truth table's bit i is bit lut_i (input 0 the least significant)" -body {
    tb_on $tb_t [zu::bitstream_bits $tb_t {lut 0006 ff 1}]
} -result {lut_1 lut_2 ff}

test tile-bitstream-sequence "the load sequence: reset, then each column's bits on bl_in while that column alone is selected and cfg_clk is high" -body {
    set bits [zu::bitstream_bits $tb_t {lut 6996 ff 1 inputs {0 n0 1 w2} out {e0 s3} switch {{w1 e1} {n2 s2}}}]
    set steps [zu::bitstream_steps $tb_t $bits]
    set bad {}
    if {[dict get [lindex $steps 0] cfg_rst_n] != 0} { lappend bad "the first step does not reset" }
    set seen {}
    foreach st $steps {
        if {![dict get $st cfg_clk]} continue
        set sel [lsearch -all [dict get $st col] 1]
        if {[llength $sel] != 1} { lappend bad "cfg_clk high with columns {$sel} selected"; continue }
        set c [lindex $sel 0]
        lappend seen $c
        foreach b [dict get $tb_t bits] v $bits {
            lassign [dict get $tb_t address [lindex $b 0]] bc br
            if {$bc == $c && [lindex [dict get $st bl_in] $br] != $v} { lappend bad "[lindex $b 0] (column $c row $br): bit line [lindex [dict get $st bl_in] $br], want $v" }
        }
    }
    if {$seen ne [zu::tile_range [dict get $tb_t columns]]} { lappend bad "columns written: $seen" }
    set bad
} -result {}

test tile-bitstream-text "the load sequence as text: a line a step, buses most significant bit first" -body {
    set text [zu::bitstream_text $tb_t [zu::bitstream_steps $tb_t [zu::bitstream_bits $tb_t {lut 8000}]]]
    set lines [lrange [split [string trim $text] \n] 1 end]
    # lut_15 is column 1, row 6: the steps writing column 1 carry bl_in 001000000
    list [llength $lines] [lindex $lines 0] [lindex $lines 6] [lindex $lines end]
} -result [list [expr {2 + 3 * 9 + 1}] {0 0 000000000 000000000} {1 1 000000010 001000000} {1 0 000000000 000000000}]

# ---- refusals
foreach {name cfg msg} {
    two-drivers-out    {out e0 switch {{w0 e0}}}          {configuration: two drivers on track e0 (*)}
    two-drivers-switch {switch {{n1 e1} {w1 e1}}}         {configuration: two drivers on track e1 (*)}
    two-drivers-bits   {out s2 bits {sb_n_s_2 1}}         {configuration: two drivers on track s2 (*)}
    loop-2             {switch {{w0 e0} {e0 w0}}}         {configuration: a loop of switch-box drivers through *}
    loop-3             {switch {{w3 n3} {n3 e3} {e3 w3}}} {configuration: a loop of switch-box drivers through *}
    loop-4             {switch {{w2 n2} {n2 e2} {e2 s2} {s2 w2}}} {configuration: a loop of switch-box drivers through *}
    track-unknown      {out e4}                           {configuration: no track 'e4' *}
    track-side         {switch {{x0 e0}}}                 {configuration: no track 'x0' *}
    switch-other-t     {switch {{w0 e1}}}                 {configuration: the switch box has no connection from w0 to e1 *}
    switch-same-side   {switch {{w0 w0}}}                 {configuration: the switch box has no connection from w0 to w0 *}
    switch-shape       {switch {w0}}                      {configuration: a switch connection is {from to}, got 'w0'}
    out-west           {out w0}                           {configuration: the CLB output cannot drive track w0}
    input-unknown      {inputs {4 w0}}                    {configuration: no LUT input '4' *}
    input-not-cand     {inputs {0 e0}}                    {configuration: LUT input 0 cannot read track e0 *}
    bit-unknown        {bits {lut_16 1}}                  {configuration: no bit 'lut_16' in zuloom_clb_l4_t4}
    bit-value          {bits {ff 2}}                      {configuration: bit ff must be 0 or 1, got '2'}
    lut-short          {lut 800}                          {configuration: lut must be 4 hex digits *}
    lut-long           {lut 08000}                        {configuration: lut must be 4 hex digits *}
    lut-hex            {lut 80G0}                         {configuration: lut must be 4 hex digits *}
    ff-value           {ff yes}                           {configuration: ff must be 0 or 1, got 'yes'}
    key-unknown        {luts 8000}                        {configuration: unknown key 'luts' *}
} {
    test tile-bitstream-refuse-$name "refused: $cfg" -body {
        zu::bitstream_bits $tb_t $cfg
    } -returnCodes error -match glob -result $msg
}

# ---- just inside: one driver a track, an open chain
test tile-bitstream-one-driver "one driver on each track, a chain of three switch connections and the output: accepted" -body {
    llength [tb_on $tb_t [zu::bitstream_bits $tb_t {out {e0 s1} switch {{w2 n2} {n2 e2} {e2 s2} {e0 n0}}}]]
} -result 6

# ---- the configuration file and the command
test tile-bitstream-file "a configuration file (comments, a dict) becomes its load sequence through zu/cli.tcl" -body {
    set out [file join $tb_dir and4.load]
    file delete -force $out
    exec tclsh [file join $zu::root zu cli.tcl] bitstream clb [file join $zu::root tests cases tile_and4.cfg] -lut 4 -tracks 4 -out $out
    llength [split [string trim [zu::so_slurp $out]] \n]
} -result 31
test tile-bitstream-file-missing "a missing configuration file is an error" -body {
    zu::bitstream_read [file join $tb_dir no_such.cfg]
} -returnCodes error -match glob -result {no configuration file *}
test tile-bitstream-file-garbled "a configuration file cut in a brace is an error, and writes nothing" -body {
    set f [zu::so_spit [file join $tb_dir garbled.cfg] "lut 8000\ninputs \{0 w0 1 w1\n"]
    set out [file join $tb_dir garbled.load]
    file delete -force $out
    set rc [catch {exec tclsh [file join $zu::root zu cli.tcl] bitstream clb $f -out $out} msg]
    list $rc [string match "*not a configuration*" $msg] [file exists $out]
} -result {1 1 0}

cleanupTests
