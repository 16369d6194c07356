# ----------------------------------------------------------------------------
# simulate.tcl  Icarus compile and run with the kit's cell models
# ----------------------------------------------------------------------------

proc fail {message} {
    puts stderr "[file tail $::argv0]: error: $message"
    exit 1
}

proc read_text {path} {
    if {[catch {open $path r} channel]} {
        fail "cannot read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc cell_models {} {
    set pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set folder [file join $pdk ihp-sg13g2 libs.ref sg13g2_stdcell verilog]
    set models [list [file join $folder sg13g2_stdcell.v] [file join $folder sg13g2_udp.v]]
    foreach model $models {
        if {![file isfile $model]} {
            fail "no cell model $model"
        }
    }
    return $models
}

# Compiles and runs one testbench, copies its FAIL lines to stdout and
# returns the named figures, each of which must be printed exactly once.
proc simulate {work name top sources options figures} {
    foreach tool {iverilog vvp} {
        if {[auto_execok $tool] eq ""} {
            fail "$tool is not installed"
        }
    }
    set image   [file join $work $name.vvp]
    set compile [file join $work $name.iverilog.log]
    set log     [file join $work $name.log]
    file delete $image

    # The cell models print 'sorry' for several ifnone paths, which is harmless.
    if {[catch {exec iverilog -g2012 {*}$options -s $top -o $image \
                    {*}$sources {*}[cell_models] 2> $compile} message]} {
        puts stderr [read_text $compile]
        fail "$name does not compile ($message)"
    }
    if {[catch {exec vvp -n $image > $log 2>@1} message]} {
        puts stderr [string range [read_text $log] end-2000 end]
        fail "$name did not run to its end ($message)"
    }

    # Icarus goes on without a delay that SDF fails to annotate.
    set text [read_text $log]
    foreach line [split $text \n] {
        if {[string match "SDF ERROR*" $line] || [string match "*Unable to open SDF*" $line] ||
            ([string match "SDF WARNING*" $line] && ![string match "*TIMINGCHECK not supported*" $line])} {
            fail "$name: $line"
        }
    }
    foreach line [split $text \n] {
        if {[string match "FAIL *" $line]} {
            puts "$name: $line"
        }
    }
    if {![regexp -line {\$finish called} $text]} {
        fail "$name stopped before its end, see $log"
    }

    set found [dict create]
    foreach figure $figures {
        set values [regexp -all -inline -line "^$figure = (\\d+)\$" $text]
        if {[llength $values] != 2} {
            fail "$name printed no single '$figure = N', see $log"
        }
        dict set found $figure [lindex $values 1]
    }
    return $found
}

# Icarus options of a testbench run with SDF delays. The controls settle
# within settle_ps of the clock edge or of pd, the code register must take a
# whole code outside window_ps of the edge, and the code edge is swept over
# twice that in 10 ps steps.
proc timed_options {sdf settle_ps window_ps sweep_ps {defines {}}} {
    return [list -gspecify -ginterconnect {*}$defines -DSDF_FILE=\"$sdf\" \
        -Protator_logic_tb.SETTLE_PS=$settle_ps -Protator_logic_tb.SPREAD_PS=200 \
        -Protator_logic_tb.SKEW_PS=0 \
        -Protator_logic_tb.WINDOW_LOW_PS=-$window_ps -Protator_logic_tb.WINDOW_HIGH_PS=$window_ps \
        -Protator_logic_tb.SWEEP_LOW_PS=-$sweep_ps -Protator_logic_tb.SWEEP_HIGH_PS=$sweep_ps \
        -Protator_logic_tb.SWEEP_STEP_PS=10]
}

# Icarus reads no escaped names from SDF, so the names lose their brackets
# and dots in copies of the netlist and of each SDF, the same way in both.
proc plain_verilog {text} {
    set plain ""
    set start 0
    foreach range [regexp -all -inline -indices {\\\S+} $text] {
        lassign $range first last
        append plain [string range $text $start [expr {$first - 1}]]
        append plain [regsub -all {[^A-Za-z0-9_]} [string range $text [expr {$first + 1}] $last] _]
        set start [expr {$last + 1}]
    }
    return [append plain [string range $text $start end]]
}

# Icarus also takes the one-corner VOLTAGE and TEMPERATURE lines for errors.
proc plain_sdf {text} {
    set text [regsub -all -line {^\s*\((VOLTAGE|PROCESS|TEMPERATURE) .*\)$} $text {}]
    return [regsub -all {\\.} $text _]
}
