# Gate 8: the library Verilog.  views/zuloom.v holds every cell's functional
# model with specify numbers read from the tt Liberty at spec.tcl's
# verilog_point; they must agree with views/<tt Liberty> within specify_rel,
# the file must be what zu::write_verilog writes now, iverilog must compile
# it, and its specify paths must delay Q by the numbers it states.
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
} -match regexp -result {tpd_D_Q_rise = .*tremoval_RESET_B = }

test verilog-2 "views/zuloom.v is exactly what zu::write_verilog writes from views/ now (no hand edit, not stale)" -body {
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

test verilog-limit-2 "a copy of views/zuloom.v with one delay 1.02x (over) fails, naming it" -body {
    set bad [verilog_scaled_copy $vfile [file join $vdir zuloom_over.v] tpd_WL_Q_rise 1.02]
    zu::verilog::check $bad $vlib
} -returnCodes error -match glob -result {*tpd_WL_Q_rise*disagrees beyond specify_rel*}

test verilog-limit-3 "a copy with one constraint 0.98x (under) fails; one 1.005x (inside) passes" -body {
    set bad [verilog_scaled_copy $vfile [file join $vdir zuloom_under.v] tsetup_D_rise 0.98]
    set ok  [verilog_scaled_copy $vfile [file join $vdir zuloom_inside.v] tsetup_D_rise 1.005]
    list [catch {zu::verilog::check $bad $vlib} m] [string match *tsetup_D_rise*disagrees* $m] \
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

# Each specify path delays Q in simulation by the number the file states
# (to the 1 ps precision of its timescale).  The testbench runs in ps: iverilog
# truncates path delays to the driving module's time unit.
proc verilog_delay_tb {power} {
    set conn ".D(D), .RESET_B(RESET_B), .WL(WL), .Q(Q)"
    if {$power} { set conn ".D(D), .RESET_B(RESET_B), .WL(WL), .VGND(VGND), .VNB(VGND), .VPB(VPWR), .VPWR(VPWR), .Q(Q)" }
    return [string map [list @CONN@ $conn] {`timescale 1ps/1ps
module zu_delay_tb;
    reg D, RESET_B, WL, VPWR, VGND;
    wire Q;
    time t0;
    zuloom__cfglat_1 dut (@CONN@);
    initial begin
        VPWR = 1; VGND = 0;
        D = 0; RESET_B = 0; WL = 1; #10000;
        RESET_B = 1; #10000;
        D = 1; t0 = $time; @(Q); $display("tpd_D_Q_rise %0d %b", $time - t0, Q); #10000;
        D = 0; t0 = $time; @(Q); $display("tpd_D_Q_fall %0d %b", $time - t0, Q); #10000;
        WL = 0; #10000; D = 1; #10000;
        WL = 1; t0 = $time; @(Q); $display("tpd_WL_Q_rise %0d %b", $time - t0, Q); #10000;
        WL = 0; #10000; D = 0; #10000;
        WL = 1; t0 = $time; @(Q); $display("tpd_WL_Q_fall %0d %b", $time - t0, Q); #10000;
        D = 1; #10000; WL = 0; #10000;
        RESET_B = 0; t0 = $time; @(Q); $display("tpd_RESET_B_Q_fall %0d %b", $time - t0, Q); #10000;
        RESET_B = 1; #10000;
        VPWR = 0; #10000; $display("unpowered %b", Q);
        $finish;
    end
endmodule
}]
}

foreach {vn power} {plain 0 power 1} {
    test verilog-delays-$vn "every specify path delays Q by its stated number in iverilog ($vn pins)" -body {
        set tb [file join $vdir delay_tb_$vn.v]
        set f [open $tb w]; puts $f [verilog_delay_tb $power]; close $f
        set defs [expr {$power ? "-DUSE_POWER_PINS" : ""}]
        exec iverilog -gspecify {*}$defs -o [file join $vdir delay_$vn.vvp] $tb $vfile 2>@1
        set out [exec vvp -n [file join $vdir delay_$vn.vvp]]
        set stated {}
        foreach t [zu::verilog::tags [zu::verilog::module_text [zu::verilog::read_text $vfile] zuloom__cfglat_1]] {
            dict set stated [dict get $t name] [dict get $t value]
        }
        set res {}
        foreach {name level} {tpd_D_Q_rise 1 tpd_D_Q_fall 0 tpd_WL_Q_rise 1 tpd_WL_Q_fall 0 tpd_RESET_B_Q_fall 0} {
            if {![regexp -line "^$name (\\d+) (\\S)\$" $out -> ps q]} { error "no $name in:\n$out" }
            set want [expr {round([dict get $stated $name] * 1000)}]
            lappend res $name [expr {abs($ps - $want) <= 1 && $q eq $level}]
            puts [format "cell_verilog: %s simulated %d ps, stated %d ps, Q=%s" $name $ps $want $q]
        }
        regexp -line {^unpowered (\S)$} $out -> unpowered
        lappend res unpowered $unpowered
    } -result [list tpd_D_Q_rise 1 tpd_D_Q_fall 1 tpd_WL_Q_rise 1 tpd_WL_Q_fall 1 tpd_RESET_B_Q_fall 1 unpowered [expr {$power ? "x" : "0"}]]
}

cleanupTests
