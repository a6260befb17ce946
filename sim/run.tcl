#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# run.tcl : runs one bench deck by hand at one corner
# ---------------------------------------------------------------------------
#
# tclsh sim/run.tcl BENCH CORNER [-temp C] [-vdd V]   (from the project root)

lassign $argv bench corner
set options [lrange $argv 2 end]
set root [pwd]
set tag $corner
foreach {option value} $options {
    switch -- $option {
        -temp { append tag _${value}C }
        -vdd  { append tag _${value}V }
    }
}
set dir $root/build/sim/$bench/$tag
file delete -force $dir
file mkdir $dir

# header and cells
if {[catch {exec tclsh sim/corners.tcl $dir/header.spice $corner {*}$options} message]} {
    puts stderr $message
    exit 1
}
# The drawn cells come from their extraction (make pex, parallel units
# merged), the others from their schematics.
set cells {}
foreach cell {aq_core aq_ddta} {
    if {![file exists $root/build/merged/$cell.spice]} {
        puts stderr "run.tcl: build/merged/$cell.spice is missing (run make pex)"
        exit 1
    }
    lappend cells ".include $root/build/merged/$cell.spice"
}
foreach cell {aq_bias aq_dac aq_buf} {
    lappend cells ".include $root/build/netlist/$cell.spice"
}

# deck with absolute includes
set fh [open $root/benches/$bench.sp]
set lines [split [read $fh] \n]
close $fh
set out [list [lindex $lines 0] ".include $dir/header.spice" {*}$cells]
foreach line [lrange $lines 1 end] {
    if {[regexp -nocase {^\s*\.include\s+(\S+)} $line -> path] && [file pathtype $path] eq "relative"} {
        set line ".include [file normalize $root/benches/$path]"
    }
    lappend out $line
}
set fh [open $dir/run.sp w]
puts $fh [join $out \n]
close $fh

# simulate, then measure
cd $dir
set status [catch {exec ngspice -b run.sp >& run.log} message]
set fh [open run.log]
set log [read $fh]
close $fh
foreach line [split $log \n] {
    if {[regexp {^\s*[A-Za-z_][A-Za-z0-9_]*\s*=\s*[-+0-9.eE]+\s*$} $line]} { puts [string trim $line] }
}
if {$status || [regexp -nocase {\nerror|simulation interrupted|doAnalyses: } $log]} {
    puts stderr "run.tcl: ngspice failed in $dir (see run.log)"
    exit 1
}
if {[file exists $root/benches/post.py]} {
    set ::env(SIGNOFF_DIR) $dir
    cd $root
    if {[catch {exec python3 benches/post.py $bench >@ stdout 2>@ stderr}]} { exit 1 }
}
