# Gate: the library Verilog.  views/zuloom.v holds every cell's functional
# model with specify numbers read from the tt Liberty at spec.tcl's
# verilog_point; they must agree with views/<tt Liberty> within specify_rel,
# the file must be what zu::write_verilog writes now, iverilog must compile
# it, and its specify paths must delay each output by the numbers it states.
package require tcltest 2
namespace import -force ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. zuloom.tcl]

set vcells [expr {[info exists env(ZU_CELLS)] ? $env(ZU_CELLS) : [zu::cells]}]
set vviews [file join $zu::root views]
set vfile  [file join $vviews zuloom.v]
set vlib   [zu::verilog::tt_lib $vviews]
set vdir   [zu::build_dir tests verilog]

# One file's text with one specparam's value multiplied by factor: the
# damaged copies the gate must catch.
proc verilog_scaled_copy {src dst name factor} {
    set text [zu::verilog::read_text $src]
    set re "(specparam\\s+$name\\s*=\\s*)(\[^;\]+);"
    if {![regexp $re $text -> head value]} { error "no specparam $name in $src" }
    regsub $re $text "\\1[format %.7g [expr {$value * $factor}]];" text
    set f [open $dst w]; puts -nonewline $f $text; close $f
    return $dst
}

test verilog-1 "every specify number in views/zuloom.v agrees with the tt Liberty at the stated point" -body {
    set report [zu::verilog::check $vfile $vlib]
    puts "cell_verilog: specify numbers against [file tail $vlib]:\n$report"
    set report
    # one line a tagged number of every cell
    set want 0
    foreach c [zu::cells] { incr want [llength [zu::verilog::tags [zu::verilog::read_text [zu::verilog::model_file $c]]]] }
    expr {[llength [split $report \n]] == $want && $want > 0}
} -result 1

test verilog-2 "views/zuloom.v is exactly what zu::write_verilog writes from views/ now (edited nowhere else, not stale)" -body {
    set now [zu::verilog::library_text $vlib]
    set committed [zu::verilog::read_text $vfile]
    expr {$now eq $committed}
} -result 1

test verilog-3 "each cell's model in views/zuloom.v is its cells/ model with only the tagged numbers changed" -body {
    set text [zu::verilog::read_text $vfile]
    set out {}
    foreach c $vcells {
        set lib_part [zu::verilog::module_text $text [zu::full_name $c]]
        # drop the "// ---- cell" marker line and the separator before the next
        set lib_part [join [lrange [split $lib_part \n] 1 end] \n]
        set src [zu::verilog::read_text [zu::verilog::model_file $c]]
        set a [string trimright [zu::verilog::skeleton $lib_part]]
        set b [string trimright [zu::verilog::skeleton $src]]
        set ntags [llength [zu::verilog::tags $src]]
        lappend out [list $c [expr {$a eq $b}] [expr {$ntags > 0 && $ntags == [llength [zu::verilog::tags $lib_part]]}]]
    }
    set out
} -result [lmap c $vcells {list $c 1 1}]

# Limits of specify_rel (relative only: the numbers are written at full
# precision, so no absolute floor is needed; zero must match exactly).
test verilog-limit-1 "specify_rel: just past the limit over and under fails, just inside passes" -body {
    set rel [dict get $zu::spec::limits specify_rel]
    set out {}
    foreach lib {0.3 -0.2} {
        lappend out [zu::verilog::agrees [expr {$lib * (1 + 1.01 * $rel)}] $lib] \
                    [zu::verilog::agrees [expr {$lib * (1 - 1.01 * $rel)}] $lib] \
                    [zu::verilog::agrees [expr {$lib * (1 + 0.99 * $rel)}] $lib] \
                    [zu::verilog::agrees [expr {$lib * (1 - 0.99 * $rel)}] $lib]
    }
    lappend out [zu::verilog::agrees 0.0 0.0] [zu::verilog::agrees 1e-6 0.0]
} -result {0 0 1 1 0 0 1 1 1 0}

# The first tagged number of a kind (delay, constraint) in the library file:
# the one the limits cases move.
proc verilog_first_tag {vfile kind} {
    foreach t [zu::verilog::tags [zu::verilog::read_text $vfile]] {
        if {[dict get $t kind] eq $kind} { return [dict get $t name] }
    }
    error "no tagged $kind in $vfile"
}

test verilog-limit-2 "a copy of views/zuloom.v with one delay 1.02x (over) fails, naming it" -body {
    set name [verilog_first_tag $vfile delay]
    set bad [verilog_scaled_copy $vfile [file join $vdir zuloom_over.v] $name 1.02]
    list [catch {zu::verilog::check $bad $vlib} m] [string match "*$name*disagrees beyond specify_rel*" $m]
} -result {1 1}

test verilog-limit-3 "a copy with one constraint 0.98x (under) fails; one 1.005x (inside) passes" -body {
    set name [verilog_first_tag $vfile constraint]
    set bad [verilog_scaled_copy $vfile [file join $vdir zuloom_under.v] $name 0.98]
    set ok  [verilog_scaled_copy $vfile [file join $vdir zuloom_inside.v] $name 1.005]
    list [catch {zu::verilog::check $bad $vlib} m] [string match "*$name*disagrees*" $m] \
         [catch {zu::verilog::check $ok $vlib}]
} -result {1 1 0}

# iverilog: both port variants compile with specify on.
foreach {vn defs} {plain {} power {-DUSE_POWER_PINS}} {
    test verilog-compile-$vn "iverilog -gspecify compiles views/zuloom.v ($vn pins)" -body {
        zu::need_tool iverilog
        exec iverilog -gspecify {*}$defs -o [file join $vdir compile_$vn.vvp] $vfile 2>@1
        file exists [file join $vdir compile_$vn.vvp]
    } -result 1
}

# Each specify path delays its output in simulation by the number the file
# states (to the 1 ps precision of its timescale).  The testbench runs in
# ps: iverilog truncates path delays to the driving module's time unit.
# What each tagged delay needs, from the cell's definition: the steps that
# set the state up ({pin value} each, 10 ns apart), the edge that fires the
# path, the output and the level it must reach.
proc verilog_delay_plan {cell vtext} {
    set plan {}
    foreach t [zu::verilog::tags [zu::verilog::module_text $vtext [zu::full_name $cell]]] {
        if {[dict get $t kind] ne "delay"} continue
        set out [dict get $t pin]; set rel [dict get $t related]; set type [dict get $t type]
        set level [expr {[dict get $t table] eq "cell_rise"}]
        if {[zu::cell::kind $cell] eq "tristate"} {
            # the data arc enabled; the enable's arcs from a floating output
            # (z) or to it: enable cell_rise is z->1, cell_fall z->0;
            # disable cell_rise 0->z, cell_fall 1->z
            set tp [zu::char::tristate::pins $cell]
            set en [dict get $tp en]; set a [lindex [dict get $tp data] 0]
            set on [dict get $tp active]; set off [expr {!$on}]
            switch -- $type {
                combinational       { set setup [list [list $en $on] [list $a [expr {!$level}]]]; set fire [list $a $level] }
                three_state_enable  { set setup [list [list $en $off] [list $a $level]]; set fire [list $en $on] }
                three_state_disable { set setup [list [list $en $on] [list $a [expr {!$level}]]]; set fire [list $en $off]; set level z }
            }
            lappend plan [list [dict get $t name] $setup $fire $out $level]
            continue
        }
        if {[zu::cell::kind $cell] eq "clockgate"} {
            # the gate open (GATE high while CLK low), then CLK's edges
            set P [zu::cell::roles $cell]
            set clk [dict get $P CLK]; set gate [dict get $P GATE]
            if {$level} { set setup [list [list $clk 0] [list $gate 1]]; set fire [list $clk 1] } \
            else        { set setup [list [list $clk 0] [list $gate 1] [list $clk 1]]; set fire [list $clk 0] }
            lappend plan [list [dict get $t name] $setup $fire $out $level]
            continue
        }
        if {[zu::cell::kind $cell] eq "combinational"} {
            # the arc of the tag's sense (a binate input's tag names one)
            set arcs [lsearch -all -inline -index 0 [zu::cell::comb_arcs $cell $out] $rel]
            set arc [lindex $arcs 0]
            if {[dict get $t sense] ne ""} { set arc [lsearch -inline -index 1 $arcs [dict get $t sense]] }
            lassign $arc - sense side
            set v [expr {$sense eq "positive_unate" ? $level : !$level}]
            set setup [concat [lmap {p x} $side {list $p $x}] [list [list $rel [expr {!$v}]]]]
            lappend plan [list [dict get $t name] $setup [list $rel $v] $out $level]
            continue
        }
        if {[zu::cell::kind $cell] eq "flipflop"} {
            # the clear released and the clock low first (the plan before
            # may leave it high), then edges of the clock: the output first
            # taken to the other level, then the rising edge that takes D
            # (rising_edge), or a 1 taken and then the clear (clear)
            set P [zu::cell::roles $cell]
            set D [dict get $P D]; set CLK [dict get $P CLK]; set RB [dict get $P RB]
            switch -- $type {
                rising_edge { set setup [list [list $RB 1] [list $CLK 0] [list $D [expr {!$level}]] [list $CLK 1] [list $CLK 0] [list $D $level]]; set fire [list $CLK 1] }
                clear       { set setup [list [list $RB 1] [list $CLK 0] [list $D 1] [list $CLK 1] [list $CLK 0]]; set fire [list $RB 0] }
                default     { error "no plan for a flip-flop's $type delay" }
            }
            lappend plan [list [dict get $t name] $setup $fire $out $level]
            continue
        }
        set P [zu::cell::roles $cell]
        set D [dict get $P D]; set EN [dict get $P EN]; set RB [dict get $P RB]
        switch -- $type {
            combinational { set setup [list [list $RB 1] [list $EN 1] [list $D [expr {!$level}]]]; set fire [list $D $level] }
            rising_edge   { set setup [list [list $RB 1] [list $D [expr {!$level}]] [list $EN 1] [list $EN 0] [list $D $level]]; set fire [list $EN 1] }
            clear         { set setup [list [list $RB 1] [list $D 1] [list $EN 1] [list $EN 0]]; set fire [list $RB 0] }
            default       { error "no plan for a $type delay" }
        }
        lappend plan [list [dict get $t name] $setup $fire $out $level]
    }
    return $plan
}

# The testbench of a plan; with power pins it ends by taking VPWR away and
# printing the output, which must go unknown.
proc verilog_delay_tb {cell plan power} {
    set ins [zu::cell::inputs $cell]; set outs [zu::cell::outputs $cell]
    set conn [lmap p [concat $ins $outs] {format ".%s(%s)" $p $p}]
    if {$power} { lappend conn .VGND(VGND) .VNB(VGND) .VPB(VPWR) .VPWR(VPWR) }
    set t "`timescale 1ps/1ps\nmodule zu_delay_tb;\n    reg [join $ins {, }], VPWR, VGND;\n    wire [join $outs {, }];\n    time t0;\n"
    append t "    [zu::full_name $cell] dut ([join $conn {, }]);\n    initial begin\n        VPWR = 1; VGND = 0;\n"
    append t "        [join [lmap p $ins {format "%s = 0;" $p}] { }] #10000;\n"
    foreach step $plan {
        lassign $step name setup fire out level
        foreach s $setup { append t "        [lindex $s 0] = [lindex $s 1]; #10000;\n" }
        append t "        [lindex $fire 0] = [lindex $fire 1]; t0 = \$time; @($out); \$display(\"$name %0d %b\", \$time - t0, $out); #10000;\n"
    }
    if {$power} { append t "        VPWR = 0; #10000; \$display(\"unpowered %b\", [lindex $outs 0]);\n" }
    append t "        \$finish;\n    end\nendmodule\n"
    return $t
}

foreach c $vcells {
    foreach {vn power} {plain 0 power 1} {
        test verilog-delays-$c-$vn "$c: every specify path delays its output by its stated number in iverilog ($vn pins)" -body {
            set vtext [zu::verilog::read_text $vfile]
            set plan [verilog_delay_plan $c $vtext]
            set tb [file join $vdir delay_tb_${c}_$vn.v]
            set f [open $tb w]; puts $f [verilog_delay_tb $c $plan $power]; close $f
            set defs [expr {$power ? "-DUSE_POWER_PINS" : ""}]
            exec iverilog -gspecify {*}$defs -o [file join $vdir delay_${c}_$vn.vvp] $tb $vfile 2>@1
            set out [exec vvp -n [file join $vdir delay_${c}_$vn.vvp]]
            set stated {}
            foreach t [zu::verilog::tags [zu::verilog::module_text $vtext [zu::full_name $c]]] {
                dict set stated [dict get $t name] [dict get $t value]
            }
            set bad {}
            foreach step $plan {
                lassign $step name setup fire o level
                if {![regexp -line "^$name (\\d+) (\\S)\$" $out -> ps q]} { error "no $name in:\n$out" }
                set want [expr {round([dict get $stated $name] * 1000)}]
                puts [format "cell_verilog: %s %s simulated %d ps, stated %d ps, %s=%s" $c $name $ps $want $o $q]
                if {abs($ps - $want) > 1 || $q ne $level} { lappend bad "$name: $ps ps to $o=$q, stated $want ps to $level" }
            }
            if {![llength $plan]} { lappend bad "no tagged delay" }
            if {$power} {
                regexp -line {^unpowered (\S)$} $out -> unpowered
                if {$unpowered ne "x"} { lappend bad "unpowered output '$unpowered', not x" }
            }
            join $bad \n
        } -result ""
    }

    # Without USE_POWER_PINS the model has no power ports (the kit's plain
    # form): a testbench that connects VPWR must not compile.
    test verilog-plain-ports-$c "$c: the plain model has no power ports" -body {
        set tb [file join $vdir plainports_$c.v]
        set f [open $tb w]
        puts $f "module zu_ports_tb; reg VPWR; wire [join [zu::cell::outputs $c] {, }]; [zu::full_name $c] dut (.VPWR(VPWR)); endmodule"
        close $f
        catch {exec iverilog -gspecify -o [file join $vdir plainports_$c.vvp] $tb $vfile 2>@1} msg
        string match "*port*VPWR*" $msg
    } -result 1
}

cleanupTests
