# Gate: a tri-state driver on a shared net (each cell of kind tristate).
# After extraction (R and C) at tt and ss: two copies drive one net with a
# weak pull; disabled, the net follows the pull to either rail while the
# data inputs toggle; enabled one at a time, the net follows whichever is
# enabled (zu::func::tristate_bus).  OpenSTA times a net driven by two of
# them into a flip-flop from the tt Liberty.  Damage: a copy with the
# enable's sense inverted inside the cell fails the bus bench.
package require tcltest 2
namespace import -force ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. zuloom.tcl]

set tcells [expr {[info exists env(ZU_CELLS)] ? $env(ZU_CELLS) : [zu::cells]}]

foreach c $tcells {
    if {[zu::cell::kind $c] ne "tristate"} continue
    set full [zu::full_name $c]
    set tdir [zu::build_dir tests tristate $c]
    set tp [zu::char::tristate::pins $c]

    foreach corner {tt ss} {
        test tristate-$c-bus-$corner "$c at $corner: disabled the shared net follows the pull, enabled it follows the enabled driver" -body {
            set net [zu::bench::read_netlist [zu::bench::extracted $c rc] $full]
            set report [zu::func::tristate_bus $net $corner $tdir $c]
            puts "cell_tristate: $c at $corner:\n$report"
            llength [split $report \n]
        } -result 8
    }

    # the enable's sense inverted inside: every device the enable drove now
    # sees its complement (the enable's inverter's output and the enable
    # exchanged inside the cell)
    test tristate-$c-damage-sense "$c: a copy with [dict get $tp en]'s sense inverted inside fails the bus bench" -body {
        set src [zu::bench::extracted $c rc]
        set n [zu::bench::read_netlist $src $full]
        set netof [zu::bench::net_of $n]
        # the enable's inverter output: the net an inverter on the enable drives
        lassign [zu::bench::cut_inverter_copy $src [file join $tdir dmg probe.spice] $full [dict get $tp en]] - enb
        set copy [zu::bench::swap_nets_copy $src [file join $tdir dmg $full.inverted.spice] $full [dict get $tp en] $enb]
        zu::func::tristate_bus [zu::bench::read_netlist $copy $full] tt [file join $tdir dmg] $c
    } -returnCodes error -match glob -result {*samples wrong*}

    test tristate-$c-sta "$c: OpenSTA reads the tt Liberty and times a net driven by two of them into a flip-flop" -body {
        zu::need_tool sta
        set lib [file join $zu::root views [zu::spec::corner tt lib]]
        set kitlib [zu::lib::kit_file tt]
        set a [dict get $tp out]; set d [lindex [dict get $tp data] 0]; set en [dict get $tp en]
        set v [file join $tdir two.v]
        set f [open $v w]
        puts $f "module two (input clk, input a1, input a2, input e1, input e2, output q);"
        puts $f "  wire bus;"
        puts $f "  $full u1 (.$d\(a1), .$en\(e1), .$a\(bus));"
        puts $f "  $full u2 (.$d\(a2), .$en\(e2), .$a\(bus));"
        puts $f "  sky130_fd_sc_hd__dfxtp_1 ff (.CLK(clk), .D(bus), .Q(q));"
        puts $f "endmodule"
        close $f
        set sdc [file join $tdir two.tcl]
        set f [open $sdc w]
        puts $f "read_liberty $kitlib\nread_liberty $lib\nread_verilog $v\nlink_design two"
        puts $f "create_clock -name clk -period 5 \[get_ports clk\]"
        puts $f "set_input_delay 1 -clock clk \[get_ports {a1 a2 e1 e2}\]"
        puts $f "report_checks -through u1/$a -format full -digits 3\nreport_checks -through u2/$a -format full -digits 3"
        puts $f "report_checks -from \[get_ports e1\] -format full -digits 3"
        close $f
        set out [exec sta -no_init -exit $sdc 2>@1]
        puts "cell_tristate: $c OpenSTA:\n[zu::tail $out 40]"
        list [regexp -all {slack \(MET\)} $out] [regexp -all {u1/[A-Z]+ \(} $out] [regexp -all {u2/[A-Z]+ \(} $out] [regexp -line {^.*(Error|Warning).*$} $out]
    } -match regexp -result {^3 [1-9][0-9]* [1-9][0-9]* 0$}
}

cleanupTests
