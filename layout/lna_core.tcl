# LNA core layout

# Device sizes
set finger_width 5
set gate_length 0.15
set input_fingers 24
set cascode_fingers 16
set unit_fingers 2
set dummy_fingers 2
set replica_cascode_fingers {q3p 8 q1n 1 q1p 4 q3n 1}
set clamp_fingers 60
set mim_side 28
set load_length 5.05
set replica_load_length 9.2
set replica_load_count 8

# Replica units along the row, with tap and sum
# The +3d and -3d units sit at the centre, and each +d unit mirrors a -d unit.
set quad_order {
    q1n1 t1n sa
    q1p1 t1p sb
    q1p2 t1p sb
    q3p  t3p sa
    q3n  t3n sb
    q1n2 t1n sa
    q1n3 t1n sa
    q1p3 t1p sb
}

# Spacings and generator outlines
set cell_gap 0.6
set bus_gap 0.6
set load_width 7.28
set replica_load_width 2.96

# Drawing helpers
proc on_grid {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

proc draw {layer x1 y1 x2 y2} {
    box values [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
    paint $layer
}

# A via area inside a crossing, kept 0.06 um inside both metals
proc via_area {layer x1 y1 x2 y2} {
    draw $layer [expr {$x1 + 0.06}] [expr {$y1 + 0.06}] [expr {$x2 - 0.06}] [expr {$y2 - 0.06}]
}

proc via_stack {x y from to} {
    set layers {m1 m2 m3 m4}
    set vias {via1 via2 via3}
    for {set level $from} {$level <= $to} {incr level} {
        draw [lindex $layers [expr {$level - 1}]] [expr {$x - 0.23}] [expr {$y - 0.23}] [expr {$x + 0.23}] [expr {$y + 0.23}]
        if {$level < $to} {
            draw [lindex $vias [expr {$level - 1}]] [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
        }
    }
}

proc put {cell name x y} {
    getcell $cell child 0 0 parent [on_grid $x]um [on_grid $y]um
    identify $name
}

proc finger_layout {nf} {
    global gate_length
    if {$nf > 1} {
        set half [expr {max($gate_length, 0.185) / 2.0}]
    } else {
        set half [expr {$gate_length / 2.0}]
    }
    set pitch [expr {2 * [on_grid [expr {$half + 0.145}]]}]
    return [list $pitch [expr {$nf * $pitch / 2.0 + 0.145}]]
}

proc cell_width {nf} {
    lassign [finger_layout $nf] pitch diffusion
    return [expr {2 * ($diffusion + 0.635)}]
}

# One transistor with its straps
# Even stripes (the outer ones) go to the source bar, odd stripes to the drain
# bar. Returns the gate contact and the source and drain bars.
proc fet {name device nf x y gate_side source_side {dummy 0}} {
    global finger_width gate_length
    set w $finger_width
    set cell [magic::gencell_makecell sky130::$device w $w l $gate_length nf $nf viagb 100]
    put $cell $name $x $y
    lassign [finger_layout $nf] pitch diffusion

    # Gate bars and join
    set last_pad [expr {$x + ($nf / 2.0 - 0.5) * $pitch}]
    set join_left [expr {$x - $diffusion - 0.51}]
    set join_right [expr {$x - $diffusion - 0.22}]
    draw m1 $join_left [expr {$y + $w / 2.0 + 0.16}] [expr {$last_pad + 0.145}] [expr {$y + $w / 2.0 + 0.39}]
    draw m1 $join_left [expr {$y - $w / 2.0 - 0.39}] [expr {$last_pad + 0.145}] [expr {$y - $w / 2.0 - 0.16}]
    draw m1 $join_left [expr {$y - $w / 2.0 - 0.39}] $join_right [expr {$y + $w / 2.0 + 0.39}]
    set gate_x [expr {$x - $diffusion - 0.365}]
    if {$gate_side eq "top"} {
        set gate_y [expr {$y + $w / 2.0 + 0.275}]
    } else {
        set gate_y [expr {$y - $w / 2.0 - 0.275}]
    }
    via_stack $gate_x $gate_y 1 3

    # Source and drain bars
    set bar [expr {min(1.4, ($w - 0.8) / 2.0)}]
    set lower [list [expr {$y - $w / 2.0 + 0.2}] [expr {$y - $w / 2.0 + 0.2 + $bar}]]
    set upper [list [expr {$y + $w / 2.0 - 0.2 - $bar}] [expr {$y + $w / 2.0 - 0.2}]]
    if {$source_side eq "bottom"} {
        set bars [list $lower $upper]
    } else {
        set bars [list $upper $lower]
    }
    set left_stripe [expr {$x - $nf * $pitch / 2.0}]
    set right_stripe [expr {$x + $nf * $pitch / 2.0}]
    foreach parity {0 1} span $bars {
        lassign $span low high
        if {$dummy && $parity == 1} continue
        draw m2 [expr {$left_stripe - 0.19}] $low [expr {$right_stripe + 0.19}] $high
        for {set k 0} {$k <= $nf} {incr k} {
            if {!$dummy && $k % 2 != $parity} continue
            set stripe [expr {$left_stripe + $k * $pitch}]
            draw via1 [expr {$stripe - 0.13}] [expr {$low + 0.06}] [expr {$stripe + 0.13}] [expr {$high - 0.06}]
        }
    }
    return [list $gate_x $gate_y [lindex $bars 0] [lindex $bars 1]]
}

# A metal3 strap between two metal2 bars
proc link {x width bar other} {
    lassign $bar bar_low bar_high
    lassign $other other_low other_high
    set left [expr {$x - $width / 2.0}]
    set right [expr {$x + $width / 2.0}]
    draw m3 $left [expr {min($bar_low, $other_low)}] $right [expr {max($bar_high, $other_high)}]
    via_area via2 $left $bar_low $right $bar_high
    via_area via2 $left $other_low $right $other_high
}

# A metal3 strap from a bar to the bus of a net
# Each bus later runs only as far as its straps reach.
proc strap {x width bar net} {
    global bus reach
    link $x $width $bar $bus($net)
    lappend reach($net) [expr {$x - $width / 2.0}] [expr {$x + $width / 2.0}]
}

proc gate_strap {gate net} {
    lassign $gate x y
    strap $x 0.46 [list [expr {$y - 0.23}] [expr {$y + 0.23}]] $net
}

load lna_core

# Columns
set height [expr {$finger_width + 1.99}]
set pair_width [expr {max([cell_width [expr {$input_fingers / 2}]], [cell_width [expr {$cascode_fingers / 2}]]) + $cell_gap}]
set quad_width [cell_width $unit_fingers]
foreach {unit nf} $replica_cascode_fingers {
    set quad_width [expr {max($quad_width, [cell_width $nf])}]
}
set quad_width [expr {$quad_width + $cell_gap}]
set dummy_width [expr {[cell_width $dummy_fingers] + $cell_gap}]
set columns [list dummy $dummy_width a $pair_width b $pair_width]
foreach {unit tap sum} $quad_order {
    lappend columns $unit $quad_width
    set unit_tap($unit) $tap
    set unit_sum($unit) $sum
}
lappend columns b $pair_width a $pair_width dummy $dummy_width
set total 0
foreach {kind width} $columns {
    set total [expr {$total + $width}]
}
set left_edge [expr {-$total / 2.0}]
set column_x {}
set x $left_edge
foreach {kind width} $columns {
    lappend column_x $kind [expr {$x + $width / 2.0}]
    set x [expr {$x + $width}]
}

# Rows and channels
set row1 0
set row2 [expr {$height + 0.8}]
set rail1 [list [expr {$row1 - $finger_width / 2.0 - 1.2}] [expr {$row1 - $finger_width / 2.0 - 0.67}]]
set rail2 [list [expr {$row2 - $finger_width / 2.0 - 1.0}] [expr {$row2 - $finger_width / 2.0 - 0.67}]]

set lower_buses {vss 0.9 t3p 0.6 t1p 0.6 t1n 0.6 t3n 0.6 gp 1.0 gn 1.0 sp 1.0 sn 1.0}
set upper_buses {vcas 0.6 vcasr 0.6 dp 1.0 dn 1.0 sa 0.8 sb 0.8}
set y [expr {$row1 - $finger_width / 2.0 - 0.7}]
foreach {net width} $lower_buses {
    if {$net eq "vss"} {
        set bus($net) [list [expr {$y - $width}] $y]
    } else {
        set bus($net) [list [expr {$y - $bus_gap - $width}] [expr {$y - $bus_gap}]]
    }
    set y [lindex $bus($net) 0]
}
set lower_bottom $y
set y [expr {$row2 + $height / 2.0}]
foreach {net width} $upper_buses {
    set bus($net) [list [expr {$y + $bus_gap}] [expr {$y + $bus_gap + $width}]]
    set y [lindex $bus($net) 1]
}

# The resistors stand with their guard rings aligned at the top.
set row3_half [expr {max($replica_load_length, $load_length) / 2.0 + 2.855}]
set row3 [expr {$y + $bus_gap + $row3_half}]
set top_pad [expr {$row3 + $replica_load_length / 2.0}]
set load_y [expr {$row3 + ($replica_load_length - $load_length) / 2.0}]
set bus(vdd) [list [expr {$top_pad + 0.2}] [expr {$top_pad + 1.9}]]
set rail3 [list [expr {$top_pad + 2.53}] [expr {$top_pad + 2.85}]]
set row4 [expr {$row3 + $row3_half + 0.8 + $height / 2.0}]
set rail4 [list [expr {$row4 - $finger_width / 2.0 - 1.0}] [expr {$row4 - $finger_width / 2.0 - 0.67}]]

# Input pair and replica row
set half_input [expr {$input_fingers / 2}]
set half_cascode [expr {$cascode_fingers / 2}]
set seen {}
foreach {kind x} $column_x {
    set name $kind
    if {$kind in {a b dummy}} {
        set name ${kind}[expr {[lsearch -all $seen $kind] eq "" ? 1 : 2}]
        lappend seen $kind
    }
    switch -glob $kind {
        dummy {
            set device [fet $name sky130_fd_pr__nfet_01v8 $dummy_fingers $x $row1 bottom bottom 1]
            gate_strap $device vss
            strap $x 0.6 [lindex $device 2] vss
        }
        a - b {
            if {$kind eq "a"} {
                lassign {gp sp dp} gate source drain
            } else {
                lassign {gn sn dn} gate source drain
            }
            set input [fet m1$name sky130_fd_pr__nfet_01v8 $half_input $x $row1 bottom bottom]
            set cascode [fet m2$name sky130_fd_pr__nfet_01v8 $half_cascode $x $row2 top bottom]
            gate_strap $input $gate
            strap $x 1.0 [lindex $input 2] $source
            link $x 1.0 [lindex $input 3] [lindex $cascode 2]
            gate_strap $cascode vcas
            strap $x 1.0 [lindex $cascode 3] $drain
        }
        q* {
            set nf [dict get $replica_cascode_fingers [string range $kind 0 2]]
            set unit [fet x$kind sky130_fd_pr__nfet_01v8 $unit_fingers $x $row1 bottom bottom]
            set cascode [fet xc[string range $kind 1 end] sky130_fd_pr__nfet_01v8 $nf $x $row2 top bottom]
            set strap_x [expr {$x + 0.1}]
            gate_strap $unit $unit_tap($kind)
            strap $strap_x 0.6 [lindex $unit 2] vss
            link $strap_x 0.6 [lindex $unit 3] [lindex $cascode 2]
            gate_strap $cascode vcasr
            strap $strap_x 0.6 [lindex $cascode 3] $unit_sum($kind)
            set unit_x($kind) $strap_x
        }
    }
}

# Cascode nodes across the centroid
# The two halves of each input device and its cascode form parallel stacks, so
# their middle nodes are joined on metal4 over the row.
foreach kind {a b} low {1.2 5.5} {
    set xs {}
    foreach {column x} $column_x {
        if {$column eq $kind} {lappend xs $x}
    }
    draw m4 [expr {[lindex $xs 0] - 0.5}] $low [expr {[lindex $xs 1] + 0.5}] [expr {$low + 1.0}]
    foreach x $xs {
        via_area via3 [expr {$x - 0.5}] $low [expr {$x + 0.5}] [expr {$low + 1.0}]
    }
}

# Loads and replica loads
set load_cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_5p73 l $load_length viagt 100]
set replica_load_cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_1p41 l $replica_load_length viagt 100]
set load_pitch [expr {$load_width + 0.4}]
set replica_pitch [expr {$replica_load_width + 0.4}]
set bar [list [expr {$row3 - $replica_load_length / 2.0 - 1.9}] [expr {$row3 - $replica_load_length / 2.0 - 0.2}]]
set pad [list [expr {$load_y - $load_length / 2.0 - 1.85}] [expr {$load_y - $load_length / 2.0 - 0.1}]]
set group_span [expr {$replica_load_count * $replica_pitch}]
foreach side {-1 1} sum {sa sb} suffix {a b} {
    set start [expr {$side * 0.2}]
    for {set i 0} {$i < $replica_load_count} {incr i} {
        set x [expr {$start + $side * ($i + 0.5) * $replica_pitch}]
        put $replica_load_cell xr$suffix[expr {$i + 1}] $x $row3
        via_area via1 [expr {$x - 0.61}] [lindex $bus(vdd) 0] [expr {$x + 0.61}] [lindex $bus(vdd) 1]
        via_area via1 [expr {$x - 0.61}] [lindex $bar 0] [expr {$x + 0.61}] [lindex $bar 1]
    }
    set group_end [expr {$start + $side * $group_span}]
    draw m2 [expr {min($start, $group_end)}] [lindex $bar 0] [expr {max($start, $group_end)}] [lindex $bar 1]
    if {$sum eq "sa"} {
        strap $unit_x(q1n1) 0.8 $bar sa
    } else {
        strap $unit_x(q1p3) 0.8 $bar sb
    }
    set x [expr {$group_end + $side * 0.2}]
    foreach net {dn dp} {
        set x [expr {$x + $side * $load_pitch / 2.0}]
        set name xrl$suffix$net
        put $load_cell $name $x $load_y
        via_area via1 [expr {$x - 2.78}] [lindex $bus(vdd) 0] [expr {$x + 2.78}] [lindex $bus(vdd) 1]
        draw m2 [expr {$x - 1.2}] [lindex $pad 0] [expr {$x + 1.2}] [lindex $pad 1]
        via_area via1 [expr {$x - 1.2}] [lindex $pad 0] [expr {$x + 1.2}] [lindex $pad 1]
        strap $x 1.0 $pad $net
        set x [expr {$x + $side * $load_pitch / 2.0}]
    }
    set row3_edge($side) $x
}

# Replica load clamps
set clamp_half [expr {[cell_width $clamp_fingers] / 2.0}]
foreach side {-1 1} suffix {a b} sum {sa sb} {
    set x [expr {$side * ($clamp_half + 0.3)}]
    set clamp [fet xd$suffix sky130_fd_pr__nfet_01v8_lvt $clamp_fingers $x $row4 bottom top]
    gate_strap $clamp vdd
    foreach offset {-8 0 8} {
        strap [expr {$x + $offset}] 1.0 [lindex $clamp 3] vdd
    }
    if {$sum eq "sa"} {
        strap $unit_x(q3p) 0.8 [lindex $clamp 2] sa
    } else {
        strap $unit_x(q3n) 0.8 [lindex $clamp 2] sb
    }
}

# Gate-source capacitors
set mim_cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $mim_side l $mim_side]
set plate_top [expr {$lower_bottom - 1.6}]
set mim_y [expr {$plate_top - $mim_side / 2.0 - 0.2}]
foreach side {-1 1} suffix {a b} gate {gp gn} source {sp sn} {
    set x [expr {$side * ($mim_side / 2.0 + 2.0)}]
    put $mim_cell xcex$suffix $x $mim_y
    set source_x [expr {$side * 11.25}]
    draw m3 [expr {$source_x - 0.75}] [expr {$plate_top - 0.5}] [expr {$source_x + 0.75}] [lindex $bus($source) 1]
    via_area via2 [expr {$source_x - 0.75}] [lindex $bus($source) 0] [expr {$source_x + 0.75}] [lindex $bus($source) 1]
    lappend reach($source) [expr {$source_x - 0.75}] [expr {$source_x + 0.75}]
    set gate_x [expr {$side * 7.25}]
    lassign $bus($gate) low high
    draw m4 [expr {$gate_x - 0.75}] [expr {$plate_top - 1.0}] [expr {$gate_x + 0.75}] $high
    draw m3 [expr {$gate_x - 0.75}] $low [expr {$gate_x + 0.75}] $high
    via_area via3 [expr {$gate_x - 0.75}] $low [expr {$gate_x + 0.75}] $high
    via_area via2 [expr {$gate_x - 0.75}] $low [expr {$gate_x + 0.75}] $high
    lappend reach($gate) [expr {$gate_x - 0.75}] [expr {$gate_x + 0.75}]
}

# Substrate rails and spines
set spine_left [expr {min($left_edge, $row3_edge(-1)) - 1.6}]
set spine_right [expr {max(-$left_edge, $row3_edge(1)) + 1.6}]
foreach rail [list $rail1 $rail2 $rail3 $rail4] {
    draw m1 $spine_left [lindex $rail 0] $spine_right [lindex $rail 1]
}
draw m1 $spine_left [lindex $rail1 0] [expr {$spine_left + 1.0}] [lindex $rail4 1]
draw m1 [expr {$spine_right - 1.0}] [lindex $rail1 0] $spine_right [lindex $rail4 1]
via_area via1 $spine_left [lindex $rail1 0] $spine_right [lindex $bus(vss) 1]

# Buses and ports
foreach net [array names bus] {
    lassign $bus($net) low high
    if {$net in {vss vdd}} {
        set start $spine_left
        set end $spine_right
    } else {
        set start [expr {[tcl::mathfunc::min {*}$reach($net)] - 0.5}]
        set end [expr {[tcl::mathfunc::max {*}$reach($net)] + 0.5}]
    }
    draw m2 $start $low $end $high
    box values [on_grid [expr {$start + 0.1}]]um [on_grid $low]um [on_grid [expr {$start + 0.5}]]um [on_grid $high]um
    label $net c m2
    port make
}

file mkdir build/layout
gds write build/layout/lna_core.gds
quit -noprompt
