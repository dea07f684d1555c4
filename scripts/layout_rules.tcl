# the kit's latch-up tie distance and wide-metal spacing, measured on each drawn cell's GDS

source [file join [file dirname [file normalize [info script]]] cli.tcl]

namespace eval layout_rules {
    variable tie_distance 20.0

    # rule, GDS layer and datatype, width and parallel run above which it applies, space
    variable spacing {
        M1.e    8 0  0.3   1.0  0.22
        M1.f    8 0 10.0  10.0  0.6
        M2.e   10 0  0.39  1.0  0.24
        M2.f   10 0 10.0  10.0  0.6
        M3.e   30 0  0.39  1.0  0.24
        M3.f   30 0 10.0  10.0  0.6
        M4.e   50 0  0.39  1.0  0.24
        M4.f   50 0 10.0  10.0  0.6
        M5.e   67 0  0.39  1.0  0.24
        M5.f   67 0 10.0  10.0  0.6
        TM2.bR 134 0 5.0  50.0  5.0
    }

    variable geometry [file join [file dirname [file normalize [info script]]] layout_rules.py]
}

# the geometry's lines for one GDS: a dict of rule to its figure and place
proc layout_rules::measure {gds} {
    variable spacing
    variable geometry

    if {![info exists ::env(PYTHON_EXE)]} {
        error "PYTHON_EXE is not set, so the geometry can't run"
    }
    if {![file readable $gds]} {
        error "no layout $gds"
    }
    set arguments [list LU.b]
    foreach {rule layer datatype width run space} $spacing {
        lappend arguments $rule $layer $datatype $width $run [expr {2 * $space}]
    }
    if {[catch {exec $::env(PYTHON_EXE) $geometry $gds {*}$arguments 2>@1} output]} {
        regsub {\s*child process exited abnormally$} $output "" output
        error "geometry failed on $gds: [string trim $output]"
    }

    set number $cli::number
    set expected [concat LU.b [dict keys [rules_by_name]]]
    set lines [split [string trim $output] \n]
    if {![regexp {^cell (\S+)$} [lindex $lines 0] -> cell] || [lindex $lines end] ne "end $cell"} {
        error "geometry output of $gds is incomplete: [string trim $output]"
    }
    set figures [dict create]
    foreach line [lrange $lines 1 end-1] {
        set fields [split $line]
        set rule [lindex $fields 0]
        if {$rule ni $expected || [dict exists $figures $rule]} {
            error "unparsed line from the geometry of $gds: $line"
        }
        set rest [lrange $fields 1 end]
        lassign $rest figure x y
        set placed [expr {[llength $rest] == 3 && [regexp $number $x] && [regexp $number $y]}]
        if {$rest eq "none"} {
            dict set figures $rule none
        } elseif {$placed && ([regexp $number $figure] || ($rule eq "LU.b" && $figure eq "untied"))} {
            dict set figures $rule $rest
        } else {
            error "unparsed line from the geometry of $gds: $line"
        }
    }
    foreach rule $expected {
        if {![dict exists $figures $rule]} {
            error "the geometry of $gds gave no figure for $rule"
        }
    }
    return [list $cell $figures]
}

proc layout_rules::rules_by_name {} {
    variable spacing
    set rules [dict create]
    foreach {rule layer datatype width run space} $spacing {
        dict set rules $rule [list $layer $width $run $space]
    }
    return $rules
}

# prints a line for each rule of one cell and returns the rules that it breaks
proc layout_rules::judge {cell figures} {
    variable tie_distance
    set broken {}

    lassign [dict get $figures LU.b] figure x y
    if {$figure eq "none"} {
        puts "$cell LU.b: no N+ area outside a well"
    } elseif {$figure eq "untied"} {
        puts "$cell LU.b: FAIL, no substrate tie for the N+ area at $x $y"
        lappend broken LU.b
    } elseif {$figure > $tie_distance} {
        puts [format "%s LU.b: FAIL, %.3f um from the nearest substrate tie at %s %s (at most %g um)" $cell $figure $x $y $tie_distance]
        lappend broken LU.b
    } else {
        puts [format "%s LU.b: %.3f um at worst from a substrate tie, at %s %s (at most %g um)" $cell $figure $x $y $tie_distance]
    }

    dict for {rule values} [rules_by_name] {
        lassign $values layer width run space
        lassign [dict get $figures $rule] figure x y
        if {$figure eq "none"} {
            puts [format "%s %s: nothing within %g um of a line wider than %g um" $cell $rule [expr {2 * $space}] $width]
        } elseif {$figure < $space} {
            puts [format "%s %s: FAIL, %.3f um beside a line wider than %g um at %s %s (at least %g um)" $cell $rule $figure $width $x $y $space]
            lappend broken $rule
        } else {
            puts [format "%s %s: %.3f um at worst beside a line wider than %g um, at %s %s (at least %g um)" $cell $rule $figure $width $x $y $space]
        }
    }
    return $broken
}

proc layout_rules::main {argv} {
    if {[llength $argv] == 0} {
        error "no layout given"
    }
    set failed {}
    set cells {}
    foreach gds $argv {
        if {[catch {measure $gds} result]} {
            puts "$gds: FAIL, $result"
            lappend failed "no check of $gds"
            continue
        }
        lassign $result cell figures
        lappend cells $cell
        foreach rule [judge $cell $figures] {
            lappend failed "$rule in $cell"
        }
    }
    if {[llength $failed] > 0} {
        error "failed: [join $failed {, }]"
    }
    puts "layout rules met in [join $cells {, }]"
}

cli::run layout_rules [info script]
