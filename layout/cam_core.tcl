# cam_core layout

source [file join [file dirname [info script]] draw.tcl]
start_block cam_core

# Read the drawn blocks; a device cell that two blocks share is generated alike, so keep its first copy
gds noduplicates true
foreach block {ml_row sl_driver wr_driver wl_driver clk_phase} { gds read ../$block.gds }

# Set the floorplan
set words 16
set bits 16
set row_height 5.5
# Rows are flipped in pairs: two pair precharge lines face each other across a narrow gap, and two
# matchlines face each other across a wide one that holds a grounded line
set pair_gap 0.18
set match_gap 1.04
set pair_pitch [expr {2 * $row_height + $pair_gap + $match_gap}]
set tile_width 9.0
set wl_width 4.13
set x_array [expr {$wl_width + 2.6}]
set x_sense [expr {$x_array + 72.0}]
set x_sense_end [expr {$x_sense + 9.4}]
set x_phase [expr {$x_array + 83.5}]
set phase_width 32.47
set phase_height 16.30
set y_wr 5.51
set y_sl [expr {$y_wr + 3.96}]
set y_sl_top [expr {$y_sl + 4.38}]
set y_rows [expr {$y_sl_top + 0.3}]
set y_replica [expr {$y_rows + $words / 2 * $pair_pitch}]
set core_width [expr {$x_phase + $phase_width}]
set core_height [expr {$y_replica + 7.0}]

# strap and spine columns
set x_vdd_a [expr {$x_array - 0.5}]
set x_vss_a [expr {$x_array - 1.3}]
set x_vdd_wr [expr {$x_array - 2.1}]
set x_vdd_b [expr {$x_sense_end + 0.6}]
set x_vss_b [expr {$x_sense_end + 1.4}]
set x_rsl 2.95
set x_pre_pair 3.65
set x_wl_en_jog [expr {$x_sense + 1.0}]
set x_blpre_jog [expr {$x_sense + 2.0}]
set x_vdd_clk [expr {$x_sense + 3.5}]

# row-relative heights from ml_row, pin heights from clk_phase
set y_vss_rail 2.095
set y_wl_rail 2.48
set y_vdd_rail 4.74
set y_pre_rail 5.35
set y_sense_vdd 5.33
set y_match 2.55
set phase_pin(pre_pair_n) 3.21
set phase_pin(rsl) 5.31
set phase_pin(vdd) 8.15
set phase_pin(blpre_n) 11.83
set phase_pin(eval) 12.67
set phase_pin(wl_en) 13.09
set phase_pin(vss) 0.24

# second-metal lines of one even bit column and of the sense tile, x from their left edges
set column_lines {slb 0.565 bl 1.445 blb 2.005 sl 2.885}
set spine_x [dict create pre_ml_n 0.70 lat_n 5.10 lat 5.98]
set phase_top [dict create lat_n 27.005 lat 28.16 replica 29.66 pre_ml_n 31.57]

# Join second to fourth metal
proc via23 {x y} {
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect v2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}
proc via34 {x y} {
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect v3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}
proc strap_tap {x y} { via12 $x $y; via23 $x $y }

# Place one block instance with its origin at (x, y), flipped in x (h) or y (v) about that point
proc place {cell name x y {orientation 0}} {
    box values 0 0 0 0
    getcell $cell $orientation child 0 0 parent [um $x] [um $y]
    identify $name
    select clear
}

# Bridge one second-metal line across the gaps above rows 0 to last - 1
proc bridge {x half last} {
    global row_height
    for {set row 0} {$row < $last} {incr row} {
        vline m2 $x [expr {[row_y $row] + $row_height}] [row_y [expr {$row + 1}]] $half
    }
}

# Give the core x of a bit column's line, odd columns mirrored in their pair tile
proc column_x {bit local} {
    global x_array tile_width
    set tile [expr {$x_array + (7 - $bit / 2) * $tile_width}]
    if {$bit % 2} { return [expr {$tile + $tile_width - $local}] }
    return [expr {$tile + $local}]
}
proc column_left {bit} {
    global x_array tile_width
    return [expr {$x_array + (7 - $bit / 2) * $tile_width + ($bit % 2) * 4.5}]
}
proc row_y {row} {
    global y_rows pair_pitch row_height pair_gap
    return [expr {$y_rows + $row / 2 * $pair_pitch + ($row % 2) * ($row_height + $pair_gap)}]
}
proc flipped {row} { global words; return [expr {$row < $words && $row % 2}] }

# Give the core y of a height inside a row, counted from the row's own matchline edge
proc row_at {row local} {
    global row_height y_replica words
    if {$row == $words} { return [expr {$y_replica + $local}] }
    if {[flipped $row]} { return [expr {[row_y $row] + $row_height - $local}] }
    return [expr {[row_y $row] + $local}]
}
proc row_rect {row layer x0 local0 x1 local1} { rect $layer $x0 [row_at $row $local0] $x1 [row_at $row $local1] }

load cam_core -quiet

# Place the rows, the replica and the wordline drivers, odd rows flipped
for {set row 0} {$row < $words} {incr row} {
    if {[flipped $row]} {
        set y [expr {[row_y $row] + $row_height}]
        set orientation v
    } else {
        set y [row_y $row]
        set orientation 0
    }
    place ml_row xr$row $x_array $y $orientation
    place wl_driver xwl$row 0 $y $orientation
}
place ml_row xrep $x_array $y_replica

# Place the column drivers, odd bits mirrored
for {set bit 0} {$bit < $bits} {incr bit} {
    if {$bit % 2} {
        set x [expr {[column_left $bit] + 4.5}]
        set orientation h
    } else {
        set x [column_left $bit]
        set orientation 0
    }
    place wr_driver xwr$bit $x $y_wr $orientation
    place sl_driver xsl$bit $x $y_sl $orientation
}
place clk_phase xphase $x_phase 0

# Bridge the column lines from the drivers into row 0 and across every row gap
foreach {line local} $column_lines {
    for {set bit 0} {$bit < $bits} {incr bit} {
        set x [column_x $bit $local]
        set y_from [expr {$line in {bl blb} ? $y_sl : $y_sl_top}]
        vline m2 $x $y_from $y_rows 0.07
        bridge $x 0.07 [expr {$words - 1}]
        label_at $line$bit m2 $x [expr {$y_rows - 0.1}]
    }
}

# Bridge the sense spines; the spacer passes only the matchline precharge to the replica
dict for {net local} $spine_x {
    bridge [expr {$x_sense + $local}] 0.07 [expr {$net eq "pre_ml_n" ? $words : $words - 1}]
}

# Bridge the wordline-driver column's supplies and enable
foreach {x half} {0.63 0.15 1.29 0.07 1.92 0.15} { bridge $x $half [expr {$words - 1}] }

# Close the wells across the narrow gaps
for {set row 0} {$row < $words} {incr row 2} {
    set y0 [expr {[row_y $row] + $row_height}]
    set y1 [expr {$y0 + $pair_gap}]
    rect nwell $x_array $y0 $x_sense_end $y1
    rect nwell 0.305 $y0 2.615 $y1
}

# Run each row's rails out to the straps and its wordline to its driver
for {set row 0} {$row <= $words} {incr row} {
    row_rect $row m1 [expr {$x_vss_a - 0.16}] 1.98 $x_array 2.21
    strap_tap $x_vss_a [row_at $row $y_vss_rail]
    row_rect $row m1 [expr {$x_vdd_a - 0.16}] 4.61 $x_array 4.87
    strap_tap $x_vdd_a [row_at $row $y_vdd_rail]
    row_rect $row m1 $x_sense_end 1.98 [expr {$x_vss_b + 0.16}] 2.21
    strap_tap $x_vss_b [row_at $row $y_vss_rail]
    if {$row < $words} {
        row_rect $row m1 $wl_width 2.41 $x_array 2.55
        label_at wl$row m1 [expr {$wl_width + 0.3}] [row_at $row $y_wl_rail]
    } else {
        # tie the replica's wordline to its ground rail
        row_rect $row m1 [expr {$x_array - 0.35}] 1.98 $x_array 2.55
    }
}

# Join the sense tiles' supply rails of each row pair to the strap
for {set row 0} {$row < $words} {incr row 2} {
    set y0 [row_at $row 5.2]
    set y1 [row_at [expr {$row + 1}] 5.2]
    rect m1 $x_sense_end $y0 [expr {$x_vdd_b + 0.16}] $y1
    strap_tap $x_vdd_b [expr {($y0 + $y1) / 2.0}]
}
row_rect $words m1 $x_sense_end 5.2 [expr {$x_vdd_b + 0.16}] 5.46
strap_tap $x_vdd_b [row_at $words $y_sense_vdd]

# Take each facing pair of pair precharge lines, and the replica's, to the spine
for {set row 0} {$row < $words} {incr row 2} {
    set y0 [row_at $row 5.28]
    set y1 [row_at [expr {$row + 1}] 5.28]
    rect m1 [expr {$x_pre_pair - 0.16}] $y0 $x_array $y1
    via12 $x_pre_pair [expr {($y0 + $y1) / 2.0}]
}
row_rect $words m1 [expr {$x_pre_pair - 0.16}] 5.28 $x_array 5.42
via12 $x_pre_pair [row_at $words $y_pre_rail]

# Draw the grounded line between facing matchlines, and in the spacer below the replica
for {set row 1} {$row < $words} {incr row 2} {
    set y [expr {[row_y $row] + $row_height + $match_gap / 2.0}]
    hline m1 $y [expr {$x_vss_a - 0.16}] $x_sense_end 0.07
    strap_tap $x_vss_a $y
}

# Draw the straps on third metal
set y_rsl_top [expr {$y_replica + 5.8}]
set y_tie_vss [expr {$y_replica + 6.25}]
set y_tie_vdd [expr {$y_replica + 6.7}]
vline m3 $x_vss_a 0 $y_tie_vss 0.2
vline m3 $x_vdd_a [row_at 0 $y_vdd_rail] $core_height 0.2
vline m3 $x_vss_b $phase_pin(vss) [expr {$y_replica + $y_vss_rail}] 0.2
vline m3 $x_vdd_b [row_at 0 $y_sense_vdd] [expr {$y_replica + $y_sense_vdd}] 0.2

# Ground the wordline-driver column, clk_phase and both ground straps along the bottom
hline m1 $phase_pin(vss) 1.76 $x_phase 0.17
via12 1.92 $phase_pin(vss)
vline m2 1.92 $phase_pin(vss) $y_rows 0.15
strap_tap $x_vss_a $phase_pin(vss)
strap_tap $x_vss_b $phase_pin(vss)

# Take the wordline-driver supply to the bottom edge and its enable to the write drivers' line
vline m2 0.63 0 $y_rows 0.15
set y_wl_en [expr {$y_wr + 2.48}]
vline m2 1.29 $y_wl_en $y_rows 0.07
via12 1.29 $y_wl_en
hline m1 $y_wl_en 1.13 $x_array

# Strap the driver rows' supplies at their left ends
set y_vdd_wr [expr {$y_wr + 0.80}]
set y_vdd_sl [expr {$y_sl + 2.25}]
rect m1 [expr {$x_vss_a - 0.16}] [expr {$y_wr + 3.63}] $x_array [expr {$y_sl + 0.26}]
strap_tap $x_vss_a $y_sl
hline m1 $y_vdd_wr [expr {$x_vdd_wr - 0.16}] $x_array
strap_tap $x_vdd_wr $y_vdd_wr
vline m3 $x_vdd_wr 0 $y_vdd_wr 0.2
hline m1 $y_vdd_sl [expr {$x_vdd_a - 0.16}] $x_array
strap_tap $x_vdd_a $y_vdd_sl
vline m3 $x_vdd_a 0 $y_vdd_sl 0.2

# Join clk_phase's left pins to the driver rows' lines
hline m1 $phase_pin(eval) $x_sense $x_phase
label_at eval m1 [expr {$x_sense + 0.3}] $phase_pin(eval)
foreach {net x_jog y_line} [list wl_en $x_wl_en_jog $y_wl_en blpre_n $x_blpre_jog [expr {$y_wr + 0.26}]] {
    hline m1 $y_line $x_sense [expr {$x_jog + 0.16}]
    via12 $x_jog $y_line
    vline m2 $x_jog $y_line $phase_pin($net) 0.07
    via12 $x_jog $phase_pin($net)
    hline m1 $phase_pin($net) [expr {$x_jog - 0.16}] $x_phase
    label_at $net m1 [expr {$x_sense + 0.3}] $y_line
}

# Take clk_phase's supply to the bottom edge
rect m1 [expr {$x_vdd_clk - 0.16}] 7.74 $x_phase 8.56
strap_tap $x_vdd_clk $phase_pin(vdd)
vline m3 $x_vdd_clk 0 $phase_pin(vdd) 0.2

# Run the pair precharge and replica searchline spines up the wordline-driver side
foreach {net x_spine y_top} [list pre_pair_n $x_pre_pair [expr {$y_replica + $y_pre_rail}] \
        rsl $x_rsl $y_rsl_top] {
    hline m1 $phase_pin($net) [expr {$x_spine - 0.16}] $x_phase
    via12 $x_spine $phase_pin($net)
    vline m2 $x_spine $phase_pin($net) $y_top 0.07
    label_at $net m2 $x_spine [expr {$y_rows - 0.5}]
}

# Feed both searchlines of the replica's bit 15 from rsl
via12 $x_rsl $y_rsl_top
hline m1 $y_rsl_top [expr {$x_rsl - 0.16}] [expr {[column_x 15 0.565] + 0.16}]
foreach local {0.565 2.885} {
    set x [column_x 15 $local]
    vline m2 $x [expr {$y_replica + $row_height}] $y_rsl_top 0.07
    via12 $x $y_rsl_top
}

# Tie the replica's other columns and its latch enables
hline m1 $y_tie_vss [expr {$x_vss_a - 0.16}] [expr {$x_sense + [dict get $spine_x lat_n] + 0.16}]
hline m1 $y_tie_vdd [expr {$x_vdd_a - 0.16}] [expr {$x_sense + [dict get $spine_x lat] + 0.16}]
strap_tap $x_vss_a $y_tie_vss
strap_tap $x_vdd_a $y_tie_vdd
# The far cell's complement bitline goes low, so that the cell powers up holding a 1
foreach {line local} $column_lines {
    for {set bit 0} {$bit < $bits} {incr bit} {
        if {$bit == 15 && $line in {sl slb}} continue
        set y_tie [expr {$line in {bl blb} ? $y_tie_vdd : $y_tie_vss}]
        if {$bit == 15 && $line eq "blb"} { set y_tie $y_tie_vss }
        set x [column_x $bit $local]
        vline m2 $x [expr {$y_replica + $row_height}] $y_tie 0.07
        via12 $x $y_tie
    }
}
foreach {net y_tie} [list lat_n $y_tie_vss lat $y_tie_vdd] {
    set x [expr {$x_sense + [dict get $spine_x $net]}]
    vline m2 $x [expr {$y_replica + $row_height}] $y_tie 0.07
    via12 $x $y_tie
}

# Bring the latch enables and the matchline precharge from clk_phase's top edge to the sense spines
set y_jog 17.0
foreach net {lat_n lat pre_ml_n} {
    set x_from [expr {$x_phase + [dict get $phase_top $net]}]
    set x_to [expr {$x_sense + [dict get $spine_x $net]}]
    vline m2 $x_from $phase_height $y_jog 0.07
    foreach x [list $x_from $x_to] { via23 $x $y_jog; via34 $x $y_jog }
    hline m4 $y_jog $x_to $x_from 0.15
    label_at $net m4 [expr {$x_to + 1.0}] $y_jog
    set y_jog [expr {$y_jog + 0.75}]
}

# Return the replica's sense output down the right side
set x_replica [expr {$x_phase + [dict get $phase_top replica]}]
set y_replica_match [expr {$y_replica + $y_match}]
hline m1 $y_replica_match $x_sense_end [expr {$x_replica + 0.16}]
via12 $x_replica $y_replica_match
vline m2 $x_replica $phase_height $y_replica_match 0.07
label_at replica m2 $x_replica [expr {$phase_height + 0.5}]

# Take every match output to the right edge
for {set row 0} {$row < $words} {incr row} {
    hline m1 [row_at $row $y_match] $x_sense_end $core_width
}

# Take the key and write data inputs down through the write drivers to the bottom edge
for {set bit 0} {$bit < $bits} {incr bit} {
    foreach local {3.30 4.10} { vline m2 [column_x $bit $local] 0 $y_sl 0.07 }
    vline m2 [column_x $bit 3.70] 0 $y_wr 0.07
}

# Label the ports in the schematic's order
set port_index 0
proc port_label {name layer x y} {
    global port_index
    label_at $name $layer $x $y
    port make [incr port_index]
}
foreach {name local} {clk 21.565 sen 18.965 wen 22.565} {
    port_label $name m2 [expr {$x_phase + $local}] 0.1
}
foreach {prefix local} {k1_ 4.10 k0_ 3.30 wdata_q 3.70} {
    for {set bit 0} {$bit < $bits} {incr bit} {
        port_label $prefix$bit m2 [column_x $bit $local] 0.1
    }
}
for {set row 0} {$row < $words} {incr row} {
    row_rect $row m1 0 1.96 0.2 2.24
    port_label wsel$row m1 0.1 [row_at $row 2.1]
}
for {set row 0} {$row < $words} {incr row} {
    port_label match$row m1 [expr {$core_width - 0.1}] [row_at $row $y_match]
}
port_label vdd_row m3 $x_vdd_a [expr {$core_height - 0.1}]
port_label vdd_sl m3 $x_vdd_a 0.1
port_label vdd_wr m3 $x_vdd_wr 0.1
port_label vdd_wl m2 0.63 0.1
port_label vdd_clk m3 $x_vdd_clk 0.1
port_label vss m3 $x_vss_a 0.1
foreach name {vdd_row vdd_sl vdd_wr vdd_wl vdd_clk} {
    port $name use power
    port $name class bidirectional
}
port vss use ground
port vss class bidirectional

# Check the core, write its GDS and LEF
select top cell
lef write ../cam_core.lef
finish_block {cam_core} "[format %.2f $core_width] um by [format %.2f $core_height] um"
