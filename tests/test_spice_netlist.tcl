#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# test_spice_netlist.tcl  one converted kit cell switched in ngspice
# ----------------------------------------------------------------------------

set root  [file dirname [file dirname [file normalize [info script]]]]
set kit   [file join $::env(PDK_ROOT) ihp-sg13g2]
set cells [file join $kit libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
set work  [file join $root build test spice_netlist]
set vdd   1.2

proc fail {message} {
    puts "FAIL spice_netlist: $message"
    puts "test_spice_netlist: 0 passed, 1 failed"
    exit 1
}

file delete -force $work
file mkdir $work

# ----------------------------------------------------------------------------
# Conversion
# ----------------------------------------------------------------------------

set netlist [file join $work spice_netlist_cell.spice]
if {[catch {exec yosys -q -c [file join $root tools spice_netlist.tcl] -- \
        [file join $root tests cases spice_netlist_cell.v] spice_netlist_cell $cells $netlist} message]} {
    fail "yosys: $message"
}

# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

set osdi [file join $kit libs.tech ngspice osdi]
set init [open [file join $work .spiceinit] w]
puts $init "set num_threads=1"
foreach model {psp103 psp103_nqs r3_cmc mosvar} {
    puts $init "osdi [file join $osdi $model.osdi]"
}
close $init

set deck [open [file join $work check.sp] w]
puts $deck "spice_netlist_cell: truth table of the converted a21oi"
puts $deck ".lib [file join $kit libs.tech ngspice models cornerMOSlv.lib] mos_tt"
puts $deck ".include $cells"
puts $deck ".include $netlist"
puts $deck "vdd vdd 0 $vdd"
foreach bit {0 1 2} {
    puts $deck "va$bit a$bit 0 0"
}
puts $deck "xdut a0 a1 a2 y vdd 0 spice_netlist_cell"
puts $deck ".control"
for {set code 0} {$code < 8} {incr code} {
    foreach bit {0 1 2} {
        puts $deck "alter va$bit dc = [expr {(($code >> $bit) & 1) * $vdd}]"
    }
    puts $deck "op"
    puts $deck "print v(y)"
}
puts $deck ".endc"
puts $deck ".end"
close $deck

set here [pwd]
cd $work
set status [catch {exec ngspice -b check.sp 2>@1} output]
cd $here
if {$status} {
    fail "ngspice: [lindex [split $output \n] end]"
}

# ----------------------------------------------------------------------------
# Truth table
# ----------------------------------------------------------------------------

set levels [regexp -all -inline -line {^v\(y\) = (\S+)} $output]
if {[llength $levels] != 16} {
    fail "expected 8 levels of y, found [expr {[llength $levels] / 2}]"
}
set problems {}
set code 0
foreach {line level} $levels {
    set a0 [expr {$code & 1}]
    set a1 [expr {($code >> 1) & 1}]
    set a2 [expr {($code >> 2) & 1}]
    set expected [expr {!(($a0 && $a1) || $a2)}]
    if {![string is double -strict $level]} {
        lappend problems "a = $a2$a1$a0: unparsed level '$level'"
    } elseif {$expected && $level < 0.9 * $vdd || !$expected && $level > 0.1 * $vdd} {
        lappend problems "a = $a2$a1$a0: y = $level V, expected [expr {$expected ? $vdd : 0}] V"
    }
    incr code
}

if {[llength $problems]} {
    fail [join $problems "; "]
}
puts "PASS spice_netlist: a21oi truth table through the Yosys SPICE writer"
puts "test_spice_netlist: 1 passed, 0 failed"
