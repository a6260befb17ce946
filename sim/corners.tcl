#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# corners.tcl : model headers for hand-run ngspice decks
# ---------------------------------------------------------------------------
#
# tclsh sim/corners.tcl OUTFILE CORNER [-temp C] [-vdd V]
#   CORNER is tt, ss_cold or ff_hot, a process (tt ss ff sf fs) at nominal R and C,
#   or one of the crossings below them

set kit $::env(PDK_ROOT)/sky130A/libs.tech/combined

# name      fet  res   cap   temp  vdd
set corners {
    tt      tt   nom   nom    27   1.80
    ss_cold ss   high  high  -40   1.62
    ff_hot  ff   low   low    85   1.98
    ss      ss   nom   nom    27   1.80
    ff      ff   nom   nom    27   1.80
    sf      sf   nom   nom    27   1.80
    fs      fs   nom   nom    27   1.80
    slow_hot_high_rc     ss   high  high   85   1.62
    fast_cold_low_rc     ff   low   low   -40   1.98
    fast_hot_low_vdd     ff   low   low    85   1.62
    slow_dev_low_rc      ss   low   low    27   1.80
    fast_dev_high_rc     ff   high  high   27   1.80
}

# Temperature and supply are named, so either one may be given alone.
lassign $argv out name
set temp ""
set vdd ""
set options [lrange $argv 2 end]
if {[llength $options] % 2} {
    puts stderr "corners.tcl: option '[lindex $options end]' has no value"
    exit 1
}
foreach {option value} $options {
    switch -- $option {
        -temp   { set temp $value }
        -vdd    { set vdd $value }
        default {
            puts stderr "corners.tcl: unknown option '$option' (-temp or -vdd)"
            exit 1
        }
    }
}

set found 0
foreach {corner fet res cap ctemp cvdd} $corners {
    if {$corner ne $name} { continue }
    set found 1
    break
}
if {!$found} {
    puts stderr "corners.tcl: unknown corner '$name'"
    exit 1
}
if {$temp eq ""} { set temp $ctemp }
if {$vdd eq ""}  { set vdd $cvdd }

set rescap [expr {$res eq "nom" ? "res_typical__cap_typical" : "res_${res}__cap_${cap}"}]
file mkdir [file dirname $out]
set fh [open $out w]
puts $fh "* $name corner header at $temp C, $vdd V, written by sim/corners.tcl"
puts $fh ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"
foreach part [list parameters_fet_$fet parameters_res_$res parameters_cap_$cap \
                  models_global models_fet models_bjt models_diodes models_resistors models_capacitors] {
    puts $fh ".include $kit/continuous/$part.spice"
}
puts $fh ".include $kit/corners/$fet.spice"
puts $fh ".include $kit/corners/$fet/specialized_cells.spice"
puts $fh ".include $kit/rescap/$rescap.spice"
puts $fh ".include $kit/rescap/${rescap}__lin.spice"
puts $fh ".temp $temp"
puts $fh ".param vdd=$vdd"
close $fh
