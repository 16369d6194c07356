# ----------------------------------------------------------------------------
# harness.tcl  cases and expectations shared by the Tcl tests
# ----------------------------------------------------------------------------

# A test sets tool to the script under test before it runs or loads it.
set tclsh  [info nameofexecutable]
set passed 0
set failed 0

# ----------------------------------------------------------------------------
# Tool as a process
# ----------------------------------------------------------------------------

# Runs the tool and returns {exit_code stdout stderr}.
proc run_tool {args} {
    global tool tclsh
    lassign [chan pipe] out_reader out_writer
    lassign [chan pipe] err_reader err_writer
    set status [catch {exec $tclsh $tool {*}$args >@ $out_writer 2>@ $err_writer} message options]
    close $out_writer
    close $err_writer
    set output [read $out_reader]
    set errors [read $err_reader]
    close $out_reader
    close $err_reader
    set code 0
    if {$status} {
        set error_code [dict get $options -errorcode]
        if {[lindex $error_code 0] ne "CHILDSTATUS"} {
            error "cannot run $tool: $message"
        }
        set code [lindex $error_code 2]
    }
    return [list $code $output $errors]
}

# Runs the tool where it must succeed and returns its figures as a dict.
proc figures {args} {
    lassign [run_tool {*}$args] code output errors
    if {$code != 0} {
        error "exit $code: [string trim $errors]"
    }
    set result [dict create]
    foreach line [split [string trim $output] \n] {
        if {![regexp {^(\w+) = (\S+)$} $line -> name value] || ![string is double -strict $value]} {
            error "unparsed line '$line'"
        }
        dict set result $name $value
    }
    return $result
}

# Runs the tool where it must fail: non-zero exit, no figure, and a
# message that matches the pattern.
proc expect_failure {pattern args} {
    global problems
    lassign [run_tool {*}$args] code output errors
    if {$code == 0} {
        lappend problems "exit 0, expected a failure"
    }
    if {[string trim $output] ne ""} {
        lappend problems "printed figures: [string trim $output]"
    }
    if {![regexp -nocase -- $pattern $errors]} {
        lappend problems "message '[string trim $errors]' does not match '$pattern'"
    }
}

# ----------------------------------------------------------------------------
# Tool as a library
# ----------------------------------------------------------------------------

proc load_tool {} {
    global tool
    interp create library
    library eval [list source $tool]
}

# Calls a proc of the loaded tool and returns its result, or raises its error.
proc call {args} {
    return [library eval $args]
}

# ----------------------------------------------------------------------------
# Expectations
# ----------------------------------------------------------------------------

proc wrap {degrees} {
    return [expr {$degrees - 360.0 * floor(($degrees + 180.0) / 360.0)}]
}

proc expect_figure {result name expected tolerance} {
    global problems
    if {![dict exists $result $name]} {
        lappend problems "$name missing"
    } elseif {abs([dict get $result $name] - $expected) > $tolerance} {
        lappend problems "$name = [dict get $result $name], expected $expected"
    }
}

proc expect_near {name value expected tolerance} {
    global problems
    if {![string is double -strict $value]} {
        lappend problems "$name = '$value', not a number"
    } elseif {abs($value - $expected) > $tolerance} {
        lappend problems "$name = $value, expected $expected"
    }
}

proc expect_equal {name value expected} {
    global problems
    if {$value ne $expected} {
        lappend problems "$name = '$value', expected '$expected'"
    }
}

# The body must raise an error whose message matches the pattern.
proc expect_error {pattern body} {
    global problems
    if {![catch {uplevel #0 $body} message]} {
        lappend problems "no error, expected one matching '$pattern'"
    } elseif {![regexp -nocase -- $pattern $message]} {
        lappend problems "message '$message' does not match '$pattern'"
    }
}

# ----------------------------------------------------------------------------
# Generated cases
# ----------------------------------------------------------------------------

# Runs a case generator into a scratch folder, and expects each file that it
# writes (pattern relative to that folder) to stand unchanged in tests/cases.
proc expect_fresh_cases {generator pattern} {
    global tclsh cases problems
    close [file tempfile scratch]
    file delete $scratch
    set folder [file join [file dirname $scratch] [file rootname $generator]_[pid]]
    file mkdir $folder
    exec $tclsh [file join $cases $generator] $folder
    foreach path [glob -directory $folder $pattern] {
        set name [string range $path [string length $folder/] end]
        set channel [open $path r]
        set fresh [read $channel]
        close $channel
        if {![file exists [file join $cases $name]]} {
            lappend problems "$name is not in tests/cases"
            continue
        }
        set channel [open [file join $cases $name] r]
        set kept [read $channel]
        close $channel
        if {$fresh ne $kept} {
            lappend problems "$name differs from a fresh run of $generator"
        }
    }
    file delete -force $folder
}

# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

# A case passes when its body runs through without a problem; an error in
# the body is a failure, never a skip.
proc case {name body} {
    global problems passed failed
    set problems {}
    if {[catch {uplevel #0 $body} message]} {
        lappend problems "error: $message"
    }
    if {[llength $problems]} {
        incr failed
        puts "FAIL $name: [join $problems {; }]"
    } else {
        incr passed
        puts "ok   $name"
    }
}

proc finish {} {
    global passed failed
    if {[interp exists library]} {
        interp delete library
    }
    puts "$passed passed, $failed failed"
    exit [expr {$failed > 0}]
}
