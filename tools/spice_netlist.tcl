# ----------------------------------------------------------------------------
# spice_netlist.tcl  Yosys gate netlist to SPICE in kit port order
# ----------------------------------------------------------------------------

# yosys -c tools/spice_netlist.tcl -- NETLIST.v TOP CELLS.spice OUT.spice

yosys -import

if {[llength $argv] != 4} {
    error "usage: yosys -c spice_netlist.tcl -- NETLIST.v TOP CELLS.spice OUT.spice"
}
lassign $argv netlist top cells_spice out_spice
set work [file rootname $out_spice]

# ----------------------------------------------------------------------------
# Blackbox cells from the kit's .subckt lines
# ----------------------------------------------------------------------------

# write_spice takes a cell's node order from its module, so the kit's own
# order (Y A VDD VSS) must come from its SPICE and not from Liberty.
set channel [open $cells_spice r]
set text [string map {"\n+" " "} [read $channel]]
close $channel

set boxes [open $work.cells.v w]
set count 0
foreach line [split $text "\n"] {
    if {![regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $line -> cell ports]} {
        continue
    }
    set ports [regexp -all -inline {\S+} $ports]
    puts $boxes "(* blackbox *) module $cell ([join $ports {, }]);"
    puts $boxes "    inout [join $ports {, }];"
    puts $boxes "endmodule"
    incr count
}
close $boxes
if {$count == 0} {
    error "no .subckt lines in $cells_spice"
}

# ----------------------------------------------------------------------------
# Netlist with supplies
# ----------------------------------------------------------------------------

read_verilog -lib $work.cells.v
read_verilog $netlist
hierarchy -check -top $top

add -inout vdd 1 $top
add -inout vss 1 $top

tee -q -o $work.cells.list select -list t:sg13g2_*
set channel [open $work.cells.list r]
set instances [split [string trim [read $channel]] "\n"]
close $channel
if {[llength $instances] == 0} {
    error "no kit cells in $top"
}
foreach instance $instances {
    set name [lindex [split $instance /] end]
    connect -port $name VDD vdd
    connect -port $name VSS vss
}

# ----------------------------------------------------------------------------
# SPICE
# ----------------------------------------------------------------------------

# Without the top attribute the module is written as a .SUBCKT.
setattr -mod -unset top $top
write_spice $out_spice
