# Gate: a clock gate as the tools use it (each cell of kind clockgate).
# Yosys's own clockgate pass, given our tt Liberty alone, picks the cell for
# a register bank with an enable, and the gated netlist simulates the same
# as the original in iverilog (with the library Verilog views/zuloom.v),
# cycle by cycle under a fixed pseudo-random stimulus.  OpenSTA reports the
# clock-gating check (the enable's setup and hold against the clock) in a
# small timed example.  Damage: a gated netlist whose gate's enable is tied
# high no longer simulates the same.
package require tcltest 2
namespace import -force ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. zuloom.tcl]

set gcells [expr {[info exists env(ZU_CELLS)] ? $env(ZU_CELLS) : [zu::cells]}]
set glib [file join $zu::root views [zu::spec::corner tt lib]]
set gv [file join $zu::root views zuloom.v]

proc cg_bank {dir} {
    set v [file join $dir bank.v]
    set f [open $v w]
    puts $f "module bank (input clk, input en, input \[7:0\] d, output reg \[7:0\] q);"
    puts $f "  always @(posedge clk) if (en) q <= d;"
    puts $f "endmodule"
    close $f
    return $v
}

# Both netlists in one testbench: 200 cycles of a fixed LFSR stimulus;
# prints the cycles where the two differ.
proc cg_compare {dir orig gated vfiles} {
    set tb [file join $dir tb.v]
    set f [open $tb w]
    puts $f "`timescale 1ns/1ps
module tb;
  reg clk = 0, en = 0; reg \[7:0\] d = 0; reg \[15:0\] lfsr = 16'hACE1;
  wire \[7:0\] q0, q1;
  bank_orig a (.clk(clk), .en(en), .d(d), .q(q0));
  bank      b (.clk(clk), .en(en), .d(d), .q(q1));
  integer k, bad = 0;
  initial begin
    for (k = 0; k < 200; k = k + 1) begin
      // the enable and the data change while the clock is low
      #2 lfsr = {lfsr\[14:0\], lfsr\[15\] ^ lfsr\[13\] ^ lfsr\[12\] ^ lfsr\[10\]};
      en = lfsr\[0\] & lfsr\[3\]; d = lfsr\[15:8\];
      #3 clk = 1; #3 if (k > 1 && q0 !== q1) bad = bad + 1; #2 clk = 0;
    end
    \$display(\"mismatches %0d\", bad);
    \$finish;
  end
endmodule"
    close $f
    set sim [file join $dir tb.vvp]
    exec iverilog -gspecify -o $sim $tb $orig $gated {*}$vfiles 2>@1
    set out [exec vvp -n $sim]
    if {![regexp {mismatches (\d+)} $out -> n]} { error "no result:\n$out" }
    return $n
}

foreach c $gcells {
    if {[zu::cell::kind $c] ne "clockgate"} continue
    set full [zu::full_name $c]
    set gdir [zu::build_dir tests clockgate $c]
    set P [zu::cell::roles $c]

    test clockgate-$c-yosys "$c: Yosys's clockgate pass, given our Liberty alone, gates a register bank with it; the gated netlist simulates as the original" -body {
        zu::need_tool yosys iverilog vvp
        set bank [cg_bank $gdir]
        set orig [file join $gdir orig.v]; set gated [file join $gdir gated.v]
        exec yosys -q -p "read_verilog $bank; proc; opt; rename bank bank_orig; write_verilog -noattr $orig" 2>@1
        set log [exec yosys -p "read_liberty -lib $::glib; read_verilog $bank; proc; opt; clockgate -liberty $::glib; opt_clean; stat; write_verilog -noattr $gated" 2>@1]
        set f [open $gated]; set text [read $f]; close $f
        set used [regexp -all "\\m$full\\M" $text]
        set n [cg_compare $gdir $orig $gated [list $::gv]]
        puts "cell_clockgate: $c: yosys instantiated $used $full, gated bank against the original: $n mismatching cycles of 198"
        list [expr {$used >= 1}] $n
    } -result {1 0}

    test clockgate-$c-yosys-damage "$c: the same gated netlist with the gate's enable tied high differs from the original" -body {
        set gated [file join $gdir gated.v]
        set f [open $gated]; set text [read $f]; close $f
        # the instance's enable connection, tied to 1'b1
        set n [regsub "(\\.[dict get $P GATE]\\()\[^)\]*(\\))" $text "\\11'b1\\2" text]
        set bad [file join $gdir gated_tied.v]
        set f [open $bad w]; puts -nonewline $f $text; close $f
        list $n [expr {[cg_compare $gdir [file join $gdir orig.v] $bad [list $::gv]] > 0}]
    } -result {1 1}

    test clockgate-$c-sta "$c: OpenSTA reports its clock-gating check (the enable's setup and hold against the clock) in a small timed example" -body {
        zu::need_tool sta
        set v [file join $gdir cg.v]
        set f [open $v w]
        puts $f "module cg (input clk, input en_d, input d, output q);"
        puts $f "  wire en, gclk;"
        puts $f "  sky130_fd_sc_hd__dfxtp_1 en_ff (.CLK(clk), .D(en_d), .Q(en));"
        puts $f "  $full u_cg (.[dict get $P CLK](clk), .[dict get $P GATE](en), .[dict get $P GCLK](gclk));"
        puts $f "  sky130_fd_sc_hd__dfxtp_1 ff (.CLK(gclk), .D(d), .Q(q));"
        puts $f "endmodule"
        close $f
        set s [file join $gdir cg.tcl]
        set f [open $s w]
        puts $f "read_liberty [zu::lib::kit_file tt]\nread_liberty $::glib\nread_verilog $v\nlink_design cg"
        puts $f "create_clock -name clk -period 5 \[get_ports clk\]"
        puts $f "set_input_delay 0.5 -clock clk \[get_ports {en_d d}\]"
        puts $f "report_checks -to u_cg/[dict get $P GATE] -path_delay max -format full -digits 3"
        puts $f "report_checks -to u_cg/[dict get $P GATE] -path_delay min -format full -digits 3"
        close $f
        set out [exec sta -no_init -exit $s 2>@1]
        puts "cell_clockgate: $c OpenSTA:\n$out"
        list [regexp {library setup time} $out] [regexp {library hold time} $out] [regexp -all {slack \(MET\)} $out] [regexp -line {^.*(Error|Warning).*$} $out]
    } -result {1 1 2 0}
}

cleanupTests
