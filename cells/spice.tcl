# ---------------------------------------------------------------------------
# spice.tcl : subcircuit cards of a SPICE netlist
# ---------------------------------------------------------------------------

# ports and X cards of each subckt, continuations joined
proc read_subckts {path} {
    set fh [open $path]
    set text [regsub -all {'[^']*'} [regsub -all {\n\+} [read $fh] " "] expr]
    close $fh
    set subckts [dict create]
    set name ""
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        switch -glob -- [string tolower [lindex $words 0]] {
            .subckt {
                set name [lindex $words 1]
                dict set subckts $name ports [lrange $words 2 end]
                dict set subckts $name cards {}
            }
            .ends { set name "" }
            x* {
                if {$name eq ""} { continue }
                dict set subckts $name cards [linsert [dict get $subckts $name cards] end $words]
            }
        }
    }
    return $subckts
}

# nodes, model and parameters of one X card
proc split_card {words} {
    set nodes {}
    set params [dict create]
    foreach word [lrange $words 1 end] {
        if {[string first = $word] >= 0} {
            lassign [split $word =] key value
            dict set params [string tolower $key] $value
        } else {
            lappend nodes $word
        }
    }
    return [list [lrange $nodes 0 end-1] [lindex $nodes end] $params]
}
