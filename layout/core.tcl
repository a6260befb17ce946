# ---------------------------------------------------------------------------
# core.tcl : Magic layout of aq_rc, aq_ddta and aq_core
# ---------------------------------------------------------------------------
#
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/core.tcl
# Writes build/layout/*.mag (devices drawn by the kit's generators).

set out [file normalize [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]]
file mkdir $out
set netlist_dir [file normalize [expr {[info exists env(NETLIST_DIR)] ? $env(NETLIST_DIR) : "build/netlist"}]]
source [file normalize cells/spice.tcl]
cd $out
snap internal

# ---- drawing primitives ----------------------------------------------------

# Coordinates are in um. The kit's generators draw each device once into a
# scratch cell, and the script places copies by their origin.
array set devices {}

proc device {generator args} {
    global devices current
    set key "$generator $args"
    if {[info exists devices($key)]} { return $devices($key) }
    load scratch
    box 0 0 0 0
    magic::gencell sky130::$generator scratch_use {*}$args
    select cell scratch_use
    set name [lindex [lindex [what -list] 2] 0 1]
    delete
    set devices($key) $name
    if {$current ne ""} { load $current }
    return $name
}

proc begin {cell} {
    global current
    set current $cell
    cellname create $cell
    load $cell
}

proc at {x y} { return "[expr {round($x * 200)}] [expr {round($y * 200)}]" }

proc put {cell name x y {orient 0}} {
    box {*}[at $x $y] {*}[at $x $y]
    getcell $cell $orient child 0 0
    select cell [lindex [lindex [what -list] 2] 0 0]
    identify $name
}

proc rect {layer x1 y1 x2 y2} {
    box {*}[at [expr {min($x1, $x2)}] [expr {min($y1, $y2)}]] \
        {*}[at [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
    paint $layer
}

# square cut of one contact type centred at x y
proc cut {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# vertical stack between two metals at x y
array set stack_layers {
    1 {metal1 via1    0.26 0.50}
    2 {metal2 via2    0.28 0.50}
    3 {metal3 via3    0.20 0.50}
    4 {metal4 via4    0.80 1.40}
    5 {metal5 {}      0    1.60}
}
proc stack {x y from to} {
    global stack_layers
    for {set level $from} {$level <= $to} {incr level} {
        lassign $stack_layers($level) metal via size pad
        cut $metal $x $y [expr {max($pad, 1.2)}]
        if {$level < $to} { cut $via $x $y [expr {$level == 4 ? 1.2 : 0.4}] }
    }
}

proc pin {name layer x y {size 0.5}} {
    set h [expr {$size / 2.0}]
    box {*}[at [expr {$x - $h}] [expr {$y - $h}]] {*}[at [expr {$x + $h}] [expr {$y + $h}]]
    label $name center $layer
    port make
}

proc finish {cell} {
    load $cell
    select top cell
    port renumber
    save $cell
}

cellname create scratch
set current ""
set ddta_top 0.0

# ===========================================================================
# aq_rc : R and the C1/C2 common-centroid array
# ===========================================================================

# Unit size, unit counts and the resistor length are read from the aq_rc
# netlist, so the drawn array follows the frequency plan.
set rc_units {}
set f [open $netlist_dir/aq_rc.spice]
foreach line [split [read $f] "\n"] {
    if {[regexp -nocase {^XC(1|2)_\d+ .* W=([0-9.]+) L=([0-9.]+)} $line -> which w l]} {
        lappend rc_units $which
        set unit_w $w
        set unit_l $l
    } elseif {[regexp -nocase {^XR1 .* L=([0-9.]+)} $line -> l]} {
        set r_len $l
    }
}
close $f
set count_c1 [llength [lsearch -all $rc_units 1]]
set count_c2 [llength [lsearch -all $rc_units 2]]
if {$unit_w != $unit_l || $unit_w > 10.0 || ($count_c1 + $count_c2) > 48 || $count_c1 % 2 || $count_c2 % 2} {
    error "core.tcl: aq_rc units ($count_c1 + $count_c2 of $unit_w um) do not fit the 6 x 8 array"
}

# unit MIM, placed on a 12.5 x 11 um pitch
set unit_c    [device sky130_fd_pr__cap_mim_m3_1 w $unit_w l $unit_l]
set pitch_x   12.5
set pitch_y   11.0

# inner array, a border of dummies around it
set rows      6
set cols      8
set all_rows  [expr {$rows + 2}]
set all_cols  [expr {$cols + 2}]

# Point-symmetric pairs give both nets the array centre as their centroid.
# Pairs are dealt out in proportion so the two nets interleave.
set pairs [expr {$rows * $cols / 2}]
set dummies [expr {$pairs - ($count_c1 + $count_c2) / 2}]
set dealt_c1 0
set dealt_c2 0
for {set k 0} {$k < $pairs} {incr k} {
    set r [expr {$k / $cols}]
    set c [expr {$k % $cols}]
    if {$k >= $pairs - $dummies} {
        set net VSS
    } elseif {$dealt_c1 * $count_c2 <= $dealt_c2 * $count_c1 && $dealt_c1 < $count_c1 / 2} {
        set net N1
        incr dealt_c1
    } else {
        set net N2
        incr dealt_c2
    }
    set role($r,$c) $net
    set role([expr {$rows - 1 - $r}],[expr {$cols - 1 - $c}]) $net
}

begin aq_rc

# units, ring of dummies included
for {set r 0} {$r < $all_rows} {incr r} {
    for {set c 0} {$c < $all_cols} {incr c} {
        set x [expr {$c * $pitch_x}]
        set y [expr {$r * $pitch_y}]
        set inner [expr {$r > 0 && $r <= $rows && $c > 0 && $c <= $cols}]
        set net [expr {$inner ? $role([expr {$r - 1}],[expr {$c - 1}]) : "VSS"}]
        put $unit_c c_${r}_${c} $x $y
        set unit_net($r,$c) $net
        if {$net eq "VSS"} {
            # dummy top plate onto its own bottom-plate strip
            rect metal4 [expr {$x + $unit_w / 2.0 - 1.0}] [expr {$y - 1.0}] [expr {$x + $unit_w / 2.0 + 0.5}] [expr {$y + 1.0}]
        }
    }
}

# bottom plates, one metal3 sheet on VSS
set left   [expr {-5.73}]
set right  [expr {($all_cols - 1) * $pitch_x + 5.73}]
set bottom [expr {-5.0}]
set top    [expr {($all_rows - 1) * $pitch_y + 5.0}]
rect metal3 $left $bottom $right $top

# top plates: per row, an N1 track above centre and an N2 track below
set trunk_n1 [expr {$left - 4.0}]
set trunk_n2 [expr {$right + 4.0}]
for {set r 1} {$r <= $rows} {incr r} {
    set y [expr {$r * $pitch_y}]
    rect metal5 [expr {$trunk_n1 - 0.8}] [expr {$y + 1.6}] [expr {$right - 2.0}] [expr {$y + 3.2}]
    rect metal5 [expr {$left + 2.0}] [expr {$y - 3.2}] [expr {$trunk_n2 + 0.8}] [expr {$y - 1.6}]
    for {set c 1} {$c <= $cols} {incr c} {
        set x [expr {$c * $pitch_x - 0.7}]
        switch $unit_net($r,$c) {
            N1 { cut via4 $x [expr {$y + 2.4}] 1.2 }
            N2 { cut via4 $x [expr {$y - 2.4}] 1.2 }
        }
    }
}
set trunk_bottom [expr {$pitch_y - 3.2}]
set trunk_top    [expr {$rows * $pitch_y + 3.2}]
rect metal5 [expr {$trunk_n1 - 0.8}] $trunk_bottom [expr {$trunk_n1 + 0.8}] $trunk_top
rect metal5 [expr {$trunk_n2 - 0.8}] $trunk_bottom [expr {$trunk_n2 + 0.8}] $trunk_top

# resistor N2 to W, right of the array, in a substrate ring
set unit_r [device sky130_fd_pr__res_high_po_1p41 l $r_len guard 1]
set rx [expr {$trunk_n2 + 6.0}]
set ry [expr {($all_rows - 1) * $pitch_y / 2.0}]
put $unit_r r1 $rx $ry
set r_head [expr {$ry + $r_len / 2.0 + 1.0}]
set r_foot [expr {$ry - $r_len / 2.0 - 1.0}]
stack $rx $r_head 1 5
rect metal5 [expr {$trunk_n2 - 0.8}] [expr {$r_head - 0.8}] [expr {$rx + 0.8}] [expr {$r_head + 0.8}]
stack $rx $r_foot 1 5

# ports leave the bottom edge on metal5
set port_y [expr {$bottom - 6.0}]
rect metal5 [expr {$trunk_n1 - 0.8}] $port_y [expr {$trunk_n1 + 0.8}] $trunk_bottom
rect metal5 [expr {$trunk_n2 - 0.8}] $port_y [expr {$trunk_n2 + 0.8}] $trunk_bottom
rect metal5 [expr {$rx - 0.8}] $port_y [expr {$rx + 0.8}] $r_foot

# substrate ring to the VSS sheet
set tap_y [expr {$ry + $r_len / 2.0 + 2.57}]
rect viali [expr {$rx - 0.5}] [expr {$tap_y - 0.085}] [expr {$rx + 0.5}] [expr {$tap_y + 0.085}]
rect metal1 [expr {$rx - 0.6}] [expr {$tap_y - 0.2}] [expr {$rx + 0.6}] [expr {$tap_y + 0.2}]
stack [expr {$rx - 2.5}] [expr {$tap_y + 2.0}] 1 3
rect metal1 [expr {$rx - 3.1}] [expr {$tap_y - 0.2}] [expr {$rx + 0.6}] [expr {$tap_y + 0.3}]
rect metal1 [expr {$rx - 3.1}] [expr {$tap_y - 0.2}] [expr {$rx - 1.9}] [expr {$tap_y + 2.6}]
rect metal3 [expr {$right - 1.0}] [expr {$tap_y + 1.4}] [expr {$rx - 1.9}] [expr {$tap_y + 2.6}]

# ports
pin N1  metal5 $trunk_n1 [expr {$port_y + 0.5}]
pin N2  metal5 $trunk_n2 [expr {$port_y + 0.5}]
pin W   metal5 $rx [expr {$port_y + 0.5}]
pin VSS metal3 0 [expr {$bottom + 0.3}]

finish aq_rc

# ===========================================================================
# aq_ddta : adder, sliced OTA, clamp, preset and enable
# ===========================================================================

# ---- netlist, flattened ----------------------------------------------------

proc flatten {subckts cell prefix map} {
    set devices {}
    foreach words [dict get $subckts $cell cards] {
        set instance [lindex $words 0]
        lassign [split_card $words] nodes model params
        set nets {}
        foreach node $nodes {
            lappend nets [expr {[dict exists $map $node] ? [dict get $map $node] : "$prefix$node"}]
        }
        if {[dict exists $subckts $model]} {
            set inner [dict create]
            foreach port [dict get $subckts $model ports] net $nets { dict set inner $port $net }
            lappend devices {*}[flatten $subckts $model "$prefix$instance/" $inner]
        } else {
            lappend devices [list $prefix$instance $model $nets $params]
        }
    }
    return $devices
}

set subckts [read_subckts $netlist_dir/aq_ddta.spice]
set top_map [dict create]
foreach port [dict get $subckts aq_ddta ports] { dict set top_map $port $port }
foreach record [flatten $subckts aq_ddta "" $top_map] {
    lassign $record name model nets params
    set part($name) [list $model $nets $params]
}

# ---- device geometry, read back from the generated cells ------------------

proc shapes {cell} {
    set fh [open $cell.mag]
    set scale 0.01
    set layer ""
    set result [dict create]
    foreach line [split [read $fh] \n] {
        if {[regexp {^magscale (\d+) (\d+)} $line -> num den]} { set scale [expr {0.01 * $num / $den}] }
        if {[regexp {^<< (\S+) >>} $line -> layer]} { continue }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend result $layer [list [expr {$x1 * $scale}] [expr {$y1 * $scale}] \
                                             [expr {$x2 * $scale}] [expr {$y2 * $scale}]]
        }
    }
    close $fh
    return $result
}

proc bounds {rects} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach r $rects {
        set x1 [expr {min($x1, [lindex $r 0])}]; set y1 [expr {min($y1, [lindex $r 1])}]
        set x2 [expr {max($x2, [lindex $r 2])}]; set y2 [expr {max($y2, [lindex $r 3])}]
    }
    return [list $x1 $y1 $x2 $y2]
}

# MOS: S/D contact columns, gate contacts and the outline of the drawn layers
proc mos_cell {model w l} {
    global geom
    set total $w
    set fingers [expr {max(1, int(ceil($total / 6.0 - 1e-9)))}]
    while {abs(round($total / $fingers * 100) - $total / $fingers * 100) > 1e-6} { incr fingers }
    set cell [device $model w [format %.3f [expr {$total / $fingers}]] l $l nf $fingers \
                  guard 0 topc 0 botc 1]
    if {![info exists geom($cell)]} {
        save_device $cell
        set s [shapes $cell]
        set columns {}
        foreach layer {ndiffc pdiffc} {
            if {[dict exists $s $layer]} {
                foreach r [dict get $s $layer] { lappend columns [list [expr {([lindex $r 0] + [lindex $r 2]) / 2}] [lindex $r 1] [lindex $r 3]] }
            }
        }
        set gates [dict get $s polycont]
        set all {}
        dict for {layer rects} $s { if {$layer ne "checkpaint"} { lappend all {*}$rects } }
        set geom($cell) [list [lsort -real -index 0 $columns] $gates [bounds $all]]
    }
    return $cell
}

proc save_device {cell} {
    global current
    load $cell
    save $cell
    if {$current ne ""} { load $current }
}

# A resistor is drawn as an odd number of equal segments of 20 um or less on
# the 10 nm grid, so its length must split that way within a few extra cuts.
proc res_segments {name l} {
    set segments [expr {max(1, int(ceil($l / 20.0 - 1e-9)))}]
    if {$segments % 2 == 0} { incr segments }
    for {set tries 0} {$tries < 8} {incr tries} {
        if {abs(round($l / $segments * 100) - $l / $segments * 100) < 1e-6} { return $segments }
        incr segments 2
    }
    error "core.tcl: $name, $l um, does not split into equal odd segments of whole 10 nm"
}

proc res_cell {w l} {
    global geom
    set size [dict get {0.35 0p35 0.69 0p69 1.41 1p41 2.85 2p85 5.73 5p73} [format %.2f $w]]
    set cell [device sky130_fd_pr__res_high_po_$size l $l guard 0]
    if {![info exists geom($cell)]} {
        save_device $cell
        set s [shapes $cell]
        set high {}; set low {}
        foreach r [dict get $s metal1] {
            if {[lindex $r 1] > 0} { lappend high $r } else { lappend low $r }
        }
        set all {}
        dict for {layer rects} $s { if {$layer ne "checkpaint"} { lappend all {*}$rects } }
        set geom($cell) [list [bounds $high] [bounds $low] [bounds $all]]
    }
    return $cell
}

proc centre {box} {
    lassign $box x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]]
}

# ---- rows ------------------------------------------------------------------

# An entry is {mos NAME K N} (part K of N of a device), {dummy MODEL W L NET}
# or {res NAME}. Devices sit on the row's base line; S/D and upper resistor
# ends reach the channel above, gates and lower ends the channel below.
set gap 0.8

proc place_row {kind x0 base entries} {
    global part geom gap terms
    set x $x0
    set top $base
    foreach entry $entries {
        lassign $entry type name
        switch $type {
            mos - dummy {
                if {$type eq "mos"} {
                    lassign $entry - name k n
                    lassign $part($name) model nets params
                    lassign $nets drain gate source body
                    set w [expr {[dict get $params w] * ([dict exists $params m] ? [dict get $params m] : 1) / double($n)}]
                    set l [dict get $params l]
                    set tag ${name}_$k
                } else {
                    lassign $entry - model w l net
                    lassign [list $net $net $net $net] drain gate source body
                    set tag dummy_[incr ::dummy_count]
                }
                set expected [expr {$kind eq "pmos" ? "VDD" : "VSS"}]
                if {$body ne $expected} { error "$name: body on $body in a $kind row" }
                set cell [mos_cell $model $w $l]
                lassign $geom($cell) columns gates outline
                lassign $outline bx1 by1 bx2 by2
                set ox [expr {$x - $bx1}]
                set oy [expr {$base - $by1}]
                put $cell [string map {/ _} $tag] $ox $oy
                set index 0
                foreach column $columns {
                    lassign $column cx cy1 cy2
                    set net [expr {$index % 2 ? $drain : $source}]
                    lappend terms [list $net [expr {$ox + $cx}] [expr {$oy + $cy2}] up]
                    incr index
                }
                lassign [bounds $gates] gx1 gy1 gx2 gy2
                if {$gy2 > 0} { error "$name: gate contact above the channel" }
                rect metal1 [expr {$ox + $gx1}] [expr {$oy + $gy1 - 0.04}] [expr {$ox + $gx2}] [expr {$oy + $gy2 + 0.04}]
                lappend terms [list $gate [expr {$ox + ($gx1 + $gx2) / 2}] [expr {$oy + ($gy1 + $gy2) / 2}] down]
                set x [expr {$ox + $bx2 + $gap}]
                set top [expr {max($top, $oy + $by2)}]
            }
            res {
                lassign $part($name) model nets params
                lassign $nets low_net high_net body
                if {$body ne "VSS"} { error "$name: body on $body" }
                set w [dict get $params w]
                set l [expr {double([dict get $params l])}]
                set segments [res_segments $name $l]
                set cell [res_cell $w [format %.3f [expr {$l / $segments}]]]
                lassign $geom($cell) high low outline
                lassign $outline bx1 by1 bx2 by2
                set oy [expr {$base - $by1}]
                for {set k 0} {$k < $segments} {incr k} {
                    set ox [expr {$x - $bx1}]
                    put $cell [string map {/ _} ${name}_$k] $ox $oy
                    if {$k == 0} {
                        set first $ox
                    } else {
                        # series joints alternate between the upper and lower ends
                        lassign [expr {$k % 2 ? $high : $low}] px1 py1 px2 py2
                        rect metal1 [expr {$last + $px1}] [expr {$oy + $py1}] [expr {$ox + $px2}] [expr {$oy + $py2}]
                    }
                    set last $ox
                    set x [expr {$ox + $bx2 + $gap}]
                }
                lassign [centre $low] lx ly
                lappend terms [list $low_net [expr {$first + $lx}] [expr {$oy + $ly}] down]
                lassign [centre $high] hx hy
                lappend terms [list $high_net [expr {$last + $hx}] [expr {$oy + $hy}] up]
                set top [expr {max($top, $oy + $by2)}]
            }
        }
    }
    return [list [expr {$x - $gap}] $top]
}

# substrate or well tap under a row, tied down into the gate channel
proc tap_row {kind x1 x2 y} {
    global terms
    if {$kind eq "pmos"} {
        set diff nsubdiff; set cont nsubdiffcont; set net VDD
    } else {
        set diff psubdiff; set cont psubdiffcont; set net VSS
    }
    rect $diff $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
    rect $cont [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    rect locali [expr {$x1 + 0.1}] [expr {$y - 0.1}] [expr {$x2 - 0.1}] [expr {$y + 0.1}]
    foreach x [list [expr {$x1 + 0.6}] [expr {$x2 - 0.6}]] {
        rect viali [expr {$x - 0.125}] [expr {$y - 0.125}] [expr {$x + 0.125}] [expr {$y + 0.125}]
        rect metal1 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        lappend terms [list $net $x $y down]
    }
}

# ---- channels and trunks ---------------------------------------------------

# Each net of a channel gets one metal2 track; metal1 risers from the
# terminals reach it through via1. Nets in several channels, and ports, are
# joined by metal3 trunks right of the rows.
set track_pitch 0.8

proc channel {side edge} {
    global terms tracks track_pitch
    set here {}
    set rest {}
    foreach term $terms {
        if {[lindex $term 3] eq $side} { lappend here $term } else { lappend rest $term }
    }
    set terms $rest
    set nets [lsort -unique [lmap term $here {lindex $term 0}]]
    set sign [expr {$side eq "up" ? 1 : -1}]
    set index 0
    foreach net $nets {
        set y [expr {$edge + $sign * (1.0 + $index * $track_pitch)}]
        set xs {}
        foreach term $here {
            lassign $term tnet x ty
            if {$tnet ne $net} { continue }
            lappend xs $x
            rect metal1 [expr {$x - 0.085}] [expr {min($ty, $y)}] [expr {$x + 0.085}] [expr {max($ty, $y)}]
            cut via1 $x $y 0.37
        }
        lappend tracks($net) [list $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
        incr index
    }
    return [expr {$edge + $sign * (1.0 + $index * $track_pitch + 0.6)}]
}

proc trunks {x0 ports} {
    global tracks trunk_x
    set x $x0
    foreach net [lsort [array names tracks]] {
        if {[llength $tracks($net)] < 2 && $net ni $ports} { continue }
        set trunk_x($net) $x
        set x [expr {$x + 1.2}]
    }
    foreach net [array names tracks] {
        foreach track $tracks($net) {
            lassign $track y xa xb
            set xb [expr {[info exists trunk_x($net)] ? $trunk_x($net) : $xb}]
            rect metal2 [expr {$xa - 0.2}] [expr {$y - 0.2}] [expr {$xb + 0.2}] [expr {$y + 0.2}]
            if {[info exists trunk_x($net)]} { cut via2 $xb $y 0.45 }
        }
    }
    return $x
}

proc draw_trunk {net y1 y2} {
    global trunk_x
    set x $trunk_x($net)
    rect metal3 [expr {$x - 0.25}] $y1 [expr {$x + 0.25}] $y2
}

proc cap_cell {w l} {
    global geom
    set cell [device sky130_fd_pr__cap_mim_m3_1 w $w l $l]
    if {![info exists geom($cell)]} {
        save_device $cell
        set s [shapes $cell]
        set all {}
        dict for {layer rects} $s { if {$layer ne "checkpaint"} { lappend all {*}$rects } }
        set geom($cell) [list [bounds [dict get $s mimcapcontact]] [bounds [dict get $s via3]] [bounds $all]]
    }
    return $cell
}

# nets that a row's channels carry, before anything is drawn
proc row_nets {kind entries} {
    global part
    set up {}
    set down [list [expr {$kind eq "pmos" ? "VDD" : "VSS"}]]
    foreach entry $entries {
        lassign $entry type name
        switch $type {
            mos   { lassign [lindex $part($name) 1] d g s; lappend up $d $s; lappend down $g }
            dummy { lappend up [lindex $entry 4]; lappend down [lindex $entry 4] }
            res   { lassign [lindex $part($name) 1] a b; lappend up $b; lappend down $a }
        }
    }
    return [list [llength [lsort -unique $up]] [llength [lsort -unique $down]]]
}

# Rows end flush against the trunks, so the short ones get short tracks.
# A first pass with no widths measures them.
proc draw_rows {rows x0 {widths {}}} {
    global track_pitch
    set y 0.0
    set right $x0
    set measured {}
    set widest [expr {[llength $widths] ? [tcl::mathfunc::max {*}$widths] : 0.0}]
    set index 0
    foreach {kind entries} $rows {
        set rx [expr {[llength $widths] ? $x0 + $widest - [lindex $widths $index] : $x0}]
        incr index
        if {$kind eq "columns"} {
            set tap_y [expr {$y + 1.6 + $track_pitch}]
            lassign [place_columns $rx [expr {$tap_y + 1.3}] $entries] row_right row_top
            channel down [expr {$tap_y - 0.3}]
            set y [channel up [expr {$row_top + 0.3}]]
        } else {
            lassign [row_nets $kind $entries] up_count down_count
            set tap_y [expr {$y + 1.6 + $down_count * $track_pitch + 0.4}]
            set base [expr {$tap_y + 1.2}]
            lassign [place_row $kind $rx $base $entries] row_right row_top
            tap_row $kind [expr {$rx - 1.5}] [expr {$row_right + 1.5}] $tap_y
            if {$kind eq "pmos"} {
                rect nwell [expr {$rx - 2.0}] [expr {$tap_y - 0.7}] [expr {$row_right + 2.0}] [expr {$row_top + 0.4}]
            }
            channel down [expr {$tap_y - 0.3}]
            set y [channel up [expr {$row_top + 0.3}]]
        }
        lappend measured [expr {$row_right - $rx}]
        set right [expr {max($right, $row_right + 2.0)}]
    }
    return [list $right $y $measured]
}

# MIM column right of the trunks: the top plate and the bottom-plate strip
# each reach their trunk on metal5
proc draw_caps {names x y} {
    global part geom trunk_x
    set joints {}
    foreach name $names {
        lassign $part($name) model nets params
        lassign $nets top_net bottom_net
        set cell [cap_cell [dict get $params w] [dict get $params l]]
        lassign $geom($cell) plate strip outline
        lassign $outline bx1 by1 bx2 by2
        set ox [expr {$x - $bx1}]
        set oy [expr {$y - $by1}]
        put $cell [string map {/ _} $name] $ox $oy
        lassign [centre $plate] px py
        lassign [centre $strip] sx sy
        set cy [expr {$oy + $py}]
        set pad_x [expr {$ox + [lindex $strip 2] + 1.2}]
        rect metal4 [expr {$ox + [lindex $strip 0]}] [expr {$cy - 3.0}] [expr {$pad_x + 0.8}] [expr {$cy - 1.0}]
        foreach {net jx jy} [list $top_net [expr {$ox + $px}] [expr {$cy + 2.0}] \
                                  $bottom_net $pad_x [expr {$cy - 2.0}]] {
            cut via4 $jx $jy 1.2
            rect metal5 [expr {$trunk_x($net) - 1.0}] [expr {$jy - 0.8}] [expr {$jx + 1.0}] [expr {$jy + 0.8}]
            stack $trunk_x($net) $jy 3 5
            lappend joints $net $jy
        }
        set y [expr {$oy + $by2 + 3.0}]
    }
    return $joints
}

# Slices of the input pair, unit by unit: each slice's units are dealt out
# over the array in proportion to its size, every unit is a P and N pair in
# alternating order, and each column ends in dummies. Units stack along
# their width, so the drain and gate tracks stay short.
proc slice_columns {pairs per_column} {
    global part
    set counts {}
    foreach pair $pairs {
        set params [lindex $part([lindex $pair 0]) 2]
        lappend counts [expr {[dict exists $params m] ? [dict get $params m] : 1}]
    }
    set total [tcl::mathop::+ {*}$counts]
    set dealt [lrepeat [llength $pairs] 0]
    set sequence {}
    for {set step 1} {$step <= $total} {incr step} {
        set best -1
        set lag -1e9
        foreach count $counts have $dealt index [lsearch -all $counts *] {
            set behind [expr {double($count) * $step / $total - $have}]
            if {$have < $count && $behind > $lag} { set lag $behind; set best $index }
        }
        lset dealt $best [expr {[lindex $dealt $best] + 1}]
        lassign [lindex $pairs $best] p n
        set k [lindex $dealt $best]
        set count [lindex $counts $best]
        set units [list [list mos $p $k $count] [list mos $n $k $count]]
        lappend sequence {*}[expr {$step % 2 ? $units : [lreverse $units]}]
    }
    set params [lindex $part([lindex $pairs 0 0]) 2]
    set model [lindex $part([lindex $pairs 0 0]) 0]
    set dummy [list dummy $model [dict get $params w] [dict get $params l] VSS]
    set columns {}
    for {set i 0} {$i < [llength $sequence]} {incr i $per_column} {
        lappend columns [list $dummy {*}[lrange $sequence $i [expr {$i + $per_column - 1}]] $dummy]
    }
    return [list columns $columns]
}

# unit nets of a column entry: source drain gate
proc unit_nets {entry} {
    global part
    if {[lindex $entry 0] eq "dummy"} { return {VSS VSS VSS} }
    lassign [lindex $part([lindex $entry 1]) 1] drain gate source
    return [list $source $drain $gate]
}

# tracks of one column: VSS and the sources left, drains and gates right
proc column_tracks {entries} {
    set left {VSS}
    set drains {}
    set gates {}
    foreach entry $entries {
        lassign [unit_nets $entry] source drain gate
        if {$source ne "VSS"} { lappend left $source }
        if {$drain ne "VSS"} { lappend drains $drain }
        if {$gate ne "VSS"} { lappend gates $gate }
    }
    return [list [concat {VSS} [lsort -unique [lrange $left 1 end]]] \
                 [concat [lsort -unique $drains] [lsort -unique $gates]]]
}

# Columns of identical units. Each unit reaches the vertical metal2 tracks
# beside its column on metal1 stubs; the track tops are the block's terminals.
proc place_columns {x0 base columns} {
    global geom terms track_pitch
    set x $x0
    set top $base
    foreach entries $columns {
        set first [lsearch -index 0 -inline $entries mos]
        set params [lindex $::part([lindex $first 1]) 2]
        set cell [mos_cell [lindex $::part([lindex $first 1]) 0] [dict get $params w] [dict get $params l]]
        lassign $geom($cell) sd gates outline
        lassign $outline bx1 by1 bx2 by2
        set pitch [expr {$by2 - $by1 + 0.4}]
        lassign [column_tracks $entries] left right

        # tracks and tap strip
        array unset track
        set index 0
        foreach net $left { set track($net) [expr {$x + 0.2 + $index * $track_pitch}]; incr index }
        set tap_x [expr {$x + $index * $track_pitch + 0.3}]
        set ox [expr {$tap_x + 0.42 + 0.7 - $bx1}]
        set index 0
        foreach net $right { set track($net) [expr {$ox + $bx2 + 0.7 + $index * $track_pitch}]; incr index }
        set column_top [expr {$base + [llength $entries] * $pitch + 0.4}]

        # units and stubs
        array unset vias
        set n 0
        foreach entry $entries {
            lassign [unit_nets $entry] source drain gate
            set oy [expr {$base + $n * $pitch - $by1}]
            set tag [expr {[lindex $entry 0] eq "mos" ? "[lindex $entry 1]_[lindex $entry 2]" : "dummy_[incr ::dummy_count]"}]
            put $cell [string map {/ _} $tag] $ox $oy
            lassign [lindex $sd 0] sx sy1 sy2
            lassign [lindex $sd 1] dx dy1 dy2
            lassign [bounds $gates] gx1 gy1 gx2 gy2
            set ys [expr {$oy + ($sy1 + $sy2) / 2}]
            set yg [expr {$oy + ($gy1 + $gy2) / 2}]
            rect metal1 [expr {$ox + $gx1}] [expr {$yg - 0.115}] [expr {$ox + $gx2}] [expr {$yg + 0.115}]
            rect metal1 $track($source) [expr {$ys - 0.115}] [expr {$ox + $sx}] [expr {$ys + 0.115}]
            lappend vias($source) [list $track($source) $ys]
            if {$drain eq "VSS"} {
                rect metal1 [expr {$ox + $sx}] [expr {$ys - 0.115}] [expr {$ox + $dx}] [expr {$ys + 0.115}]
                rect metal1 $track(VSS) [expr {$yg - 0.115}] [expr {$ox + $gx1}] [expr {$yg + 0.115}]
                lappend vias(VSS) [list $track(VSS) $yg]
            } else {
                rect metal1 [expr {$ox + $dx}] [expr {$ys - 0.115}] $track($drain) [expr {$ys + 0.115}]
                rect metal1 [expr {$ox + $gx2}] [expr {$yg - 0.115}] $track($gate) [expr {$yg + 0.115}]
                lappend vias($drain) [list $track($drain) $ys]
                lappend vias($gate) [list $track($gate) $yg]
            }
            set top [expr {max($top, $oy + $by2)}]
            incr n
        }
        foreach net [array names vias] {
            set ys {}
            foreach via $vias($net) { lassign $via vx vy; cut via1 $vx $vy 0.37; lappend ys $vy }
            set tx $track($net)
            rect metal2 [expr {$tx - 0.2}] [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] [expr {$tx + 0.2}] [expr {$column_top + 0.2}]
            cut via1 $tx $column_top 0.37
            lappend terms [list $net $tx $column_top up]
        }

        # substrate tap beside the units, tied at its foot
        set tap_y1 [expr {$base - 1.0}]
        rect psubdiff $tap_x $tap_y1 [expr {$tap_x + 0.42}] $column_top
        rect psubdiffcont [expr {$tap_x + 0.125}] [expr {$tap_y1 + 0.2}] [expr {$tap_x + 0.295}] [expr {$column_top - 0.2}]
        rect locali [expr {$tap_x + 0.04}] [expr {$tap_y1 + 0.1}] [expr {$tap_x + 0.38}] [expr {$column_top - 0.1}]
        set foot [expr {$tap_y1 + 0.4}]
        set mid [expr {$tap_x + 0.21}]
        rect viali [expr {$mid - 0.125}] [expr {$foot - 0.125}] [expr {$mid + 0.125}] [expr {$foot + 0.125}]
        rect metal1 [expr {$mid - 0.2}] [expr {$foot - 0.2}] [expr {$mid + 0.2}] [expr {$foot + 0.2}]
        lappend terms [list VSS $mid $foot down]

        set top [expr {max($top, $column_top + 0.4)}]
        set x [expr {$track([lindex $right end]) + 0.2 + 1.5}]
    }
    return [list [expr {$x - 1.5}] $top]
}

proc draw_ddta {rows caps} {
    global terms tracks trunk_x part
    begin ddta_measure
    set terms {}
    array unset tracks
    lassign [draw_rows $rows 0.0] - - widths
    begin aq_ddta
    cellname delete ddta_measure
    set terms {}
    array unset tracks
    array unset trunk_x
    lassign [draw_rows $rows 0.0 $widths] right top
    set ::ddta_top $top
    set ports [dict get $::subckts aq_ddta ports]
    set wanted $ports
    foreach name $caps { lappend wanted {*}[lindex $part($name) 1] }
    set trunk_end [trunks [expr {$right + 1.0}] $wanted]
    set joints [draw_caps $caps [expr {$trunk_end + 3.0}] 0.0]
    foreach net [array names trunk_x] {
        set ys [lmap track $tracks($net) {lindex $track 0}]
        foreach {jnet jy} $joints { if {$jnet eq $net} { lappend ys $jy } }
        set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.5}]
        set y2 [expr {max([tcl::mathfunc::max {*}$ys] + 0.5, $top)}]
        set ::ddta_top [expr {max($::ddta_top, $y2)}]
        draw_trunk $net $y1 $y2
        if {$net in $ports} {
            pin $net metal3 $trunk_x($net) [expr {$y2 - 0.4}] 0.4
        }
    }
    finish aq_ddta
}

# ---- floor plan --------------------------------------------------------------

set nfet_dummy {dummy sky130_fd_pr__nfet_01v8 2 1 VSS}
set pfet_dummy {dummy sky130_fd_pr__pfet_01v8_lvt 2 0.5 VDD}

# width that a device takes in a row
proc device_width {name} {
    global part geom gap
    lassign $part($name) model nets params
    if {[string match *res* $model]} {
        set l [expr {double([dict get $params l])}]
        set segments [res_segments $name $l]
        set cell [res_cell [dict get $params w] [format %.3f [expr {$l / $segments}]]]
        lassign [lindex $geom($cell) 2] x1 - x2
        return [expr {$segments * ($x2 - $x1 + $gap)}]
    }
    set w [expr {[dict get $params w] * ([dict exists $params m] ? [dict get $params m] : 1)}]
    set cell [mos_cell $model $w [dict get $params l]]
    lassign [lindex $geom($cell) 2] x1 - x2
    return [expr {$x2 - $x1 + $gap}]
}

# devices of one kind that no matched row has taken, grouped by subcircuit
proc leftovers {kind taken} {
    global part
    set names {}
    foreach name [lsort [array names part]] {
        if {$name in $taken} { continue }
        set model [lindex $part($name) 0]
        set this [expr {[string match *pfet* $model] ? "pmos" : [string match *nfet* $model] ? "nmos" :
                        [string match *res* $model] ? "res" : "cap"}]
        if {$this eq $kind} { lappend names $name }
    }
    return $names
}

# rows of at most limit um, dummies at the ends of MOS rows
proc pack {kind names limit {dummy {}}} {
    set rows {}
    set row {}
    set width 0.0
    foreach name $names {
        set w [device_width $name]
        if {[llength $row] && $width + $w > $limit} {
            lappend rows $kind [expr {$dummy eq "" ? $row : [list $dummy {*}$row $dummy]}]
            set row {}
            set width 0.0
        }
        lappend row [expr {$kind eq "res" ? [list res $name] : [list mos $name 1 1]}]
        set width [expr {$width + $w}]
    }
    if {[llength $row]} { lappend rows $kind [expr {$dummy eq "" ? $row : [list $dummy {*}$row $dummy]}] }
    return $rows
}

proc taken {rows} {
    set names {}
    foreach {kind entries} $rows {
        if {$kind eq "columns"} { set entries [concat {*}$entries] }
        foreach entry $entries { if {[lindex $entry 0] in {mos res}} { lappend names [lindex $entry 1] } }
    }
    return [lsort -unique $names]
}

# slices of the OTA's input pair
set slice_pairs {}
foreach k {0 1 2 3 4 5 6 7} { lappend slice_pairs [list Xota/XMP$k Xota/XMN$k] }
set ddta_rows [slice_columns $slice_pairs 40]

# adder pairs, common-centroid
lappend ddta_rows nmos [list $nfet_dummy \
    {mos Xadder/XM1 1 2} {mos Xadder/XM2 1 2} {mos Xadder/XM3 1 2} {mos Xadder/XM4 1 2} \
    {mos Xadder/XM4 2 2} {mos Xadder/XM3 2 2} {mos Xadder/XM2 2 2} {mos Xadder/XM1 2 2} \
    $nfet_dummy]

# everything else, by kind
set row_limit 150.0
set done [taken $ddta_rows]
lappend ddta_rows {*}[pack nmos [leftovers nmos $done] $row_limit $nfet_dummy]
lappend ddta_rows {*}[pack res  [leftovers res  $done] $row_limit]
lappend ddta_rows {*}[pack pmos [leftovers pmos $done] $row_limit $pfet_dummy]

draw_ddta $ddta_rows [leftovers cap {}]

# ===========================================================================
# aq_core : aq_rc above aq_ddta, and the straps between them
# ===========================================================================

# The straps run on metal4 between the two cells: the DDTA's metal3 trunks
# come up to them, the RC array's metal5 ports come down.
set rc_origin [list 90.0 [expr {$ddta_top + 30.0}]]
set straps {
    I   {Y1 ON}  N1
    N2  {Y3 OP}  N2
    Q   {W}      W
    VCM {Y2 Y4}  {}
    VSS {VSS}    {}
}
array set rc_port [list N1 [expr {$trunk_n1}] N2 [expr {$trunk_n2}] W [expr {$rx}]]

begin aq_core
put aq_ddta ddta 0 0
lassign $rc_origin rc_x rc_y
put aq_rc rc $rc_x $rc_y
set rc_ports_y [expr {$rc_y + $port_y}]

set y [expr {$ddta_top + 3.0}]
foreach {net pins rc_pin} $straps {
    set xs {}
    foreach pin $pins {
        set x $trunk_x($pin)
        rect metal3 [expr {$x - 0.25}] [expr {$ddta_top - 1.0}] [expr {$x + 0.25}] $y
        stack $x $y 3 4
        lappend xs $x
    }
    if {$rc_pin ne ""} {
        set x [expr {$rc_x + $rc_port($rc_pin)}]
        rect metal5 [expr {$x - 0.8}] $y [expr {$x + 0.8}] [expr {$rc_ports_y + 1.0}]
        stack $x $y 4 5
        lappend xs $x
    }
    if {$net eq "VSS"} {
        # up to the array's bottom-plate sheet
        set x [expr {$rc_x + $left + 3.0}]
        rect metal3 [expr {$x - 0.6}] $y [expr {$x + 0.6}] [expr {$rc_y + $bottom + 1.0}]
        stack $x $y 3 4
        lappend xs $x
    }
    rect metal4 [expr {[tcl::mathfunc::min {*}$xs] - 0.6}] [expr {$y - 0.6}] \
                [expr {[tcl::mathfunc::max {*}$xs] + 0.6}] [expr {$y + 0.6}]
    if {$net ne "N2"} { pin $net metal4 [expr {[tcl::mathfunc::min {*}$xs]}] $y }
    set y [expr {$y + 3.5}]
}

# ports that only the DDTA carries, at its trunk tops
foreach net {VDD EN VBN IT[7] IT[6] IT[5] IT[4] IT[3] IT[2] IT[1] IT[0]} {
    set x $trunk_x($net)
    rect metal3 [expr {$x - 0.25}] [expr {$ddta_top - 1.0}] [expr {$x + 0.25}] $ddta_top
    pin $net metal3 $x [expr {$ddta_top - 0.5}] 0.4
}
finish aq_core

catch {cellname delete "(UNNAMED)"}
writeall force
puts "core.tcl: done"
quit -noprompt
