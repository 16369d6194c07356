#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# netlist_to_spice.tcl  mapped Verilog to SPICE on kit cells
# ----------------------------------------------------------------------------

proc fail {message} {
    puts stderr "netlist_to_spice: error: $message"
    exit 1
}

if {[llength $argv] != 4} {
    fail "usage: netlist_to_spice.tcl NETLIST.v CELLS.spice CELLS.lib OUT.spice"
}
lassign $argv verilog_path spice_path liberty_path out_path

proc read_text {path} {
    if {[catch {open $path r} channel]} {
        fail "cannot read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

# ----------------------------------------------------------------------------
# Kit cells
# ----------------------------------------------------------------------------

# port order of every kit subcircuit, continuation lines joined
set spice_text [string map {"\n+" " "} [read_text $spice_path]]
foreach line [split $spice_text "\n"] {
    if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $line -> cell ports]} {
        set cell_ports($cell) [regexp -all -inline {\S+} $ports]
    }
}
if {[array size cell_ports] == 0} {
    fail "no .subckt lines in $spice_path"
}

# pin directions from the Liberty file
set cell ""
set pin ""
foreach line [split [read_text $liberty_path] "\n"] {
    if {[regexp {^\s*cell\s*\(\s*"?([^")\s]+)"?\s*\)} $line -> cell]} {
        set pin ""
    } elseif {[regexp {^\s*pin\s*\(\s*"?([^")\s]+)"?\s*\)} $line -> pin]} {
    } elseif {$pin ne "" && [regexp {^\s*direction\s*:\s*"?(\w+)"?} $line -> direction]} {
        set pin_direction($cell,$pin) $direction
    }
}

# ----------------------------------------------------------------------------
# Tokenizer
# ----------------------------------------------------------------------------

set text [read_text $verilog_path]
set tokens {}
set line_number 1
set position 0
set length [string length $text]
set token_patterns {
    {^[ \t\r]+}                                     space
    {^\n}                                           newline
    {^//[^\n]*}                                     comment
    {^/\*.*?\*/}                                    comment
    {^\(\*.*?\*\)}                                  comment
    {^\\[^ \t\r\n]+}                                escaped
    {^[0-9]+\s*'[sS]?[bBhHdDoO][0-9a-fA-FxXzZ_?]+}  constant
    {^[0-9]+}                                       integer
    {^[A-Za-z_][A-Za-z0-9_$]*}                      identifier
    {^[()\[\]:;,.{}=#]}                             punct
}
while {$position < $length} {
    set rest [string range $text $position [expr {$position + 4000}]]
    set matched 0
    foreach {pattern kind} $token_patterns {
        if {[regexp $pattern $rest lexeme]} {
            set matched 1
            break
        }
    }
    if {!$matched} {
        fail "$verilog_path:$line_number: cannot parse near '[string range $rest 0 30]'"
    }
    switch $kind {
        newline { incr line_number }
        space   {}
        comment { incr line_number [regexp -all {\n} $lexeme] }
        escaped { lappend tokens [list identifier [string range $lexeme 1 end] $line_number] }
        default { lappend tokens [list $kind $lexeme $line_number] }
    }
    incr position [string length $lexeme]
}

# ----------------------------------------------------------------------------
# Parser helpers
# ----------------------------------------------------------------------------

set cursor 0

proc peek {} {
    global tokens cursor
    if {$cursor >= [llength $tokens]} { return {eof {} 0} }
    return [lindex $tokens $cursor]
}

proc where {} {
    global verilog_path
    return "$verilog_path:[lindex [peek] 2]"
}

proc next_token {} {
    global cursor
    set token [peek]
    if {[lindex $token 0] eq "eof"} { fail "$::verilog_path: unexpected end of file" }
    incr cursor
    return $token
}

proc expect {lexeme} {
    set token [next_token]
    if {[lindex $token 1] ne $lexeme} {
        fail "$::verilog_path:[lindex $token 2]: expected '$lexeme', found '[lindex $token 1]'"
    }
}

proc accept {lexeme} {
    global cursor
    if {[lindex [peek] 1] eq $lexeme && [lindex [peek] 0] ne "identifier"} {
        incr cursor
        return 1
    }
    return 0
}

proc expect_identifier {} {
    set token [next_token]
    if {[lindex $token 0] ne "identifier"} {
        fail "$::verilog_path:[lindex $token 2]: expected a name, found '[lindex $token 1]'"
    }
    return [lindex $token 1]
}

proc expect_integer {} {
    set token [next_token]
    if {[lindex $token 0] ne "integer"} {
        fail "$::verilog_path:[lindex $token 2]: expected an integer, found '[lindex $token 1]'"
    }
    return [scan [lindex $token 1] %d]
}

# optional [msb:lsb]; returns {msb lsb} or {}
proc parse_range {} {
    if {![accept "\["]} { return {} }
    set msb [expect_integer]
    expect ":"
    set lsb [expect_integer]
    expect "\]"
    return [list $msb $lsb]
}

proc range_indices {msb lsb} {
    set indices {}
    set step [expr {$msb >= $lsb ? -1 : 1}]
    for {set i $msb} {$i != $lsb + $step} {incr i $step} { lappend indices $i }
    return $indices
}

# constant literal to bits, most significant first
proc constant_bits {lexeme line} {
    regsub -all {[\s_]} $lexeme "" lexeme
    if {![regexp {^([0-9]+)'[sS]?([bBhHdDoO])(.+)$} $lexeme -> width base digits]} {
        fail "$::verilog_path:$line: bad constant '$lexeme'"
    }
    set bits ""
    switch -- [string tolower $base] {
        b { set bits $digits }
        h {
            foreach digit [split $digits ""] {
                if {[string is xdigit $digit]} {
                    append bits [format %04b [scan $digit %x]]
                } else {
                    fail "$::verilog_path:$line: constant '$lexeme' has unknown or floating bits"
                }
            }
        }
        o {
            foreach digit [split $digits ""] {
                if {![string is digit $digit] || $digit > 7} {
                    fail "$::verilog_path:$line: constant '$lexeme' has unknown or floating bits"
                }
                append bits [format %03b $digit]
            }
        }
        d {
            if {![string is digit $digits]} {
                fail "$::verilog_path:$line: bad constant '$lexeme'"
            }
            set value $digits
            while {$value > 0} {
                set bits "[expr {$value % 2}]$bits"
                set value [expr {$value / 2}]
            }
        }
    }
    if {![regexp {^[01]*$} $bits]} {
        fail "$::verilog_path:$line: constant '$lexeme' has unknown or floating bits"
    }
    set bits [string range [string repeat 0 $width]$bits end-[expr {$width - 1}] end]
    set result {}
    foreach bit [split $bits ""] { lappend result [list const $bit] }
    return $result
}

# expression to a list of bits, most significant first;
# a bit is {net NAME INDEX} (INDEX empty for a scalar) or {const 0|1}
proc parse_expression {} {
    global widths
    set token [peek]
    lassign $token kind lexeme line
    if {[accept "\{"]} {
        set bits {}
        while 1 {
            lappend bits {*}[parse_expression]
            if {[accept ","]} { continue }
            expect "\}"
            return $bits
        }
    }
    if {$kind eq "constant"} {
        next_token
        return [constant_bits $lexeme $line]
    }
    if {$kind ne "identifier"} {
        fail "$::verilog_path:$line: unexpected '$lexeme' in an expression"
    }
    set name [expect_identifier]
    if {![info exists widths($name)]} {
        fail "$::verilog_path:$line: undeclared net '$name'"
    }
    set declared $widths($name)
    if {[accept "\["]} {
        set first [expect_integer]
        if {[accept ":"]} {
            set last [expect_integer]
        } else {
            set last $first
        }
        expect "\]"
        if {$declared eq {}} {
            fail "$::verilog_path:$line: bit select on scalar '$name'"
        }
        set indices [range_indices $first $last]
    } elseif {$declared eq {}} {
        return [list [list net $name {}]]
    } else {
        set indices [range_indices {*}$declared]
    }
    set bits {}
    foreach index $indices {
        if {$declared ne {}} {
            lassign $declared msb lsb
            set low [expr {min($msb, $lsb)}]
            set high [expr {max($msb, $lsb)}]
            if {$index < $low || $index > $high} {
                fail "$::verilog_path:$line: index $index outside '$name' \[$msb:$lsb\]"
            }
        }
        lappend bits [list net $name $index]
    }
    return $bits
}

# ----------------------------------------------------------------------------
# Net merging
# ----------------------------------------------------------------------------

proc find {bit} {
    global parent
    while {[info exists parent($bit)]} { set bit $parent($bit) }
    return $bit
}

proc union {a b} {
    global parent
    set root_a [find $a]
    set root_b [find $b]
    if {$root_a ne $root_b} { set parent($root_a) $root_b }
}

# ----------------------------------------------------------------------------
# Module conversion
# ----------------------------------------------------------------------------

proc spice_name {name index} {
    regsub -all {[^A-Za-z0-9_]} $name "_" clean
    return "$clean$index"
}

proc bit_label {bit} {
    lassign $bit kind name index
    if {$index eq ""} { return $name }
    return "$name\[$index\]"
}

# each SPICE name must stand for one Verilog net, SPICE being case-blind
proc claim {name owner} {
    global claimed
    set key [string tolower $name]
    if {[info exists claimed($key)] && $claimed($key) ne $owner} {
        fail "'$owner' and '$claimed($key)' both map to SPICE name '$name'"
    }
    set claimed($key) $owner
}

# node of one bit in the module being converted
proc node_of {bit} {
    upvar 1 group_name group_name group_constant group_constant shared_tie shared_tie
    if {[lindex $bit 0] eq "const"} {
        set value [lindex $bit 1]
    } else {
        set root [find $bit]
        if {[info exists group_name($root)]} { return $group_name($root) }
        if {![info exists group_constant($root)]} {
            set name [spice_name [lindex $bit 1] [lindex $bit 2]]
            claim $name [bit_label $bit]
            set group_name($root) $name
            return $name
        }
        set value $group_constant($root)
    }
    if {![dict exists $shared_tie $value]} {
        set name [expr {$value ? "tie_high" : "tie_low"}]
        claim $name "constant $value"
        dict set shared_tie $value $name
    }
    return [dict get $shared_tie $value]
}

# tie cell instance driving one node
proc tie_cell {value instance node} {
    global cell_ports
    set cell [expr {$value ? "sg13g2_tiehi" : "sg13g2_tielo"}]
    if {![info exists cell_ports($cell)]} {
        fail "kit has no $cell for a constant $value"
    }
    set nodes {}
    foreach port $cell_ports($cell) {
        switch -- [string toupper $port] {
            VDD     { lappend nodes vdd }
            VSS     { lappend nodes vss }
            default { lappend nodes $node }
        }
    }
    return "X$instance [join $nodes] $cell"
}

proc convert_module {} {
    global widths parent claimed cell_ports pin_direction
    array unset widths
    array unset parent
    array unset claimed
    claim vdd "supply vdd"
    claim vss "supply vss"
    claim 0 "ground"

    set module [expect_identifier]
    set port_names {}
    if {[accept "("]} {
        if {![accept ")"]} {
            while 1 {
                lappend port_names [expect_identifier]
                if {[accept ","]} { continue }
                expect ")"
                break
            }
        }
    }
    expect ";"

    set instances {}
    set assigns {}
    while 1 {
        set token [peek]
        lassign $token kind lexeme line
        if {$kind ne "identifier"} {
            fail "$::verilog_path:$line: unexpected '$lexeme'"
        }
        if {$lexeme eq "endmodule"} {
            next_token
            break
        }
        if {$lexeme in {input output inout wire}} {
            next_token
            if {$lexeme eq "inout"} {
                fail "$::verilog_path:$line: inout ports are not supported"
            }
            set range [parse_range]
            while 1 {
                set name [expect_identifier]
                if {[info exists widths($name)] && $widths($name) ne $range} {
                    fail "$::verilog_path:$line: '$name' declared twice with different widths"
                }
                set widths($name) $range
                if {$lexeme in {input output}} { set direction($name) $lexeme }
                if {[accept ","]} { continue }
                expect ";"
                break
            }
            continue
        }
        if {$lexeme eq "assign"} {
            next_token
            set left [parse_expression]
            expect "="
            set right [parse_expression]
            expect ";"
            if {[llength $left] != [llength $right]} {
                fail "$::verilog_path:$line: assign of [llength $right] bits to [llength $left] bits"
            }
            lappend assigns [list $left $right $line]
            continue
        }
        if {$lexeme in {reg always initial parameter localparam function task generate}} {
            fail "$::verilog_path:$line: '$lexeme' in a mapped netlist"
        }

        # cell instance
        set cell [expect_identifier]
        if {[accept "#"]} {
            fail "$::verilog_path:$line: parameters on instance of '$cell'"
        }
        set instance [expect_identifier]
        if {![info exists cell_ports($cell)]} {
            fail "$::verilog_path:$line: '$cell' is not a kit cell"
        }
        expect "("
        set pins {}
        if {![accept ")"]} {
            while 1 {
                if {![accept "."]} {
                    fail "$::verilog_path:[lindex [peek] 2]: positional connection on '$instance'"
                }
                set pin [expect_identifier]
                expect "("
                if {[accept ")"]} {
                    set bits {}
                } else {
                    set bits [parse_expression]
                    expect ")"
                    if {[llength $bits] != 1} {
                        fail "$::verilog_path:$line: pin $pin of '$instance' gets [llength $bits] bits"
                    }
                }
                if {[dict exists $pins $pin]} {
                    fail "$::verilog_path:$line: pin $pin of '$instance' connected twice"
                }
                dict set pins $pin [lindex $bits 0]
                if {[accept ","]} { continue }
                expect ")"
                break
            }
        }
        expect ";"
        lappend instances [list $cell $instance $pins $line]
    }

    # ports, bits in ascending index order
    set port_bits {}
    foreach name $port_names {
        if {![info exists direction($name)]} {
            fail "$::verilog_path: port '$name' of $module has no input or output declaration"
        }
        if {$widths($name) eq {}} {
            lappend port_bits [list net $name {}]
        } else {
            foreach index [lsort -integer [range_indices {*}$widths($name)]] {
                lappend port_bits [list net $name $index]
            }
        }
    }

    # merge assigned nets
    set constant_of {}
    foreach assign $assigns {
        lassign $assign left right line
        foreach a $left b $right {
            if {[lindex $a 0] eq "const"} {
                fail "$::verilog_path:$line: constant on the left of an assign"
            }
            if {[lindex $b 0] eq "const"} {
                lappend constant_of [list $a [lindex $b 1] $line]
            } else {
                union $a $b
            }
        }
    }
    foreach entry $constant_of {
        lassign $entry bit value line
        set root [find $bit]
        if {[info exists group_constant($root)] && $group_constant($root) ne $value} {
            fail "$::verilog_path:$line: net tied to both 0 and 1"
        }
        set group_constant($root) $value
    }

    # group names: a port bit where there is one
    foreach bit $port_bits {
        set root [find $bit]
        set name [spice_name [lindex $bit 1] [lindex $bit 2]]
        if {[info exists group_name($root)]} {
            fail "ports $group_name($root) and $name of $module are shorted by an assign"
        }
        set group_name($root) $name
        claim $name [bit_label $bit]
    }

    set lines {}
    set used [dict create]
    set shared_tie [dict create]

    # a port tied to a constant gets a tie cell of its own
    foreach root [array names group_constant] {
        if {[info exists group_name($root)]} {
            set name $group_name($root)
            claim "instance Xtie_$name" "tie cell of $name"
            lappend lines [tie_cell $group_constant($root) "tie_$name" $name]
            dict set used $name 1
        }
    }

    foreach entry $instances {
        lassign $entry cell instance pins line
        set element "X[spice_name $instance {}]"
        claim "instance $element" $instance
        foreach pin [dict keys $pins] {
            if {$pin ni $cell_ports($cell)} {
                fail "$::verilog_path:$line: $cell has no pin $pin (instance '$instance')"
            }
        }
        set nodes {}
        foreach port $cell_ports($cell) {
            switch -- [string toupper $port] {
                VDD { lappend nodes vdd; continue }
                VSS { lappend nodes vss; continue }
            }
            if {![info exists pin_direction($cell,$port)]} {
                fail "pin $port of $cell has no direction in $::liberty_path"
            }
            set bit {}
            if {[dict exists $pins $port]} { set bit [dict get $pins $port] }
            if {$bit ne {}} {
                set name [node_of $bit]
            } elseif {$pin_direction($cell,$port) eq "output"} {
                set name [spice_name "${instance}_${port}_open" {}]
                claim $name "open pin"
            } else {
                fail "$::verilog_path:$line: input $port of '$instance' ($cell) is unconnected"
            }
            lappend nodes $name
            dict set used $name 1
        }
        lappend lines "$element [join $nodes] $cell"
    }

    # shared tie cells
    dict for {value name} $shared_tie {
        claim "instance X$name" "constant $value"
        lappend lines [tie_cell $value $name $name]
    }

    # every port must reach a cell
    foreach bit $port_bits {
        set name $group_name([find $bit])
        if {![dict exists $used $name]} {
            fail "port $name of $module connects to no cell"
        }
    }

    set header ".subckt $module"
    set out {}
    foreach name [concat [lmap bit $port_bits {set group_name([find $bit])}] vdd vss] {
        if {[string length "$header $name"] > 100} {
            lappend out $header
            set header "+"
        }
        append header " $name"
    }
    lappend out $header
    lappend out {*}$lines
    lappend out ".ends $module"
    return [join $out "\n"]
}

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

set subcircuits {}
while {[lindex [peek] 0] ne "eof"} {
    set token [next_token]
    if {[lindex $token 1] ne "module"} {
        fail "$verilog_path:[lindex $token 2]: expected 'module', found '[lindex $token 1]'"
    }
    lappend subcircuits [convert_module]
}
if {[llength $subcircuits] == 0} {
    fail "no module in $verilog_path"
}

set temporary "$out_path.tmp"
if {[catch {open $temporary w} channel]} {
    fail "cannot write $out_path"
}
puts $channel "* [file tail $out_path]  converted from [file tail $verilog_path]"
puts $channel "* port order from [file tail $spice_path]"
puts $channel ""
puts $channel [join $subcircuits "\n\n"]
close $channel
file rename -force $temporary $out_path
