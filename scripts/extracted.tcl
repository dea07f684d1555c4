# figures of a cell's extracted netlist, read from $SIGNOFF_NETLIST or the file given by -netlist PATH:
#   tclsh extracted.tcl coupling CELL FROM TO...   capacitance from net FROM to the nets TO, summed
#   tclsh extracted.tcl mim CELL                   area of the cell's cap_cmim devices

source [file join [file dirname [file normalize [info script]]] cli.tcl]

namespace eval extracted {
    variable suffixes {a 1e-18 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
}

# a capacitor's value in farads, with or without a spice scale suffix
proc extracted::farads {text} {
    variable suffixes
    set text [string tolower $text]
    if {[regexp $cli::number $text]} {
        return [expr {double($text)}]
    }
    if {[regexp {^(.*?)([afpnum])f?$} $text -> mantissa suffix] && [regexp $cli::number $mantissa]} {
        return [expr {$mantissa * [dict get $suffixes $suffix]}]
    }
    error "unparsed capacitance $text"
}

# the element lines of .subckt CELL, continuation lines joined
proc extracted::subckt_lines {text cell} {
    set cell [string tolower $cell]
    set lines {}
    set inside 0
    set found 0
    foreach line [split $text \n] {
        set line [string trim $line]
        set lower [string tolower $line]
        if {!$inside} {
            if {[lindex $lower 0] eq ".subckt" && [lindex $lower 1] eq $cell} {
                set inside 1
                set found 1
                lappend lines $lower
            }
            continue
        }
        if {[lindex $lower 0] eq ".ends"} {
            set inside 0
            continue
        }
        if {[string index $lower 0] eq "+"} {
            lset lines end "[lindex $lines end] [string range $lower 1 end]"
        } elseif {$lower ne "" && [string index $lower 0] ne "*"} {
            lappend lines $lower
        }
    }
    if {!$found} {
        error "no .subckt $cell in the netlist"
    }
    if {$inside} {
        error ".subckt $cell has no .ends"
    }
    return $lines
}

# a dict of each net in TARGETS to its capacitance from FROM, in farads
proc extracted::measure {text cell from targets} {
    set from [string tolower $from]
    set targets [lmap net $targets {string tolower $net}]
    set nets [dict create]
    set found [dict create]
    foreach net $targets {
        dict set found $net 0.0
    }

    set lines [subckt_lines $text $cell]
    foreach net [lrange [lindex $lines 0] 2 end] {
        dict set nets $net 1
    }
    foreach line [lrange $lines 1 end] {
        set fields [regexp -all -inline {\S+} $line]
        foreach field [lrange $fields 1 end] {
            if {[string first = $field] < 0} {
                dict set nets $field 1
            }
        }
        if {[string index $line 0] ne "c"} continue
        if {[llength $fields] != 4} {
            error "unparsed capacitor line: $line"
        }
        lassign $fields name a b value
        set value [farads $value]
        foreach {near far} [list $a $b $b $a] {
            if {$near eq $from && [dict exists $found $far]} {
                dict set found $far [expr {[dict get $found $far] + $value}]
            }
        }
    }

    foreach net [concat [list $from] $targets] {
        if {![dict exists $nets $net]} {
            error "net $net is not in .subckt $cell"
        }
    }
    return $found
}

# total w times l of the cap_cmim devices, in square microns
proc extracted::mim_area {text cell} {
    set area 0.0
    set count 0
    foreach line [lrange [subckt_lines $text $cell] 1 end] {
        set fields [regexp -all -inline {\S+} $line]
        if {[string index $line 0] ne "x" || "cap_cmim" ni $fields} continue
        set size [dict create]
        foreach field $fields {
            if {[regexp {^([wl])=(.+)$} $field -> key value]} {
                dict set size $key [expr {[farads [string trimright $value m]] / 1e-6}]
            }
        }
        if {![dict exists $size w] || ![dict exists $size l]} {
            error "cap_cmim without w and l: $line"
        }
        set area [expr {$area + [dict get $size w] * [dict get $size l]}]
        incr count
    }
    if {$count == 0} {
        error "no cap_cmim in .subckt $cell"
    }
    return [list $count $area]
}

proc extracted::main {argv} {
    set netlist ""
    if {[lindex $argv 0] eq "-netlist"} {
        set netlist [lindex $argv 1]
        set argv [lrange $argv 2 end]
    } elseif {[info exists ::env(SIGNOFF_NETLIST)]} {
        set netlist $::env(SIGNOFF_NETLIST)
    }
    set usage "usage: extracted.tcl \[-netlist PATH\] coupling CELL FROM TO... | mim CELL"
    set command [lindex $argv 0]
    if {!(($command eq "coupling" && [llength $argv] >= 4) || ($command eq "mim" && [llength $argv] == 2))} {
        error $usage
    }
    if {$netlist eq ""} {
        error "no netlist: give -netlist or set SIGNOFF_NETLIST"
    }
    set text [cli::read_text $netlist netlist]
    set cell [lindex $argv 1]

    if {$command eq "mim"} {
        lassign [mim_area $text $cell] count area
        puts "mim: $count cap_cmim devices in $cell"
        puts [format "mim_area_um2 = %.1f" $area]
        return
    }

    set from [lindex $argv 2]
    set found [measure $text $cell $from [lrange $argv 3 end]]
    set total 0.0
    dict for {net value} $found {
        puts [format "coupling: %s to %s %.4f fF" $from $net [expr {$value * 1e15}]]
        set total [expr {$total + $value}]
    }
    puts [format "x_out_ff = %.4f" [expr {$total * 1e15}]]
}

cli::run extracted [info script]
