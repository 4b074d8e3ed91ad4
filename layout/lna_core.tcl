# LNA core layout

# Device sizes
# Fingers of 2.5 um, contacted at both ends, keep the input gate near 3 Ohm a
# side. Each unit is four of them, the width of one replica.
set gate_length 0.15
set unit_finger 2.5
set unit_active 4
set cascode_finger 5
set cascode_half 8
set clamp_fingers 60
set mim_side 26.5
set load_length 5.05
set replica_load_length 9.2

# Unit row, left to right
# a and b are units of the input pair's two sides and d the row-end dummies.
# Every side and every replica weight is mirrored about the centre, except the
# single +3d and -3d units, which sit either side of it, and the -d and +d
# units, whose three positions sum to the opposite half pitch.
set row {
    d a b a b a b b q1n1 a b q1p3 a q1p2 b a q3p
    q3n a b q1n2 a q1n3 b a q1p1 b b a b a b a d
}

# Replica taps, sums and cascode fingers
set replicas {
    q3p  t3p sa 8
    q1n1 t1n sa 1
    q1n2 t1n sa 1
    q1n3 t1n sa 1
    q1p1 t1p sb 4
    q1p2 t1p sb 4
    q1p3 t1p sb 4
    q3n  t3n sb 1
}

# Load row, left to right
# la and lb are the drain loads of sides a and b, ra and rb the replica loads.
set load_row {la lb ra rb rb ra ra rb rb ra ra rb rb ra ra rb rb ra lb la}

# Sheet and contact resistances from the kit's extraction rules
set poly_sheet 48.2
set poly_contact 152
set li_contact 9.3
set thick_sheet 0.047
set thin_sheet 0.125

set rules $sky130::ruleset
set contact [dict get $rules contact_size]
set half_contact [expr {$contact / 2.0}]
set contact_inset [expr {[dict get $rules diff_surround] + $half_contact}]
set pad_offset [dict get $rules gate_to_polycont]
set poly_margin [dict get $rules poly_surround]
set li_margin [dict get $rules metal_surround]
set pad_half [expr {$half_contact + $poly_margin}]
set metal_spacing 0.3

# Drawing helpers
proc on_grid {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

proc draw {layer x1 y1 x2 y2} {
    box values [on_grid [expr {min($x1, $x2)}]]um [on_grid [expr {min($y1, $y2)}]]um \
        [on_grid [expr {max($x1, $x2)}]]um [on_grid [expr {max($y1, $y2)}]]um
    paint $layer
}

# A via area inside a crossing, kept 0.06 um inside both metals
proc via_area {layer x1 y1 x2 y2} {
    draw $layer [expr {min($x1, $x2) + 0.06}] [expr {min($y1, $y2) + 0.06}] \
        [expr {max($x1, $x2) - 0.06}] [expr {max($y1, $y2) - 0.06}]
}

# Metals from one level to another over a rectangle, with the vias between
proc stack {x1 y1 x2 y2 from to} {
    set metals {m1 m2 m3 m4}
    set vias {via1 via2 via3}
    for {set level $from} {$level <= $to} {incr level} {
        draw [lindex $metals [expr {$level - 1}]] $x1 $y1 $x2 $y2
        if {$level < $to} {
            via_area [lindex $vias [expr {$level - 1}]] $x1 $y1 $x2 $y2
        }
    }
}

proc via_stack {x y from to} {
    stack [expr {$x - 0.23}] [expr {$y - 0.23}] [expr {$x + 0.23}] [expr {$y + 0.23}] $from $to
}

proc put {cell name x y} {
    getcell $cell child 0 0 parent [on_grid $x]um [on_grid $y]um
    identify $name
}

# Bounding box of one layer's paint inside an area, or nothing
# Microns are set only here, because the device generators read the box in
# internal units.
proc extent {layer x1 y1 x2 y2} {
    units microns
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    select clear
    select area $layer
    set found {}
    if {[llength [lindex [what -list] 0]] > 0} {
        set found [select bbox]
    }
    select clear
    units internal
    return $found
}

# Geometry of a generated cell, read from a copy placed at the origin
# Gates and stripes are counted from the drawn gate and diffusion, so the
# straps follow any change of width, length or finger count.
proc measure {cell {nf 0} {length 0}} {
    global half_contact contact_inset pad_offset
    put $cell probe 0 0
    select cell probe
    expand
    units microns
    set outline [box values]
    units internal
    set geometry [dict create]
    foreach layer {li m3 capm nfet nfetlvt ndiff xhrpoly} {
        dict set geometry $layer [extent $layer {*}$outline]
    }

    # Guard ring width, from the tap contact of its left side at mid-height
    if {[dict get $geometry li] ne {}} {
        set ring_left [lindex [dict get $geometry li] 0]
        set side [extent psc $ring_left -0.01 [expr {$ring_left + 0.3}] 0.01]
        dict set geometry ring [expr {[lindex $side 2] - [lindex $side 0]}]
    }
    set gate [dict get $geometry nfet]
    if {$gate eq {}} {
        set gate [dict get $geometry nfetlvt]
    }
    if {$gate ne {}} {
        lassign $gate left bottom right top
        set diffusion [dict get $geometry ndiff]
        set gates {}
        set pitch 0
        if {$nf > 1} {
            set pitch [expr {($right - $left - $length) / ($nf - 1)}]
        }
        for {set k 0} {$k < $nf} {incr k} {
            lappend gates [expr {$left + $length / 2.0 + $k * $pitch}]
        }
        set first [expr {[lindex $diffusion 0] + $contact_inset}]
        set last [expr {[lindex $diffusion 2] - $contact_inset}]
        set stripes {}
        for {set k 0} {$k <= $nf} {incr k} {
            lappend stripes [expr {$first + $k * ($last - $first) / $nf}]
        }
        set pads {}
        foreach side {1 -1} {
            set row_y [expr {$side * ($top + $pad_offset)}]
            foreach x $gates {
                set found [extent pc [expr {$x - 0.05}] [expr {$row_y - 0.05}] \
                    [expr {$x + 0.05}] [expr {$row_y + 0.05}]]
                dict set pads $side $x [expr {$found ne {}}]
            }
        }
        dict set geometry nf $nf
        dict set geometry length $length
        dict set geometry half_width $top
        dict set geometry pitch $pitch
        dict set geometry gates $gates
        dict set geometry stripes $stripes
        dict set geometry pads $pads
    }

    # Terminal metal of a resistor, in its upper and lower halves
    if {[dict get $geometry xhrpoly] ne {}} {
        lassign $outline left bottom right top
        dict set geometry upper [extent m1 $left 0 $right $top]
        dict set geometry lower [extent m1 $left $bottom $right 0]
    }
    select cell probe
    delete
    return $geometry
}

# Nearest strap centre to a target that keeps clear of other straps
proc clear_x {target width blocked} {
    global metal_spacing
    for {set step 0} {$step < 400} {incr step} {
        foreach x [list [expr {$target + $step * 0.05}] [expr {$target - $step * 0.05}]] {
            set free 1
            foreach {low high} $blocked {
                if {$x + $width / 2.0 + $metal_spacing > $low && $x - $width / 2.0 - $metal_spacing < $high} {
                    set free 0
                    break
                }
            }
            if {$free} {
                return [on_grid $x]
            }
        }
    }
    error "no clear strap position near $target"
}

# Spans between x1 and x2 where a metal3 strap of a net from y1 to y2 keeps
# a spacing from every strap of another net
proc free_spans {net x1 x2 y1 y2 spacing} {
    global straps
    set blocked {}
    foreach item $straps {
        lassign $item other left right low high
        if {$other eq $net || $high + $spacing <= $y1 || $low - $spacing >= $y2} continue
        lappend blocked [list [expr {$left - $spacing}] [expr {$right + $spacing}]]
    }
    set spans {}
    set start $x1
    foreach span [lsort -real -index 0 $blocked] {
        lassign $span left right
        if {$left > $start} {
            lappend spans $start [expr {min($left, $x2)}]
        }
        set start [expr {max($start, $right)}]
        if {$start >= $x2} break
    }
    if {$start < $x2} {
        lappend spans $start $x2
    }
    return $spans
}

# Buses
# Each bus runs as far as its straps reach, with its port at the row's centre.
proc bus {net layer width current low} {
    global bus
    set bus($net) [list $layer $low [expr {$low + $width}] $current]
}

# A metal3 strap from a point on a device down or up to the bus of a net
proc strap {x width from net {tap 1}} {
    global bus reach taps straps
    lassign $bus($net) layer low high
    set left [expr {$x - $width / 2.0}]
    set right [expr {$x + $width / 2.0}]
    set end [expr {$from < $low ? $high : $low}]
    draw m3 $left $from $right $end
    set pad [expr {max($width, 0.5) / 2.0}]
    lappend straps [list $net [expr {$x - $pad}] [expr {$x + $pad}] [expr {min($from, $end)}] [expr {max($from, $end)}]]

    # Narrow straps widen to a via pad on the bus
    if {$width < 0.5} {
        set left [expr {$x - 0.25}]
        set right [expr {$x + 0.25}]
        draw m3 $left $low $right $high
    }
    if {$layer eq "m4"} {
        via_area via3 $left $low $right $high
    } else {
        via_area via2 $left $low $right $high
    }
    lappend reach($net) $left $right
    if {$tap} {
        lappend taps($net) $x
    }
}

# A metal3 strap landing on a metal2 bar
proc bar_strap {x width bar net {tap 1}} {
    lassign $bar low high
    via_area via2 [expr {$x - $width / 2.0}] $low [expr {$x + $width / 2.0}] $high
    set from [expr {[lindex $::bus($net) 1] > $high ? $low : $high}]
    strap $x $width $from $net $tap
}

# One unit of the row: two dummy gates and the active fingers in one strip
# Every active finger is contacted at both ends through poly heads across
# the fingers. The generator staggers its own gate contacts, so each missing
# contact is added, and the outer ones move inward to keep poly spacing to
# the dummy gates' contacts.
proc unit {name x y gate source drain {tap 1}} {
    global unit_cell unit_geometry half_contact pad_offset li_margin pad_half
    put $unit_cell $name $x $y
    dict with unit_geometry {}
    set last_active [expr {$nf - 2}]
    set g [lmap value $gates {expr {$x + $value}}]
    set s [lmap value $stripes {expr {$x + $value}}]

    # Gate heads
    # The gate strap rises over the middle stripe, clear of both source straps.
    set gate_x [lindex $s [expr {$nf / 2}]]
    set vias {}
    foreach side {1 -1} {
        set row_y [expr {$y + $side * ($half_width + $pad_offset)}]
        set first_x [lindex $g 1]
        set last_x [lindex $g $last_active]
        set left [expr {$first_x - ([dict get $pads $side [lindex $gates 1]] ? $pad_half : $length / 2.0)}]
        set right [expr {$last_x + ([dict get $pads $side [lindex $gates $last_active]] ? $pad_half : $length / 2.0)}]
        draw poly $left [expr {$row_y - $side * $pad_half}] $right [expr {$row_y + $side * $pad_half}]
        set contacts {}
        for {set k 1} {$k <= $last_active} {incr k} {
            set gx [lindex $g $k]
            if {[dict get $pads $side [lindex $gates $k]]} {
                lappend contacts $gx
                continue
            }
            set inner [expr {0.05 + $half_contact}]
            set cx [expr {min(max($gx, $left + $inner), $right - $inner)}]
            draw pc [expr {$cx - $half_contact}] [expr {$row_y - $half_contact}] [expr {$cx + $half_contact}] [expr {$row_y + $half_contact}]
            draw mcon [expr {$cx - $half_contact}] [expr {$row_y - $half_contact}] [expr {$cx + $half_contact}] [expr {$row_y + $half_contact}]
            lappend contacts $cx
        }
        set low [tcl::mathfunc::min {*}$contacts]
        set high [tcl::mathfunc::max {*}$contacts]
        draw li [expr {$low - $half_contact - $li_margin}] [expr {$row_y - $half_contact}] \
            [expr {$high + $half_contact + $li_margin}] [expr {$row_y + $half_contact}]
        draw m1 [expr {$low - $half_contact - 0.06}] [expr {$row_y - $half_contact - 0.03}] \
            [expr {$high + $half_contact + 0.06}] [expr {$row_y + $half_contact + 0.03}]
        set via_y [expr {$row_y + $side * ($half_contact + 0.03)}]
        via_stack $gate_x $via_y 1 3
        lappend vias $via_y
    }
    draw m3 [expr {$gate_x - 0.25}] [lindex $vias 1] [expr {$gate_x + 0.25}] [lindex $vias 0]

    # Dummy gates to their outer stripes
    foreach k [list 0 [expr {$nf - 1}]] outer [list 0 $nf] {
        set gx [lindex $g $k]
        set sx [lindex $s $outer]
        foreach side {-1 1} {
            if {![dict get $pads $side [lindex $gates $k]]} continue
            set row_y [expr {$y + $side * ($half_width + $pad_offset)}]
            set toward [expr {$gx > $sx ? 1 : -1}]
            draw m1 [expr {$sx - $toward * 0.115}] [expr {$row_y - $half_contact - 0.03}] \
                [expr {$gx + $toward * 0.145}] [expr {$row_y + $half_contact + 0.03}]
            draw m1 [expr {$sx - 0.115}] $row_y [expr {$sx + 0.115}] [expr {$y + $side * $half_width}]
            break
        }
    }

    # Source and drain bars
    # The source strap rises on the first source stripe and the drain strap
    # beside the last, so the drain bar reaches over to it.
    set lower [list [expr {$y - $half_width + 0.1}] [expr {$y - 0.15}]]
    set upper [list [expr {$y + 0.15}] [expr {$y + $half_width - 0.1}]]
    set source_x [lindex $s 1]
    set drain_x [expr {([lindex $s end-1] + [lindex $s end]) / 2.0}]
    if {$source eq $drain} {
        set groups [list $lower $s $source_x $upper $s $source_x]
        draw m2 [expr {$source_x - 0.3}] [lindex $lower 0] [expr {$source_x + 0.3}] [lindex $upper 1]
    } else {
        set source_stripes [list [lindex $s 0] [lindex $s end]]
        set drain_stripes {}
        for {set k 1} {$k < $nf} {incr k} {
            if {$k % 2} {
                lappend source_stripes [lindex $s $k]
            } else {
                lappend drain_stripes [lindex $s $k]
            }
        }
        set groups [list $lower $source_stripes $source_x $upper $drain_stripes $drain_x]
    }
    foreach {bar group strap_x} $groups {
        lassign $bar low high
        set from [tcl::mathfunc::min {*}$group $strap_x]
        set to [tcl::mathfunc::max {*}$group $strap_x]
        draw m2 [expr {$from - 0.3}] $low [expr {$to + 0.3}] $high
        foreach stripe $group {
            draw via1 [expr {$stripe - 0.13}] [expr {$low + 0.06}] [expr {$stripe + 0.13}] [expr {$high - 0.06}]
        }
    }

    # Straps
    # A second source strap on the last source stripe halves the unit's share
    # of the source wiring.
    strap $gate_x 0.5 [lindex $vias 1] $gate 0
    bar_strap $source_x 0.6 $lower $source $tap
    if {$source ne $drain} {
        bar_strap [lindex $s end-1] 0.6 $lower $source 0
        return [list $drain_x $upper]
    }
    return {}
}

# One transistor with its gate bars and source and drain bars
# Even stripes (the outer ones) go to the source bar, odd stripes to the drain
# bar. Returns the gate contact and the source and drain bars.
proc fet {name cell x y gate_side source_side} {
    global fet_geometry pad_offset
    put $cell $name $x $y
    dict with fet_geometry($cell) {}
    set g [lmap value $gates {expr {$x + $value}}]
    set s [lmap value $stripes {expr {$x + $value}}]
    set diffusion [expr {[lindex $s 0] - 0.145}]

    # Gate bars and join
    set last_pad [expr {[lindex $g end] + 0.145}]
    set join_left [expr {$diffusion - 0.51}]
    set join_right [expr {$diffusion - 0.22}]
    foreach side {1 -1} {
        set row_y [expr {$y + $side * ($half_width + $pad_offset)}]
        draw m1 $join_left [expr {$row_y - 0.115}] $last_pad [expr {$row_y + 0.115}]
    }
    set top_row [expr {$y + $half_width + $pad_offset}]
    draw m1 $join_left [expr {-$top_row + 2 * $y}] $join_right $top_row
    set gate_x [expr {$diffusion - 0.365}]
    set gate_y [expr {$gate_side eq "top" ? $top_row : 2 * $y - $top_row}]
    via_stack $gate_x $gate_y 1 3

    # Source and drain bars
    set bar [expr {min(1.4, ($half_width * 2 - 0.8) / 2.0)}]
    set lower [list [expr {$y - $half_width + 0.2}] [expr {$y - $half_width + 0.2 + $bar}]]
    set upper [list [expr {$y + $half_width - 0.2 - $bar}] [expr {$y + $half_width - 0.2}]]
    set left [expr {[lindex $s 0] - 0.19}]
    set right [expr {[lindex $s end] + 0.19}]
    lappend lower $left $right
    lappend upper $left $right
    set bars [expr {$source_side eq "bottom" ? [list $lower $upper] : [list $upper $lower]}]
    foreach parity {0 1} span $bars {
        lassign $span low high
        draw m2 $left $low $right $high
        for {set k $parity} {$k <= $nf} {incr k 2} {
            set stripe [lindex $s $k]
            draw via1 [expr {$stripe - 0.13}] [expr {$low + 0.06}] [expr {$stripe + 0.13}] [expr {$high - 0.06}]
        }
    }
    return [list $gate_x $gate_y [lindex $bars 0] [lindex $bars 1]]
}

# A metal2 bar stretched to take a strap at x
proc widen {bar x width} {
    lassign $bar low high left right
    draw m2 [expr {min($left, $x - $width / 2.0 - 0.1)}] $low [expr {max($right, $x + $width / 2.0 + 0.1)}] $high
}

load lna_core

# Generated cells and their geometry
set unit_cell [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w $unit_finger l $gate_length \
    nf [expr {$unit_active + 2}] viagl 100 viagr 100]
set unit_geometry [measure $unit_cell [expr {$unit_active + 2}] $gate_length]
foreach {kind fingers} [list m2 $cascode_half q3p 8 q1n 1 q1p 4 q3n 1] {
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w $cascode_finger l $gate_length nf $fingers]
    set cascode_cell($fingers) $cell
    set fet_geometry($cell) [measure $cell $fingers $gate_length]
}
set clamp_cell [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8_lvt w $cascode_finger l $gate_length nf $clamp_fingers]
set fet_geometry($clamp_cell) [measure $clamp_cell $clamp_fingers $gate_length]
set load_cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_5p73 l $load_length]
set replica_load_cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_1p41 l $replica_load_length]
set load_geometry [measure $load_cell]
set replica_load_geometry [measure $replica_load_cell]
set mim_cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $mim_side l $mim_side]
set mim_geometry [measure $mim_cell]

# Diffusion edges seen by each active finger
dict with unit_geometry {
    set edge_sa [expr {[lindex $gates 1] - $length / 2.0 - [lindex $ndiff 0]}]
    set edge_sb [expr {[lindex $ndiff 2] - [lindex $gates end-1] - $length / 2.0}]
    set edge_sd [expr {$pitch - $length}]
}
puts [format "stress sa %.3f sb %.3f sd %.3f" $edge_sa $edge_sb $edge_sd]

# Row pitch from the unit's guard ring, shared between neighbours
lassign [dict get $unit_geometry li] ring_left ring_bottom ring_right ring_top
set pitch [expr {$ring_right - $ring_left - [dict get $unit_geometry ring]}]
set count [llength $row]
set row_x {}
for {set k 0} {$k < $count} {incr k} {
    lappend row_x [expr {($k - ($count - 1) / 2.0) * $pitch}]
}
foreach {name tap sum fingers} $replicas {
    set replica_tap($name) $tap
    set replica_sum($name) $sum
}

# Channel below the row
# Metal4 buses, with the tap lines on metal2 under the vss bus. Widths are
# set for about 1 mA per um, also on the thick metals. The source buses lie
# next to the capacitors, whose input current they take over the shortest path.
set y [expr {$ring_bottom - 0.5}]
# 2.4 mA of replica sources at the null, and room for the four tap lines below
bus vss m4 4.0 2.4 [expr {$y - 4.0}]
set y [expr {$y - 6.0}]
# No DC, and 2 um keeps the gate wiring near 0.1 Ohm without loading the input
bus gp m4 2.0 0 [expr {$y - 2.0}]
set y [expr {$y - 4.0}]
set shield [list [expr {$y - 1.0}] $y]
set y [expr {$y - 3.0}]
bus gn m4 2.0 0 [expr {$y - 2.0}]
set y [expr {$y - 4.0}]
# 3.0 mA of gain-mode source current and the capacitor's input current;
# 5 um keeps the run from the port to the capacitor near 0.1 Ohm
bus sn m4 5.0 3.0 [expr {$y - 5.0}]
set y [expr {$y - 7.0}]
bus sp m4 5.0 3.0 [expr {$y - 5.0}]
set channel_bottom [expr {$y - 5.0}]
# Gates only. The tap lines run the whole row, so every gate strap of either
# side crosses each of them once.
set tap_y [expr {[lindex $bus(vss) 1] + 0.1}]
foreach net {t3p t1p t1n t3n} {
    bus $net m2 0.4 0 $tap_y
    set tap_y [expr {$tap_y + 0.9}]
}
set tie_y [expr {[lindex $bus(vss) 2] - 0.35}]

# Channel above the row
set y [expr {$ring_top + 0.6}]
# 3.0 mA of drain current to the cascodes
bus m1a_d m4 3.0 3.0 $y
bus m1b_d m4 3.0 3.0 [expr {$y + 3.6}]
set y [expr {$y + 7.2}]
# Gates only
bus vcas m2 0.5 0 $y
bus vcasr m2 0.5 0 [expr {$y + 1.0}]
set cascode_half_height [expr {[lindex [dict get $fet_geometry($cascode_cell($cascode_half)) li] 3]}]
set cascode_y [expr {$y + 1.5 + 0.6 + $cascode_half_height}]
set y [expr {$cascode_y + $cascode_half_height + 0.6}]
# 3.0 mA of load current
bus dp m4 3.0 3.0 $y
bus dn m4 3.0 3.0 [expr {$y + 3.6}]
set y [expr {$y + 7.2}]
# 1.2 mA, each replica sum at the null
bus sb m4 3.0 1.2 $y
bus sa m4 3.0 1.2 [expr {$y + 3.6}]
set y [expr {$y + 7.2}]
set load_ring [lindex [dict get $replica_load_geometry li] 3]
set load_y [expr {$y + $load_ring}]
# 8.4 mA of load and replica current, fed at the centre, 4.2 mA each way
bus vdd m4 5.0 8.4 [expr {$load_y + [lindex [dict get $replica_load_geometry upper] 1]}]

# Input pair and replica row
set unit_x {}
set drains {}
set counter(a) 0
set counter(b) 0
foreach kind $row x $row_x {
    switch -glob $kind {
        d {
            unit x$kind[llength $unit_x] $x 0 vss vss vss 0
        }
        a - b {
            incr counter($kind)
            lassign [expr {$kind eq "a" ? {gp sp m1a_d} : {gn sn m1b_d}}] gate source drain
            set drain_end [unit xm1$kind$counter($kind) $x 0 $gate $source $drain]
            lassign $drain_end strap_x bar
            bar_strap $strap_x 0.6 $bar $drain
            lappend drains $strap_x
            lappend centroid(side_$kind) $x
        }
        q* {
            set drain_end [unit x$kind $x 0 $replica_tap($kind) vss q_$kind]
            set replica_drain($kind) $drain_end
            lappend drains [lindex $drain_end 0]
            lappend centroid([string range $kind 0 2]) $x
            lappend centroid(sum_[string index $replica_sum($kind) 1]) $x
        }
    }
    lappend unit_x $x
}

# Shared ring sides
set ring [dict get $unit_geometry ring]
set edges [list [expr {[lindex $unit_x 0] + $ring_left + $ring / 2.0}]]
foreach x $unit_x {
    lappend edges [expr {$x + $ring_right - $ring / 2.0}]
}
# Cascodes
# Each replica cascode stands over its unit, whose drain strap rises into the
# cascode's source bar. The core cascodes stand in pairs beyond the replicas.
set blocked_above {}
foreach x $drains {
    lappend blocked_above [expr {$x - 0.3}] [expr {$x + 0.3}]
}
set replica_span 0
set sum_straps {}
foreach {name tap sum fingers} $replicas {
    set x [lindex $row_x [lsearch $row $name]]
    set cell $cascode_cell($fingers)
    set cascode [fet xc[string range $name 1 end] $cell $x $cascode_y bottom bottom]
    lassign $cascode gate_x gate_y source_bar drain_bar
    lassign $replica_drain($name) strap_x bar
    widen $source_bar $strap_x 0.6
    draw m3 [expr {$strap_x - 0.3}] [lindex $bar 0] [expr {$strap_x + 0.3}] [lindex $source_bar 1]
    via_area via2 [expr {$strap_x - 0.3}] [lindex $bar 0] [expr {$strap_x + 0.3}] [lindex $bar 1]
    via_area via2 [expr {$strap_x - 0.3}] [lindex $source_bar 0] [expr {$strap_x + 0.3}] [lindex $source_bar 1]
    strap $gate_x 0.46 $gate_y vcasr 0
    lappend sum_straps $x $drain_bar $sum
    set replica_span [expr {max($replica_span, abs($x) + [lindex [dict get $fet_geometry($cell) li] 2])}]
}
set half_cell [lindex [dict get $fet_geometry($cascode_cell($cascode_half)) li] 2]
foreach side {-1 1} {
    foreach kind {b a} order {0 1} {
        set x [expr {$side * ($replica_span + 0.6 + $half_cell + $order * (2 * $half_cell + 0.6))}]
        set cascode [fet xm2$kind[expr {$side < 0 ? 1 : 2}] $cascode_cell($cascode_half) $x $cascode_y bottom bottom]
        lassign $cascode gate_x gate_y source_bar drain_bar
        set source_x [clear_x $x 0.6 $blocked_above]
        widen $source_bar $source_x 0.6
        bar_strap $source_x 0.6 $source_bar m1${kind}_d
        strap $gate_x 0.46 $gate_y vcas 0
        bar_strap $x 0.6 $drain_bar [expr {$kind eq "a" ? "dp" : "dn"}]
    }
}

# Loads and replica loads
# The guard rings abut, and the rows stand aligned at their tops. Each
# replica load lands on its sum bus through its own metal1 tail.
set load_half [lindex [dict get $load_geometry li] 2]
set replica_half [lindex [dict get $replica_load_geometry li] 2]
set steps {}
set previous {}
foreach kind $load_row {
    set family [expr {$kind in {la lb} ? "load" : "replica"}]
    set geometry [expr {$family eq "load" ? $load_geometry : $replica_load_geometry}]
    set half [lindex [dict get $geometry li] 2]
    if {$previous eq {}} {
        lappend steps $half
    } elseif {$previous eq $family} {
        lappend steps [expr {2 * $half - [dict get $geometry ring]}]
    } else {
        lappend steps [expr {$last_half + 0.4 + $half}]
    }
    set previous $family
    set last_half $half
}
lappend steps $last_half
set load_span [tcl::mathop::+ {*}$steps]
set x [expr {-$load_span / 2.0}]
set load_top [expr {$load_y + $load_ring}]
set counter(ra) 0
set counter(rb) 0
set counter(la) 0
set counter(lb) 0
set blocked_sums {}
foreach kind $load_row step [lrange $steps 0 end-1] {
    set x [expr {$x + $step}]
    incr counter($kind)
    if {$kind in {la lb}} {
        set geometry $load_geometry
        set y [expr {$load_top - [lindex [dict get $load_geometry li] 3]}]
        put $load_cell xrl[string index $kind 1]$counter($kind) $x $y
    } else {
        set geometry $replica_load_geometry
        set y $load_y
        put $replica_load_cell xr[string index $kind 1]$counter($kind) $x $y
    }
    lassign [dict get $geometry upper] left low right high
    stack [expr {$x + $left + 0.05}] [expr {$y + $low + 0.05}] [expr {$x + $right - 0.05}] [expr {$y + $high - 0.05}] 1 4
    lappend reach(vdd) [expr {$x + $left}] [expr {$x + $right}]
    lappend taps(vdd) $x
    lappend load_tops $x $kind
    lassign [dict get $geometry lower] left low right high
    if {$kind in {la lb}} {
        set net [expr {$kind eq "la" ? "dp" : "dn"}]
        stack [expr {$x - 0.5}] [expr {$y + $low + 0.05}] [expr {$x + 0.5}] [expr {$y + $high - 0.05}] 1 3
        strap $x 1.0 [expr {$y + $low + 0.05}] $net
        lappend blocked_sums [expr {$x - 0.5}] [expr {$x + 0.5}]
    } else {
        set net s[string index $kind 1]
        lassign $bus($net) layer bus_low bus_high
        draw m1 [expr {$x - 0.5}] $bus_low [expr {$x + 0.5}] [expr {$y + $high - 0.05}]
        stack [expr {$x - 0.5}] $bus_low [expr {$x + 0.5}] $bus_high 1 4
        lappend reach($net) [expr {$x - 0.5}] [expr {$x + 0.5}]
        lappend taps($net) $x
        lappend blocked_sums [expr {$x - 0.5}] [expr {$x + 0.5}]
    }
}

# Drop on the vdd bus at each sum's load tops
# Each drain load carries half of 3.0 mA and each replica load an eighth of
# 1.2 mA, fed from the port at the centre.
lassign $bus(vdd) layer low high
foreach {x kind} $load_tops {
    lappend load_current $x [expr {$kind in {la lb} ? 1.5 : 0.15}]
}
foreach sum {ra rb} {
    set total 0
    set count 0
    foreach {far kind} $load_tops {
        if {$kind ne $sum} continue
        set drop 0
        foreach {x current} $load_current {
            if {$x * $far > 0} {
                set drop [expr {$drop + $current * min(abs($x), abs($far))}]
            }
        }
        set total [expr {$total + $drop * $thick_sheet / ($high - $low)}]
        incr count
    }
    puts [format "load_tops s%s %.3f" [string index $sum 1] [expr {$total / $count}]]
}

# Replica cascode drains to their sums, clear of the replica loads' tails
foreach {x bar sum} $sum_straps {
    set strap_x [clear_x $x 0.6 $blocked_sums]
    widen $bar $strap_x 0.6
    bar_strap $strap_x 0.6 $bar $sum
}

# Replica load clamps
set clamp_half [lindex [dict get $fet_geometry($clamp_cell) li] 2]
set clamp_y [expr {$load_top - 2 * $load_ring + [lindex [dict get $fet_geometry($clamp_cell) li] 3]}]
foreach side {-1 1} suffix {a b} sum {sa sb} {
    set x [expr {$side * ($load_span / 2.0 + 0.6 + $clamp_half)}]
    set clamp [fet xd$suffix $clamp_cell $x $clamp_y top bottom]
    lassign $clamp gate_x gate_y source_bar drain_bar
    strap $gate_x 0.46 $gate_y vdd 0
    foreach offset {-8 0 8} {
        bar_strap [expr {$x + $offset}] 1.0 $drain_bar vdd 0
    }
    bar_strap $x 1.0 $source_bar $sum 0
}

# Gate-source capacitors
# The input current flows through the capacitor, so its feeds take every
# free width. The gate port sits on a metal4 collar over the top plate, and
# metal3 straps rise from the collar to the gate bus through via3 arrays. The
# bottom plate's straps rise past the collar into the source bus.
lassign [dict get $mim_geometry m3] mim_left mim_bottom mim_right mim_top
lassign [dict get $mim_geometry capm] plate_left plate_bottom plate_right plate_top_edge
# Unrelated metal3 keeps 1.34 um from the capacitor and 0.4 um from wide metal3.
set collar_top [expr {$channel_bottom - 0.6}]
set plate_top [expr {$collar_top - 2.6}]
set wide_spacing 0.45
set mim_y [expr {$plate_top - $mim_top}]
set mim_straps {}
foreach side {-1 1} suffix {a b} gate {gp gn} source {sp sn} {
    set x [expr {$side * ($mim_side / 2.0 + 2.0)}]
    put $mim_cell xcex$suffix $x $mim_y

    # Collar over the top plate, with the gate port
    set collar_left [expr {$x + $plate_left + 0.5}]
    set collar_right [expr {$x + $plate_right - 0.5}]
    draw m4 $collar_left [expr {$plate_top - 1.0}] $collar_right $collar_top
    box values [on_grid [expr {$x - 0.2}]]um [on_grid [expr {$collar_top - 0.4}]]um [on_grid [expr {$x + 0.2}]]um [on_grid $collar_top]um
    label $gate c m4
    port make

    # Gate straps, each at most 2.5 um, in the spans that the other nets leave
    set strap_bottom [expr {$plate_top + 1.4}]
    set gate_width 0
    set gate_count 0
    foreach {left right} [free_spans $gate $collar_left $collar_right $strap_bottom [lindex $bus($gate) 2] $wide_spacing] {
        set width [expr {min(2.5, floor(($right - $left) / 0.01) * 0.01)}]
        if {$width < 0.6} continue
        set middle [on_grid [expr {($left + $right) / 2.0}]]
        strap $middle $width $strap_bottom $gate 0
        via_area via3 [expr {$middle - $width / 2.0}] $strap_bottom [expr {$middle + $width / 2.0}] $collar_top
        lappend mim_straps [expr {$middle - $width / 2.0}] [expr {$middle + $width / 2.0}]
        set gate_width [expr {$gate_width + $width}]
        incr gate_count
    }

    # Bottom plate straps in what is left
    set source_bottom [expr {$plate_top - 0.5}]
    set source_width 0
    set source_count 0
    foreach {left right} [free_spans $source [expr {$x + $mim_left + 0.1}] [expr {$x + $mim_right - 0.1}] $source_bottom [lindex $bus($source) 2] $wide_spacing] {
        set width [expr {floor(($right - $left) / 0.01) * 0.01}]
        if {$width < 0.6} continue
        set middle [on_grid [expr {($left + $right) / 2.0}]]
        strap $middle $width $source_bottom $source 0
        lappend mim_straps [expr {$middle - $width / 2.0}] [expr {$middle + $width / 2.0}]
        set source_width [expr {$source_width + $width}]
        incr source_count
    }

    # Hand estimate of each feed's straps, metal3 in parallel
    foreach net [list $gate $source] count [list $gate_count $source_count] width [list $gate_width $source_width] bottom [list $strap_bottom $source_bottom] {
        if {$count == 0} {
            error "no room for a strap of $net to its capacitor"
        }
        set length [expr {[lindex $bus($net) 2] - $bottom}]
        puts [format "feed %s %d %.2f %.1f %.3f" $net $count $width $length [expr {$thick_sheet * $length / $width}]]
    }
}

set row_left [expr {[lindex $row_x 0] + $ring_left}]
set row_right [expr {[lindex $row_x end] + $ring_right}]

# Substrate ties on the shared ring sides, except under the capacitor straps
foreach edge $edges {
    set clear 1
    foreach {low high} $mim_straps {
        if {$edge + 0.25 + $metal_spacing > $low && $edge - 0.25 - $metal_spacing < $high} {
            set clear 0
        }
    }
    if {!$clear} continue
    draw m1 [expr {$edge - 0.17}] [expr {$ring_bottom + 0.2}] [expr {$edge + 0.17}] $tie_y
    stack [expr {$edge - 0.25}] [expr {$tie_y - 0.25}] [expr {$edge + 0.25}] [expr {$tie_y + 0.25}] 1 4
}

# Shield between the gate buses
# A vss line keeps gp and gn from facing each other along the row, and is
# tied to the vss bus past both ends of the row.
lassign $shield low high
draw m4 [expr {$row_left - 0.7}] $low [expr {$row_right + 0.7}] $high
foreach x [list [lindex $edges 0] [lindex $edges end]] {
    strap $x 0.6 [expr {[lindex $bus(vss) 1] > $high ? $low : $high}] vss 0
    via_area via3 [expr {$x - 0.3}] $low [expr {$x + 0.3}] $high
}

# Port positions at the row's centre
foreach net [array names bus] {
    lappend reach($net) -0.5 0.5
}

# Bus table with a hand estimate of the drop from the port to the farthest tap
# The estimate feeds the whole current in at the centre and shares it evenly
# among the taps.
foreach net [lsort [array names bus]] {
    lassign $bus($net) layer low high current
    set width [expr {$high - $low}]
    if {$net in {vss vdd t3p t1p t1n t3n}} {
        set start [expr {min($row_left, [tcl::mathfunc::min {*}$reach($net)])}]
        set end [expr {max($row_right, [tcl::mathfunc::max {*}$reach($net)])}]
    } else {
        set start [expr {[tcl::mathfunc::min {*}$reach($net)] - 0.5}]
        set end [expr {[tcl::mathfunc::max {*}$reach($net)] + 0.5}]
    }
    draw $layer $start $low $end $high
    if {$net ni {gp gn}} {
        box values -0.2um [on_grid $low]um 0.2um [on_grid $high]um
        label $net c $layer
        port make
    }

    set sheet [expr {$layer eq "m4" ? $thick_sheet : $thin_sheet}]
    set drop 0
    if {[info exists taps($net)] && $current > 0} {
        set share [expr {$current / [llength $taps($net)]}]
        foreach far $taps($net) {
            set sum 0
            foreach x $taps($net) {
                if {$x * $far > 0} {
                    set sum [expr {$sum + $share * min(abs($x), abs($far))}]
                }
            }
            set drop [expr {max($drop, $sum * $sheet / $width)}]
        }
    }
    puts [format "bus %s %s %.2f %.1f %.1f %.2f" $net $layer $width [expr {$end - $start}] $current $drop]
}

# Internal drain nodes of the input pair
foreach net {m1a_d m1b_d} {
    lassign $bus($net) layer low high
    box values -0.2um [on_grid $low]um 0.2um [on_grid $high]um
    label $net c $layer
}

# Centroids
foreach group {side_a side_b q3p q1n q1p q3n sum_a sum_b} {
    set values $centroid($group)
    puts [format "centroid %s %.3f" $group [expr {[tcl::mathop::+ {*}$values] / [llength $values]}]]
}

# Gate resistance of one side
# Each finger is contacted at both ends, which leaves a twelfth of its own
# resistance and half of one end's contacts, and the fingers are in parallel.
# The unit's gate strap and the bus add their share.
dict with unit_geometry {
    set finger [expr {$poly_sheet * $::unit_finger / $length / 12.0 + ($poly_contact + $li_contact) / 2.0}]
}
set fingers [expr {$counter(a) * $unit_active}]
lassign $bus(gp) layer low high
set strap_length [expr {$ring_top - $low}]
set strap_ohm [expr {$thick_sheet * $strap_length / 0.46 / $counter(a)}]
set bus_ohm [expr {$thick_sheet * [lindex $row_x end] / ($high - $low) / 6.0}]
foreach side {a b} {
    puts [format "gate_resistance %s %.2f" $side [expr {$finger / $fingers + $strap_ohm + $bus_ohm}]]
}

file mkdir build/layout
gds write build/layout/lna_core.gds
quit -noprompt
