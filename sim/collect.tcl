#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# collect.tcl : figures of hand runs into one CSV file
# ---------------------------------------------------------------------------
#
# tclsh sim/collect.tcl OUT.csv build/crossings/BENCH__CORNER.out ...

set out [lindex $argv 0]
set fh [open $out w]
puts $fh "# written by sim/collect.tcl from make crossings; a failed run is listed as failed"
puts $fh "bench,corner,figure,value"
foreach path [lrange $argv 1 end] {
    regexp {^([^_]+)__(.+)$} [file rootname [file tail $path]] -> bench corner
    set in [open $path]
    set text [read $in]
    close $in
    set found 0
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$} $line -> name value]} {
            puts $fh "$bench,$corner,$name,$value"
            set found 1
        }
    }
    if {[string match "*run failed*" $text] || !$found} {
        puts $fh "$bench,$corner,status,failed"
    }
}
close $fh
