#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# results_table.tcl  datasheet results table from a sign-off run
# ----------------------------------------------------------------------------

package require Tcl 8.6

namespace eval results {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable number_pattern {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$}

    # Decks that a command bench runs, by figure. The rotate command takes
    # its logic current from a second deck that holds the logic alone.
    variable command_decks {
        rotate.logic_current_ma benches/rotate_logic.sp
        rotate.*                benches/rotate.sp
    }

    # Command benches whose figures come from no transistor deck
    variable command_sources {
        model.* "model, fitted to the extracted array"
        logic.* "logic, RTL and gates"
        reset.* "logic, gates"
        flow.*  "logic, routed"
    }
}

proc results::fail {message} {
    return -code error -errorcode RESULTS $message
}

proc results::read_text {path} {
    if {[catch {open $path r} channel]} {
        fail "cannot read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

# ----------------------------------------------------------------------------
# Configuration
# ----------------------------------------------------------------------------

# Items of a one-line list or inline table, split at the commas that stand
# outside quotes and brackets
proc results::split_items {text} {
    set items {}
    set item ""
    set depth 0
    set quoted 0
    foreach character [split $text ""] {
        if {$character eq "\"" } {
            set quoted [expr {!$quoted}]
        } elseif {!$quoted && $character in {[ \{}} {
            incr depth
        } elseif {!$quoted && $character in {] \}}} {
            incr depth -1
        } elseif {!$quoted && $depth == 0 && $character eq ","} {
            lappend items $item
            set item ""
            continue
        }
        append item $character
    }
    lappend items $item
    return $items
}

# One TOML value of the forms the configurations use: a string, a number,
# a boolean, a one-line list of strings or a one-line inline table of such
# values and lists, which comes back as a dict.
proc results::toml_value {text where} {
    variable number_pattern
    set text [string trim $text]
    if {[regexp {^"((?:[^"\\]|\\.)*)"$} $text -> string]} {
        return $string
    }
    if {[regexp {^\{(.*)\}$} $text -> inner]} {
        set table {}
        foreach item [split_items $inner] {
            if {![regexp {^\s*(\w+)\s*=\s*(.+)$} $item -> key value]} {
                fail "$where: cannot read the inline table entry '[string trim $item]'"
            }
            dict set table $key [toml_value $value $where]
        }
        return $table
    }
    if {[regexp $number_pattern $text] || $text in {true false}} {
        return $text
    }
    if {[regexp {^\[(.*)\]$} $text -> inner]} {
        set items {}
        foreach item [split_items $inner] {
            if {[string trim $item] eq ""} {
                continue
            }
            lappend items [toml_value $item $where]
        }
        return $items
    }
    fail "$where: cannot read the value '$text'"
}

# Appends the [[spec]], [[bench]] and [[cell]] tables of a configuration and
# of the files it includes, the included first, to the dict in config.
proc results::read_config {path configVar} {
    variable root
    upvar 1 $configVar config

    set table ""
    set entry {}
    set line_number 0
    set includes {}
    set entries {}
    foreach line [split [read_text [file join $root $path]] \n] {
        incr line_number
        set line [string trim [regsub {\s+#[^"]*$|^#.*$} $line ""]]
        if {$line eq ""} {
            continue
        }
        if {[regexp {^\[\[(\w+)\]\]$} $line -> name]} {
            if {$table ne ""} {
                lappend entries $table $entry
            }
            set table $name
            set entry {}
        } elseif {[regexp {^\[([\w.]+)\]$} $line -> name]} {
            if {$table ne ""} {
                lappend entries $table $entry
            }
            set table "section:$name"
            set entry {}
        } elseif {[regexp {^(\w+)\s*=\s*(.+)$} $line -> key value]} {
            set value [toml_value $value "$path line $line_number"]
            if {$table eq "" && $key eq "include"} {
                lappend includes $value
            } else {
                dict set entry $key $value
            }
        } else {
            fail "$path line $line_number: cannot read '$line'"
        }
    }
    if {$table ne ""} {
        lappend entries $table $entry
    }

    foreach include $includes {
        read_config $include config
    }
    foreach {table entry} $entries {
        if {$table in {spec bench cell}} {
            dict lappend config $table $entry
        }
    }
}

# ----------------------------------------------------------------------------
# Where a bench's figures come from
# ----------------------------------------------------------------------------

# Subcircuits that a SPICE file and its relative includes define, each with
# the subcircuits it instantiates, and the instances at the top level.
proc results::spice_structure {path structureVar} {
    upvar 1 $structureVar structure
    set current ""
    foreach line [split [joined [read_text $path]] \n] {
        if {[regexp -nocase {^\.include\s+(\S+)} $line -> include]} {
            set include [string trim $include {"'}]
            if {[file pathtype $include] eq "relative"} {
                set include [file join [file dirname $path] $include]
            }
            if {[file exists $include]} {
                spice_structure $include structure
            }
            continue
        }
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} {
            set current [string tolower $name]
            dict set structure subckt $current {}
            continue
        }
        if {[regexp -nocase {^\.ends} $line]} {
            set current ""
            continue
        }
        if {[regexp -nocase {^x} $line]} {
            set words [regexp -all -inline {\S+} [regsub {\s\$.*$} $line ""]]
            set words [lmap word $words {expr {[string first = $word] >= 0 ? [continue] : $word}}]
            set cell [string tolower [lindex $words end]]
            if {$current eq ""} {
                dict lappend structure top $cell
            } else {
                dict set structure subckt $current [linsert [dict get $structure subckt $current] end $cell]
            }
        }
    }
}

# Continuation lines are joined, so an instance reads as one line.
proc results::joined {text} {
    return [regsub -all {\n\+} $text " "]
}

proc results::holds {structure cell target {seen {}}} {
    if {$cell eq $target} {
        return 1
    }
    if {$cell in $seen || ![dict exists $structure subckt $cell]} {
        return 0
    }
    foreach child [dict get $structure subckt $cell] {
        if {[holds $structure $child $target [linsert $seen end $cell]]} {
            return 1
        }
    }
    return 0
}

# A figure comes from the extracted array when a top-level instance of its
# deck reaches a drawn cell through the subcircuits that the deck's includes
# define. A command bench gets the drawn cell only if its cell key lists it.
proc results::figure_source {config figure drawn} {
    variable root
    variable command_decks
    set bench [lindex [split $figure .] 0]
    foreach entry [dict get $config bench] {
        if {[dict get $entry name] ne $bench} {
            continue
        }
        if {[dict exists $entry deck]} {
            set deck [dict get $entry deck]
        } else {
            variable command_sources
            foreach {pattern source} $command_sources {
                if {[string match $pattern $figure]} {
                    return $source
                }
            }
            set deck ""
            foreach {pattern path} $command_decks {
                if {[string match $pattern $figure]} {
                    set deck $path
                    break
                }
            }
            if {$deck eq ""} {
                fail "no deck is known for the command figure $figure"
            }
            set cells [expr {[dict exists $entry cell] ? [dict get $entry cell] : {}}]
            set drawn [lmap cell $drawn {expr {$cell in $cells ? $cell : [continue]}}]
        }
        set structure [dict create subckt {} top {}]
        spice_structure [file join $root $deck] structure
        foreach cell [dict get $structure top] {
            foreach target $drawn {
                if {[holds $structure $cell $target]} {
                    return "extracted array"
                }
            }
        }
        return "schematic"
    }
    return ""
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

proc results::read_values {path} {
    variable number_pattern
    set lines [split [string trim [read_text $path]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        fail "$path: unexpected header '[lindex $lines 0]'"
    }
    set values [dict create]
    set line_number 1
    foreach line [lrange $lines 1 end] {
        incr line_number
        set fields [split $line ,]
        if {[llength $fields] != 5} {
            fail "$path line $line_number: [llength $fields] fields, expected 5"
        }
        lassign $fields row where value
        if {![regexp $number_pattern $value]} {
            fail "$path line $line_number: '$value' is not a number"
        }
        dict lappend values $row $where $value
    }
    return $values
}

# three significant digits, counts as whole numbers
proc results::figure {value} {
    if {$value == round($value) && abs($value) >= 10 || $value == 0} {
        return [format %.0f $value]
    }
    set digits [expr {max(3, int(floor(log10(abs($value)))) + 1)}]
    return [format %#.*g $digits $value]
}

# A figure in every mismatch sample that the run folders hold, from the
# deck's log or the post-processing log of each sample's run.
proc results::sample_figures {run_folder figure} {
    lassign [split $figure .] bench name
    set found {}
    foreach folder [lsort -dictionary [glob -nocomplain -directory [file join $run_folder $bench] -type d *_sample_*]] {
        if {![regexp {/(\w+?)(?:_\w+_[^/]+)?_sample_(\d+)$} $folder -> corner sample]} {
            continue
        }
        set text ""
        foreach log {run.log post.log} {
            if {[file exists [file join $folder $log]]} {
                append text [read_text [file join $folder $log]] \n
            }
        }
        if {![regexp -line "^$name = (\\S+)\\s*\$" $text -> value] || ![string is double -strict $value]} {
            fail "$folder: no figure $name"
        }
        lappend found $corner $sample $value
    }
    return $found
}

# whether value is worse than worst, which may be empty
proc results::worse {bound value worst} {
    return [expr {$worst eq "" || ($bound eq "max" ? $value > $worst : $value < $worst)}]
}

# pending keys of the form NAME:spec:ROW, with * allowed
proc results::pending_rows {path} {
    set patterns {}
    foreach line [split [read_text $path] \n] {
        if {[regexp {^rotator:spec:(\S+)} $line -> pattern]} {
            lappend patterns $pattern
        }
    }
    return $patterns
}

# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

proc results::table {config_path values_path output} {
    set config [dict create spec {} bench {} cell {}]
    read_config $config_path config
    set values [read_values $values_path]
    set run_folder [file dirname $values_path]
    set pending [pending_rows [file join [file dirname $config_path] pending]]

    set drawn {}
    foreach entry [dict get $config cell] {
        if {[dict exists $entry layout]} {
            lappend drawn [dict get $entry name]
        }
    }

    set rows [list {Row Limit typ slow fast {Worst sample} Margin Source Status}]
    foreach spec [dict get $config spec] {
        set name [dict get $spec name]
        set unit [expr {[dict exists $spec unit] ? " [dict get $spec unit]" : ""}]
        set stretch [expr {[dict exists $spec stretch] && [dict get $spec stretch]}]
        if {[dict exists $spec max] && [dict exists $spec min]} {
            set bound max
            if {[dict get $spec min] == [dict get $spec max]} {
                set limit "exactly [dict get $spec max]$unit"
            } else {
                set limit "[dict get $spec min] to [dict get $spec max]$unit"
            }
        } elseif {[dict exists $spec max]} {
            set bound max
            set limit "at most [dict get $spec max]$unit"
        } elseif {[dict exists $spec min]} {
            set bound min
            set limit "at least [dict get $spec min]$unit"
        } else {
            fail "row $name has neither max nor min"
        }
        set source [figure_source $config [dict get $spec figure] $drawn]
        if {$source eq ""} {
            set source "not built"
        }

        dict set spec samples_of_row [expr {[dict exists $spec samples] ? [dict get $spec samples] : ""}]
        set cells [dict create typ "" slow "" fast "" sample ""]
        set corner_worst [dict create typ "" slow "" fast ""]
        set worst ""
        set worst_sample ""
        if {[dict exists $values $name]} {
            foreach {where value} [dict get $values $name] {
                if {[regexp {^(\w+)(?: \w+=\S+)* sample (\d+)$} $where -> corner sample]} {
                    if {[worse $bound $value $worst_sample]} {
                        set worst_sample $value
                        dict set cells sample "[figure $value] ($corner $sample)"
                    }
                } elseif {[dict exists $corner_worst $where]
                          || [regexp {^(\w+) (\w+=\S+(?: \w+=\S+)*)$} $where -> corner conditions]
                          && [dict exists $corner_worst $corner]} {
                    # a corner run at several conditions shows its worst
                    if {[dict exists $corner_worst $where]} {
                        set corner $where
                        set conditions ""
                    }
                    if {[worse $bound $value [dict get $corner_worst $corner]]} {
                        dict set corner_worst $corner $value
                        dict set cells $corner [figure $value]
                        if {$conditions ne ""} {
                            dict append cells $corner " ($conditions)"
                        }
                    }
                } else {
                    fail "$values_path: row $name at unknown corner '$where'"
                }
                if {[worse $bound $value $worst]} {
                    set worst $value
                }
            }
        }

        # samples that the run made for other rows of the same figure
        if {![llength [dict get $spec samples_of_row]]} {
            foreach {corner sample value} [sample_figures $run_folder [dict get $spec figure]] {
                if {[worse $bound $value $worst_sample]} {
                    set worst_sample $value
                    dict set cells sample "[figure $value] ($corner $sample)"
                }
            }
        }

        set matches [lmap pattern $pending {expr {[string match $pattern $name] ? 1 : [continue]}}]
        if {$worst eq ""} {
            set margin ""
            set status [expr {[llength $matches] ? "pending, not measured" : "not measured"}]
        } else {
            set margin [expr {$bound eq "max" ? [dict get $spec max] - $worst : $worst - [dict get $spec min]}]
            set status [expr {$margin >= 0 ? "met" : "unmet"}]
            if {$stretch} {
                set status [expr {$margin >= 0 ? "met (stretch)" : "missed (stretch)"}]
            } elseif {[llength $matches]} {
                append status ", pending"
            }
            set margin [figure $margin]
        }
        lappend rows [list $name $limit {*}[dict values $cells] $margin $source $status]
    }
    write_table $rows $config_path $values_path $output
}

# reStructuredText simple table with its columns aligned, after the
# preamble lines, written in one step.
proc results::write_rst {output preamble rows} {
    set widths {}
    foreach row $rows {
        foreach cell $row index [lsearch -all $row *] {
            set length [expr {max([string length $cell], 1)}]
            if {[llength $widths] <= $index} {
                lappend widths $length
            } elseif {$length > [lindex $widths $index]} {
                lset widths $index $length
            }
        }
    }
    set rule [join [lmap width $widths {string repeat = $width}] "  "]
    set lines [list {*}$preamble $rule]
    foreach row $rows index [lsearch -all $rows *] {
        set cells [lmap cell $row width $widths {
            format %-*s $width $cell
        }]
        lappend lines [string trimright [join $cells "  "]]
        if {$index == 0} {
            lappend lines $rule
        }
    }
    lappend lines $rule

    set scratch $output.new
    set channel [open $scratch w]
    puts $channel [join $lines \n]
    close $channel
    file rename -force $scratch $output
}

proc results::write_table {rows config_path values_path output} {
    write_rst $output [list \
        ".. Generated by tools/results_table.tcl (make datasheet-tables) from $values_path" \
        "   and $config_path. Do not edit." \
        ""] $rows
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] != 3} {
        puts stderr "usage: results_table.tcl CONFIG.toml values.csv OUTPUT.rst"
        exit 2
    }
    if {[catch {results::table {*}$::argv} message options]} {
        puts stderr "results_table.tcl: error: $message"
        if {[dict get $options -errorcode] ne "RESULTS"} {
            puts stderr [dict get $options -errorinfo]
        }
        exit 1
    }
}
