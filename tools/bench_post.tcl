#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# bench_post.tcl  figures of the rotator's sign-off benches
# ----------------------------------------------------------------------------

package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools phase.tcl]

proc fail {message} {
    puts stderr "bench_post.tcl: error: $message"
    exit 1
}

proc environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set; run this from a sign-off bench"
    }
    return $::env($name)
}

proc read_window {path} {
    if {[catch {open $path r} channel]} {
        fail "no window file $path: the deck did not finish"
    }
    set words [string trim [read $channel]]
    close $channel
    return $words
}

proc measure {arguments} {
    if {[catch {phase::run $arguments} figures]} {
        fail $figures
    }
    return $figures
}

proc print_figures {figures} {
    foreach {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
}

# ----------------------------------------------------------------------------
# Decks of the rotate bench
# ----------------------------------------------------------------------------

# Lines of a deck with its relative includes read in, and $ROOT replaced
# by the project's root, which d_cosim needs for the logic's vvp.
proc deck_lines {path} {
    if {[catch {open $path r} channel]} {
        fail "cannot read $path"
    }
    set body [split [read $channel] \n]
    close $channel
    set lines {}
    foreach line $body {
        if {[regexp {^\.include\s+(\S+)} $line -> include] && [file pathtype $include] eq "relative"} {
            lappend lines {*}[deck_lines [file join [file dirname $path] $include]]
            continue
        }
        lappend lines [string map [list {$ROOT} $::root] $line]
    }
    return $lines
}

# The rotate bench is a command. Each of its decks gets the models and the
# listed cell from the sign-off run, the kit's standard cells and any extra
# lines of the caller.
proc run_deck {name folder {extra {}}} {
    set cells [file join [environment PDK_ROOT] ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    set body [deck_lines [file join $::root benches $name.sp]]
    set lines [list [lindex $body 0] \
        ".include [environment SIGNOFF_HEADER]" \
        ".include [environment SIGNOFF_NETLIST]" \
        ".include $cells" \
        {*}$extra \
        {*}[lrange $body 1 end]]
    set run [file join $folder $name.sp]
    set channel [open $run w]
    puts $channel [join $lines \n]
    close $channel

    set log [file join $folder $name.log]
    cd $folder
    if {[catch {exec ngspice -b $run > $log 2>@1} message]} {
        fail "ngspice failed on $run: $message; see $log"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {[regexp -line {^\s*(Error|error:).*$|Timestep too small|simulation\(s\) aborted|Unable to open.*$|Warning: mismatched.*$} $text found]} {
        fail "ngspice reported '[string trim $found]' in $log"
    }
    return $text
}

proc log_figure {text name log} {
    if {![regexp -line "^$name\\s*=\\s*(\\S+)" $text -> value] || ![string is double -strict $value]} {
        fail "no $name in $log"
    }
    return $value
}

# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------

# The model bench sources this file for its decks, so the benches run only
# when it is the script itself.
if {![info exists ::argv0] || [file normalize $::argv0] ne [file normalize [info script]]} {
    return
}

set folder [environment SIGNOFF_DIR]
lassign $argv bench

switch -- $bench {
    sweep {
        set window [read_window [file join $folder sweep.window]]
        print_figures [measure [concat codes [file join $folder sweep.txt] {--ref ref --out out --sum sum} $window]]
    }
    rotate {
        set macro_text [run_deck rotate $folder]
        set macro [log_figure $macro_text macro_current_ma rotate.log]
        set window [read_window [file join $folder rotate.window]]
        set figures [measure [concat codes [file join $folder rotate.txt] {--ref ref --out out} $window]]

        # The specification sets active current at the typical corner alone,
        # and the transistor logic run takes minutes, so it runs there only.
        if {[environment SIGNOFF_CORNER] eq "typ"} {
            set logic [log_figure [run_deck rotate_logic $folder] logic_current_ma rotate_logic.log]
            lappend figures logic_current_ma $logic supply_current_ma [expr {$macro + $logic}]
        } else {
            puts "note: logic current is simulated at the typical corner only"
        }
        lappend figures macro_current_ma $macro
        print_figures $figures
    }
    wake {
        set window [read_window [file join $folder wake.window]]
        print_figures [measure [concat wake [file join $folder wake.txt] \
            {--ref ref --out out --sum sum --at 50e-9 --settled 90e-9 100e-9} $window]]
    }
    supply {
        set window [read_window [file join $folder supply.window]]
        print_figures [measure [concat supply [file join $folder supply.txt] \
            {--ref ref --out out --sum sum --supply supply} $window]]
    }
    quadrature {
        set window [read_window [file join $folder quadrature.window]]
        print_figures [measure [concat quadrature [file join $folder quadrature.txt] {--i iclk --q qclk} $window]]
    }
    default {
        fail "usage: bench_post.tcl sweep|rotate|wake|supply|quadrature"
    }
}
