# Gate: a flip-flop as the tools use it (each cell of kind flipflop).
# Yosys's dfflibmap, given our tt Liberty alone, maps every bit of an
# asynchronously reset register (tests/cases/ff_register.v: a 4-bit counter
# with an enable and a 4-bit shift register) onto the cell, and the mapped
# netlist simulates the same as the RTL in iverilog (with the library
# Verilog views/zuloom.v), cycle by cycle and just after each asynchronous
# reset, under a fixed pseudo-random stimulus.  OpenSTA reads the same
# Liberty and times a register path: a setup and a hold check at the second
# flip-flop's data pin against its clock, through the first one's clock to
# output arc, and the recovery check of its clear; nothing unclocked or
# unconstrained.  Cases that must fail: the mapped netlist with its clears
# tied high differs from the RTL; a copy of the Liberty whose flip-flop has
# no ff group maps no bit onto it; a copy whose data pin has no setup and
# hold groups leaves that pin unchecked in OpenSTA.
package require tcltest 2
namespace import -force ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. zuloom.tcl]

set fcells [expr {[info exists env(ZU_CELLS)] ? $env(ZU_CELLS) : [zu::cells]}]
set flib [file join $zu::root views [zu::spec::corner tt lib]]
set fv [file join $zu::root views zuloom.v]
set frtl [file join $zu::root tests cases ff_register.v]
# the register's bits: 4 of the counter, 4 of the shift register
set fbits 8

# The text of a Liberty file with groups of one cell taken out: every group
# whose head matches head_re inside the cell's own group or, with within,
# inside the cell's group whose head matches within (a damaged copy for the
# tests).  Errs when the cell or a group is not there.  Returns {dst count}.
proc ff_lib_without {src dst full head_re {within {}}} {
    set f [open $src]; set text [read $f]; close $f
    set c0 [string first "cell (\"$full\")" $text]
    if {$c0 < 0} { error "no cell $full in $src" }
    set c1 [zu::lib::brace_end $text [string first "\{" $text $c0]]
    if {$within ne ""} {
        if {![regexp -indices -start $c0 -- $within $text m] || [lindex $m 0] > $c1} { error "no group matching '$within' in $full of $src" }
        set c0 [lindex $m 0]
        set c1 [zu::lib::brace_end $text [string first "\{" $text $c0]]
    }
    set part [string range $text $c0 $c1]
    set n 0
    while {[regexp -indices -- $head_re $part m]} {
        set close [zu::lib::brace_end $part [string first "\{" $part [lindex $m 0]]]
        set part [string replace $part [lindex $m 0] $close]
        incr n
    }
    if {!$n} { error "no group matching '$head_re' in $full of $src" }
    set f [open $dst w]; puts -nonewline $f [string replace $text $c0 $c1 $part]; close $f
    return [list $dst $n]
}

# Yosys: the RTL mapped with a Liberty alone; the module renamed so that the
# testbench can hold both.  Returns {netlist instances}.
proc ff_map {lib rtl out full} {
    zu::need_tool yosys
    exec yosys -q -p "read_liberty -lib $lib; read_verilog $rtl; proc; opt; techmap; opt; dfflibmap -liberty $lib; opt_clean; rename ff_register ff_register_mapped; write_verilog -noattr $out" 2>@1
    set f [open $out]; set text [read $f]; close $f
    return [list $out [regexp -all "\\m$full\\M" $text]]
}

# The RTL and a mapped netlist in one testbench: 200 cycles of 12 ns under a
# fixed LFSR stimulus, the inputs moving while the clock is low; now and then
# an asynchronous reset asserted while the clock is high and released while
# it is low (far from either edge).  Outputs compared before every rising
# edge and 1 ns after each reset is asserted (before any edge: the clear
# must act at once).  Returns the number of mismatching samples.
proc ff_compare {dir rtl mapped vfiles} {
    zu::need_tool iverilog vvp
    set tb [file join $dir tb.v]
    set f [open $tb w]
    puts $f "`timescale 1ns/1ps
module tb;
  reg clk = 0, rst_n = 0, en = 0, din = 0; reg \[15:0\] lfsr = 16'hACE1;
  wire \[3:0\] c0, s0, c1, s1;
  ff_register        a (.clk(clk), .rst_n(rst_n), .en(en), .din(din), .count(c0), .shift(s0));
  ff_register_mapped b (.clk(clk), .rst_n(rst_n), .en(en), .din(din), .count(c1), .shift(s1));
  integer k, bad = 0, resets = 0;
  initial begin
    #7 rst_n = 1;
    for (k = 0; k < 200; k = k + 1) begin
      #3 clk = 1;
      #3 if ({c0, s0} !== {c1, s1}) bad = bad + 1;
      if (lfsr\[4\] & lfsr\[9\] & lfsr\[2\]) begin
        #1 rst_n = 0; resets = resets + 1;
        #1 if ({c0, s0} !== {c1, s1} || {c1, s1} !== 8'd0) bad = bad + 1;
        #1 clk = 0;
      end else #3 clk = 0;
      #1 lfsr = {lfsr\[14:0\], lfsr\[15\] ^ lfsr\[13\] ^ lfsr\[12\] ^ lfsr\[10\]};
      en = lfsr\[0\] | lfsr\[5\]; din = lfsr\[7\]; rst_n = 1;
      #2 if ({c0, s0} !== {c1, s1}) bad = bad + 1;
    end
    \$display(\"mismatches %0d resets %0d\", bad, resets);
    \$finish;
  end
endmodule"
    close $f
    set sim [file join $dir tb.vvp]
    exec iverilog -gspecify -o $sim $tb $rtl $mapped {*}$vfiles 2>@1
    set out [exec vvp -n $sim]
    if {![regexp {mismatches (\d+) resets (\d+)} $out -> n r]} { error "no result:\n$out" }
    if {$r < 5} { error "the stimulus asserted the reset only $r times" }
    return $n
}

# OpenSTA: two flip-flops in a row on one clock, the clear from a port.
proc ff_sta {lib dir tag full P} {
    zu::need_tool sta
    set v [file join $dir ff_path.v]
    set f [open $v w]
    puts $f "module ff_path (input clk, input rst_n, input d, output q);"
    puts $f "  wire q1;"
    foreach {inst dn qn} {r1 d q1 r2 q1 q} {
        puts $f "  $full $inst (.[dict get $P CLK](clk), .[dict get $P D]($dn), .[dict get $P RB](rst_n), .[dict get $P Q]($qn));"
    }
    puts $f "endmodule"
    close $f
    set s [file join $dir sta_$tag.tcl]
    set f [open $s w]
    puts $f "read_liberty $lib\nread_verilog $v\nlink_design ff_path"
    puts $f "create_clock -name clk -period 5 \[get_ports clk\]"
    puts $f "set_input_delay 0.5 -clock clk \[get_ports {d rst_n}\]"
    puts $f "set_output_delay 0.5 -clock clk \[get_ports q\]"
    puts $f "check_setup -verbose"
    puts $f "report_checks -from r1/[dict get $P CLK] -to r2/[dict get $P D] -path_delay max -format full -digits 3"
    puts $f "report_checks -from r1/[dict get $P CLK] -to r2/[dict get $P D] -path_delay min -format full -digits 3"
    puts $f "report_checks -to r2/[dict get $P RB] -path_delay max -format full -digits 3"
    close $f
    return [exec sta -no_init -exit $s 2>@1]
}
# What the report must show: the clock-to-output arc of r1 (its clock
# pin, then its output rising or falling), the setup and hold at r2's
# data pin, the recovery at r2's clear, every slack met.
proc ff_sta_found {out full P} {
    set arc [regexp -line "^.*r1/[dict get $P Q] \\($full\\).*$" $out]
    set clk [regexp -line "^.*r1/[dict get $P CLK] \\($full\\).*$" $out]
    list arc $arc clock_pin $clk setup [regexp {library setup time} $out] hold [regexp {library hold time} $out] \
        recovery [regexp {library recovery time} $out] met [regexp -all {slack \(MET\)} $out] \
        unclocked_or_unconstrained [regexp -nocase {unclocked|unconstrained|no paths found} $out] \
        errors [regexp -line {^.*(Error|Warning).*$} $out]
}

foreach c $fcells {
    if {[zu::cell::kind $c] ne "flipflop"} continue
    set full [zu::full_name $c]
    set fdir [zu::build_dir tests flipflop $c]
    set P [zu::cell::roles $c]

    test flipflop-$c-yosys "$c: Yosys's dfflibmap, given our Liberty alone, maps every bit of an asynchronously reset register onto it; the mapped netlist simulates as the RTL" -body {
        lassign [ff_map $::flib $::frtl [file join $fdir mapped.v] $full] mapped used
        set f [open $mapped]; set text [read $f]; close $f
        # no generic flip-flop left behind
        set left [regexp -all {\$_DFF|\$adff|\$dff} $text]
        set n [ff_compare $fdir $::frtl $mapped [list $::fv]]
        puts "cell_flipflop: $c: dfflibmap instantiated $used $full for $::fbits register bits ($left generic flip-flops left); mapped against the RTL: $n mismatching samples"
        list $used $left $n
    } -result [list $fbits 0 0]

    test flipflop-$c-yosys-damage "$c: the mapped netlist with every [dict get $P RB] tied high differs from the RTL" -body {
        set mapped [file join $fdir mapped.v]
        set f [open $mapped]; set text [read $f]; close $f
        set n [regsub -all "(\\.[dict get $P RB]\\()\[^)\]*(\\))" $text "\\11'b1\\2" text]
        set bad [file join $fdir mapped_no_clear.v]
        set f [open $bad w]; puts -nonewline $f $text; close $f
        set m [ff_compare $fdir $::frtl $bad [list $::fv]]
        puts "cell_flipflop: $c: $n clears tied high: $m mismatching samples"
        list [expr {$n == $::fbits}] [expr {$m > 0}]
    } -result {1 1}

    test flipflop-$c-yosys-no-ff "$c: a copy of the Liberty whose $full has no ff group maps no register bit onto it" -body {
        set lib [lindex [ff_lib_without $::flib [file join $fdir no_ff.lib] $full {\mff\s*\(}] 0]
        set rc [catch {ff_map $lib $::frtl [file join $fdir mapped_no_ff.v] $full} m]
        set used [expr {$rc ? 0 : [lindex $m 1]}]
        set why [expr {[regexp -line {^ERROR:.*$} $m line] ? $line : [lindex [split $m \n] end]}]
        puts "cell_flipflop: $c: with no ff group, dfflibmap [expr {$rc ? "stopped: $why" : "instantiated $used $full"}]"
        expr {$used == $::fbits}
    } -result 0

    test flipflop-$c-sta "$c: OpenSTA times a register path with our Liberty: the clock-to-output arc, setup and hold at its data pin against its clock, recovery at its clear" -body {
        set out [ff_sta $::flib $fdir ok $full $P]
        puts "cell_flipflop: $c OpenSTA:\n$out"
        ff_sta_found $out $full $P
    } -result {arc 1 clock_pin 1 setup 1 hold 1 recovery 1 met 3 unclocked_or_unconstrained 0 errors 0}

    test flipflop-$c-sta-damage "$c: a copy of the Liberty whose [dict get $P D] pin has no setup or hold groups leaves that pin unchecked in OpenSTA" -body {
        lassign [ff_lib_without $::flib [file join $fdir no_setup_hold.lib] $full {\mtiming\s*\(\s*\)\s*\{} \
            "pin \\(\"[dict get $P D]\"\\)"] lib n
        set out [ff_sta $lib $fdir no_setup_hold $full $P]
        puts "cell_flipflop: $c OpenSTA with [dict get $P D]'s $n timing groups taken out:\n$out"
        set found [ff_sta_found $out $full $P]
        list $n [dict get $found setup] [dict get $found hold] [dict get $found unclocked_or_unconstrained]
    } -result {2 0 0 1}
}

cleanupTests
