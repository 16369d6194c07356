#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# bench_post.tcl  figures of the sweep, rotate and wake benches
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
        fail "$name is not set; run this as the post of a sign-off bench"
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
# Logic current of the rotate bench
# ----------------------------------------------------------------------------

# The corner comes from the sign-off environment, and the kit's sections
# are named after it, so the deck sees the same models as the bench.
proc logic_current {folder} {
    set models [file join [environment PDK_ROOT] ihp-sg13g2 libs.tech ngspice models]
    set cells  [file join [environment PDK_ROOT] ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    set suffix [expr {[info exists ::env(SIGNOFF_SEED)] && $::env(SIGNOFF_SEED) ne "" ? "_mismatch" : ""}]

    set header [list \
        "* logic current at corner [environment SIGNOFF_CORNER]" \
        ".lib $models/cornerMOSlv.lib mos_[environment SIGNOFF_PROCESS]$suffix" \
        ".lib $models/cornerRES.lib res_[environment SIGNOFF_RES]$suffix" \
        ".lib $models/cornerCAP.lib cap_[environment SIGNOFF_CAP]$suffix" \
        ".include $cells" \
        ".option seed=[expr {$suffix eq "" ? 1 : $::env(SIGNOFF_SEED)}]" \
        ".temp [environment SIGNOFF_TEMP]" \
        ".param vdd=[environment SIGNOFF_VDD]"]

    set deck [file join $::root benches rotate_logic.sp]
    set channel [open $deck r]
    set body [split [read $channel] \n]
    close $channel

    # The deck's own includes are relative to benches/.
    set lines {}
    foreach line [lrange $body 1 end] {
        if {[regexp {^\.include\s+(\S+)} $line -> path] && [file pathtype $path] eq "relative"} {
            set line ".include [file join $::root benches $path]"
        }
        lappend lines $line
    }

    set run [file join $folder rotate_logic.sp]
    set channel [open $run w]
    puts $channel [join [concat $header $lines] \n]
    close $channel

    set log [file join $folder rotate_logic.log]
    if {[catch {exec ngspice -b $run > $log 2>@1} message]} {
        fail "ngspice failed on $run: $message; see $log"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {[regexp -line {^\s*(Error|error:).*$|Timestep too small|simulation\(s\) aborted} $text found]} {
        fail "ngspice reported '[string trim $found]' in $log"
    }
    if {![regexp -line {^logic_current_ma\s*=\s*(\S+)} $text -> value] || ![string is double -strict $value]} {
        fail "no logic_current_ma in $log"
    }
    return $value
}

# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------

set folder [environment SIGNOFF_DIR]
lassign $argv bench

switch -- $bench {
    sweep {
        set window [read_window [file join $folder sweep.window]]
        print_figures [measure [concat codes [file join $folder sweep.txt] {--ref ref --out out --sum sum} $window]]
    }
    rotate {
        set window [read_window [file join $folder rotate.window]]
        set figures [measure [concat codes [file join $folder rotate.txt] {--ref ref --out out} $window]]
        set log [file join $folder run.log]
        if {[catch {open $log r} channel]} {
            fail "no run log in $folder"
        }
        set text [read $channel]
        close $channel
        if {![regexp -line {^macro_current_ma\s*=\s*(\S+)} $text -> macro] || ![string is double -strict $macro]} {
            fail "no macro_current_ma in $log"
        }
        # The specification sets active current at the typical corner alone,
        # and the transistor logic run takes minutes, so it runs there only.
        if {[environment SIGNOFF_CORNER] eq "typ"} {
            set logic [logic_current $folder]
            lappend figures logic_current_ma $logic supply_current_ma [expr {$macro + $logic}]
        } else {
            puts "note: logic current is simulated at the typical corner only"
        }
        print_figures $figures
    }
    wake {
        set window [read_window [file join $folder wake.window]]
        print_figures [measure [concat wake [file join $folder wake.txt] \
            {--ref ref --out out --sum sum --at 50e-9 --settled 90e-9 100e-9} $window]]
    }
    default {
        fail "usage: bench_post.tcl sweep|rotate|wake"
    }
}
