# Gate: an independent simulation of the tile's OpenSTA figures (every
# reported figure is compared with an independent simulation, tightly
# enough to catch a factor of 2, a swapped edge and min for max).  zu/fabric/tilespice.tcl builds the spec's tile (clb 4/4) of
# our cells' extracted netlists, configures it through its ports in ngspice
# at tt (the load sequence of zu::bitstream_steps), drives its LUT inputs
# and its clock, and measures, along the paths OpenSTA reports on the same
# configuration, the delay from the start to every net a cell drives: the
# track-to-track path through the LUT (ff 0: trk_w[0] -> connection box ->
# LUT tree -> bypass -> ob_e_0 -> trk_e[0]) and the register's clock to
# the track (ff 1), each edge of the output.  OpenSTA's times, its max path
# divided by the late derate and its min path by the early one, must be
# within spec.tcl's tile_spice_rel of ngspice's at every net.
# Must fail, each on data the test changes (never a switch in the product):
#   - ngspice's time at the output track moved 1 % of the tolerance past it,
#     over and under (1 % inside passes), each path, each edge;
#   - OpenSTA's rise paths compared with ngspice's falls and the other way
#     round; every OpenSTA time doubled, and halved; OpenSTA's min paths in
#     place of its max;
#   - OpenSTA on a copy of our Liberty with tgmux2_1's delays halved;
#   - an ngspice log with a measure's line removed, garbled, doubled or
#     failed; an OpenSTA log with a section removed or a number garbled
#     (errors, never a zero);
#   - a configuration bit or an output sample of the wrong value, a latch
#     write slower than half a load step (errors);
#   - an extracted netlist missing, one with two ports in the other order,
#     ngspice missing from PATH (clear errors).
# tests/all.tcl: long
package require tcltest 2
namespace import -force ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. zuloom.tcl]

# spec.tcl's tile_spice_rel: |OpenSTA - ngspice| / ngspice at each net of
# a measured path.  Runs on
# the 4/4 tile at tt: the largest error 3.1 % (the LUT path's rise at the
# output track); edges swapped, the register path's errors 11.4 and 13.7 %
# at Q (4.7 % at the output track: the output alone would not catch it),
# the LUT path's 31 % and more; min for max 8.2 % and more; the test prints
# them.
set tsp_tol [dict get $zu::spec::limits tile_spice_rel]
set tsp_bug "DELIBERATE TEST BUG (tests/tile_spice.test)"
set tsp_dir [zu::build_dir tests tile_spice]
set tsp_t [zu::tile_build clb -lut 4 -tracks 4]
set tsp_t0 [clock milliseconds]

# The run, once (OpenSTA on both configurations, the extraction, ngspice);
# a run that failed fails every test that needs it, with its error, and is
# not run again.
proc tsp_base {} {
    global tsp_base tsp_base_err tsp_t tsp_dir
    if {[info exists tsp_base_err]} { error $tsp_base_err }
    if {![info exists tsp_base]} {
        set t0 [clock milliseconds]
        if {[catch {zu::tilespice_run $tsp_t [dict create dir [file join $tsp_dir base]]} r]} {
            set tsp_base_err $r
            error $r
        }
        set tsp_base $r
        puts "tile_spice: OpenSTA, the extraction and ngspice took [format %.1f [expr {([clock milliseconds] - $t0) / 1000.0}]] s"
    }
    return $tsp_base
}
proc tsp_cmp {sta {results {}}} {
    global tsp_t tsp_tol
    if {$results eq ""} { set results [dict get [tsp_base] sim results] }
    return [zu::tilespice_compare $tsp_t $sta $results $tsp_tol]
}
# The faults of a comparison that are times off the tolerance, by tag.
proc tsp_off {cmp} {
    set out {}
    foreach f [dict get $cmp faults] {
        if {[string match "*off by*" $f]} { dict lappend out [lindex $f 0] $f }
    }
    return $out
}
# OpenSTA's paths with every time (start, pins, arrival) times k.
proc tsp_scale_paths {sta k} {
    dict for {tag r} $sta {
        foreach e {rise fall} {
            foreach w {max min} {
                set p [dict get $r paths $e $w]
                dict set p pins [lmap x [dict get $p pins] {lreplace $x 2 2 [expr {[lindex $x 2] * $k}]}]
                foreach key {start arrival delay} { dict set p $key [expr {[dict get $p $key] * $k}] }
                dict set r paths $e $w $p
            }
        }
        dict set sta $tag $r
    }
    return $sta
}

# ---------------------------------------------------------------- the comparison

test tile-spice-compare "clb 4/4 at tt: OpenSTA (derates undone) within the tolerance of ngspice at every net of both paths, both edges, max and min" -body {
    set b [tsp_base]
    set cmp [tsp_cmp [dict get $b sta]]
    puts "tile_spice: [join [split [zu::tilespice_summary $tsp_t [dict get $b sta] [dict get $b sim results] $cmp] \n] "\ntile_spice: "]"
    foreach r [dict get $cmp rows] {
        puts [format "tile_spice:   %s %s %s %-10s OpenSTA %.4f ngspice %.4f %+.2f %%" {*}[lrange $r 0 5] [expr {100.0 * [lindex $r 6]}]]
    }
    set ends [lsort -unique [lmap r [dict get $cmp rows] {expr {[lindex $r 3] eq {trk_e[0]} ? [lrange $r 0 2] : [continue]}}]]
    list [llength [dict get $cmp rows]] $ends [dict get $cmp faults]
} -result {44 {{ff0 fall max} {ff0 fall min} {ff0 rise max} {ff0 rise min} {ff1 fall max} {ff1 fall min} {ff1 rise max} {ff1 rise min}} {}}

test tile-spice-paths "OpenSTA's paths: trk_w\[0\] through the connection box, the LUT tree, the bypass and ob_e_0 to trk_e\[0\] (ff 0); the register's clock through Q and the bypass (ff 1); each edge as ngspice saw it" -body {
    set b [tsp_base]
    set out {}
    foreach tag {ff0 ff1} {
        foreach e {rise fall} {
            set nets [zu::tilespice_path_nets $tsp_t [dict get $b sta $tag paths $e max]]
            lappend out $tag $e [lmap n $nets {lindex $n 0}] [lsort -unique [lmap n $nets {lindex $n 1}]] \
                [lsort -unique [lmap n [dict get $b sim results $tag cross $e] {lindex $n 1}]]
        }
    }
    set out
} -result {ff0 rise {{trk_w[0]} cb_0_lo lutin_0 lutx_0_7 lutx_1_3 lutx_2_1 lut_out clb_out {trk_e[0]}} rise rise ff0 fall {{trk_w[0]} cb_0_lo lutin_0 lutx_0_7 lutx_1_3 lutx_2_1 lut_out clb_out {trk_e[0]}} fall fall ff1 rise {clk ff_q clb_out {trk_e[0]}} rise rise ff1 fall {clk ff_q clb_out {trk_e[0]}} {fall rise} {fall rise}}

test tile-spice-logic "the load configured the tile: every latch holds its bit, every output sample is the table's, every write and clear within half a step, every crossing inside its window" -body {
    set b [tsp_base]
    set out {}
    dict for {tag r} [dict get $b sim results] {
        set half [expr {$::zu::tilespice::step_ns / 2.0}]
        lappend out $tag [dict get $r faults] [expr {[lindex [dict get $r write] 0] < $half}] \
            [expr {[dict get $r clear] eq "" || [lindex [dict get $r clear] 0] < $half}]
    }
    set out
} -result {ff0 {} 1 1 ff1 {} 1 1}

# ---------------------------------------------------------------- the tolerance's limits

# ngspice's time at the output track set so that OpenSTA's max path is off
# by d (relative), OpenSTA's min path made the max's (its derate swapped)
# so that the two rows of a net judge the same number.
test tile-spice-limit "the output track's time moved 1 % of the tolerance past it fails, over and under; 1 % inside passes (each path, each edge)" -body {
    set b [tsp_base]
    set late [dict get $zu::spec::derate late]; set early [dict get $zu::spec::derate early]
    set out {}
    foreach tag {ff0 ff1} {
        foreach e {rise fall} {
            set sta [dict get $b sta]
            set p [dict get $sta $tag paths $e max]
            set mn $p
            dict set mn pins [lmap x [dict get $p pins] {lreplace $x 2 2 [expr {[dict get $p start] + ([lindex $x 2] - [dict get $p start]) * $early / $late}]}]
            dict set sta $tag paths $e min $mn
            set sv [expr {[dict get $p delay] / $late}]
            foreach k {1.01 -1.01 0.99 -0.99} {
                set res [dict get $b sim results]
                set c [dict get $res $tag cross $e]
                lset c end 2 [expr {$sv / (1.0 + $k * $tsp_tol)}]
                dict set res $tag cross $e $c
                set f [dict get [tsp_cmp $sta $res] faults]
                lappend out [llength [lsearch -all -glob $f "$tag $e (*) at trk_e\\\[0\\\]:*off by*"]]
            }
        }
    }
    set out
} -result [lrepeat 4 2 2 0 0]

test tile-spice-swapped-edge "OpenSTA's rise path against ngspice's fall, and fall against rise: off the tolerance on both paths (the register's at its Q, where the output's times are closer than the tolerance)" -body {
    set b [tsp_base]
    set sta [dict get $b sta]
    dict for {tag r} $sta {
        set rise [dict get $r paths rise]
        dict set sta $tag paths rise [dict get $r paths fall]
        dict set sta $tag paths fall $rise
    }
    set cmp [tsp_cmp $sta]
    set off [tsp_off $cmp]
    foreach tag {ff0 ff1} {
        set least [lindex [lsort -real -index 1 [lmap r [dict get $cmp rows] {expr {[lindex $r 0] eq $tag ? [list [lindex $r 3] [expr {abs([lindex $r 6])}]] : [continue]}}]] 0]
        set most [lindex [lsort -real -decreasing -index 1 [lmap r [dict get $cmp rows] {expr {[lindex $r 0] eq $tag ? [list [lindex $r 3] [expr {abs([lindex $r 6])}]] : [continue]}}]] 0]
        puts [format "tile_spice: edges swapped, %s: least |error| %.2f %% (%s), greatest %.2f %% (%s)" $tag [expr {100 * [lindex $least 1]}] [lindex $least 0] [expr {100 * [lindex $most 1]}] [lindex $most 0]]
    }
    list [expr {[llength [dict get $off ff0]] > 0}] [expr {[llength [dict get $off ff1]] > 0}] \
        [llength [lsearch -all -glob [dict get $off ff1] "* at ff_q:*"]]
} -result {1 1 4}

test tile-spice-factor-2 "every OpenSTA time doubled, or halved: off the tolerance at every net" -body {
    set b [tsp_base]
    set out {}
    foreach k {2.0 0.5} {
        set cmp [tsp_cmp [tsp_scale_paths [dict get $b sta] $k]]
        lappend out $k [expr {[llength [dict get $cmp rows]] == [llength [lsearch -all -glob [dict get $cmp faults] "*off by*"]]}]
    }
    set out
} -result {2.0 1 0.5 1}

test tile-spice-min-for-max "OpenSTA's min paths in place of its max: off the tolerance, each path, each edge" -body {
    set b [tsp_base]
    set sta [dict get $b sta]
    dict for {tag r} $sta {
        foreach e {rise fall} { dict set sta $tag paths $e max [dict get $r paths $e min] }
    }
    set off [lsearch -all -inline -glob [dict get [tsp_cmp $sta] faults] "* (max) at trk_e\\\[0\\\]:*off by*"]
    foreach f $off { puts "tile_spice: min for max: $f" }
    lsort [lmap f $off {lrange $f 0 1}]
} -result {{ff0 fall} {ff0 rise} {ff1 fall} {ff1 rise}}

test tile-spice-lib-tgmux-half "OpenSTA on a copy of our Liberty with tgmux2_1's delays halved: both paths off the tolerance" -body {
    set b [tsp_base]
    set lib [lindex [zu::tile_sta_libs] 0]
    set copy [file join $tsp_dir damage tgmux_half.lib]
    file mkdir [file dirname $copy]
    set n [zu::block_lib_scale $lib [zu::full_name tgmux2_1] 0.5 $copy]
    zu::so_spit $copy "/* $tsp_bug: tgmux2_1's cell_rise and cell_fall halved */\n[zu::so_slurp $copy]"
    set sta [zu::tilespice_sta $tsp_t [dict get $b cfgs] [dict create dir [file join $tsp_dir damage sta] libs [list $copy]]]
    set off [tsp_off [tsp_cmp $sta]]
    foreach tag {ff0 ff1} { puts "tile_spice: tgmux2_1 halved ($n tables), $tag: [lindex [dict get $off $tag] 0]" }
    list [expr {[llength [dict get $off ff0]] > 0}] [expr {[llength [dict get $off ff1]] > 0}]
} -result {1 1}

# ---------------------------------------------------------------- logs that do not read

test tile-spice-log-damage "an ngspice log with a measure's line removed, garbled, doubled or failed: an error, never a zero" -body {
    set b [tsp_base]
    set log [dict get $b sim out]
    set want [dict get $b sim deck want]
    set out [list intact [catch {zu::tilespice_measures $log $want}]]
    regexp -line {^zu_ff0_s1\s*=.*$} $log line
    foreach {how re sub} [list \
        removed  {(?n)^zu_ff0_rise_n8\s*=.*\n} {} \
        garbled  {(?n)^(zu_ff0_rise_n8\s*=\s*)\S+} {\11.39x3e-09} \
        letters  {(?n)^(zu_ff1_fall_slew\s*=\s*)\S+} {\1abc} \
        empty    {(?n)^(zu_ff1_fall_n3\s*=).*$} {\1} \
        nan      {(?n)^(zu_ff0_bit16\s*=\s*)\S+} {\1nan} \
        failed   {(?n)^(zu_ff1_rise_n1\s*=\s*)\S+} {\1failed} \
        doubled  {(?n)^zu_ff0_s1\s*=.*$} "&\n$line"] {
        if {![regsub $re $log $sub d]} { error "damage $how changed nothing" }
        lappend out $how [catch {zu::tilespice_measures "* $tsp_bug: $how\n$d" $want}]
    }
    set out
} -result {intact 0 removed 1 garbled 1 letters 1 empty 1 nan 1 failed 1 doubled 1}

test tile-spice-sta-log-damage "an OpenSTA log with a section removed, a number garbled or no end: an error" -body {
    set b [tsp_base]
    set t $tsp_t
    set cfg [dict get $b cfgs ff0]
    lassign [zu::tilespice_path_ends $t $cfg] from to
    set edges [zu::tilespice_start_edges $cfg]
    set log [dict get $b sta ff0 out]
    set out [list intact [catch {zu::tilespice_sta_read $log $from $to $edges}]]
    foreach {how re sub} {
        no_section {ZU-BEGIN tsp fall min\n.*?ZU-END tsp\n} {}
        pin_time   {(?n)^(\s+\S+\s+\S+\s+)\d+\.\d+(\s+\^ lut_3_0/X )} {\1x.yz\2}
        pin_line   {(?n)^(\s+\S+\s+\S+\s+)(\S+)(\s+v lut_1_3/X )} {\1\2 0.1\3}
        arrival    {(?n)^(\s+)(\S+)(\s+data arrival time)$} {\1-\3}
        no_done    {(?n)^ZU-DONE$} {}
        other_end  {(?n)(\^ )trk_e\[0\] \(inout\)} {\1trk_e[1] (inout)}
    } {
        if {![regsub $re $log $sub d]} { error "damage $how changed nothing" }
        lappend out $how [catch {zu::tilespice_sta_read "$tsp_bug: $how\n$d" $from $to $edges}]
    }
    set out
} -result {intact 0 no_section 1 pin_time 1 pin_line 1 arrival 1 no_done 1 other_end 1}

# ---------------------------------------------------------------- a wrong configuration

test tile-spice-wrong-config "a configuration bit or an output sample of the wrong value, a write slower than half a step: faults, and an error" -body {
    set b [tsp_base]
    set meta [dict get $b sim deck meta]
    set vdd [dict get $meta vdd]
    set bits [lmap x [dict get $tsp_t bits] {lindex $x 0}]
    set k [lsearch -exact $bits ff]
    set out {}
    # the ff bit read back as its other value, in each configuration
    foreach tag {ff0 ff1} {
        set res [dict get $b sim res]
        dict set res zu_${tag}_bit$k [expr {$vdd - [dict get $res zu_${tag}_bit$k]}]
        set f [dict get [zu::tilespice_results $tsp_t $meta $res] $tag faults]
        lappend out [llength $f] [string match "$tag: configuration bit ff reads *" [lindex $f 0]]
    }
    # the output after the rising edge (sample 1) at the other rail
    set res [dict get $b sim res]
    dict set res zu_ff0_s1 0.0
    set r [zu::tilespice_results $tsp_t $meta $res]
    lappend out [dict get $r ff0 faults] [catch {zu::tilespice_logic $r} e] [string match "tilespice: the tile at transistor level: *" $e]
    # a latch that took its bit 1.1 ns after its column's clock
    set res [dict get $b sim res]
    set w [lindex [lsort [lsearch -all -inline -glob [dict keys $res] zu_ff0_w*]] 0]
    dict set res $w [expr {[dict get $res $w] + 1.1e-9}]
    lappend out [llength [lsearch -all -glob [dict get [zu::tilespice_results $tsp_t $meta $res] ff0 faults] "ff0: the slowest latch write * over half the load step*"]]
} -result {1 1 1 1 {{ff0: trk_e[0] reads 0.000 V (0) at the end of phase in15, want 1}} 1 1 1}

test tile-spice-slowest "the slowest latch write of two unequal ones is the one judged, in both orders" -body {
    set b [tsp_base]
    set meta [dict get $b sim deck meta]
    set r [dict get $meta runs ff0]
    set half [expr {[dict get $meta ramp] / 2.0}]
    set bits [lmap x [dict get $tsp_t bits] {lindex $x 0}]
    set out {}
    foreach {x y} {0.3 0.6 0.6 0.3} {
        set res [dict get $b sim res]
        foreach name {lut_15 ob_e_0} ns [list $x $y] {
            set k [lsearch -exact $bits $name]
            set c [lindex [dict get $tsp_t address $name] 0]
            dict set res zu_ff0_w$k [expr {([lindex [dict get $r clkrise] $c] + $half + $ns) * 1e-9}]
        }
        set w [dict get [zu::tilespice_results $tsp_t $meta $res] ff0 write]
        lappend out [lindex $w 1] [format %.3f [lindex $w 0]]
    }
    set out
} -result {ob_e_0 0.600 lut_15 0.600}

# ---------------------------------------------------------------- missing inputs

test tile-spice-no-netlist "an extracted netlist that is missing, or has two ports in the other order: a clear error" -body {
    set dir [file join $tsp_dir damage cells]
    set a [catch {zu::tilespice_cells $tsp_t [dict create dir $dir netlists [dict create tgmux2_1 [file join $tsp_dir damage none.spice]]]} ea]
    set src [zu::bench::extracted tgmux2_1 c]
    set text [zu::so_slurp $src]
    set full [zu::full_name tgmux2_1]
    if {![regsub -line "^(\\.subckt $full) A0 A1 " $text {\1 A1 A0 } text]} { error "no .subckt line to damage in $src" }
    set copy [zu::so_spit [file join $tsp_dir damage $full.ports.spice] "* $tsp_bug: A0 and A1 exchanged on the .subckt line\n$text"]
    set b [catch {zu::tilespice_cells $tsp_t [dict create dir $dir netlists [dict create tgmux2_1 $copy]]} eb]
    set c [catch {zu::tilespice_netlist $tsp_t [dict create tgmux2_1 $copy]} ec]
    list $a [string match "tilespice: no extracted netlist of tgmux2_1: * does not exist" $ea] \
        $b [string match "tilespice: * has the ports {A1 A0 S *}, the reference schematic {A0 A1 S *}*" $eb] \
        $c [string match "tilespice: no extracted netlist given for *" $ec]
} -result {1 1 1 1 1 1}

test tile-spice-no-ngspice "ngspice missing from PATH: a clear error, no result" -body {
    set b [tsp_base]
    set probes [dict create]
    dict for {tag r} [dict get $b sta] { foreach e {rise fall} { dict set probes $tag $e [zu::tilespice_probes $tsp_t [dict get $r paths $e max]] } }
    set saved $env(PATH)
    array unset ::auto_execs
    set env(PATH) [zu::build_dir tests tile_spice empty_path]
    set rc [catch {zu::tilespice_sim $tsp_t [dict get $b netlist] [dict get $b cfgs] $probes [dict create dir [file join $tsp_dir nongspice]]} err]
    set env(PATH) $saved
    array unset ::auto_execs
    list $rc $err
} -result {1 {missing tool: 'ngspice' is not on PATH (see README, set-up)}}

# ---------------------------------------------------------------- what the bench is

# The lines of subcircuit name in a netlist text, between its .subckt and
# .ends lines.
proc tsp_subckt_body {text name} {
    set in 0; set out {}
    foreach l [split $text \n] {
        if {[regexp "^\\.subckt $name " $l]} { set in 1; continue }
        if {$in && [regexp {^\.ends} $l]} break
        if {$in} { lappend out $l }
    }
    return [join $out \n]
}

test tile-spice-netlist "the netlist: every cell's extracted subcircuit (its devices with sa/sb/sd), then the tile's subcircuit of zu::tile_spice" -body {
    set b [tsp_base]
    set text [zu::so_slurp [dict get $b netlist]]
    set out {}
    foreach cell [lsort -unique [lmap i [dict get $tsp_t insts] {lindex $i 1}]] {
        set full [zu::full_name $cell]
        set n [regexp -all -line "^\\.subckt $full " $text]
        set body [tsp_subckt_body $text $full]
        set devs [regexp -all -line {^X\S* .*sky130_fd_pr__\S+fet\S*} $body]
        set stressed [regexp -all -line {^X\S* .*sky130_fd_pr__\S+fet\S* .*sa=\S+ sb=\S+ sd=\S+} $body]
        lappend out [list $cell $n [expr {$devs > 0 && $devs == $stressed}] [string match "*NGSPICE file created from $full.ext*" $text]]
    }
    lappend out [expr {[string first [zu::tile_subckt $tsp_t] $text] >= 0}]
} -result {{buf_4 1 1 1} {cfglat_1 1 1 1} {clkgate_1 1 1 1} {dfrtp_1 1 1 1} {tbuf_2 1 1 1} {tgmux2_1 1 1 1} 1}

test tile-spice-deck "the deck: the tt models and temperature, the supply, the SDC's transition on the input tracks and load on the output track, the undriven tracks tied, one thread" -body {
    set b [tsp_base]
    set d [dict get $b sim deck deck]
    set vdd [zu::spec::corner tt vdd]
    set ramp [zu::char::ramp [dict get $zu::spec::sdc input_transition]]
    regexp -line {^VVPWR vpwr 0 (\S+)$} $d -> v
    regexp -line {^Vtrk_w_0 trk_w_0 0 PWL\(0 \S+ (\S+)n \S+ (\S+)n } $d -> a z
    set tied [lsort [lmap {- n} [regexp -all -inline -line {^RT\S+ (\S+) 0 \S+$} $d] {set n}]]
    list [expr {[string first [zu::spice::corner_lines tt] $d] >= 0}] [expr {$v == $vdd}] \
        [expr {abs(($z - $a) - $ramp) < 1e-6}] \
        [regexp -line "^CLtrk_e_0 trk_e_0 0 [dict get $zu::spec::sdc output_load]p\$" $d] $tied \
        [regexp -line {^set num_threads=1$} [zu::so_slurp [file join $tsp_dir base sim .spiceinit]]]
} -result {1 1 1 1 {trk_e_1 trk_e_2 trk_e_3 trk_n_0 trk_n_1 trk_n_2 trk_n_3 trk_s_0 trk_s_1 trk_s_2 trk_s_3} 1}

test tile-spice-worst "zu::tilespice_worst: the row of greatest |error| of unequal ones, in both orders" -body {
    set a {ff0 rise max x 1.0 1.02 -0.02}
    set c {ff1 fall min y 1.0 0.97 0.03}
    list [lindex [zu::tilespice_worst [list $a $c]] 3] [lindex [zu::tilespice_worst [list $c $a]] 3] \
         [lindex [zu::tilespice_worst [list {t e w p 1 1 0.04} {t e w q 1 1 -0.01}]] 3] [lindex [zu::tilespice_worst [list {t e w q 1 1 -0.01} {t e w p 1 1 0.04}]] 3]
} -result {y y p p}

puts "tile_spice: the file's tests took [format %.1f [expr {([clock milliseconds] - $tsp_t0) / 1000.0}]] s"
cleanupTests
