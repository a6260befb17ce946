#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# netlist.tcl : xschem netlist of one cell, checked against its source
# ---------------------------------------------------------------------------
#
# tclsh cells/netlist.tcl CELL OUTDIR   (from the project root)

lassign $argv cell outdir
set root [pwd]
# one folder a cell, so that make -j can netlist cells side by side
set work $root/build/xschem/$cell
file mkdir $work/home/.xschem $outdir

# xschem reads its own HOME, so give it a private one
set fh [open $work/xschemrc w]
puts $fh "source \$env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc"
puts $fh "set top_is_subckt 1"
puts $fh "set netlist_dir $work"
puts $fh "append XSCHEM_LIBRARY_PATH :$root/cells"
close $fh

set ::env(HOME) $work/home
file delete -force $work/$cell.spice
if {[catch {exec xschem -n -s -q -x --rcfile $work/xschemrc --tcl {set undo_type memory} \
            -o $work -N $cell.spice $root/cells/$cell.sch 2>@1} message]} {
    puts stderr "netlist.tcl: xschem failed on $cell: $message"
    exit 1
}
if {![file exists $work/$cell.spice]} {
    puts stderr "netlist.tcl: xschem wrote no netlist for $cell"
    exit 1
}

source [file join [file dirname [info script]] spice.tcl]

# ports and devices of each subckt, in a form that compares
proc subckts {path} {
    set result [dict create]
    dict for {name subckt} [read_subckts $path] {
        set devices {}
        foreach words [dict get $subckt cards] {
            lassign [split_card $words] nodes model params
            set sizes {}
            dict for {key value} $params {
                if {$key in {w l nf ad as pd ps}} { lappend sizes $key=$value }
            }
            if {[string match *res_* $model]} {
                set nodes [list {*}[lsort [lrange $nodes 0 1]] [lindex $nodes 2]]
            }
            lappend devices [list [string toupper [lindex $words 0]] $nodes $model [lsort $sizes]]
        }
        dict set result $name [list [dict get $subckt ports] $devices]
    }
    return $result
}

# every subckt of the netlist against its source
set netlist [subckts $work/$cell.spice]
set failed 0
dict for {name body} $netlist {
    set source $root/cells/src/$name.cir
    if {![file exists $source]} { continue }
    set expected [dict get [subckts $source] $name]
    if {[lindex $body 0] ne [lindex $expected 0]} {
        puts stderr "netlist.tcl: $name ports differ from its source"
        set failed 1
    }
    if {[lsort [lindex $body 1]] ne [lsort [lindex $expected 1]]} {
        puts stderr "netlist.tcl: $name devices differ from its source (run make schematics)"
        set failed 1
    }
}
if {$failed} { exit 1 }
file copy -force $work/$cell.spice $outdir/$cell.spice
puts "netlist $cell: [dict size $netlist] subckts"
